* vtref: written by gurvtr netlist from build/gurvtr/sizes.json, do not edit

* ladder units and nominal code for the benches
.param vtref_r1_units=12 vtref_r2_units=56 vtref_nominal_code=20

* PAIR ARRAY
.subckt vtref_pair g n1d n2d src2 vss
XN1_1 n1d g vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN1_2 n1d g vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN1_3 n1d g vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN1_4 n1d g vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_1 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_2 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_3 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_4 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_5 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_6 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_7 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_8 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_9 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_10 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_11 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_12 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_13 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_14 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_15 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_16 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_17 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_18 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_19 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_20 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_21 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_22 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_23 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_24 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_25 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_26 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_27 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_28 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_29 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_30 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_31 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XN2_32 n2d g src2 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD6 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD7 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD8 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD9 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD10 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD11 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD12 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD13 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD14 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD15 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD16 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD17 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD18 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD19 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD20 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD21 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD22 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD23 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD24 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD25 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD26 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD27 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
XD28 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1
.ends vtref_pair

* RESISTOR ARRAY
.subckt vtref_res src2 n3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17
+ t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss
XR1_1 src2 r1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_2 r1_1 r1_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_3 r1_2 r1_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_4 r1_3 r1_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_5 r1_4 r1_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_6 r1_5 r1_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_7 r1_6 r1_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_8 r1_7 r1_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_9 r1_8 r1_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_10 r1_9 r1_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_11 r1_10 r1_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR1_12 r1_11 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_1 n3 r2_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_2 r2_1 r2_2 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_3 r2_2 r2_3 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_4 r2_3 r2_4 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_5 r2_4 r2_5 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_6 r2_5 r2_6 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_7 r2_6 r2_7 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_8 r2_7 r2_8 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_9 r2_8 r2_9 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_10 r2_9 r2_10 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_11 r2_10 r2_11 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_12 r2_11 r2_12 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_13 r2_12 r2_13 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_14 r2_13 r2_14 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_15 r2_14 r2_15 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_16 r2_15 r2_16 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_17 r2_16 r2_17 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_18 r2_17 r2_18 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_19 r2_18 r2_19 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_20 r2_19 r2_20 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_21 r2_20 r2_21 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_22 r2_21 r2_22 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_23 r2_22 r2_23 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_24 r2_23 r2_24 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_25 r2_24 t0 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_26 t0 t1 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_27 t1 t2 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_28 t2 t3 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_29 t3 t4 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_30 t4 t5 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_31 t5 t6 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_32 t6 t7 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_33 t7 t8 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_34 t8 t9 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_35 t9 t10 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_36 t10 t11 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_37 t11 t12 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_38 t12 t13 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_39 t13 t14 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_40 t14 t15 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_41 t15 t16 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_42 t16 t17 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_43 t17 t18 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_44 t18 t19 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_45 t19 t20 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_46 t20 t21 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_47 t21 t22 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_48 t22 t23 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_49 t23 t24 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_50 t24 t25 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_51 t25 t26 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_52 t26 t27 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_53 t27 t28 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_54 t28 t29 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_55 t29 t30 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XR2_56 t30 t31 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XRD1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XRD2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XRD3 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
XRD4 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12
.ends vtref_res

* TRANSMISSION GATE
.subckt vtref_tg a b on onb vdd vss
XN a on b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
XP a onb b vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
.ends vtref_tg

* TWO-TO-ONE MUX
.subckt vtref_mux2 in0 in1 out sel selb vdd vss
Xpass0 in0 out selb sel vdd vss vtref_tg
Xpass1 in1 out sel selb vdd vss vtref_tg
.ends vtref_mux2

* TRIM INVERTER
.subckt vtref_inv in out vdd vss
XP out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5
XN out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5
.ends vtref_inv

* PMOS MIRROR
.subckt vtref_mirror a g s1 s2 s3 s7 t31 vcn vdd
* first stage
XP1_1 s1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP1_2 s1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP1_3 s1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP1_4 s1 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP2_1 s2 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP2_2 s2 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP2_3 s2 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP2_4 s2 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP3_1 s3 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP3_2 s3 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP3_3 s3 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP3_4 s3 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
XP7 s7 a vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=20
* second stage with its gates on node a
XP4_1 g a s1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP4_2 g a s1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP4_3 g a s1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP4_4 g a s1 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP5_1 a a s2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP5_2 a a s2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP5_3 a a s2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP5_4 a a s2 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP6_1 t31 a s3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP6_2 t31 a s3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP6_3 t31 a s3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP6_4 t31 a s3 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
XP8 vcn a s7 vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2
.ends vtref_mirror

* NMOS GROUP
.subckt vtref_nmos a g n1d n2d n3 vcn rn0 vss
* drain-equalising cascodes
XN4a g vcn n1d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=3
XN4_1 a vcn n2d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XN4_2 a vcn n2d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XN4_3 a vcn n2d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
XN4_4 a vcn n2d vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
* reference device and cascode bias
XN3_1 n3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XN3_2 n3 n3 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5
XN5 vcn vcn rn0 vss sky130_fd_pr__nfet_01v8_lvt w=2 l=2
* start-up bypass of N4, on while N4a starves and g rises
XN10 a g n2d vss sky130_fd_pr__nfet_01v8_lvt w=1 l=2
.ends vtref_nmos

* REPLICA STRING
.subckt vtref_rn rn0 vss
XRN_1 rn0 rn1 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_2 rn1 rn2 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_3 rn2 rn3 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_4 rn3 rn4 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_5 rn4 rn5 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_6 rn5 rn6 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_7 rn6 rn7 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_8 rn7 rn8 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_9 rn8 rn9 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_10 rn9 rn10 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_11 rn10 rn11 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_12 rn11 rn12 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_13 rn12 rn13 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_14 rn13 rn14 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_15 rn14 rn15 vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRN_16 rn15 vss vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRND1 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
XRND2 vss vss vss sky130_fd_pr__res_xhigh_po_0p69 l=61.2
.ends vtref_rn

* START-UP
.subckt vtref_startup a vcn su vdd vss
XP10_1 su vcn pu1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XP10_2 pu1 vcn pu2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XP10_3 pu2 vcn vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8
XN8 su vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=1
XN9 a su vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
.ends vtref_startup

* TAP MUX AND TRIM INVERTERS
.subckt vtref_mux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19
+ t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 trim0 trim1 trim2 trim3 trim4
+ vref vdd vss
* trim inverters, tb the complement and ts the buffered bit
XI0b trim0 tb0 vdd vss vtref_inv
XI0s tb0 ts0 vdd vss vtref_inv
XI1b trim1 tb1 vdd vss vtref_inv
XI1s tb1 ts1 vdd vss vtref_inv
XI2b trim2 tb2 vdd vss vtref_inv
XI2s tb2 ts2 vdd vss vtref_inv
XI3b trim3 tb3 vdd vss vtref_inv
XI3s tb3 ts3 vdd vss vtref_inv
XI4b trim4 tb4 vdd vss vtref_inv
XI4s tb4 ts4 vdd vss vtref_inv
* binary tree from trim0 (LSB) to trim4
XM0_0 t0 t1 m0_0 ts0 tb0 vdd vss vtref_mux2
XM0_1 t2 t3 m0_1 ts0 tb0 vdd vss vtref_mux2
XM0_2 t4 t5 m0_2 ts0 tb0 vdd vss vtref_mux2
XM0_3 t6 t7 m0_3 ts0 tb0 vdd vss vtref_mux2
XM0_4 t8 t9 m0_4 ts0 tb0 vdd vss vtref_mux2
XM0_5 t10 t11 m0_5 ts0 tb0 vdd vss vtref_mux2
XM0_6 t12 t13 m0_6 ts0 tb0 vdd vss vtref_mux2
XM0_7 t14 t15 m0_7 ts0 tb0 vdd vss vtref_mux2
XM0_8 t16 t17 m0_8 ts0 tb0 vdd vss vtref_mux2
XM0_9 t18 t19 m0_9 ts0 tb0 vdd vss vtref_mux2
XM0_10 t20 t21 m0_10 ts0 tb0 vdd vss vtref_mux2
XM0_11 t22 t23 m0_11 ts0 tb0 vdd vss vtref_mux2
XM0_12 t24 t25 m0_12 ts0 tb0 vdd vss vtref_mux2
XM0_13 t26 t27 m0_13 ts0 tb0 vdd vss vtref_mux2
XM0_14 t28 t29 m0_14 ts0 tb0 vdd vss vtref_mux2
XM0_15 t30 t31 m0_15 ts0 tb0 vdd vss vtref_mux2
XM1_0 m0_0 m0_1 m1_0 ts1 tb1 vdd vss vtref_mux2
XM1_1 m0_2 m0_3 m1_1 ts1 tb1 vdd vss vtref_mux2
XM1_2 m0_4 m0_5 m1_2 ts1 tb1 vdd vss vtref_mux2
XM1_3 m0_6 m0_7 m1_3 ts1 tb1 vdd vss vtref_mux2
XM1_4 m0_8 m0_9 m1_4 ts1 tb1 vdd vss vtref_mux2
XM1_5 m0_10 m0_11 m1_5 ts1 tb1 vdd vss vtref_mux2
XM1_6 m0_12 m0_13 m1_6 ts1 tb1 vdd vss vtref_mux2
XM1_7 m0_14 m0_15 m1_7 ts1 tb1 vdd vss vtref_mux2
XM2_0 m1_0 m1_1 m2_0 ts2 tb2 vdd vss vtref_mux2
XM2_1 m1_2 m1_3 m2_1 ts2 tb2 vdd vss vtref_mux2
XM2_2 m1_4 m1_5 m2_2 ts2 tb2 vdd vss vtref_mux2
XM2_3 m1_6 m1_7 m2_3 ts2 tb2 vdd vss vtref_mux2
XM3_0 m2_0 m2_1 m3_0 ts3 tb3 vdd vss vtref_mux2
XM3_1 m2_2 m2_3 m3_1 ts3 tb3 vdd vss vtref_mux2
XM4_0 m3_0 m3_1 vref ts4 tb4 vdd vss vtref_mux2
.ends vtref_mux

* REFERENCE
.subckt vtref vdd vss vref trim0 trim1 trim2 trim3 trim4
Xmirror a g s1 s2 s3 s7 t31 vcn vdd vtref_mirror
Xnmos a g n1d n2d n3 vcn rn0 vss vtref_nmos
Xpair g n1d n2d src2 vss vtref_pair
Xres src2 n3 t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21
+ t22 t23 t24 t25 t26 t27 t28 t29 t30 t31 vss vtref_res
Xrn rn0 vss vtref_rn
Xstartup a vcn su vdd vss vtref_startup
Xmux t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23
+ t24 t25 t26 t27 t28 t29 t30 t31 trim0 trim1 trim2 trim3 trim4 vref vdd vss vtref_mux
.ends vtref
