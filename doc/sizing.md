# Sizing of vtref

`gurvtr size` picks the sizes of vtref from the device data of `gurvtr extract` and writes them to `build/gurvtr/sizes.json`, from which `gurvtr netlist` types out the schematic and the layout generators draw the cells. The committed copies are `netlist/sizing/sizes.json` and `netlist/schematic/vtref.spice`, and sign-off's rebuilt check holds them equal to the built ones.

## Core deck

Each candidate is judged by a core deck (`gurvtr/templates/core.spice.j2`): the pair, R1, the cascodes N4 and N4a, N3 and the PMOS mirror P1 to P6, with no mux, start-up or replica branch. vcn comes from N5 fed a quarter of I2, standing on a source of RN/(4 R1) times V(R1), which is the replica's equation. The output is formed from the sweep as

    vref = VGS3 + r V(R1) I3/I2

for every ratio r = j / r1_units on the unit grid, and the ratio of least box is the best code of that corner. R2 is present only as P6's load.

One ngspice process runs a chunk of 48 candidates at one corner. Each candidate is set by `alterparam` and `reset`, and temperature is swept by DC sweeps from 27 C up to 125 C in 7 C steps and down to -40 C in 6.7 C steps, at 1.2, 1.4 and 1.6 V. Both sweeps start at 27 C, where the node set of the running state holds. The same sweeps run a second time with every resistor replaced by a resistor of the unit's 27 C value with the kit's stated body drift (tc1 and tc2 of `devices.csv`), which is the silicon column.

Units are scaled with `m` on the kit transistors, and a string of like resistor units is written as one unit fed a copy of the string current, times the unit count. `tests/test_size.py` shows once that both give the currents and voltages of repeated instances.

## Constraints

Every candidate must meet the following at every corner of the limits file, over the whole temperature grid and at both supply ends, in both columns where it applies:

| figure | limit |
|---|---|
| margin over 4 kT/q of N1, N2, N4, N4a and N5 | at least 10 mV, both columns |
| change of I3/I2 and I1/I2 from 1.2 to 1.6 V | at most 0.3 % |
| supply current, three branches and the replica at a quarter of I2 | at most 1.5 uA simulated, 3 uA with drift |
| predicted sigma/mean of vref at tt, untrimmed | at most 1.5 % |
| estimated area of the whole block | at most 15000 um2 |
| every optimum, both columns, widened by three sigma and two codes | within taps 0 to 31 |

The predicted sigma comes from the Pelgrom pair coefficients of `devices.csv` and the slopes of vref to a 1 mV step on the gates of N2, N3, P1 and P3 in the core deck at tt, 27 C, 1.4 V. N1's slope is minus N2's, and P2's is minus the sum of P1's and P3's, because a common step of the three PMOS gates leaves the currents alone. The R2/R1 term uses the kit's body mismatch of one xhigh_po unit (`sw_mm_sky130_fd_pr__res_xhigh_po`) over R1's units and the nominal section.

The area estimate takes the unit footprints of the drawn cells (a pair slot of (W + 1.5) by (L + 1.0) um, 27.45 um2 a resistor unit with its ring and risers), the floorplan factors of the other groups, and a quarter for wiring. It gives 14800 um2 for the first schematic, against 12400 to 14600 um2 in the floorplan estimate, so it errs large.

## Choice

Among the candidates that meet every constraint and whose worst-corner box as simulated is under 1.5 %, the least worst-corner box with the kit's resistor drift wins. If none is under 1.5 % as simulated, the least simulated box wins. Ties fall to the smaller knob values in a fixed order, so the choice is the same on every run.

## Search

The search runs in three stages (`gurvtr size --wide`).

- The first stage crosses the knobs of the curvature in full, with the others at one setting (P1 to P3 at L 20 um, cascodes at W 32 um, L 2 um, N4a at W 1 um, L 2 um, RN at 1.222 units a unit of R1, which is 12.22 times R1's resistance). It judges headroom by the voltage that each pair of stacked devices shares, VGS(N1) across N1 and N4a and node a less V(R1) across N2 and N4, each of which must hold twice the margin, because N4a's size and the replica's resistance only split those.
- The second stage crosses N4a's size and RN's units on twelve seeds of the first: the four best whose shared voltages hold at least 10, 15 and 18 mV a device. Seeds taken by box alone all sit at the headroom edge, and an earlier run with six such seeds found no split that met every margin.
- The third stage crosses P1 to P3's length and the cascode size with the ten best of the second.

| stage | knob | values |
|---|---|---|
| first | pair L (um) | 0.5, 1, 2, 4 |
| first | N1 units (W 2 um) | 2, 4, 8, 16 |
| first | K, N2 units over N1 units | 8, 15 |
| first | N3 units (W 2 um) | 2, 4, 8 |
| first | N3 L (um) | 0.5, 1, 2 |
| first | R1 units (l 6.12 um) | 12, 14, 16, 18 |
| second | N4a W, L (um) | 1, 2; 1, 3; 1, 4; 1, 6; 0.5, 4 |
| second | RN units (l 61.2 um) | every whole number from 1.0 to 1.5 times R1's units |
| third | P1 to P3 L (um, W 2 um, 4 units) | 12, 16, 20 |
| third | cascodes P4 to P6 and P8 W, L (um) | 16, 2; 32, 2; 32, 4 |

The record of every candidate, with its figures and the reasons it fails, is committed as `netlist/sizing/search.csv`. `gurvtr size` without `--wide` reads it, evaluates the ten best of the second and third stages again at every corner, stops with an error if a figure has moved (the record is then stale), and writes the sizes of the best.

## Chosen size

The figures below are from `gurvtr size` on the committed record (the run that wrote `netlist/sizing/sizes.json`), unless a row names another run.

| knob | chosen | first schematic |
|---|---|---|
| pair L | 1 um | 4 um |
| N1 units, K | 4, 8 | 4, 8 |
| N3 units, L | 2, 0.5 um | 4, 4 um |
| R1 units | 12 | 18 |
| P1 to P3 L | 20 um | 16 um |
| cascodes P4 to P6 and P8, W and L | 32 um, 2 um | 16 um, 2 um |
| N4a W and L | 1 um, 3 um | 1 um, 2 um |
| RN units | 16 | 22 |
| R2 units below tap 0 | 25 | 49 |
| nominal code | 20 | 21 |

| figure | core deck | whole block |
|---|---|---|
| worst best-code box as simulated, limits corners | 1.136 % (ff_hot) | not swept at the limits corners |
| worst best-code box with the kit's resistor drift | 1.337 % (tt) | not swept |
| best codes as simulated | 18 to 20 | |
| best codes with drift | 10 to 11 | |
| least saturation margin over 4 kT/q | 11.5 mV (N4a, sf_cold, as simulated) | 11.0 mV (N4a, sf_cold, 125 C, 1.6 V, `gurvtr headroom`) |
| largest change of I3/I2 or I1/I2 from 1.2 to 1.6 V | 0.21 % (I3/I2, fs_hot) | 0.19 % (I3/I2, fs_hot, 125 C) |
| supply current as simulated | 1.436 uA | 1.456 uA (ff_hot, 125 C, 1.6 V) |
| supply current with drift | 1.81 uA | not simulated |
| sigma/mean at tt, untrimmed | 1.32 % predicted | 1.42 % (`benches/study/mc_op.sh`, 40 copies, seeds 20261225 to 20261229), 1.48 % (mc bench in sign-off, 40 seeds, schematic with N10; 1.44 % without N10, 1.17 % before the schematic was grouped into cells) |
| estimated area | 13589 um2 | not laid out |

Every saturation margin of the sized schematic at the 30 points of `gurvtr headroom`, with the mirror ratios and the supply current, is tabulated in the schematic note (section Operating point); the least is N4a at 11.0 mV.

The trim range places tap 0 at 25 units. The optima run from 35 to 45 units over both columns, three sigma of mismatch is 1.62 codes a sigma, so 5 codes, and two codes are spare on each side, which spans taps 3 to 27. The code step is 1/12 of R1, 2.2 % of the ratio.

The worst box with drift, 1.34 %, is under the 1.5 % row but above the 1.0 % target, so the silicon column still needs the curvature correction of the plan. The worst box as simulated, 1.14 %, is above the 1.0 % stretch row.

### Hand checks

- Equation 13 of the paper, (VT0 - VGS3) / (n Vt ln K) with VT0 0.631 V and n 1.61 from `devices.csv` and VGS3 from the core deck at tt, gives a ratio of 2.31 against 3.75 from the core deck (-38 %). `gurvtr size` stops when the two part by more than 45 %, so a factor of 2 either way fails. The gap is of the size the plan's review found (8 to 50 %), because N3's current rises with temperature and N1 and N3 are not in deep weak inversion.
- The predicted sigma/mean was compared with a Monte Carlo of the whole block at one point (tt_mm, 27 C, 1.4 V, code 20, 40 copies in five runs of eight). The prediction is 7 % low (1.32 against 1.42 %). Most of the gap is the Pelgrom coefficient: the extraction finds 7.09 mV um for the nfet pair, 8 % below the kit's per-device value times sqrt(2), and with the kit's values the prediction for the earlier L 0.5 um candidate rose from 1.46 to 1.58 %, against 1.61 % from the same Monte Carlo. The 40-sample sigma itself is uncertain by about 11 %, and the mc bench of sign-off, with 40 other seeds, gives 1.48 %, 12 % above the prediction (1.44 % before N10 was added and 1.17 % on the flat schematic, where the devices took other draws; schematic note, section Mismatch).
- The core deck against the whole block is the model check below.


## Model check

`benches/study/model_check.py` types out the ten best candidates of the record and two more, and sweeps each whole block with `benches/study/tap_box.sh` (every tap, -40 to 125 C in 1 C steps, 1.2, 1.4 and 1.6 V) at the five kit sections with nominal resistors, beside the core deck at the same sections. The two more are the candidates that meet every constraint with a worst simulated box nearest to the best's plus 0.15 % and plus 0.3 %, so that the order of three is not decided by a few hundredths. The figures below are from one run of the script on the committed record with N10 in the typed-out netlists (`JOBS=4`, 2026-12-26).

Over the 50 section sweeps that ran, the core deck's box lies within 0.015 % of the whole block's, always below it, and the best code is the same at every section. The order of the three is the same in both: the chosen size 1.122 and 1.135 %, the first spread candidate (pair L 1 um, N3 4 units L 1 um, mirror L 16 um, cascodes W 16 um, N4a W 1 um L 4 um, RN 17) 1.226 and 1.235 %, the second (pair L 2 um, N3 2 units L 1 um, N4a W 1 um L 4 um, RN 18) 1.431 and 1.441 %.

The whole-block sweeps of ranks 4 and 7 stopped at sf, where ngspice reported an overflow of the xhigh_po voltage term of R1, so the script ends with FAIL. The case is kept and listed in `signoff/pending` as `miss:model_check_rank8_sweep`, a name from the run before N10, when rank 8 stopped at sf, 1.2 V with V(R1) at -1.01 V, the non-physical state of row 15 of the design review, and ranks 4 and 7 ran. Before the tap study started its sweeps at 27 C, four of the twelve candidates stopped that way at sf.

The sized schematic (rank 1):

| section | core code | whole-block code | core box (%) | whole-block box (%) | core vref (V) | whole-block vref (V) |
|---|---|---|---|---|---|---|
| tt | 20 | 20 | 1.035 | 1.043 | 0.6808 | 0.6808 |
| ss | 19 | 19 | 1.019 | 1.027 | 0.7031 | 0.7030 |
| ff | 20 | 20 | 1.081 | 1.092 | 0.6533 | 0.6532 |
| sf | 20 | 20 | 1.122 | 1.135 | 0.6435 | 0.6435 |
| fs | 19 | 19 | 1.048 | 1.055 | 0.7131 | 0.7127 |

## Ten best candidates

The predicted boxes are the core deck's at the corners of the limits file, where the resistors sit at their corner levels; the other two columns are at the kit sections with nominal resistors, from the model check. Every candidate has the pair at L 1 um with N1 4 units, K 8 and R1 12 units.

| rank | N3 units, L (um) | P1 to P3 L (um) | cascodes W/L (um) | N4a W/L (um) | RN units | predicted worst box, simulated and with drift (%) | core deck, kit sections (%) | whole block, kit sections (%) | sigma/mean predicted (%) |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 2, 0.5 | 20 | 32/2 | 1/3 | 16 | 1.136, 1.337 | 1.122 | 1.135 | 1.32 |
| 2 | 2, 0.5 | 16 | 32/2 | 1/3 | 16 | 1.158, 1.351 | 1.132 | 1.141 | 1.38 |
| 3 | 2, 0.5 | 12 | 32/4 | 1/3 | 16 | 1.156, 1.356 | 1.125 | 1.136 | 1.47 |
| 4 | 4, 0.5 | 20 | 32/2 | 1/3 | 16 | 1.163, 1.385 | not printed | stopped at sf | 1.38 |
| 5 | 2, 0.5 | 20 | 16/2 | 1/3 | 16 | 1.196, 1.386 | 1.161 | 1.169 | 1.31 |
| 6 | 4, 0.5 | 16 | 32/2 | 1/3 | 16 | 1.178, 1.388 | 1.113 | 1.128 | 1.44 |
| 7 | 4, 1 | 20 | 32/2 | 1/3 | 16 | 1.102, 1.406 | not printed | stopped at sf | 1.31 |
| 8 | 4, 1 | 20 | 32/2 | 1/4 | 17 | 1.181, 1.411 | 1.139 | 1.153 | 1.31 |
| 9 | 4, 1 | 16 | 32/2 | 1/4 | 17 | 1.195, 1.414 | 1.161 | 1.174 | 1.36 |
| 10 | 4, 1 | 16 | 32/2 | 1/3 | 16 | 1.107, 1.419 | 1.120 | 1.130 | 1.38 |

The ranking follows the box with drift, so rank 1 is not the least simulated box: rank 7 is 1.102 % as simulated but 1.406 % with drift. No candidate with the pair at L 0.5 um met every margin. In the first stage such pairs reached 0.80 % as simulated, but none of the 135 splits of the second stage kept 10 mV on N1, N4a and N4 at once, mostly N4a at sf_cold, 125 C, because N1 and N4a share VGS(N1). 49 candidates of the second and third stages meet every constraint, all with the pair at L 1 or 2 um.

## Time

`gurvtr size` evaluates the ten best again in 12 to 14 s on 2 workers, 50 candidate-corner evaluations in both columns. The same candidates swept as whole blocks would take about 900 s on 2 workers at 18 s a section and column, from the model check's runs (five sections in 41 to 45 s on 2 workers). The last `gurvtr size --wide` took 994 s for its second and third stages (545 candidates) with the first stage's 1152 candidates read from the runs of an earlier search, whose first stage took about 40 minutes while other runs shared the machine. Swept as whole blocks at 18 s a section and column, the 1697 candidates would take about 42 hours on 2 workers.

## Open points

- The box with drift, 1.34 % at the worst corner, misses the 1.0 % target, and the simulated box, 1.14 %, misses the 1.0 % stretch row. Sizes alone do not reach it; the plan's curvature correction (an injected VGS/Rx current into n3) is the knob that would be needed.
- The prediction of sigma/mean runs 7 % below a 40-copy Monte Carlo, mostly because the extracted Pelgrom coefficient is 8 % below the kit's.
- The supply current as simulated, 1.456 uA at ff_hot, lies close to the 1.5 uA of the sizing rule, because R1 is 12 units.
- The start-up cases have not been run on the sized schematic.
