# vtref schematic at first sizes

The first schematic of the reference is `netlist/schematic/vtref.spice`. It follows the plan's core (N1 and N2 in weak inversion, R1 under N2, N3 at the foot of R2, a two-stage PMOS mirror) with three changes that the simulations below forced: the PMOS cascode gates sit on node a, the vcn replica has no copy of N2, and the trim mux uses low-threshold devices. The reasons are rows 11 to 13 of the design review. N4a was later cut to one device of an eighth of N4's W/L, because as four units it left saturation at 125 C (row 16).

## Circuit

| device | role | type | size |
|---|---|---|---|
| N1 | pair, reference side, diode through N4a | nfet_01v8_lvt | 4 units of W 2 um, L 4 um |
| N2 | pair, source on R1 (K = 8) | nfet_01v8_lvt | 32 units of W 2 um, L 4 um |
| dummies | ring around the pair | nfet_01v8_lvt | 28 units, all terminals on vss |
| N4 | drain-equalising cascode of N2, gate vcn | nfet_01v8_lvt | 4 units of W 2 um, L 2 um |
| N4a | drain-equalising cascode of N1, gate vcn | nfet_01v8_lvt | one device of W 1 um, L 2 um |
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

The cascode gates of P4 to P6 are tied to node a. P4 to P6 are eight times as wide and eight times shorter than P1 to P3, so the first stage runs at VSG(P2) - VSG(P5), which is 0.16 to 0.24 V over all corners. No vcp branch is needed, and no second loop forms through one. The cascodes are drawn at L 2 um. On this schematic L 1 um changes little: the output moves 1.10 mV instead of 1.17 mV from 1.2 to 1.6 V at tt, 27 C (`gurvtr headroom --schematic` on the netlist that each run of the tap study below copies into its folder), and the best-code box is within 0.05 % of the L 2 um figure at every section. The larger gain once seen for L 2 um (0.1 to 0.15 %) came from an earlier version of the schematic and is not reproduced here.

N5 sits on a string of about 12.2 R1 and carries a quarter of a core branch at a quarter of N4's width, so N4's source, and with it N2's drain, sits near 3 V(R1). This follows V(R1) over corner and temperature. N4a has an eighth of N4's W/L, so its gate-source voltage is about Vt ln 8 higher, n1d sits that much below n2d, and N1 runs at about N2's drain-source voltage. N4a's drain is node g, only VGS(N1) above ground, and as four units like N4 it fell 22 to 63 mV below the 4 kT/q edge at 125 C.

The start-up senses vcn. While the bias branch is off, vcn rests near 0 V, the pull-up raises su, and N9 pulls node a down, which turns on every PMOS including P7 and P8, so vcn rises and releases su. Once running, the pull-up sees VSG = vdd - vcn and passes at most a few tens of nA.

The trim code k (trim4 down to trim0) selects tap k, so R2(k)/R1 = (49 + k)/18. One code is 1/18 of R1, 1.4 % of the ratio at the typical optimum, and the range is 2.72 to 4.44. The nominal code is 21 (trim4, trim2 and trim0 high), the best code at tt in the tap study below.

## Operating point

The dc bench (`benches/dc.sp`) is an operating point at code 21. It reads the node set of the running state from `benches/running_state.spice`, which the studies read too. It prints no figure, and so fails, unless the solution is the running reference: V(R1) above 20 mV, R2 carrying R1's current within 20 %, and vref below vdd (design review, row 15). It prints the margin over 4 kT/q of N1, N2, N4, N4a, N5 and P8, the devices that must stay saturated, from node voltages alone, so the same bench can run on an extracted netlist.

`gurvtr headroom` runs the dc bench at every corner of the limits file, at -40, 27 and 125 C and at 1.2 and 1.6 V (30 points, the points of the supply_current row). It adds I1/I2 and I3/I2 from the device currents of P1, P2 and P3, and fails when a margin is below zero or a mirror ratio moves by more than 0.3 % from 1.2 to 1.6 V. The figures below are from one run of `gurvtr headroom` on this schematic.

| corner | supply current (uA) | vref at 27 C, 1.2 and 1.6 V (V) | vref over all six points (V) |
|---|---|---|---|
| tt | 0.524 to 0.805 | 0.6586, 0.6597 | 0.6586 to 0.6683 |
| ss_cold | 0.451 to 0.693 | 0.6720, 0.6731 | 0.6720 to 0.6817 |
| ff_hot | 0.624 to 0.958 | 0.6469, 0.6481 | 0.6469 to 0.6577 |
| sf_cold | 0.625 to 0.945 | 0.6396, 0.6407 | 0.6396 to 0.6501 |
| fs_hot | 0.451 to 0.709 | 0.6794, 0.6805 | 0.6794 to 0.6905 |

Least margin over 4 kT/q at each corner, over its six points (mV):

| corner | N1 | N2 | N4 | N4a | N5 | P8 |
|---|---|---|---|---|---|---|
| tt | 17.4 | 32.1 | 276.7 | 47.8 | 231.0 | 211.3 |
| ss_cold | 14.8 | 30.3 | 206.4 | 64.9 | 246.2 | 206.4 |
| ff_hot | 20.0 | 34.2 | 342.7 | 32.0 | 217.3 | 211.4 |
| sf_cold | 19.4 | 32.1 | 128.7 | 26.1 | 209.6 | 230.9 |
| fs_hot | 15.4 | 32.4 | 426.4 | 69.5 | 254.6 | 185.5 |

N1's least margin falls at 27 C, not at a temperature end, and N4a's at 125 C. The PMOS stack is judged by its mirror error instead, because P5 is a diode at 63 mV at fs_hot, 125 C, 1.6 V, below the edge of 137 mV, and no kit PMOS threshold allows more (design review, row 19). I3/I2 moves by at most 0.28 % from 1.2 to 1.6 V (tt, -40 C) and I1/I2 by at most 0.26 % (tt, -40 C). At fs_hot, 125 C, I3/I2 is 1.0062 at 1.2 V and 1.0080 at 1.6 V.

The supply current meets the 3 uA limit at every point, with 0.958 uA at most (ff_hot, 125 C, 1.6 V, low resistors). The supply_current row stays open until the block is laid out, because sign-off judges the extracted netlist. These figures hold the resistors flat over temperature, as ngspice does, so the silicon current at 125 C will be higher (design review, row 2).

## Trim position

`benches/study/tap_box.sh` runs `benches/study/tap_box.sp` at each kit section with nominal resistors, one folder and one ngspice thread a run. The deck reads every tap from a DC sweep of temperature from -40 to 125 C in 1 C steps at 1.2, 1.4 and 1.6 V, and stops with an error at any point that is not the running reference, by the tests of the dc bench. The box at 1.4 V alone, over temperature, is given beside the full box.

| section | best code | box at best code (%) | box at 1.4 V only (%) | vref at 27 C, 1.4 V (V) |
|---|---|---|---|---|
| tt | 21 | 1.465 | 1.286 | 0.6592 |
| ss | 21 | 1.421 | 1.259 | 0.6809 |
| ff | 21 | 1.569 | 1.381 | 0.6376 |
| sf | 21 | 1.536 | 1.358 | 0.6303 |
| fs | 19 | 1.583 | 1.406 | 0.6809 |

Every best code lies well inside the range, but the box exceeds the 1.5 % limit at ff, sf and fs. The curvature of VGS3 and V(R1) gives 1.26 to 1.41 % over temperature alone, the supply adds about 0.2 %, and the step of 1.4 % leaves up to half a step of slope error. The N4a change raised the box by 0.01 to 0.04 % against the same study on the schematic before it (1.414 to 1.540 %). This is row 14 of the design review, open under box_variation.

`VARIANT=cascode_l1 bash benches/study/tap_box.sh` runs the same study with every L 2 um device of the core (P4 to P6, P8, N4, N4a, N5) at L 1 um.

| section | best code | box at best code (%) | box at 1.4 V only (%) |
|---|---|---|---|
| tt | 21 | 1.480 | 1.304 |
| ss | 20 | 1.411 | 1.242 |
| ff | 21 | 1.586 | 1.404 |
| sf | 21 | 1.491 | 1.311 |
| fs | 18 | 1.618 | 1.449 |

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

The pair and the resistor array are described in `doc/vtref_cells.md`.
