* vtref running reference for the restart bench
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

.include @RUNNING_STATE@
.include @PARAMETERS@
.csparam r1_units={vtref_r1_units}
.csparam r2_units={vtref_r2_units}

* The operating point of the running reference gives the final value.
.control
set wr_singlescale
set wr_vecnames
@START@
op

* SOLVERS
* A plain Newton run can land on a non-physical solution of the extracted string.
* The operating point is then solved again with gmin stepping, then source stepping.
* The count is a shell variable, because every op starts a new plot.
set solver = 0
while $solver < 2
  let running = 0
  if v(xdut.src2) >= 0.02
    if abs((v(xdut.t31) - v(xdut.n3)) * r1_units / (r2_units * v(xdut.src2)) - 1) <= 0.2
      if v(vref) <= v(vdd)
        let running = 1
      end
    end
  end
  if running > 0
    break
  end
  let next = $solver + 1
  set solver = "$&next"
  if $solver = 1
    option noopiter
  else
    option gminsteps=0
  end
  echo "note: not the running reference, solved again with solver $solver"
  op
end
wrdata @CASE@_op.txt v(vref) v(vdd) v(xdut.src2) v(xdut.n3) v(xdut.t31)
.endc
.end
