* {{ device.name }} l={{ device.l }} at corner {{ corner.name }}: unit resistor over temperature
{{ header }}

* UNIT UNDER TEST
Iforce 0 top {{ "%.6e" % device.current }}
Xunit top 0 0 sky130_fd_pr__{{ device.name }} l={{ device.l }}

* PARAMETERS OF THIS CORNER
Vsheet sheet 0 {sw_sky130_fd_pr__res_xhigh_po_rs}
Vhead head 0 {sw_poly_head_res}
Vpolycd polycd 0 {sw_polycd}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
op
let sheet_resistance = v(sheet)
let head_factor = v(head)
let poly_cd = v(polycd)
print sheet_resistance
print head_factor
print poly_cd
dc temp {{ temperature.start }} {{ temperature.stop }} {{ temperature.step }}
wrdata temperature.txt v(top)
let temperature_rows = length(v(top))
print temperature_rows
.endc
.end
