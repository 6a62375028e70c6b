* vtref output through the mux at the best trim code
.include @HEADER@
.include @NETLIST@

* SUPPLY AND BEST TRIM CODE
Vdd vdd 0 {vdd}
Vt0 trim0 0 @TRIM0@
Vt1 trim1 0 @TRIM1@
Vt2 trim2 0 @TRIM2@
Vt3 trim3 0 @TRIM3@
Vt4 trim4 0 @TRIM4@
Xdut vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtref

.include @RUNNING_STATE@

* Steps of 67 and 98 C give 27 C and one end of the range
.control
set wr_singlescale
set wr_vecnames
foreach supply 1.2 1.6
  alterparam vdd=$supply
  reset
  dc temp 27 -40 -67
  wrdata confirm_{$supply}_cold.txt v(vref) @VECTORS@
  dc temp 27 125 98
  wrdata confirm_{$supply}_hot.txt v(vref) @VECTORS@
end
.endc
.end
