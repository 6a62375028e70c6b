# Curvature correction of vtref

The correction injects into n3, below R2, a current Ix that a generator forces to VGS/Rx, where VGS is the gate-source voltage of a unit of N1 at N1's current density and Rx is a string of the same res_xhigh_po unit as R1 and R2. Ix does not flow in the ladder, so it only reshapes N3's current over temperature. N3 then carries I + Ix, with I rising and Ix falling with temperature as ngspice simulates the kit, which flattens VGS3 and takes most of the bow out of the output. Because Ix/I is VGS over V(R1) times a ratio of like resistor units, it holds its value when the kit's stated xhigh_po drift is applied, and the correction works in both columns of the box.

The generator has no zero-current state of its own. It is fed from node a through units of the PMOS mirror, so it starts when the core starts and stops when the core stops.

We built it at transistor level on the sized schematic, chose its knobs by the best-code box in both columns and by supply current, and found that the current budget forces a change of the core as well. The tables below compare the sized schematic with the corrected block.

## Circuit

| device | role | type | size |
|---|---|---|---|
| PS1, PS2 | sense feed, two units of each mirror stage, gates on node a | pfet_01v8_lvt | 2 units of W 2 um, L 20 um and 2 units of W 32 um, L 2 um |
| NS | sense device at N1's current density, gate on x (top of Rx), drain xd | nfet_01v8_lvt | one unit of N1, W 2 um, L 1 um |
| NA | loop amplifier, gate on xd, drain pg | nfet_01v8_lvt | W 1 um, L 2 um |
| PG1, PG2 | mirror reference, gate of PG1 on pg, cascode gate on node a | pfet_01v8_lvt | one stack of a P3 and a P6 unit |
| PX1, PX2 | drive into Rx, gates pg and a | pfet_01v8_lvt | 4 stacks of a P3 and a P6 unit |
| RX | Rx, x to vss | res_xhigh_po_0p69 | 160 units of l 6.12 um (3.09 MOhm at tt) |
| PK1, PK2 | copy into n3, gates pg and a | pfet_01v8_lvt | 16 stacks of a P3 and a P6 unit |
| RC, CC | compensation of the loop, from xd through RC to node xc and the gates of CC, whose drain, source and body sit on vss | res_xhigh_po_0p69, nfet_01v8_lvt | 40 units of l 6.12 um (0.77 MOhm), 8 gates of W 10 um, L 10 um |

Every PMOS stack of the generator is a P3 unit with a P6 unit below it, the cascode gate on node a like P6's. The copy into n3 therefore has P6's output resistance and the same drain voltage on its lower device as P3, and the reference, the drive and the copy match each other. Units are repeated instances.

The correction changes the core as well (section Core change):

| knob | sized schematic | corrected block |
|---|---|---|
| R1 | 12 units | 24 units, two in series for each unit of the ratio |
| R2 | 25 units below tap 0, one a code (56 units) | 60 units below tap 0, two a code (122 units) |
| ratio at code k | (25 + k)/12 | (30 + k)/12 |
| RN | 16 units of l 61.2 um | 30 units |
| N1, N2 | 4 and 32 units (K 8) | 2 and 16 units (K 8) |
| N3 | 2 units of W 2 um, L 0.5 um | 4 units |
| nominal code | 20 | 24 |

The netlist of the corrected block is written by `benches/study/curvature/variant.py` from the built schematic, with every knob as an argument:

    .venv/bin/python benches/study/curvature/variant.py build/netlist/vtref.spice OUT.spice \
        --scale 2 --n1-units 2 --n3-units 4 --rn-units 30 --r2-base 30 --nominal-code 24 \
        --sense-feed 2 --copy-units 16 --rx-units 160 --comp-cap-units 8 --comp-res-units 40

The ports of subckt vtref are unchanged. The netlist keeps `vtref_r1_units=12` and `vtref_r2_units=61` on its `.param` line, counted in steps of two units, so the benches' tests of the running state and the box bench's ratio read the ladder as before.

## How it works

The two sense-feed stacks carry half of a core branch, and NS, one unit of N1, carries it, so NS runs at N1's current density. NS's gate is the top of Rx. If x sits below VGS(NS), NS sinks less than the feed, xd rises, NA pulls pg down, and the PX stacks push more current into Rx until x equals VGS(NS). The loop inverts twice through NS and NA, so it is a negative feedback loop. At DC the only path out of xd is NS's drain, so V(x) equals VGS(NS) at the fed current whatever the loop gain. The PK stacks copy the Rx current four times over into n3:

    Ix = (16/4) VGS(NS) / Rx

| figure at tt, 1.2 V | -40 C | 27 C | 125 C |
|---|---|---|---|
| Ix, as simulated (uA) | 0.583 | 0.516 | 0.428 |
| I3 (uA) | 0.117 | 0.143 | 0.186 |
| Ix/I3 | 4.97 | 3.60 | 2.30 |
| Ix, with drift (uA) | 0.489 | 0.516 | 0.566 |
| Ix/I3, with drift | 4.96 | 3.60 | 2.37 |

With the drift Ix rises with temperature, because Rx falls faster than VGS, but I3 rises in nearly the same proportion, so the ratio that shapes VGS3 is nearly the same in both columns (`points.py`, folder `build/study/curvature/corrected/points`).

Start-up needs nothing new. While the core is dead, node a sits at vdd, the sense feed and every generator stack are off, and x, xd and pg carry no current. Once the core runs, the feed turns NS's drain up, NA turns on and pg falls. A state with x high cannot hold, because NS would then sink more than its feed, pull xd to ground and turn the drive off. The loop is checked in section Loop stability and the start-up in section Start-up.

The loop has three poles below 1 MHz: pg, a high resistance (one diode stack) loaded by 21 gates of W 2 um, L 20 um, near 15 kHz; xd; and x, with 3.09 MOhm. Without compensation its gain is 49 to 58 dB, it crosses unity at 0.8 to 1.7 MHz and its phase margin is -74 to -88 degrees at the 30 points, so it oscillates (`loop.py` on s2_k16_rx160, the halved core with 4 pair units). A series RC from xd to vss puts the dominant pole at xd and a zero near the pg pole. We swept the reference stacks (1, 2, 4), the gate capacitors (2 to 12 of W 10 um, L 10 um) and the series resistor (3 to 40 units) at tt on the same core (`loop.py --corners tt --no-kick`, folders `build/study/curvature/cmp_*`). Eight capacitors with 40 units gave 59 to 66 degrees with one reference stack. With 20 units the margin fell to 39 degrees at 125 C, and a resistor of 10 units or less left it under 25 degrees everywhere.

## Choice of the knobs

The knob that matters is Ix/I, and the copy ratio sets it at a fixed Rx. The drive uses four stacks, so the Rx current is about 0.9 of a core branch at 27 C and Rx is 80 units on the sized core and 160 on the halved one. Each row below is one `box_study.py` run (best-code box at the five corners of the limits file, 1 C steps, both columns) and, where given, one `points.py` run (30 points of the supply_current row), folder `build/study/curvature/NAME`.

| core | copy stacks | Ix/I at 27 C | worst box, simulated | worst box, with drift | best codes, simulated and with drift | max supply current, simulated and with drift (uA) | least PSRR as simulated (dB) | name |
|---|---|---|---|---|---|---|---|---|
| sized | none | 0 | 1.142 % | 1.343 % | 18 to 20, 10 to 11 | 1.456, 1.831 | 40.04 | base |
| sized, Rx 80 | 8 | 1.8 | 0.988 % | 1.239 % | 20 to 21, 10 to 11 | | | k8_rx80 |
| sized, Rx 80 | 12 | 2.7 | 0.879 % | 1.161 % | 19 to 20, 10 | 2.585, 3.291 | 29.97 | k12_rx80 |
| sized, Rx 80 | 16 | 3.6 | 0.917 % | 1.086 % | 18 to 20, 9 | | | k16_rx80 |
| sized, Rx 80 | 20 | 4.5 | 0.829 % | 1.126 % | 18 to 19, 8 to 9 | | | k20_rx80 |
| sized, Rx 80 | 24 | 5.4 | 0.874 % | 1.102 % | 17 to 18, 8 | | | k24_rx80 |
| halved currents, N1 4 units | none | 0 | 1.131 % | 1.373 % | 23 to 26, 15 to 16 | | | s2_base |
| halved currents, N1 4 units | 16 | 3.5 | 0.796 % | 1.123 % | 24 to 25, 15 | 1.337, 1.699 | 44.50 | s2_k16_rx160 |
| halved currents, N1 4 units | 20 | 4.5 | 0.803 % | 1.042 % | 23 to 25, 14 to 15 | | | s2_k20_rx160 |
| halved currents, N1 2 units, N3 2 units | 12 | 2.7 | 0.972 % | 1.208 % | 24 to 25, 14 to 15 | 1.363, 1.728 | 43.71 | s2n2_k12 |
| halved currents, N1 2 units, N3 2 units | 16 | 3.6 | 0.910 % | 1.201 % | 23 to 24, 13 to 14 | 1.483, 1.884 | 42.26 | s2n2_k16 |
| halved currents, N1 2 units, N3 2 units | 20 | 4.5 | 0.938 % | 1.184 % | 22 to 24, 13 | 1.603, 2.039 | 40.90 | s2n2_k20 |
| halved currents, N1 2 units, N3 2 units, RN 30, base 25 | 16 | 3.6 | 0.923 % | 1.211 % | 23 to 24, 13 to 14 | 1.487, 1.888 | 40.43 | f2 |
| halved currents, N1 2 units, N3 4 units, RN 30, base 30 | 16 | 3.6 | 0.970 % | 1.181 % | 23 to 24, 13 to 14 | 1.487, 1.888 | 39.91 | corrected |

On the sized core the simulated box is flat from Ix/I of about 2.7 upwards, and the box with drift keeps improving to about 3.6, as the plan's feasibility run found. The box meets both targets at Ix/I of 2.7 or more, but the current does not. The injection, the Rx current and the feeds add about 1.1 uA at 125 C, and with the drift the block exceeds the 3 uA limit. The same run shows the second cost. N3 carries 3.7 times its current at 27 C, so VGS3, the output and the top of the ladder rise by 50 to 60 mV, and P6's drain-source voltage at fs_hot, 125 C, 1.2 V falls from 105 to 58 mV, which drops the PSRR to 30 dB.

We chose 16 copy stacks (Ix/I of 3.6 at 27 C). The choice is made on the box with drift, as the plan asks. It falls up to 16 stacks on the sized core and only slowly beyond on the halved core (1.201 to 1.184 % from 16 to 20 stacks), while 20 stacks cost another 0.12 uA and push the simulated supply current over 1.5 uA.

## Core change

The supply current of the corrected block must stay under 1.5 uA as simulated, so every current of the core is halved. Every unit of R1, R2 and RN becomes two units in series, which keeps every resistor ratio and the code step of 1/12 of R1. Halving the current alone halves the density of N1 and lowers VGS(N1) by about n Vt ln 2, 35 mV at 125 C. N1 and N4a share VGS(N1), and their margins over 4 kT/q add up to VGS(N1) - 8 kT/q (the plan, section Operating point), so N4a fell to -29 mV at sf_cold, 125 C, 1.6 V (s2_k16_rx160). No split between N1 and N4a can mend that. We therefore halved the pair's width as well, N1 to 2 and N2 to 16 units at K 8, which restores N1's density. Two fewer RN units (30 instead of 32) lower vcn and move margin from N1 to N4a. N4a's least margin rises from -2.1 to 15.4 mV (sf_cold, 125 C, 1.6 V), and N1's falls from 22.4 to 11.8 mV (ss_cold, -40 C, 1.2 V, with drift). The halved pair costs mismatch (section Mismatch).

N3 grows to 4 units. With 2 units the box with drift reached 1.211 % at fs_hot (f2), with 4 units 1.181 % (corrected), and the larger N3 lowers its share of the mismatch. N3 at lower density lowers VGS3, so the zero-TC ratio moves up (section Trim range).

Keeping the pair at 4 units with halved currents gave the best box of every core (0.80 % as simulated, 1.04 to 1.12 % with drift), so the pair's density is a curvature knob of its own, but it leaves N4a out of saturation. Doubling the pair's length instead restores the density at the same width, but without the correction it moved every best code to the top tap with a box of 1.50 to 1.65 % as simulated (s2L2_base), so we dropped it.

## Results

Both designs were run with the same scripts. The sized schematic is the built netlist (`build/study/curvature/base`), the corrected block the netlist of section Circuit (`build/study/curvature/corrected`). The changed core without the correction (`build/study/curvature/core`) is given where it separates the two causes.

### Best-code box

`box_study.py` runs the box bench of sign-off on each netlist at the five corners of the limits file, as simulated and with every xhigh_po unit (Rx, RC and RN included) replaced by a resistor of its 27 C value with the corner's tc1 and tc2, as the drift study does.

| corner | sized: code, box simulated | sized: code, box with drift | corrected: code, box simulated | corrected: code, box with drift |
|---|---|---|---|---|
| tt | 20, 1.043 % | 11, 1.343 % | 24, 0.799 % | 14, 1.028 % |
| ss_cold | 20, 1.001 % | 11, 1.255 % | 24, 0.736 % | 14, 1.019 % |
| ff_hot | 19, 1.142 % | 10, 1.338 % | 23, 0.864 % | 14, 1.130 % |
| sf_cold | 18, 1.142 % | 10, 1.334 % | 23, 0.818 % | 14, 1.124 % |
| fs_hot | 20, 1.029 % | 11, 1.287 % | 23, 0.970 % | 13, 1.181 % |

The changed core without the correction (`core`, same ladder and base) shows what each change does:

| corner | changed core: code, box simulated | changed core: code, box with drift |
|---|---|---|
| tt | 25, 1.065 % | 16, 1.344 % |
| ss_cold | 26, 0.976 % | 16, 1.374 % |
| ff_hot | 24, 1.139 % | 16, 1.474 % |
| sf_cold | 24, 1.118 % | 15, 1.465 % |
| fs_hot | 25, 1.344 % | 16, 1.530 % |

The halved currents and the halved pair make the box worse than the sized schematic's at fs_hot (1.344 and 1.530 %), and the correction takes 0.37 % off the worst corner as simulated and 0.35 % with the drift.

### Supply current and PSRR

`points.py` runs an operating point and an AC analysis at the nominal code with 1 pF on vref at the 30 points of the supply_current row, in both columns.

| corner | sized: max supply current, simulated and with drift (uA) | corrected: max supply current, simulated and with drift (uA) | sized: least PSRR at 1 kHz, simulated and with drift (dB) | corrected: least PSRR at 1 kHz, simulated and with drift (dB) |
|---|---|---|---|---|
| tt | 1.227, 1.574 | 1.283, 1.662 | 44.95, 39.20 | 45.84, 42.32 |
| ss_cold | 1.059, 1.386 | 1.134, 1.499 | 44.89, 38.86 | 45.13, 41.11 |
| ff_hot | 1.456, 1.831 | 1.487, 1.888 | 44.19, 38.34 | 45.91, 42.55 |
| sf_cold | 1.447, 1.823 | 1.458, 1.856 | 47.29, 43.36 | 47.80, 45.81 |
| fs_hot | 1.071, 1.396 | 1.163, 1.531 | 40.04, 32.34 | 39.91, 34.56 |

Every maximum of the supply current lies at 125 C and 1.6 V, and every minimum of the PSRR at 125 C and 1.2 V, in both designs and both columns. The changed core alone draws 0.747 uA at most as simulated (ff_hot, 125 C, 1.6 V, with sf_cold at 1.6 V, 125 C missing from its run), so the correction costs 0.74 uA there, half of the budget.

The PSRR at 125 C and 1.2 V is set by P6's drain-source voltage. At fs_hot there P6 keeps 105 mV in the sized schematic, 173 mV in the changed core and 112 mV in the corrected block. The halved currents and the shorter stretch of ladder above the nominal code (6 or 7 codes instead of 11) give P6 about 70 mV more, and the correction takes 60 mV of it back, because it raises the output from 0.718 to 0.775 V. Against the changed core alone the correction costs 6.3 dB (46.18 to 39.91 dB). Against the sized schematic the rejection is nearly unchanged, but at 39.91 dB it falls under the 40 dB row of the limits file, which the sized schematic meets by 0.04 dB. With the drift the currents at 125 C are 1.3 times higher, P6 keeps 72 mV (sized) and 83 mV (corrected), and every corner loses 2 to 8 dB.

Every device of the core that must stay saturated keeps at least 11.8 mV over 4 kT/q at the 30 points in both columns (N1, ss_cold, -40 C, 1.2 V, with drift), and every device of the generator at least 92 mV (PK1, the lower device of the copy, ss_cold, -40 C, 1.2 V). These margins leave out P6 and PG2. The review found P6 at -41 mV over 4 kT/q at fs with nominal resistors, 125 C, 1.2 V, and PG2 down to -126 mV there, and the corrected block at 37.33 dB of supply rejection at that point (design review, rows 25 and 27).

### Mismatch

`mc.py` runs the operating point of the mc bench at tt_mm, 27 C, 1.4 V and the nominal code, 8 copies a run in 5 runs with seeds 20261225 to 20261229, the same for both designs. In the column with drift the ideal drift resistors draw the kit's body mismatch of an xhigh_po unit (4.64 % over the square root of the unit's area in um2) through agauss, and the transistors draw the kit's mismatch as usual. At 27 C both columns hold the same resistances, so they differ only by the draw of the resistor mismatch.

| design | sigma/mean, simulated | sigma/mean, with drift | mean (V) |
|---|---|---|---|
| sized | 1.421 % | 1.391 % | 0.6817 |
| corrected | 1.541 % | 1.572 % | 0.7400 |

The correction adds NS against N1, the PG reference against the PX and PK stacks, and Rx against R1, and the halved pair has half the gate area of the sized one. The sigma rises by 0.12 % as simulated and is over the 1.5 % target in both columns. The changed core without the correction gives 2.065 % on the same seeds (`mc.py`, folder `build/study/curvature/core/mc`, as simulated), and the review gave 2.31 % on its own seeds (design review, row 28). The halved pair is therefore the cost, and the injection lowers the output's sensitivity to it, because most of N3's current is then Ix, which the pair's offset does not move.

`mc_box.py` sweeps every tap of the same 40 samples (same seeds, 1 C steps, 1.2, 1.4 and 1.6 V) and takes each sample's code of least box. In the sized schematic the code of least box spreads from 18 to 21 (sigma 0.61 codes) as simulated and from 10 to 11 (0.51 codes) with the drift, with a box at the own code of 1.021 % on average and 1.068 % at most as simulated, 1.325 % and 1.376 % with the drift (folder `build/study/curvature/base/mc_box`).

| corrected block | best code of the samples | box at the own best code, mean and largest |
|---|---|---|
| simulated | 23 to 24, mean 23.68, sigma 0.47 codes | 0.800 %, 0.864 % |
| with drift | 13 to 15, mean 13.90, sigma 0.38 codes | 1.063 %, 1.132 % |

Mismatch moves the code of least box by less than half a code a sigma, because the pair's and N3's threshold offsets are nearly constant over temperature and shift the output without tilting it. Trimmed for least box, every sample at tt stays under both box targets.

### Loop stability

`loop.py` opens each loop at a gate, with 1 GH to close it at DC and 1 GF to carry the test signal, and runs an AC analysis at the 30 points. The core's self-biased loop is opened at N2's gates and is a positive feedback loop, stable while its gain stays below 1 at every frequency. The correction loop is opened at NS's gate. The kick is a 20 nA pulse of 1 us into node a at 20 us and, in the corrected block, a 50 nA pulse of 1 us into x at 100 us, at each corner's own temperature and supply.

| corner | core loop gain, sized | core loop gain, corrected | correction loop: DC gain, unity-gain frequency | least phase margin, and where |
|---|---|---|---|---|
| tt | 0.301 to 0.305 | 0.300 to 0.304 | 51.1 to 57.3 dB, 150 to 443 kHz | 47.9 degrees, -40 C, 1.2 V |
| ss_cold | 0.299 to 0.304 | 0.298 to 0.302 | 51.6 to 57.8 dB, 153 to 446 kHz | 42.7 degrees, -40 C, 1.2 V |
| ff_hot | 0.302 to 0.307 | 0.302 to 0.304 | 50.4 to 56.8 dB, 147 to 431 kHz | 53.3 degrees, -40 C, 1.2 V |
| sf_cold | 0.302 to 0.307 | 0.301 to 0.305 | 50.2 to 56.5 dB, 160 to 501 kHz | 51.1 degrees, -40 C, 1.2 V |
| fs_hot | 0.300 to 0.302 | 0.298 to 0.300 | 51.7 to 58.1 dB, 137 to 385 kHz | 45.4 degrees, -40 C, 1.2 V |

The core loop's gain peaks at DC in both designs. The correction loop is stable at all 30 points, with its least margin at -40 C at every corner.

The kicks (`loop.py`, 300 us of transient, peak-to-peak swing in 25 us windows):

| corner | sized: vref in the kick window, and in the next | corrected: vref in the kick window into node a, then at 45 to 70 us, then at 275 to 300 us | corrected: x in the kick window into x, then at 125 to 150, 200 to 225 and 275 to 300 us | corrected: vref at 300 us against the operating point |
|---|---|---|---|---|
| tt | 6.02 mV, under 0.1 uV | 5.56, 0.188, 0.054 mV | 155.8, 1.757, 1.082, 0.668 mV | -0.004 mV |
| ss_cold | 5.97 mV, 0.1 uV | 6.03, 0.225, 0.055 mV | 176.8, 1.915, 1.313, 0.903 mV | +0.421 mV |
| ff_hot | 5.59 mV, under 0.1 uV | 5.21, 0.149, 0.042 mV | 132.6, 1.363, 0.695, 0.355 mV | +0.062 mV |
| sf_cold | 3.54 mV, 2.2 uV | 5.15, 0.230, 0.046 mV | 133.0, 1.907, 1.130, 0.673 mV | +0.243 mV |
| fs_hot | 5.89 mV, under 0.1 uV | 5.40, 0.079, 0.056 mV | 177.3, 1.381, 0.848, 0.520 mV | +0.329 mV |

The sized core settles within one window. In the corrected block every swing falls by 12 to 20 % from one window to the next without ringing, a slow exponential tail with a time constant of 110 to 200 us, which is the dominant pole at xd with the compensation capacitors. The loop does not oscillate at any corner, but after a disturbance the output keeps up to 0.42 mV (0.06 %) of error for hundreds of microseconds. The review kicked x at ss with high resistors, -40 C, 1.2 V and found the loop stable but slew-limited, with vref dipping 9.7 mV (1.3 %) for about 15 us (design review, row 29).

### Start-up

`startup.sh` runs the cases of the start-up study (`benches/study/startup_cases.sh`) on the corrected netlist at the kit sections, with 1 pF on vref and the nominal code 24 (folder `build/study/curvature/corrected/startup`). In the dead case the switches also hold x at 0 V and pg at vdd until the release, so the generator starts from its own dead state as well as the core's. The final value is the operating point of the running reference at the same section, temperature and supply.

| start | cases | settled | start time (us) | worst case |
|---|---|---|---|---|
| dead at full supply, from release | 20 | 20 | 24.9 to 37.1 | fs, -40 C, 1.6 V |
| 10 us ramp, from the start of the ramp | 20 | 19 | 30.8 to 60.1 | sf, -40 C, 1.2 V |
| 10 ms ramp, from the start of the ramp | 4 | 4 | 6,290 to 7,930 | sf, -40 C, 1.2 V |

During the hold the output stays at 0.342 V or less (fs, -40 C, 1.6 V), under half its final value. The 10 us ramp at ff, -40 C, 1.6 V gave no result, because the operating point that sets its final value landed off the running reference and the deck stopped before the transient. Rerun with one more node set near the -40 C state, or with gmin at 1e-13, the same case settles in 45.3 us (folder `build/study/curvature/corrected/startup_rerun`). The start-up itself is sound there, but the case as the script runs it has no result.

The start-up is slower than the first schematic's (10 to 15 us from release, 19 to 43 us on the 10 us ramp, schematic note, section Start-up), because node a now carries 25 more gates (23 cascode units and the two first-stage units of the sense feed), but it stays well inside the 200 us of the startup_time row. The sized netlist itself has not been run through these cases.

### Area

The estimate uses the footprints of `gurvtr size` (a device slot of (W + 1.5) by (L + 1.0) um, 2.2 times that for a PMOS group with its well and ring, 27.45 um2 a resistor unit, 122.7 um2 an RN unit, a quarter more for wiring) and 1.25 times the slot for the gate capacitors (`area.py`).

| part | area (um2) |
|---|---|
| sized block | 13,589 |
| core change: resistor array 1,976 to 4,117, RN 1,964 to 3,682, pair 805 to 564, N3 | +4,583 |
| correction: 23 PMOS stacks (2,392 um2 of gate) | 8,804 |
| correction: Rx, 160 units | 4,392 |
| correction: RC, 40 units, and 8 gate capacitors (800 um2 of gate) | 2,363 |
| correction: NS and NA | 67 |
| correction with a quarter for wiring | 19,532 |
| corrected block | 37,704 |

The corrected block is estimated at 2.8 times the sized block, under the 0.04 mm2 limit by 6 % and 2.5 times the 0.015 mm2 planned. The PMOS stacks are the largest item, because each copy unit is a full P3 and P6 stack at I/4.

## Trim range

The zero-TC ratio moves with the design. The best codes of the corrected block, 23 to 24 as simulated and 13 to 14 with the drift on a base of 30 units, are ratios of 4.42 to 4.50 and 3.58 to 3.67, against 3.58 to 3.75 and 2.92 to 3.00 in the sized schematic. The optimum moves up by about 0.8 (22 %) in both columns. The changed core alone puts it at 4.50 to 4.67 and 3.75 to 3.83, so the halved densities of N3 and the pair move it up by about 0.9, and the injection brings it back by 1 to 2 codes as simulated and 2 to 3 codes with the drift.

The range must hold every best code of both columns, widened on each side by three sigma of mismatch and two codes. The sizing counts a sigma of mismatch in codes as the untrimmed output's sigma over one code step (V(R1)/12, 5.6 mV at tt, 27 C):

| design | sigma of the output (mV) | codes a sigma | reach, three sigma and two codes | best codes, both columns | base of the range |
|---|---|---|---|---|---|
| sized | 9.69 | 1.74 | 8 codes | units 35 to 45 | 25 holds units 27 to 53 |
| corrected | 11.41 (11.53 with drift) | 2.03 (2.05) | 9 codes | units 43 to 54 | 32 to 34 needed |

At 1.6 codes a sigma, the figure of the sizing, the reach is 7 codes, and a base of 30 holds the corrected block's optima from 36 to 61 units with the simulated optimum at tt and ss_cold exactly 7 codes under the top tap. Counted from the measured sigma the reach is 9 codes, and the range must start at 32 to 34 units (33 centred, ratios 2.75 to 5.33). A longer ladder above the nominal code costs P6's drain voltage. With the base at 33 the least PSRR as simulated is 37.22 dB at fs_hot, 125 C, 1.2 V, and 30.91 dB with the drift (`points.py`, folder `build/study/curvature/corrected_b33`), against 39.91 and 34.56 dB at a base of 30. The box does not depend on the base. The measured spread of the least-box code (section Mismatch) would need far less, so the reach depends on how parts are trimmed, to a target output or for least box.

## Targets

| target | sized schematic | corrected block | met by the corrected block |
|---|---|---|---|
| box as simulated, at most 1.0 % | 1.142 % (ff_hot, sf_cold) | 0.970 % (fs_hot) | yes, by 0.03 % |
| box with drift, at most 1.2 % | 1.343 % (tt) | 1.181 % (fs_hot) | yes, by 0.02 % |
| supply current as simulated, at most 1.5 uA | 1.456 uA (ff_hot, 125 C, 1.6 V) | 1.487 uA (ff_hot, 125 C, 1.6 V) | yes, by 0.013 uA |
| supply current with drift, at most 3 uA | 1.831 uA | 1.888 uA | yes |
| sigma/mean at tt, at most 1.5 % | 1.421 % | 1.541 % simulated, 1.572 % with drift | no |
| PSRR at 1 kHz, at least 45 dB at every corner | 40.04 dB (fs_hot, 125 C, 1.2 V) | 39.91 dB (fs_hot, 125 C, 1.2 V), 45.13 dB or more elsewhere | no, at fs_hot, where it also misses the 40 dB row |
| every start-up case settles | not run on the sized netlist in this study | 43 of 44 as the script runs them, the 44th (ff, -40 C, 1.6 V, 10 us ramp) in 45.3 us when its operating point is started nearer the -40 C state | no, as the script runs it |

What limits each:

- The box with drift is limited by fs_hot, 1.181 %, where the bow at 1.4 V is largest. It falls further with more copy stacks only on the core with the denser pair, which leaves N4a out of saturation.
- The simulated supply current is limited by ff_hot, 125 C, 1.6 V. It holds only because every core current is halved, and 20 copy stacks would pass 1.5 uA.
- The mismatch is limited by the halved pair (2 units of N1) and by the generator's own devices. The correction adds NS against N1 and the PG reference against the PK copy.
- The PSRR at fs_hot is limited by P6's drain voltage at 125 C and 1.2 V, as in the sized schematic. The halved currents gain about 6 dB there, and the correction's higher output gives them back.

## Does the correction pay

As ngspice simulates the kit, the correction takes the worst box from 1.142 to 0.970 % and with the drift from 1.343 to 1.181 %, so it meets both targets that the sized schematic misses, by 0.02 to 0.03 %. It pays for that with the whole current budget (1.456 to 1.487 uA at ff_hot, with every core current halved to make room), 2.8 times the area (13,600 to 37,700 um2 estimated), and 0.12 % of sigma/mean (1.42 to 1.54 %), which takes the mismatch over its 1.5 % target. The PSRR at fs_hot stays where it was in the sized schematic. Compared with the changed core alone, the correction itself is worth 0.37 % of box as simulated and 0.35 % with the drift, for 0.74 uA and 19,500 um2.

It pays only if the box targets are worth that area and the mismatch target. Keeping the sized pair at its own density means keeping the sized core's currents, and on the sized core the correction drew 2.585 uA as simulated and 3.291 uA with the drift at Ix/I of 2.7 (k12_rx80), over the 3 uA limit, with 30 dB of PSRR.

## Decision

The correction is left out of the block for this release. It meets both box targets only by 0.02 to 0.03 %, and it does so on a changed core with the pair halved, which it needs to stay inside the 1.5 uA current budget. In exchange it takes the estimated area from 13,600 to 37,700 um2, 6 % under the area row of 0.04 mm2 before any layout has been drawn, it takes the mismatch over its 1.5 % target (1.54 % against 1.42 % on the same seeds), and it leaves the PSRR at fs_hot, 125 C, 1.2 V where it was. The binding box row of 1.5 % is met without it (1.14 % as simulated at the worst corner, 1.34 % with the drift), so what the correction buys is the stretch row and the silicon target, both of which gate nothing.

The tool, the netlist and the cells therefore carry no correction. `gurvtr size` does not size Rx or the copy ratio, and the trim range is the sized block's. The study scripts stay in `benches/study/curvature/` so the case can be taken up again, for example with a smaller copy (fewer PMOS stacks at a higher current density) that costs less area, or after a re-sizing of the mirror that gives P6 more drain voltage.

## Runs

All runs used ngspice 45, one thread a run, at most two runs at a time on a machine shared with other work (so the wall times vary by up to two times), each in its own folder under `build/study/curvature`, with a CPU-time limit of 900 s (1,800 s for the sweeps of the mismatch samples, and the start-up script's 3,600 s). `run_study.sh NETLIST NAME` runs the box, points, loop and mismatch steps and writes `tables.md` in the design's folder.

| run | script | folder | wall time |
|---|---|---|---|
| knob scan, 18 netlists | `box_study.py` | `k*_rx80`, `s2_*`, `s2n2_*`, `s2L2_base`, `f2` | 40 to 124 s each |
| supply points of the scan | `points.py` | same folders | 44 to 110 s each |
| loop without compensation | `loop.py --no-kick` | `s2_k16_rx160/loop` | 173 s |
| compensation sweep, 12 settings at tt | `loop.py --corners tt --no-kick` | `cmp_*` | 24 to 70 s each |
| sized: box, points | `box_study.py`, `points.py` | `base/box`, `base/points` | 41 s, 44 s |
| sized: loop gain, kicks | `loop.py` | `base/loop` | 122 s, 55 s |
| sized: mismatch | `mc.py` | `base/mc` | 309 s |
| sized: tap sweeps of the samples | `mc_box.py` | `base/mc_box` | 686 s |
| changed core: box, points, mismatch | `box_study.py`, `points.py`, `mc.py` | `core` | 40 s, 50 s, 171 s |
| corrected: box, points | `box_study.py`, `points.py` | `corrected/box`, `corrected/points` | 112 s, 96 s |
| corrected: loop gain, kicks | `loop.py` | `corrected/loop` | 651 s with a first set of kicks, 348 s for the kicks of the table |
| corrected: mismatch | `mc.py` | `corrected/mc` | 511 s |
| corrected: tap sweeps of the samples | `mc_box.py` | `corrected/mc_box` | 1,514 s |
| corrected: start-up, 44 cases | `startup.sh` | `corrected/startup` | 3,816 s |
| corrected: rerun of one start-up case, two ways | ngspice on the case's deck | `corrected/startup_rerun` | 155 s |
| corrected, base 33: points | `points.py` | `corrected_b33/points` | 95 s |

## Open points

- The PSRR target of 45 dB is missed at fs_hot, 125 C, 1.2 V by both designs, and by 5 to 11 dB at every corner with the drift. More of P6's drain voltage needs a lower ladder top or a different split between P3 and P6, which is a re-sizing of the mirror.
- The review of the correction found six faults (design review, rows 25 to 30), the worst the supply rejection of 37.3 dB at fs with nominal resistors, 125 C, 1.2 V. Its figures are from the schematic, and the 23 PMOS stacks and the gate capacitors add capacitance at node a and pg that a layout would add to.
- The sizing search, `gurvtr trim` and the trim table know nothing of the correction, because it is left out. The core deck would need the generator to predict the codes of a corrected block.
- The least phase margin of the correction loop is 42.7 degrees at ss_cold, -40 C, 1.2 V. The series resistor and the gate capacitors sit in one decade of each other in value, so their corner spread needs a check at the extracted netlist.
- The direct operating point of `points.py` lands off the running reference at single points of the longer ladder, which then give no result: sf_cold, 1.6 V, 125 C on the changed core (so its maximum current there is missing), and fs_hot, 1.6 V, -40 C on the base-33 netlist in an earlier run whose folder was replaced, which the later run of the same netlist did not repeat. The same happened to one start-up case (section Start-up).
