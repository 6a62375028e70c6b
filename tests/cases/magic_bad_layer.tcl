cellname create magic_bad_layer
load magic_bad_layer
box values 0 0 1um 1um
paint metal1
paint metal9
gds write $env(GDS_OUT)
quit -noprompt
