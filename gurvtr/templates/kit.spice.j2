* unit devices at corner {{ corner.name }} through {{ source }}
{{ header }}
.temp {{ corner.temp }}

Vnfet ngate 0 0.6
Xnfet ngate ngate 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=4
Vpfet pgate 0 -0.7
Xpfet pgate pgate 0 0 sky130_fd_pr__pfet_01v8_lvt w=2 l=16
Vres top 0 0.1
Xres top 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=6.12

.control
set numdgt=12
op
let nfet_current = -i(vnfet)
let pfet_current = i(vpfet)
let resistor_current = -i(vres)
print nfet_current
print pfet_current
print resistor_current
.endc
.end
