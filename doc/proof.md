# Trim prediction against the swept optimum

The request asks that the code the tool predicts lie within one trim step of the best code of the whole block at every corner. We set the prediction of `gurvtr trim` beside the optimum that the box bench finds by sweeping every tap of the sized schematic, in both columns.

## Method

The prediction comes from the core deck of `gurvtr size` on the chosen sizes (pair, R1, cascodes, N3 and the PMOS mirror P1 to P6, vcn from a source that follows the replica's equation, no mux, start-up or replica branch), swept from -40 to 125 C in 1 C steps at 1.2, 1.4 and 1.6 V. The output is written as Vref = VGS3 + r R1 I3, and the ratio r of least box is the prediction. The predicted code is the nearest tap, round(12 r) - 25.

The swept optimum comes from the box bench (`benches/box.py`) on the whole block. It reads all 32 taps in the same sweeps, takes the code of least box and confirms it through the mux at both temperature and supply ends. It prints the distance between the predicted ratio and the ratio (25 + code)/12 of the best code in steps of 1/12, which the ratio_agreement row limits to 1.

A whole-block sweep holds every tap, so a prediction drawn from it would agree with the bench by construction (design review, row 20). The core deck has no mux and no ladder above R1's share, so it can miss.

## As ngspice simulates the kit

Prediction from `gurvtr trim` (`build/gurvtr/trim/CORNER/deck.spice`), swept optimum from `signoff sim signoff/vtref.toml box --schematic` (`build/signoff/vtref.sim.box/spec/box/CORNER/`), both on the sizes of `netlist/sizing/sizes.json`.

| corner | predicted ratio | predicted code | zero-TC output (V) | output at the predicted code (V) | best code | output at the best code (V) | error (steps) | box at the best code (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 3.7246 | 20 | 0.6791 | 0.6808 | 20 | 0.6808 | 0.30 | 1.042 |
| ss_cold | 3.7948 | 21 | 0.7037 | 0.7063 | 21 | 0.7054 | 0.46 | 0.985 |
| ff_hot | 3.6358 | 19 | 0.6547 | 0.6568 | 18 | 0.6520 | 0.63 | 1.132 |
| sf_cold | 3.6214 | 18 | 0.6441 | 0.6415 | 18 | 0.6415 | 0.46 | 1.142 |
| fs_hot | 3.7695 | 20 | 0.7118 | 0.7105 | 20 | 0.7105 | 0.23 | 1.030 |

The prediction lies within one step at every corner, at most 0.63 steps (ff_hot). At four corners the codes agree. At tt, sf_cold and fs_hot the predicted output at the code lies within 0.1 mV of the swept one, and the core deck's box at the code is 0.006 to 0.007 % below the whole block's, as in the model check of the sizing note. At ss_cold the predicted output lies 0.9 mV above the swept one, because the core deck runs ngspice without the kit's ngbehavior=hsa and the box bench runs with it. At ff_hot the predicted ratio sits 0.63 units above tap 18, so it rounds to 19, while the whole block is best at code 18 with 1.132 % (the core deck gives 1.136 % at code 19).

## With the kit's stated resistor drift

Prediction from the silicon column of the same `gurvtr trim` runs. The swept optimum comes from `.venv/bin/python benches/study/drift_box.py`, which replaces every xhigh_po unit of the built netlist by a resistor of its 27 C value at that corner (19.30, 22.19 and 16.41 kOhm a unit for res nominal, high and low) with the kit's stated body tc1 and tc2, and runs the box bench against the trim table's silicon column (`build/study/drift_box/CORNER/`). The resistors are ideal, so this is a study deck only.

| corner | predicted ratio | predicted code | zero-TC output (V) | output at the predicted code (V) | best code | output at the best code (V) | error (steps) | box at the best code (%) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.9720 | 11 | 0.6290 | 0.6309 | 11 | 0.6309 | 0.34 | 1.343 |
| ss_cold | 2.9947 | 11 | 0.6508 | 0.6511 | 11 | 0.6504 | 0.06 | 1.259 |
| ff_hot | 2.9317 | 10 | 0.6075 | 0.6065 | 10 | 0.6073 | 0.18 | 1.302 |
| sf_cold | 2.9116 | 10 | 0.5964 | 0.5968 | 10 | 0.5968 | 0.06 | 1.333 |
| fs_hot | 2.9951 | 11 | 0.6606 | 0.6609 | 11 | 0.6609 | 0.06 | 1.286 |

Here the codes agree at every corner, with at most 0.34 steps of error. Both the core deck and the study set the resistor's temperature coefficients about 27 C, where the kit states them about 25 C. That moves the body's linear coefficient by about 0.4 %, for which we made no run.

## The ratio fault

`tests/faults/ratio_three_steps.patch` moves the predicted ratio of every corner up by three steps in a copy of the project, and sign-off rebuilds the trim table there. In `signoff run signoff/vtref.toml`, spec:ratio_agreement failed on that copy with 3.23 to 3.70 steps at the five corners of the extracted block, so the fault was caught.

## Open points

- The figures above come from the box bench on the schematic. Sign-off runs it on the extracted block, which names the taps, src2 and n3 from the top cell's labels; `doc/vtref_layout.md` gives both.
- On the schematic the box meets the 1.0 % stretch row only at ss_cold (0.985 to 1.142 % as simulated), and in the silicon column it reaches 1.26 to 1.34 %.
- Mismatch moves the best code of a part by about a code a sigma. The proof holds only for the nominal part, and trimming a part needs its own sweep.
