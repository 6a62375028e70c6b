cellname create magic_tcl_error
load magic_tcl_error
box values 0 0 1um 1um
paint metal1
gds write $env(GDS_OUT)
draw_the_rest
quit -noprompt
