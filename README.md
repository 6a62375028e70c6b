# gurvtr

gurvtr sizes a trimmable threshold-voltage reference on sky130A and carries one instance of it, the cell `vtref`, through layout and sign-off. Memory teams bias SRAM read-assist rails from it.

| port | direction | function |
| --- | --- | --- |
| vdd | supply | supply |
| vss | supply | ground |
| vref | output | reference voltage, a tap of the resistor string with no buffer: drive a gate only; the figures hold with 1 pF on vref |
| trim0 .. trim4 | input | trim code, selects one of the 32 taps of the resistor ladder |

## Layout of the repository

| folder | contents |
| --- | --- |
| `netlist/schematic/` | `vtref.spice`, the schematic with its seven cells, typed out by `gurvtr netlist` from the sizes and committed as a hand-over view |
| `netlist/sizing/` | `sizes.json`, the sizes that `gurvtr size` writes, `trim_table.csv`, the trim table that `gurvtr trim` writes, and `search.csv`, the record of every candidate of the sizing search, all committed |
| `mag/` | Magic Tcl generators of the seven cells of the block (pair, resistor array, PMOS mirror, NMOS group, replica string, start-up, tap mux, with the tap order that the array and the mux share in `vtref_taps.tcl`) and of the top cell `vtref.tcl`, which places and wires them from the cells' labelled metal that `cell_ports.py` reads out, all run by `make layout` through `magic_build.sh` into `build/gds/`; `pair_centroids.py`, `mirror_centroids.py` and `res_centroids.py`, which read centroids back from the built GDS; `top_labels.py` and `supply_rings.py`, which check the top cell's labels and the metal joining every tap to its supply |
| `benches/` | sign-off benches (the decks `dc.sp`, `mc.sp` and `psrr.sp`, the command benches `box.py` with `box_point.sp`, `startup.py` with `startup.sp` and `startup_dead.sp`, and `restart.py` with `restart_op.sp` and `restart.sp`, and their shared helpers `bench_common.py`), the running-state node set that every bench and study reads (`running_state.spice`), and studies run outside CI (`study/`) |
| `signoff/` | sign-off configuration, the locked limits and the open items (`pending`) |
| `gurvtr/` | the Python package |
| `tests/` | pytest files, our own inputs in `cases/`, files from elsewhere in `fixtures/`, and the patches of the planted faults in `faults/` |
| `doc/` | the design review table and the notes on the schematic, the cells, the top cell and the devices |

The schematic is checked before anything is built from it, and a failed check stops the build:

- `vtref` has exactly the ports above, in that order.
- The ladder `vtref_res` has the tap ports `t0` to `t31`, and the instance in `vtref` ties them to 32 different nets.
- Every instance names a subckt of the same file or one of the kit devices `sky130_fd_pr__nfet_01v8`, `sky130_fd_pr__pfet_01v8`, `sky130_fd_pr__nfet_01v8_lvt`, `sky130_fd_pr__pfet_01v8_lvt` and `sky130_fd_pr__res_xhigh_po_0p69`.
- Instances of our own subckts carry no `m=` or `mult=`. Repeated units are separate instances, because layout and LVS see them that way.
- No ideal element and no bare model device (R, C, L, V, I, E, F, G, H, B, K, D, Q, J, M cards) appears, and the file has no `.model`, `.lib` or `.include` line. Models come from the kit in each testbench.

## Getting started

On a fresh machine, two commands are needed:

    make
    make test

`make` creates `.venv`, installs gurvtr into it and runs the main job on the default inputs: `gurvtr extract` writes `build/gurvtr/devices.csv`, `gurvtr size` writes `build/gurvtr/sizes.json`, `gurvtr trim` writes `build/gurvtr/trim_table.csv` and its note, `gurvtr netlist` types out `build/netlist/vtref.spice`, `build/netlist/vtref_params.spice` and `build/gurvtr/sizes.tcl`, and Magic builds the cell layouts and the top cell `vtref` into `build/gds/`. `make from-sizes` rebuilds the netlist and every layout from the committed `netlist/sizing/sizes.json` without the sizing run, as the planted faults do. `gurvtr extract` exits with status 3 when it wrote the table but some of its own checks failed, and `make` goes on past that status alone, because the failing checks are the misses listed in `signoff/pending` and `tests/test_extract_run.py` holds every check to its listed state. `tests/cases/sizes_first_schematic.json` holds the sizes of the first, hand-written schematic.

`gurvtr size` reads `devices.csv`, the limits file and the search record `netlist/sizing/search.csv`, evaluates the ten best recorded candidates again at every corner with the core deck, and writes the sizes of the best with the source of each, and the predicted box, sigma, margins and current. It stops with an error when a figure has moved from the record, when `devices.csv` is missing or garbled or its corners differ from the limits file, or when equation 13 of the paper parts from the core deck by more than 45 %. `gurvtr size --wide` runs the whole search first and rewrites the record; its last run took 994 s on 2 workers for the second and third stages, with the first stage's runs reused from an earlier run, which took about 40 minutes while other runs shared the machine. The method and the figures are in `doc/sizing.md`.

`gurvtr netlist [--sizes PATH]` types out the whole schematic from a sizes file (default `build/gurvtr/sizes.json`) and runs the checks above on it. The first line of the netlist names the command and the sizes file. A top-level `.param` line sets `vtref_r1_units` and `vtref_r2_units`, R1's units and R2's units up to t31, and `vtref_nominal_code`, which the benches and the studies take through `.csparam` for their test of the running state. The same line goes to `build/netlist/vtref_params.spice`, which the benches include, because the extracted netlist that sign-off simulates carries no parameters. Beside the netlist it writes `build/gurvtr/sizes.tcl`, the same sizes for the layout generators. A missing size, a value that is not a number, a unit count that is not a whole number, a device length outside the kit's model bins (0.15 to 20 um, from 0.35 um for pfet_01v8_lvt), a width under 0.42 um, or a size that the layout generators do not take (listed in the note on the cells, section Sizes) is refused with a message naming the size, and nothing is written.

`gurvtr trim [--sizes PATH] [--note PATH]` runs the core deck of `gurvtr size` on the chosen sizes at every corner of the limits file, from -40 to 125 C in 1 C steps at 1.2, 1.4 and 1.6 V, as ngspice simulates the kit and with the kit's stated res_xhigh_po drift. For each corner and column it writes the ratio R2/R1 of least box for Vref = VGS3 + r R1 I3, the nearest code, the zero-TC output and the box, each with its source, to `build/gurvtr/trim_table.csv`, and the same as a note to `build/gurvtr/trim_table.md` (or PATH). The committed copies are `netlist/sizing/trim_table.csv` and `doc/trim_table.md`. It stops with an error when the core deck leaves the running state, when the least box lies at the end of the ratio range, or when equation 13 of the paper parts from the tt ratio by more than 45 %. `doc/proof.md` sets the prediction beside the swept optimum of the box bench.

A layout build fails when Magic writes anything on stderr, which is where it reports an unknown layer, a Tcl error or a missing cell, because its exit status stays 0 after those. `make test` runs the tests. `gurvtr check-netlist PATH` checks any netlist against the rules above. The step `datasheet` is not written yet and exits with status 2.

`gurvtr headroom` runs the dc bench on the schematic at every corner of the limits file, at -40, 27 and 125 C and at 1.2 and 1.6 V. It prints the margin over 4 kT/q of N1, N2, N4, N4a, N5 and P8 and the mirror ratios I1/I2 and I3/I2, and exits with status 1 when a margin is below zero or a mirror ratio moves by more than 0.3 % between the supply ends. `--schematic PATH` judges another netlist.

The studies in `benches/study/` run outside CI, each run in its own folder under `build/study/` with one ngspice thread and a limit in CPU seconds: `tap_box.sh` gives the box of every trim code at each kit section, `startup_cases.sh` starts the schematic from dead nodes and from supply ramps, `mc_op.sh` gives the untrimmed mismatch of the nominal code at tt from 40 copies, `model_check.py` holds the core deck of `gurvtr size` against the whole block, and `drift_box.py` runs the box bench on the built netlist with the kit's stated resistor drift applied to every unit, against the silicon column of the trim table. `curvature/` holds the study of a curvature correction (`doc/curvature.md`), which is left out of the block: `variant.py` writes the corrected netlist, and `run_study.sh NETLIST NAME` runs its box, supply, loop and mismatch steps.

Simulations run ngspice in batch mode with one thread, each in its own folder under `build/ngspice/`. A run is limited in CPU seconds rather than wall time, so a loaded machine does not cause false time-outs. A run that reaches its limit raises an error, as does any ngspice error line or a requested value that is missing or not a number.

## Device extraction

`gurvtr extract` characterises the unit devices of vtref (nfet_01v8_lvt at W 2 um, L 4 um, pfet_01v8_lvt at W 2 um, L 16 um, and one res_xhigh_po_0p69 of l 6.12 um) at every corner of `signoff/vtref.limits.toml`. It writes `build/gurvtr/devices.csv`, one row per figure with the deck and run folder or the equation that gave it. The committed note `doc/devices.md` is written by the first command below, which also times single-point runs for comparison.

    gurvtr extract --note doc/devices.md --time-per-point 40
    gurvtr extract
    gurvtr extract --corners tt ss_cold --devices nfet_01v8_lvt --jobs 2

Each device and corner is one ngspice process whose control block sweeps the gate, the body bias and the temperature, and the Pelgrom pairs are one more process for each transistor at tt. Two short runs at tt hold the model header that `gurvtr extract` builds against the kit's `.lib` section. The runs go through a pool of `--jobs` workers (2 by default). The threshold, body coefficient, n, VT0, Pelgrom coefficient and unit resistance are each compared with a second simulation or a hand calculation, and the command exits with status 1 when a fit cannot be trusted or a check is out of its limit. The methods, the limits of the checks and the latest results are in `doc/devices.md`. Today it exits with status 1, because the pfet_01v8_lvt threshold check fails at tt, ff_hot and fs_hot and no pfet_01v8_lvt body coefficient is found. Both stay listed in `signoff/pending`, and `tests/test_extract_run.py` runs every check of a full extraction with these cases marked as expected failures.

## Sign-off

We sign off with `signoff`, which is installed on the machine and is not part of this repository. It is run from the project root:

    signoff run signoff/vtref.toml

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing check is listed in `signoff/pending`, with its reason, and nothing is signed off while that list holds a row.

Sign-off judges the built netlist `build/netlist/vtref.spice`, and its rebuilt check holds the committed `netlist/schematic/vtref.spice` equal to it, so both must come from the same sizes.

Today the run ends `SIGNOFF OPEN`. The seven cells and the top cell are clean in DRC, LVS and extraction, and every row of the specification is met on the extracted block at every corner except the supply rejection at fs_hot, 125 C, 1.2 V (39.16 dB against 40 dB), which stays listed. The supply rejection also fails at 125 C, 1.2 V with fs or ss transistors and low passives (signoff/pending, study:crossings). `doc/vtref_layout.md` gives every row at every corner after extraction beside the schematic.

The box bench is a command bench, `python3 benches/box.py`, run by sign-off once a corner. It reads every tap of the block from DC sweeps of temperature (-40 to 125 C in 1 C steps, at 1.2, 1.4 and 1.6 V), takes the code of least box, confirms it through the mux at both temperature and supply ends, and compares its ratio with the predicted ratio of `build/gurvtr/trim_table.csv`. It uses only Python's standard library. A point that ngspice's Newton run does not solve to the running reference is solved again with gmin stepping and then source stepping, and the bench exits with status 1, printing no figure, when no solver finds the running reference at some point, a data file is missing or garbled, or ngspice reports an error on every solver.

The restart bench, `python3 benches/restart.py`, starts the block at full supply from the state that a supply dip leaves, with vcn charged and the core starved, and prints the time until the output stays within 1 % of an operating point of the running reference. Its row, restart_after_dip, is the project's own and stands in `signoff/vtref.toml`, not in the locked limits. It holds that time to 200 us at ss_cold, sf_cold and tt, all at -40 C and 1.2 V, over the 40 fixed seeds of the kit's mismatch, and a sample that is not back at 300 us fails it. The command benches run ngspice with the kit's own settings (`libs.tech/ngspice/spinit`, `ngbehavior=hsa`), as sign-off's deck benches do.

The planted faults are patches in `tests/faults/`, each applied by sign-off to a copy of the project, which rebuilds what the patch touches, netlist and layout alike, and must then fail one row on the extracted block: `ratio_three_steps` moves the predicted ratio by three steps (ratio_agreement), `cascode_deleted` removes N4 (box_variation, through its supply term, while psrr_1khz is open), `n2_width_halved` halves N2 (box_variation), and `bypass_deleted` removes the start-up bypass N10 (restart_after_dip). The first line of each says that it is a deliberate test bug. `doc/vtref_schematic.md` gives the figures of the schematic and `doc/design_review.rst` the faults found so far.

## Tools

| tool | version |
| --- | --- |
| ngspice | 45 |
| Magic | 8.3 |
| netgen | 1.5 |
| xschem | 3.4 |
| KLayout | 0.30 |

The PDK is sky130A, found under `$PDK_ROOT`. `$PDK` may be left unset, and any other value than `sky130A` is refused. No Python package had to be substituted, and every one is installed from PyPI under its own name.
