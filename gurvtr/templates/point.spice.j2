* {{ device.name }} w={{ device.w }} l={{ device.l }} at corner {{ corner.name }}: one operating point
{{ header }}
.temp {{ temp }}

Vgate gate 0 {{ "%.6f" % gate }}
Vbulk bulk 0 {{ "%.6f" % bulk }}
Xpoint gate gate 0 bulk sky130_fd_pr__{{ device.name }} w={{ device.w }} l={{ device.l }}

.control
set numdgt=12
op
let current = i(vgate)
print current
.endc
.end
