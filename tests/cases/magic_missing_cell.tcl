cellname create magic_missing_cell
load magic_missing_cell
box values 0 0 1um 1um
getcell no_such_cell
paint metal1
gds write $env(GDS_OUT)
quit -noprompt
