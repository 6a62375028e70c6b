** vtref, small case for the netlist checker

.SUBCKT vtref_pair vdd vss a b
XM1 a a vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=4 nf=1 m=1
XM2 b a vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 m=1
XM3 a a vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=8
.ENDS

.subckt vtref_res t0 t1 t2 t3 t4 t5 t6 t7
+ t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31
+ vss
XR0 t0 t1 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR1 t1 t2 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR2 t2 t3 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR3 t3 t4 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR4 t4 t5 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR5 t5 t6 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR6 t6 t7 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR7 t7 t8 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR8 t8 t9 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR9 t9 t10 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR10 t10 t11 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR11 t11 t12 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR12 t12 t13 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR13 t13 t14 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR14 t14 t15 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR15 t15 t16 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR16 t16 t17 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR17 t17 t18 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR18 t18 t19 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR19 t19 t20 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR20 t20 t21 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR21 t21 t22 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR22 t22 t23 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR23 t23 t24 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR24 t24 t25 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR25 t25 t26 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR26 t26 t27 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR27 t27 t28 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR28 t28 t29 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR29 t29 t30 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
XR30 t30 t31 vss sky130_fd_pr__res_xhigh_po_0p69 L=2
.ends

* one bit of the tap selector
.subckt vtref_mux2 vdd vss in0 in1 sel selb out
XN0 in0 selb out vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP0 in0 sel out vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
XN1 in1 sel out vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XP1 in1 selb out vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.35
.ends

.subckt vtref vdd vss vref trim0 trim1 trim2 trim3 trim4
Xpair vdd vss top vbias vtref_pair
Xres tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23
+ tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+ vss
+ vtref_res
Xmux0 vdd vss tap0 tap1 trim0 trim0b vref vtref_mux2
XNinv trim0b trim0 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15
XPinv trim0b trim0 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
.ends
.end
