* vtref restart from the state that a supply dip leaves
.include @HEADER@
.include @NETLIST@
.options method=gear

* SUPPLY, NOMINAL TRIM CODE AND LOAD
Vdd vdd 0 dc {vdd}
Vt0 trim0 @TRIM0@ 0
Vt1 trim1 @TRIM1@ 0
Vt2 trim2 @TRIM2@ 0
Vt3 trim3 @TRIM3@ 0
Vt4 trim4 @TRIM4@ 0
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
Cload vref 0 1p

* STATE AFTER THE DIP
* A dip to 0.5 V for 50 us leaves vcn charged, and at the end of the 10 us ramp
* back the core sits in this state. .ic holds it for the first point of the
* transient only, and every other node is solved from it. The running-state node
* set is left out, so nothing pulls that solution towards the running reference.
* The dip itself is not run, because the kit's xhigh_po voltage term sends the
* string to a non-physical state on the way down.
.ic v(xdut.a)=0.59 v(xdut.g)=0.59 v(xdut.vcn)=0.29 v(xdut.su)=0
+ v(xdut.s1)={vdd-0.13} v(xdut.s2)={vdd-0.13} v(xdut.s3)={vdd-0.13} v(xdut.s7)={vdd-0.13}

.control
set wr_singlescale
set wr_vecnames
option reltol=1e-4
@START@
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @CASE@_wave.txt v(vref) v(vdd) v(xdut.src2) v(xdut.a) v(xdut.n2d) v(xdut.n3) v(xdut.t31)

* TAPS AT THE END
let last = length(time) - 1
let taps = vector(32)
let k = 0
while k < 32
  let taps[k] = v(xdut.t{$&k})[last]
  let k = k + 1
end
set waveplot = $curplot
setplot new
let code = vector(32)
let tap = {$waveplot}.taps
wrdata @CASE@_taps.txt tap
.endc
.end
