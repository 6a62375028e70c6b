* {{ device.name }} w={{ device.w }} l={{ device.l }} at corner {{ corner.name }}: diode sweeps and constant-current diodes
{{ header }}
.temp {{ corner.temp }}

* DIODE UNDER SWEEP
Vgate gate 0 0
Vbulk bulk 0 0
Xsweep gate gate 0 bulk sky130_fd_pr__{{ device.name }} w={{ device.w }} l={{ device.l }}

* CONSTANT-CURRENT DIODES
{% for current in currents %}
Iforce{{ loop.index }} {{ "0 diode%d" % loop.index if device.sign > 0 else "diode%d 0" % loop.index }} {{ "%.6e" % current }}
Xdiode{{ loop.index }} diode{{ loop.index }} diode{{ loop.index }} 0 0 sky130_fd_pr__{{ device.name }} w={{ device.w }} l={{ device.l }}
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12

* GATE SWEEP AT EACH BODY BIAS
save v(gate) v(bulk) i(vgate) @m.xsweep.msky130_fd_pr__{{ device.name }}[vth]
dc vgate {{ gate.start }} {{ gate.stop }} {{ gate.step }} vbulk 0 {{ body.stop }} {{ body.step }}
wrdata sweep.txt v(gate) v(bulk) i(vgate) @m.xsweep.msky130_fd_pr__{{ device.name }}[vth]
let sweep_rows = length(v(gate))
print sweep_rows

* TEMPERATURE SWEEP AT CONSTANT CURRENT
save{% for current in currents %} v(diode{{ loop.index }}){% endfor %} @m.xdiode{{ middle }}.msky130_fd_pr__{{ device.name }}[id] @m.xdiode{{ middle }}.msky130_fd_pr__{{ device.name }}[gm]
dc temp {{ temperature.start }} {{ temperature.stop }} {{ temperature.step }}
wrdata temperature.txt{% for current in currents %} v(diode{{ loop.index }}){% endfor %} @m.xdiode{{ middle }}.msky130_fd_pr__{{ device.name }}[id] @m.xdiode{{ middle }}.msky130_fd_pr__{{ device.name }}[gm]
let temperature_rows = length(v(diode1))
print temperature_rows
.endc
.end
