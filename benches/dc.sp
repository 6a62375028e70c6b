* vtref dc operating point at the nominal trim code
.param vdd=1.4

* SUPPLY AND TRIM CODE 21 (10101)
Vdd vdd 0 {vdd}
Vt0 trim0 0 {vdd}
Vt1 trim1 0 0
Vt2 trim2 0 {vdd}
Vt3 trim3 0 0
Vt4 trim4 0 {vdd}
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref

* saturation edge of a weak-inversion device, 4 kT/q
Bvt4 vt4 0 V=4*8.617333e-5*(temper+273.15)

* running state, so the operating point does not land on the dead one
.nodeset v(xdut.a)={vdd-0.75} v(xdut.s1)={vdd-0.2} v(xdut.s2)={vdd-0.2} v(xdut.s3)={vdd-0.2}
+ v(xdut.g)=0.42 v(xdut.n1d)=0.2 v(xdut.n2d)=0.2 v(xdut.src2)=0.06 v(xdut.vcn)=0.7
+ v(xdut.rn0)=0.18 v(xdut.su)=0 v(xdut.t31)=0.8 v(xdut.n3)=0.42

.control
op

* A dead core or a non-physical solution (ngspice can find one where the kit's
* resistor voltage coefficient turns a unit negative) prints no figure, so the
* run fails. Running, R2 (80 units) carries the current of R1 (18 units).
if v(xdut.src2) < 0.02
  echo "error: V(R1) is $&v(xdut.src2) V, not the running reference"
  quit 1
end
let branch_ratio = (v(xdut.t31) - v(xdut.n3)) * 18 / (80 * v(xdut.src2))
if abs(branch_ratio - 1) > 0.2
  echo "error: R2 carries $&branch_ratio times the current of R1, not the running reference"
  quit 1
end
if v(vref) > v(vdd)
  echo "error: vref is above vdd, not the running reference"
  quit 1
end

let idd = -i(vdd)*1e6
let n2_vds = v(xdut.n2d) - v(xdut.src2)
let n4_vds = v(xdut.a) - v(xdut.n2d)
let p1_vsd = v(vdd) - v(xdut.s1)
let n2_margin = (n2_vds - v(vt4))*1000
let n4_margin = (n4_vds - v(vt4))*1000
echo "idd_ua = $&idd"
echo "vref_v = $&v(vref)"
echo "vr1_v = $&v(xdut.src2)"
echo "n2_vds_v = $&n2_vds"
echo "n4_vds_v = $&n4_vds"
echo "p1_vsd_v = $&p1_vsd"
echo "n2_margin_mv = $&n2_margin"
echo "n4_margin_mv = $&n4_margin"
.endc
.end
