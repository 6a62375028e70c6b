# vtref schematic

The schematic of the reference is `netlist/schematic/vtref.spice`, typed out by `gurvtr netlist` from the sizes that `gurvtr size` chose (`doc/sizing.md`). It follows the plan's core (N1 and N2 in weak inversion, R1 under N2, N3 at the foot of R2, a two-stage PMOS mirror) with three changes that the simulations of the first schematic forced: the PMOS cascode gates sit on node a, the vcn replica has no copy of N2, and the trim mux uses low-threshold devices. The reasons are rows 11 to 13 of the design review. N4a is one small device rather than units like N4, because as four units it left saturation at 125 C (row 16). N10 was added to the start-up once the block was laid out, because a supply dip could leave the block dead (row 37). The first schematic was hand-written at the first sizes, and its sizes are kept in `tests/cases/sizes_first_schematic.json`.

## Circuit

| device | role | type | size | first sizes |
|---|---|---|---|---|
| N1 | pair, reference side, diode through N4a | nfet_01v8_lvt | 4 units of W 2 um, L 1 um | L 4 um |
| N2 | pair, source on R1 (K = 8) | nfet_01v8_lvt | 32 units of W 2 um, L 1 um | L 4 um |
| dummies | ring around the 6 by 6 pair | nfet_01v8_lvt | 28 units, all terminals on vss | |
| N4 | drain-equalising cascode of N2, gate vcn | nfet_01v8_lvt | 4 units of W 2 um, L 2 um | |
| N4a | drain-equalising cascode of N1, gate vcn | nfet_01v8_lvt | one device of W 1 um, L 3 um | L 2 um |
| N3 | reference device, diode at the foot of R2 | nfet_01v8_lvt | 2 units of W 2 um, L 0.5 um | 4 units, L 4 um |
| P1, P2, P3 | first mirror stage, gate a | pfet_01v8_lvt | 4 units of W 2 um, L 20 um each | L 16 um |
| P4, P5, P6 | second mirror stage, gate a | pfet_01v8_lvt | 4 units of W 32 um, L 2 um each | W 16 um |
| P7, P8 | one unit of each stage, feeding the vcn replica | pfet_01v8_lvt | as one unit of P1 and of P4 | |
| N5 | vcn replica diode, a quarter of N4 | nfet_01v8_lvt | W 2 um, L 2 um | |
| RN | vcn replica string | res_xhigh_po_0p69 | 16 units of l 61.2 um (13.3 R1) | 22 units (12.2 R1) |
| R1 | under N2 | res_xhigh_po_0p69 | 12 units of l 6.12 um | 18 units |
| R2 | from P6 down to N3, tapped | res_xhigh_po_0p69 | 56 units of l 6.12 um, tap k above unit 25 + k | 80 units, tap k above unit 49 + k |
| resistor dummies | row ends | res_xhigh_po_0p69 | 4 units, both ends on vss | |
| P10 | start-up pull-up, gate vcn | pfet_01v8 | 3 in series, W 0.42 um, L 8 um | |
| N8 | start-up pull-down, gate vcn | nfet_01v8_lvt | W 1 um, L 1 um | |
| N9 | start-up injector into node a | nfet_01v8 | W 0.42 um, L 1 um | |
| N10 | start-up bypass of N4 from node a to n2d, gate g, in the NMOS group | nfet_01v8_lvt | W 1 um, L 2 um | |
| mux | 31 two-to-one cells in a binary tree | lvt transmission gates | nfet W 1 um, L 0.15 um, pfet W 1 um, L 0.35 um | |
| trim inverters | complement and buffered bit of each trim input | nfet_01v8, pfet_01v8 | W 0.42 um, L 0.5 um | |

The cascode gates of P4 to P6 are tied to node a. P4 to P6 are 160 times the W/L of P1 to P3, so the first stage runs at VSG(P2) - VSG(P5). No vcp branch is needed, and no second loop forms through one.

N5 sits on RN and carries a quarter of a core branch at a quarter of N4's width, so N4's source, and with it N2's drain, sits near RN/(4 R1) V(R1), 3.3 V(R1). This follows V(R1) over corner and temperature. N4a has a twelfth of N4's W/L, so its gate-source voltage is higher than N4's and n1d sits below n2d. N4a's drain is node g, only VGS(N1) above ground, so N1 and N4a share VGS(N1), and at 125 C that leaves little for either. The sizing search holds both at 10 mV or more over 4 kT/q.

The start-up has two parts. P10, N8 and N9 start the block from 0 V. There vcn rests near 0 V, the pull-up raises su, and N9 pulls node a down, which turns on every PMOS including P7 and P8, so vcn rises and releases su. Once running, the pull-up sees VSG = vdd - vcn and passes at most a few tens of nA.

A supply dip leaves vcn charged, near 0.3 V, and N8 then holds su low, so N9 does not act. The replica's few nA hold vcn too low for N4 and N4a to pass a core current. N4a sinks less than P4 sources, so g rises towards vdd and N1 and N2 fall into triode. N10 answers this state. Its gate is g and it lies beside N4 from node a to n2d, so with g near vdd it joins node a to N2, which pulls node a down. The mirror currents rise, vcn follows through P8, N4a takes P4's current, and g falls back to VGS(N1), which turns N10 off. Running, N10 sees at most 0.31 V from g to n2d (g minus n2d from the dc bench's printed drain voltages, at the 30 points of the extracted block). Whatever it leaks flows through N2 as N4's current does, so it changes neither the current balance at node a nor the mirror ratios.

The trim code k (trim4 down to trim0) selects tap k, so R2(k)/R1 = (25 + k)/12. One code is 1/12 of R1, 2.2 % of the ratio at the typical optimum, and the range is 2.08 to 4.67. The nominal code is 20 (trim4 and trim2 high), the best code at tt in the core deck of `gurvtr size`. The netlist carries `vtref_r1_units`, `vtref_r2_units` and `vtref_nominal_code` on a `.param` line, and the benches take the running-state test and the trim inputs from them.

## Operating point

The dc bench (`benches/dc.sp`) is an operating point at the nominal code. It reads the node set of the running state from `benches/running_state.spice`, which the studies read too. It prints no figure, and so fails, unless the solution is the running reference: V(R1) above 20 mV, R2 carrying R1's current within 20 %, and vref below vdd (design review, row 15). It prints the margin over 4 kT/q of N1, N2, N4, N4a, N5 and P8, the devices that must stay saturated, from node voltages alone, so the same bench can run on an extracted netlist.

`gurvtr headroom` runs the dc bench at every corner of the limits file, at -40, 27 and 125 C and at 1.2 and 1.6 V (30 points, the points of the supply_current row). It adds I1/I2 and I3/I2 from the device currents of P1, P2 and P3, and fails when a margin is below zero or a mirror ratio moves by more than 0.3 % from 1.2 to 1.6 V. The figures below are from one run of `gurvtr headroom` on the sized schematic.

| corner | supply current (uA) | vref at 27 C, 1.2 and 1.6 V (V) | vref over all six points (V) |
|---|---|---|---|
| tt | 0.765 to 1.227 | 0.6804, 0.6812 | 0.6804 to 0.6874 |
| ss_cold | 0.659 to 1.059 | 0.7002, 0.7014 | 0.7002 to 0.7072 |
| ff_hot | 0.908 to 1.456 | 0.6619, 0.6628 | 0.6619 to 0.6711 |
| sf_cold | 0.909 to 1.447 | 0.6522, 0.6531 | 0.6522 to 0.6616 |
| fs_hot | 0.659 to 1.071 | 0.7101, 0.7110 | 0.7101 to 0.7172 |

Least margin over 4 kT/q at each corner, over its six points (mV):

| corner | N1 | N2 | N4 | N4a | N5 | P8 |
|---|---|---|---|---|---|---|
| tt | 18.8 | 44.8 | 222.7 | 32.7 | 258.1 | 78.7 |
| ss_cold | 17.1 | 42.8 | 155.4 | 51.0 | 273.1 | 78.5 |
| ff_hot | 20.5 | 46.9 | 284.8 | 16.6 | 244.4 | 72.7 |
| sf_cold | 19.7 | 44.7 | 75.5 | 11.0 | 236.8 | 97.6 |
| fs_hot | 18.0 | 45.0 | 370.5 | 56.4 | 281.1 | 53.1 |

N4a's least margin falls at 125 C and 1.6 V (11.0 mV at sf_cold, against 11.5 mV in the core deck of `gurvtr size`). The PMOS stack is judged by its mirror error instead, because P5 is a diode at 66 mV at fs_hot, 125 C, below the edge of 137 mV, and no kit PMOS threshold allows more (design review, row 19). I3/I2 moves by at most 0.19 % from 1.2 to 1.6 V (fs_hot, 125 C, 1.0019 to 1.0038) and I1/I2 by at most 0.15 % (ff_hot, -40 C).

The supply current meets the 3 uA limit at every point, with 1.456 uA at most (ff_hot, 125 C, 1.6 V, low resistors), and the 1.5 uA the sizing allows as simulated. The first schematic drew 0.958 uA there, and the larger current comes from R1 at 12 units instead of 18. Sign-off judges the extracted block, whose figures are in `doc/vtref_layout.md`. These figures hold the resistors flat over temperature, as ngspice does; the core deck of `gurvtr size` gives 1.81 uA at most with the kit's stated drift.

## Trim position

`benches/study/tap_box.sh` runs `benches/study/tap_box.sp` at each kit section with nominal resistors, one folder and one ngspice thread a run. The deck reads every tap from two DC sweeps of temperature in 1 C steps at 1.2, 1.4 and 1.6 V, from 27 C up to 125 C and from 27 C down to -40 C, because a sweep started at -40 C from the node set landed on the non-physical state at sf for several sizes of the search, and stops with an error at any point that is not the running reference, by the tests of the dc bench. The box at 1.4 V alone, over temperature, is given beside the full box. The table below is the sized schematic's run inside `benches/study/model_check.py` (candidate rank1, the chosen size, with N10, the run of "Sizing of vtref", section Model check).

| section | best code | box at best code (%) | box at 1.4 V only (%) | vref at 27 C, 1.4 V (V) |
|---|---|---|---|---|
| tt | 20 | 1.043 | 0.916 | 0.6808 |
| ss | 19 | 1.027 | 0.901 | 0.7030 |
| ff | 20 | 1.092 | 0.960 | 0.6532 |
| sf | 20 | 1.135 | 1.005 | 0.6435 |
| fs | 19 | 1.055 | 0.923 | 0.7127 |

Every best code lies inside the range, and the box is under the 1.5 % limit at every section but above the 1.0 % stretch row. The curvature of VGS3 and V(R1) gives 0.90 to 1.01 % over temperature alone, the supply adds about 0.13 %, and the step of 2.2 % of the ratio leaves up to half a step of slope error. The first schematic gave 1.42 to 1.58 % at the same sections (best codes 19 to 21 of its own range), above the limit at ff, sf and fs (design review, row 14).

The box bench of sign-off (`benches/box.py` with its deck `box_point.sp`) makes the same measurement at the five corners of the limits file, where the resistors sit at their corner levels, and confirms the best code through the mux at both temperature and supply ends. It runs ngspice with the kit's own settings (`ngbehavior=hsa`), which the tap study above does not. The figures below are from `signoff sim signoff/vtref.toml box --schematic`. The predicted codes and the proof that they lie within one step are in `doc/proof.md`.

| corner | best code | box at best code (%) | margin to 1.5 % | vref at 27 C, 1.4 V (V) | vref against its tap through the mux (uV) |
|---|---|---|---|---|---|
| tt | 20 | 1.042 | 0.458 | 0.6808 | 0.3 |
| ss_cold | 21 | 0.985 | 0.515 | 0.7054 | 0.9 |
| ff_hot | 18 | 1.132 | 0.368 | 0.6520 | 0.1 |
| sf_cold | 18 | 1.142 | 0.358 | 0.6415 | 1.5 |
| fs_hot | 20 | 1.030 | 0.470 | 0.7105 | 1.3 |

At ss_cold the box meets the 1.0 % stretch row on the schematic. Against the last run of the bench without the kit's settings, the best code moved from 20 to 21 at ss_cold (box 1.002 % before) and from 19 to 18 at ff_hot (1.142 % before).

`VARIANT=cascode_l1 bash benches/study/tap_box.sh` runs the same study with every L 2 um device of the core (P4 to P6, P8, N4 and N5) at L 1 um. On the first schematic it changed the box by -0.05 to +0.04 % and moved the best code at ss and fs by one; it has not been run on the sized schematic.

## Mismatch

The mc bench (`benches/mc.sp`) is the operating point of the dc bench at the nominal code, 27 C and 1.4 V, with the same tests of the running state, printing vref. Sign-off runs it at tt with the kit's mismatch switched on and 40 fixed seeds, untrimmed. On the sized schematic (`signoff sim signoff/vtref.toml mc --schematic`) the 40 samples give vref from 0.6611 to 0.7038 V, a mean of 0.6817 V and a sigma of 10.12 mV, so sigma/mean is 1.48 % against the 2 % row.

| source | sigma/mean |
|---|---|
| `gurvtr size` prediction (Pelgrom pair coefficients and the core deck's offset slopes) | 1.32 % |
| mc bench in sign-off, 40 seeds, flat schematic without N10 | 1.17 % |
| mc bench in sign-off, 40 seeds, schematic in cells without N10 | 1.44 % |
| mc bench in sign-off, 40 seeds, schematic in cells with N10 | 1.48 % |
| `benches/study/mc_op.sh`, 40 copies at tt_mm, seeds 20261225 to 20261229, without N10 | 1.42 % |

The sign-off runs hold the same seeds. Grouping the block into cells, and later adding N10, changed the order in which ngspice expands the devices, and so which random draw each device takes, and the estimate moved from 1.17 to 1.44 and 1.48 %. A sigma estimated from 40 samples carries a standard error of about 11 %, so these moves are within about 1.5 standard errors of a difference, and the prediction of 1.32 % lies within the scatter of the Monte Carlo runs. The prediction's own bias is low, because the extracted nfet Pelgrom coefficient is 8 % below the kit's (`doc/sizing.md`, Hand checks), and it leaves out the mismatch of N4, N4a and the cascodes.

## Supply rejection

The psrr bench (`benches/psrr.sp`) puts 1 V of AC on vdd with 1 pF on vref at the nominal code, after the tests of the running state on its operating point, and prints 20 log(vdd/vref) at 1 kHz (and at 10 Hz, for reference). Sign-off runs it at every corner at -40, 27 and 125 C and at 1.2 and 1.6 V. The figures below are from `signoff sim signoff/vtref.toml psrr --schematic`.

| corner | least PSRR at 1 kHz (dB) | at | margin to 40 dB | most (dB) |
|---|---|---|---|---|
| tt | 44.94 | 125 C, 1.2 V | 4.94 | 53.97 |
| ss_cold | 45.03 | 125 C, 1.2 V | 5.03 | 53.96 |
| ff_hot | 44.03 | 125 C, 1.2 V | 4.03 | 53.89 |
| sf_cold | 47.29 | 125 C, 1.2 V | 7.29 | 54.18 |
| fs_hot | 40.04 | 125 C, 1.2 V | 0.04 | 53.72 |

At 1 kHz the rejection lies within 0.8 dB of its value at 10 Hz. It falls at 125 C and 1.2 V at every corner, where P6 runs out of drain voltage. At fs_hot there, P3's drain sits at 0.899 V and the top of R2 (t31) at 0.794 V, so P6 has 105 mV against 4 kT/q of 137 mV, and the rejection climbs from 40.0 to 46.7, 50.0 and 52.3 dB at 1.25, 1.3 and 1.4 V (`signoff sim signoff/vtref.toml psrr --schematic --corner fs_hot --at temp=125 --at vdd=1.2,1.25,1.3,1.4`). The row is met with 0.04 dB to spare, which leaves nothing for the layout's parasitics (design review, row 24).

Without N4 the rejection falls to 22.5 to 27.4 dB at the 30 points (`signoff sim signoff/vtref.toml psrr --schematic` on a copy with the patch of the fault cascode_deleted, section Faults).

## Faults

Each planted fault is a patch in `tests/faults/` that sign-off applies to a copy of the project, where it rebuilds what the patch touches and runs the one row that must fail on the extracted block. The figures are from `signoff run signoff/vtref.toml`.

| fault | patch | row | result |
|---|---|---|---|
| cascode_deleted | N4 removed from the sizes (0 units), N2's drain joined to node a, netlist and layout rebuilt | box_variation | caught, 3.34 to 4.08 % at the five corners |
| n2_width_halved | N2 at 16 units (K 4), the pair array 5 by 4, netlist and layout rebuilt | box_variation | caught, 3.91 to 4.61 % at the five corners |
| ratio_three_steps | the predicted ratio of `gurvtr trim` moved up by three steps | ratio_agreement | caught, 3.23 to 3.70 steps |
| bypass_deleted | N10 removed from the netlist generator and the layout script, netlist and layout rebuilt | restart_after_dip | caught, 46 of 120 samples over 200 us: 10 of 40 at ss_cold (2 not back at 300 us), 36 of 40 at sf_cold (28 not back), none at tt (22.3 to 38.9 us) |

cascode_deleted is judged on box_variation, because psrr_1khz is open on the extracted block and sign-off refuses a fault on a row that fails already.

## Start-up

The startup bench (`benches/startup.py`, decks `startup.sp` and `startup_dead.sp`) starts the block with 1 pF on vref at the nominal code, at the corner's supply and at -40 and 125 C. Its final value is an operating point of the running reference at the same corner, temperature and supply, never the end of a transient, and the start time is the last time the output lies more than 1 % from it. A run fails when the output ends more than 1 % from the final value, so a reference that never starts cannot read as settled. Set trim bits follow vdd through 0 V sources, as on-chip logic would.

- A supply ramp from 0 V in 10 us, run to 500 us, at every corner. Its start time, counted from the start of the ramp, is the figure of the startup_time row.
- At ss_cold and sf_cold, the two cold corners at 1.2 V, two more starts must settle: dead at full supply, where switches close over the first microsecond from the running state, hold node a at vdd and g, vcn and su at 0 V until 50 us and then let go, and a ramp from 0 V in 10 ms, run to 12 ms.

Steps are at most 50 ns (2 us on the 10 ms ramp). A dead start also needs the output below half its final value at the release. R1's top below -0.1 V after the release, or a tap outside 0 V to vdd at the end, marks the run non-physical (design review, row 15), and it fails. The figures below are from `signoff sim signoff/vtref.toml startup --schematic`, code 20.

| corner | temperature (C) | 10 us ramp (us) | dead, from the release (us) | 10 ms ramp (us) | final value (V) |
|---|---|---|---|---|---|
| tt | -40 | 21.6 | | | 0.6862 |
| tt | 125 | 19.7 | | | 0.6870 |
| ss_cold | -40 | 33.6 | 11.2 | 7801 | 0.7057 |
| ss_cold | 125 | 22.6 | 13.3 | 8619 | 0.7038 |
| ff_hot | -40 | 19.0 | | | 0.6680 |
| ff_hot | 125 | 17.6 | | | 0.6721 |
| sf_cold | -40 | 33.9 | 12.2 | 8310 | 0.6566 |
| sf_cold | 125 | 19.8 | 10.6 | 8457 | 0.6607 |
| fs_hot | -40 | 21.5 | | | 0.7172 |
| fs_hot | 125 | 20.6 | | | 0.7166 |

The worst 10 us start, 33.9 us at sf_cold and -40 C, leaves 166 us to the 200 us limit. On the 10 ms ramp the reference follows the supply and settles once the supply passes about 0.6 to 0.8 of its final value, so that time measures the ramp, not the start-up. During the dead hold the output stays at 31 uV or less, because the hold also grounds t31.

`benches/study/startup_cases.sh` runs the same three starts at every kit section, both temperature ends and both supplies (44 cases), outside CI. On the first sizes all 44 settled, the dead starts in 10.4 to 14.7 us and the 10 us ramps in 18.9 to 43.4 us. With its switches closed at time 0, the dead case at sf, -40 C, 1.6 V began on a non-physical state (tap 0 at 2.87 V and tap 21 at -0.33 V, core running), which is why the switches close over the first microsecond. The study has not been run on the sized netlist.

## Restart after a supply dip

A dip of the supply to 0.5 V for 50 us, with a 10 us ramp back, leaves vcn charged near 0.3 V while the core is starved (section Circuit). The restart bench (`benches/restart.py`, decks `restart_op.sp` and `restart.sp`) starts the block at full supply from that state: node a and g at 0.59 V, vcn at 0.29 V, su at 0 V and the sources of P1 to P3 and P7 at vdd - 0.13 V, held by `.ic` for the first point of the transient, with every other node solved from them, 1 pF on vref and code 20. The dip itself is not simulated, because on the way down the kit's xhigh_po voltage term sends the string to a non-physical state.

The final value is an operating point of the running reference, as in the startup bench, and the figure is the last time the output lies more than 1 % from it, over a run of 300 us in steps of at most 0.5 us. A sample whose output is not back within 1 % at the end reads as the whole run. Where no operating point of the running reference is found, the end of the run stands in for it only if it passes the same running-state test, and otherwise the sample reads as the whole run too.

- Each first solution comes from gmin stepping, then from a Newton run and then from source stepping alone, each only while ngspice reports an error or the result is not what the run needs (not the running reference for the final value, not physical for the transient).
- A transient is not physical when vref, a, n2d, n3 or t31 leaves 0 V to vdd by more than 50 mV, R1's top falls below -0.1 V, or a tap ends outside the supply. A physical transient is never run again, settled or not.

The row restart_after_dip holds the figure to 200 us at ss_cold, sf_cold and tt, all at -40 C and 1.2 V, each with the 40 fixed seeds of the kit's mismatch. On the schematic (`signoff sim signoff/vtref.toml restart --schematic`) the 120 samples are back in 8.17 to 12.34 us, each from its operating point and without a second start.

## Cell layouts

The pair and the resistor array are described in `doc/vtref_cells.md`.
