* vtref start-up from a supply ramp
.include @HEADER@
.include @NETLIST@
.options method=gear

* SUPPLY, NOMINAL TRIM CODE AND LOAD
* A set trim bit is tied to vdd, so it follows the ramp as it would from on-chip logic.
Vdd vdd 0 dc {vdd} pwl(0 0 @RAMP@ {vdd})
Vt0 trim0 @TRIM0@ 0
Vt1 trim1 @TRIM1@ 0
Vt2 trim2 @TRIM2@ 0
Vt3 trim3 @TRIM3@ 0
Vt4 trim4 @TRIM4@ 0
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref
Cload vref 0 1p

.include @RUNNING_STATE@

* The operating point uses the dc value of vdd, the full supply, and gives the
* final value. The transient starts from its own solution at 0 V.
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
