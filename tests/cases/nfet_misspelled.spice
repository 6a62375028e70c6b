* nfet with a misspelled model name
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
XM1 d g 0 0 sky130_fd_pr__nfet_01v8x w=1 l=0.15
Vd d 0 1.8
Vg g 0 0.9
.control
op
let id = -i(Vd)
echo "id = $&id"
.endc
.end
