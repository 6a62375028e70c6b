* vtref start-up from dead nodes at full supply
.include @HEADER@
.include @NETLIST@
.options method=gear

* SUPPLY, NOMINAL TRIM CODE AND LOAD
Vdd vdd 0 {vdd}
Vt0 trim0 @TRIM0@ 0
Vt1 trim1 @TRIM1@ 0
Vt2 trim2 @TRIM2@ 0
Vt3 trim3 @TRIM3@ 0
Vt4 trim4 @TRIM4@ 0
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
Cload vref 0 1p

* HOLD SWITCHES
* The switches close over the first microsecond, from the running state, and let
* go at @RELEASE@. Closed at time 0, or replaced by initial conditions with uic,
* they gave non-physical starts on the schematic study.
Vhold hold 0 dc 0 pwl(0 0 1u 1 @RELEASE@ 1 @OPEN@ 0)
Sa xdut.a vdd hold 0 hold
Sg xdut.g 0 hold 0 hold
Sn xdut.vcn 0 hold 0 hold
Su xdut.su 0 hold 0 hold
.model hold sw vt=0.5 ron=1k roff=1e13

.include @RUNNING_STATE@

.control
set wr_singlescale
set wr_vecnames
op
wrdata @CASE@_op.txt v(vref) v(vdd) v(xdut.src2) v(xdut.n3) v(xdut.t31)
option reltol=1e-4
tran @STEP@ @STOP@ 0 @MAX_STEP@
wrdata @CASE@_wave.txt v(vref) v(vdd) v(xdut.src2)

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
