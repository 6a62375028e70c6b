* vtref box of every trim code over temperature and supply
.include @HEADER@
.include @NETLIST@

* SUPPLY AND PREDICTED TRIM CODE
Vdd vdd 0 {vdd}
Vt0 trim0 0 @TRIM0@
Vt1 trim1 0 @TRIM1@
Vt2 trim2 0 @TRIM2@
Vt3 trim3 0 @TRIM3@
Vt4 trim4 0 @TRIM4@
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref

.include @RUNNING_STATE@

* The mux carries no DC current, so tap k is the output of code k and one
* sweep serves every code. Both sweeps start at 27 C, where the node set holds.
* Started at -40 C, a sweep can land on a non-physical state.
.control
set wr_singlescale
set wr_vecnames
foreach supply 1.2 1.4 1.6
  alterparam vdd=$supply
  reset
  dc temp 27 125 1
  wrdata sweep_{$supply}_hot.txt @VECTORS@
  dc temp 27 -40 -1
  wrdata sweep_{$supply}_cold.txt @VECTORS@
end
.endc
.end
