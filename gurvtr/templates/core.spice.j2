* vtref core deck at corner {{ corner.name }}: {{ candidates | length }} candidates
{{ header }}
.options gmin=1e-15 temp=27

* KNOBS OF THE FIRST CANDIDATE
* The loop below sets them again for every candidate. Units are scaled with m on
* the kit devices, and the R1 and R2 strings are one unit times their unit count.
.param vdd=1.4 silicon=0
{% for line in params(candidates[0]) %}
.param {{ line }}
{% endfor %}
.param runit={{ "%.6e" % resistor.r27 }} tc1={{ "%.6e" % resistor.tc1 }} tc2={{ "%.6e" % resistor.tc2 }}

Vdd vdd 0 {vdd}

* PMOS MIRROR, gates and cascode gates on node a
Vi1 vdd d1 0
Vi2 vdd d2 0
Vi3 vdd d3 0
XP1 s1 ap1 d1 vdd sky130_fd_pr__pfet_01v8_lvt w={mirror_w} l={mirror_l} m={mirror_units}
XP2 s2 a d2 vdd sky130_fd_pr__pfet_01v8_lvt w={mirror_w} l={mirror_l} m={mirror_units}
XP3 s3 ap3 d3 vdd sky130_fd_pr__pfet_01v8_lvt w={mirror_w} l={mirror_l} m={mirror_units}
XP4 g a s1 vdd sky130_fd_pr__pfet_01v8_lvt w={cascode_w} l={cascode_l} m={mirror_units}
XP5 a a s2 vdd sky130_fd_pr__pfet_01v8_lvt w={cascode_w} l={cascode_l} m={mirror_units}
XP6 top a s3 vdd sky130_fd_pr__pfet_01v8_lvt w={cascode_w} l={cascode_l} m={mirror_units}

* offsets for the mismatch sensitivities, 0 V except in the tt runs below
Vos_p1 ap1 a 0
Vos_p3 ap3 a 0
Vos_n2 gn2 g 0
Vos_n3 gn3 n3 0

* CASCODES, PAIR AND REFERENCE DEVICE
XN4a g vcn n1d 0 sky130_fd_pr__nfet_01v8_lvt w={n4a_w} l={n4a_l}
XN4 a vcn n2d 0 sky130_fd_pr__nfet_01v8_lvt w={n4_w} l={n4_l} m={n4_units}
XN1 n1d g 0 0 sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l} m={n1_units}
XN2 n2d gn2 r1top 0 sky130_fd_pr__nfet_01v8_lvt w={pair_w} l={pair_l} m={n2_units}
XN3 n3 gn3 0 0 sky130_fd_pr__nfet_01v8_lvt w={n3_w} l={n3_l} m={n3_units}

* R1 AND R2
* A string of like units in series carries one current, so it is written as one
* unit fed a copy of that current, times the unit count. The silicon column swaps
* the kit unit for a resistor of its 27 C value with the kit's stated body drift.
Vr1 r1top src2 0
Br1 src2 0 V={r1_units}*((1-silicon)*v(u1)+silicon*v(w1))
F1 0 u1 Vr1 1
XRu1 u1 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={res_l}
F1w 0 w1 Vr1 1
Rw1 w1 0 {runit} tc1={tc1} tc2={tc2}
Vr2 top r2top 0
Br2 r2top n3 V={r2_units}*((1-silicon)*v(u2)+silicon*v(w2))
F2 0 u2 Vr2 1
XRu2 u2 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={res_l}
F2w 0 w2 Vr2 1
Rw2 w2 0 {runit} tc1={tc1} tc2={tc2}

* CASCODE BIAS
* The replica's equation: N5 at a quarter of I2 on rn_ratio R1, so its source sits
* at rn_ratio/4 V(R1). The replica's current is drawn from no supply here.
XN5 vcn vcn rn0 0 sky130_fd_pr__nfet_01v8_lvt w={n5_w} l={n5_l}
Brn rn0 0 V={rn_ratio/4}*v(src2)
F5 0 vcn Vr1 0.25

.nodeset v(a)={vdd-0.57} v(s1)={vdd-0.19} v(s2)={vdd-0.19} v(s3)={vdd-0.19} v(g)=0.41
+ v(n1d)=0.12 v(n2d)=0.2 v(src2)=0.066 v(vcn)=0.63 v(rn0)=0.2 v(n3)=0.4 v(top)=0.7

.control
set wr_singlescale
set wr_vecnames
set numdgt=8
{% for candidate in candidates %}
{% set index = loop.index0 %}

* CANDIDATE {{ index }}
{% for line in params(candidate) %}
alterparam {{ line }}
{% endfor %}
{% for column in (0, 1) %}
alterparam silicon={{ column }}
reset
{% for supply in supplies %}
alter vdd dc={{ supply }}
{% for direction, sweep in sweeps.items() %}
dc temp {{ sweep }}
let idd = -i(vdd)
let i2 = i(vr1)
let i32 = i(vr2) / i(vr1)
let i12 = i(vi1) / i(vi2)
wrdata c{{ index }}_s{{ column }}_v{{ supply }}_{{ direction }}.txt v(n3) v(src2) i32 i12 idd i2 v(n1d) v(n2d) v(a) v(g) v(vcn) v(rn0) v(top)
{% endfor %}
{% endfor %}
{% endfor %}
{% if mismatch %}

* mismatch sensitivities at 27 C and 1.4 V, 1 mV on each offset source in turn
alterparam silicon=0
reset
alter vdd dc=1.4
{% for source in offsets %}
{% if source != "none" %}
alter vos_{{ source }} dc=1m
{% endif %}
op
let product = v(src2) * i(vr2) / i(vr1)
echo "c{{ index }}_{{ source }}_vgs3 = $&v(n3)"
echo "c{{ index }}_{{ source }}_ptat = $&product"
{% if source != "none" %}
alter vos_{{ source }} dc=0
{% endif %}
{% endfor %}
{% endif %}
echo "c{{ index }}_done = 1"
{% endfor %}
.endc
.end
