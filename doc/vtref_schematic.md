# vtref schematic at first sizes

The first schematic of the reference is `netlist/schematic/vtref.spice`. It follows the plan's core (N1 and N2 in weak inversion, R1 under N2, N3 at the foot of R2, a two-stage PMOS mirror) with three changes that the simulations below forced: the PMOS cascode gates sit on node a, the vcn replica has no copy of N2, and the trim mux uses low-threshold devices. The reasons are rows 11 to 13 of the design review.

## Circuit

| device | role | type | size |
|---|---|---|---|
| N1 | pair, reference side, diode through N4a | nfet_01v8_lvt | 4 units of W 2 um, L 4 um |
| N2 | pair, source on R1 (K = 8) | nfet_01v8_lvt | 32 units of W 2 um, L 4 um |
| dummies | ring around the pair | nfet_01v8_lvt | 28 units, all terminals on vss |
| N4, N4a | drain-equalising cascodes, gate vcn | nfet_01v8_lvt | 4 units of W 2 um, L 2 um each |
| N3 | reference device, diode at the foot of R2 | nfet_01v8_lvt | 4 units of W 2 um, L 4 um |
| P1, P2, P3 | first mirror stage, gate a | pfet_01v8_lvt | 4 units of W 2 um, L 16 um each |
| P4, P5, P6 | second mirror stage, gate a | pfet_01v8_lvt | 4 units of W 16 um, L 2 um each |
| P7, P8 | one unit of each stage, feeding the vcn replica | pfet_01v8_lvt | as one unit of P1 and of P4 |
| N5 | vcn replica diode, a quarter of N4 | nfet_01v8_lvt | W 2 um, L 2 um |
| RN | vcn replica string | res_xhigh_po_0p69 | 22 units of l 61.2 um (about 12.2 R1) |
| R1 | under N2 | res_xhigh_po_0p69 | 18 units of l 6.12 um |
| R2 | from P6 down to N3, tapped | res_xhigh_po_0p69 | 80 units of l 6.12 um, tap k above unit 49 + k |
| resistor dummies | row ends | res_xhigh_po_0p69 | 4 units, both ends on vss |
| P10 | start-up pull-up, gate vcn | pfet_01v8 | 3 in series, W 0.42 um, L 8 um |
| N8 | start-up pull-down, gate vcn | nfet_01v8_lvt | W 1 um, L 1 um |
| N9 | start-up injector into node a | nfet_01v8 | W 0.42 um, L 1 um |
| mux | 31 two-to-one cells in a binary tree | lvt transmission gates | nfet W 1 um, L 0.15 um, pfet W 1 um, L 0.35 um |
| trim inverters | complement and buffered bit of each trim input | nfet_01v8, pfet_01v8 | W 0.42 um, L 0.5 um |

The cascode gates of P4 to P6 are tied to node a. P4 to P6 are eight times as wide and eight times shorter than P1 to P3, so the first stage runs at VSG(P2) - VSG(P5), which is 0.16 to 0.24 V over all corners. No vcp branch is needed, and no second loop forms through one. The cascodes were first drawn at L 1 um. At L 2 um the output moves 1.1 mV instead of 1.6 mV from 1.2 to 1.6 V at tt, 27 C, and the box at the best code drops by 0.1 to 0.15 % at every section.

N5 sits on a string of about 12.2 R1 and carries a quarter of a core branch at a quarter of N4's width, so N4's source, and with it the drains of N1 and N2, sits near 3 V(R1). This follows V(R1) over corner and temperature and keeps N2 above the 4 kT/q edge with 28 mV to spare at the worst point.

The start-up senses vcn. While the bias branch is off, vcn rests near 0 V, the pull-up raises su, and N9 pulls node a down, which turns on every PMOS including P7 and P8, so vcn rises and releases su. Once running, the pull-up sees VSG = vdd - vcn and passes at most a few tens of nA.

The trim code k (trim4 down to trim0) selects tap k, so R2(k)/R1 = (49 + k)/18. One code is 1/18 of R1, 1.4 % of the ratio at the typical optimum, and the range is 2.72 to 4.44. The nominal code is 21 (trim4, trim2 and trim0 high), the best code at tt in the tap study below.

## Operating point

The dc bench (`benches/dc.sp`) is an operating point at code 21. It prints no figure, and so fails, unless the solution is the running reference: V(R1) above 20 mV, R2 carrying R1's current within 20 %, and vref below vdd (design review, row 15). The figures below are from `signoff run signoff/vtref.toml` (signoff 1.6c) on the schematic netlist, at each corner of the limits file and at -40, 27 and 125 C and 1.2 and 1.6 V, 30 points in all. The margins are each device's drain-source voltage less 4 kT/q.

| corner | supply current (uA) | vref at 27 C, 1.2 and 1.6 V (V) | vref over all six points (V) | least N2 margin (mV) | least N4 margin (mV) |
|---|---|---|---|---|---|
| tt | 0.515 to 0.798 | 0.6544, 0.6555 | 0.6544 to 0.6638 | 30.3 | 281.0 |
| ss_cold | 0.443 to 0.686 | 0.6676, 0.6687 | 0.6676 to 0.6770 | 28.5 | 210.8 |
| ff_hot | 0.614 to 0.949 | 0.6428, 0.6439 | 0.6428 to 0.6538 | 32.3 | 347.0 |
| sf_cold | 0.614 to 0.935 | 0.6354, 0.6365 | 0.6354 to 0.6461 | 30.3 | 132.9 |
| fs_hot | 0.443 to 0.703 | 0.6751, 0.6762 | 0.6751 to 0.6864 | 30.5 | 430.8 |

The supply current meets the 3 uA limit at every point, with 0.949 uA at most (ff_hot, 125 C, 1.6 V, low resistors). The supply_current row stays open until the block is laid out, because sign-off judges the extracted netlist. These figures hold the resistors flat over temperature, as ngspice does, so the silicon current at 125 C will be higher (design review, row 2).

## Trim position

`benches/study/tap_box.sp` reads every tap from a DC sweep of temperature from -40 to 125 C in 1 C steps at 1.2, 1.4 and 1.6 V, using the kit's process sections with nominal resistors. It was run at each section.

| section | best code | box at best code (%) | vref at 27 C, 1.4 V (V) |
|---|---|---|---|
| tt | 21 | 1.443 | 0.6550 |
| ss | 20 | 1.414 | 0.6729 |
| ff | 21 | 1.530 | 0.6336 |
| sf | 21 | 1.499 | 0.6262 |
| fs | 19 | 1.540 | 0.6767 |

Every best code lies well inside the range, but the box exceeds the 1.5 % limit at ff and fs and leaves almost no margin at sf. The curvature of VGS3 and V(R1) gives about 1.3 % over temperature alone in a study of the core at tt, the output still rises by about 1.1 mV from 1.2 to 1.6 V, and the step of 1.4 % leaves up to half a step of slope error. This is row 14 of the design review, open under box_variation.

## Start-up

`benches/study/startup_cases.sh` starts the schematic in three ways at every kit section, at -40 and 125 C and at 1.2 and 1.6 V, with 1 pF on vref and code 21:

- dead at full supply: switches hold node a at vdd and g, vcn and su at 0 V for 50 us, then let go;
- a supply ramp from 0 V in 10 us;
- a supply ramp from 0 V in 10 ms.

The final value is an operating point of the running reference at the same section, temperature and supply, and the start time is the last time the output lies more than 1 % from it, counted from the release or from the start of the ramp. A case passes when the output ends within 1 % of the final value, and a dead case also needs the output below half its final value at the end of the hold. Steps are at most 50 ns (2 us on the 10 ms ramps), and a run in which R1's top falls below -0.1 V is reported as non-physical rather than as a failure of the circuit (design review, row 15). The study is run outside CI because the 10 ms ramps take minutes each.

All 60 cases settle. The run of `JOBS=7 bash benches/study/startup_cases.sh` on the schematic at code 21 took 29 minutes on this machine.

| start | cases | start time (us) | worst case |
|---|---|---|---|
| dead at full supply, from release | 20 | 10.2 to 14.8 | sf, -40 C, 1.2 V |
| 10 us ramp, from the start of the ramp | 20 | 18.3 to 44.1 | sf, -40 C, 1.2 V |
| 10 ms ramp, from the start of the ramp | 20 | 5703 to 8309 | ss, -40 C, 1.2 V |

During the hold the output stays at 0.28 V or less. On the 10 ms ramp the reference follows the supply and settles within 1 % once the supply passes about 0.6 to 0.8 of its final value, so the start time there measures the ramp, not the start-up. The start-up bench will judge the 10 us ramp against the 200 us limit and the other two starts for settling.

## Cell layouts

The two central cells are drawn by Magic Tcl generators in `mag/` and are clean in the same sign-off run.

| cell | drawn as | area (um2) | wiring (fF) | drc | lvs | pex |
|---|---|---|---|---|---|---|
| vtref_pair | 8 by 8 units at 5.0 by 3.5 um pitch, N1 at the inner (1,1), (1,4), (4,1), (4,4), p-tap ring | 1599.5 | 317.6 | pass | 64 devices, 5 ports | pass |
| vtref_res | 2 rows of 51 units at 1.5 um pitch, R1 at 9 places a row, a dummy at each row end, p-tap ring, taps out on metal3 at the top edge | 2002.7 | 135.5 | pass | 102 devices, 35 ports | pass |

N1's and N2's gate centroids both fall on the array centre, and R1's and R2's both fall on column 25 of 51, from the placement in the generators. In vtref_pair every row carries all five metal2 tracks, whether or not a unit of that row uses them, so every unit sees the same metal above it. This costs about 86 fF on n1d and 163 fF on g.
