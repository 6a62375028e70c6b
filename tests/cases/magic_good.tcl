cellname create magic_good
load magic_good
box values 0 0 1um 1um
paint metal1
gds write $env(GDS_OUT)
quit -noprompt
