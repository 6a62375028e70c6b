Design review of vtref
======================

This table carries the faults found in the plan of the reference and the ones found
since, while the schematic was drawn. Each row gives the case that fails, how much
it matters, what the design does about it, and the test or run that covers it. Where
that test does not exist yet, the row names the open item in ``signoff/pending``
that stands for it.

Rows 1 to 9 come from the first review of the plan. Rows 10 and 11 come from a
second review of the plan and the specification. Rows 12 to 15 were found while the
schematic was drawn and simulated. Rows 16 to 23 are the findings of the review of
the first schematic, the two cells and the extraction (the plan's design review,
second round, findings 16 to 23). Row 24 was found by the supply-rejection bench on the
sized schematic. Rows 25 to 30 are the findings of the review of the curvature
correction, which got only the request, the plan and the curvature note. Rows 31
to 34 are the findings of the review of the grouping into seven cells and of the
top-cell floorplan, which got only the request and a plan of the cells, the
floorplan and the wiring. Rows 35 to 37 and 44 were found on the extracted
block. Rows 38 to 43 are the findings of the review of the start-up bypass N10
and the restart bench, which got only the request, the plan and a plan of the
change with its netlist, and ran its own decks on the schematic.

Figures of the planning deck (rows 1, 2 and 6) come from the plan's prototype decks
and its design review. Those decks hold ideal sources and are not in this
repository, so those figures are not reproduced here. Every other figure names the
command that made it.

.. list-table::
   :header-rows: 1
   :widths: 3 22 10 30 25

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Equation 13 of the paper puts the zero-TC ratio R2/R1 far from the simulated
       flat point, because N3's current rises with temperature and N1 and N3 are
       not in deep weak inversion. With N1 and N3 at four units the optimum also
       moved: the tap study on the schematic gives best codes 19 to 21 over the
       five kit sections, ratio 3.8 to 3.9, against 2.56 on the planning deck (not
       reproduced here).
     - Blocks ratio_agreement, can block box_variation.
     - ``gurvtr size`` places the range from the core deck's optima, not from
       equation 13. The sized block has R1 of 12 units and R2 of 25 units below
       tap 0 and 31 tap units, so one code is 1/12 of R1 (2.2 % of the ratio)
       and the range runs from ratio 2.08 to 4.67. At the chosen size equation
       13 gives 2.31 against 3.75 from the core deck at tt (-38 %), and
       ``gurvtr size`` stops when the two part by more than 45 %, so that a
       factor of 2 either way fails. The trim step
       will predict the code from the core deck, not from a whole-block sweep
       (row 20).
     - ``tests/test_size.py`` (hand check one step either side of its limit);
       ``trim:table``, ``proof:swept_optimum``,
       ``vtref:spec:ratio_agreement*``. The tap study is
       ``benches/study/tap_box.sp``.
   * - 2
     - ngspice holds res_xhigh_po flat over temperature, so the silicon zero-TC
       ratio lies below the simulated one (9 to 19 % in the plan's review, 22 to
       23 % on the first schematic in the second round, row 21; neither is
       reproduced here).
     - Breaks the silicon trim and the current budget.
     - Sign-off judges the kit as ngspice simulates it. The range reaches 30 %
       below the tt optimum and 15 % above, so it holds the silicon optimum too.
       ``gurvtr extract`` measures the unit over temperature and reports the
       ngspice drift (R(-40 C)/R(125 C) = 1.0014) next to the kit's body
       coefficients (1.46 to 1.55). The drift study is still to come.
     - ``doc/devices.md`` and ``tests/test_extract_run.py`` (unit resistance
       against the kit's equation); ``trim:table`` (silicon column).
   * - 3
     - A start-up bench that takes its final value from the end of its own
       transient passes a reference that never starts.
     - startup_time cannot fail.
     - The start-up bench must take the final value from an operating point of
       the running reference at the same corner, temperature and supply, and fail
       when the end of the transient lies more than 1 % from it. The study script
       of row 10 already works this way.
     - ``vtref:spec:startup_time*``.
   * - 4
     - Supply current at ff_hot falls short of the plan once the silicon resistor
       drift is applied.
     - Threatens supply_current on silicon.
     - The one bias branch runs at a quarter of a core branch, and the cascode
       gates of the PMOS mirror need no branch at all (row 12). On the schematic
       the current peaks at 0.95 uA (ff_hot, 125 C, 1.6 V, low resistors)
       against the 3 uA limit.
     - supply_current on the schematic, met at all five corners; the row itself
       stays open until the block is laid out (``vtref:spec:supply_current*``).
       The drift study is part of ``extract:*`` and ``trim:table``.
   * - 5
     - A fixed cascode bias leaves N2 out of saturation at ss_cold.
     - Blocks psrr_1khz and box_variation at cold.
     - vcn comes from a replica whose string follows V(R1) (row 11), so N2's drain
       tracks its source over corner and temperature.
     - The dc bench prints the margin over 4 kT/q of every NMOS that must stay
       saturated and of P8 (row 16). ``gurvtr headroom`` and
       ``tests/test_headroom.py`` hold them above zero at every corner of the
       limits file, -40, 27 and 125 C and 1.2 and 1.6 V. PSRR at cold:
       ``vtref:spec:psrr_1khz*``.
   * - 6
     - Whether removing the drain-equalising cascode N4 fails the PSRR row was in
       doubt (planning deck: 32 to 37 dB without it, not reproduced here).
     - A planted fault might not be caught.
     - Not built yet. The patch runs on the schematic as soon as the psrr bench
       exists, and a fault that is not caught is listed with its figure.
     - ``fault:cascode_deleted``, ``vtref:spec:psrr_1khz*``.
   * - 7
     - The mismatch budget left out N3's own response to its current and the
       inversion level of N1 and N3.
     - Puts mismatch_sigma at risk.
     - N1 and N3 are four units of W 2 um, L 4 um. P1, P2 and P3 are four units
       of W 2 um, L 16 um each (128 um2 a device), long enough to keep their
       current mismatch low.
     - ``vtref:spec:mismatch_sigma*``.
   * - 8
     - Comparing a pair Monte Carlo with the model file mixes per-device and pair
       coefficients, and a tolerance wide enough for the 41 % gap passes a halved
       coefficient.
     - An own check that cannot catch a factor of 2.
     - ``gurvtr extract`` compares the pair coefficient with the file's value
       times sqrt(2), within 15 %: 7.09 against 7.72 mV um for nfet_01v8_lvt
       and 14.30 against 15.40 mV um for pfet_01v8_lvt, from 100 pairs at each
       of two areas.
     - ``tests/test_extract_run.py``; ``tests/test_fits.py`` (pair fit).
   * - 9
     - Fault runs were booked at 2 minutes instead of 8 to 10.
     - CI time budget.
     - .ci/run prints the time of every stage. Faults are added with their parts.
     - ``.ci/run`` stage times; ``fault:*``.
   * - 10
     - A start-up that only injects into node a or g leaves the cascodes off when
       their bias branches are fed by the dead core. A 10 us ramp can start the
       core through node capacitance, so a bench with only that ramp passes a part
       that hangs on a slow supply.
     - Part can stay dead in use.
     - The PMOS cascode gates sit on node a (row 12), so the one injector that
       pulls node a turns on every PMOS, and vcn follows through the bias branch.
       The start-up senses vcn, so it fires whenever the bias branch is off.
     - ``benches/study/startup_cases.sh``: forced dead nodes at constant vdd, 10 us
       and 10 ms ramps, at every kit section, -40 and 125 C, 1.2 and 1.6 V.
       On the first sizes all 20 dead starts and 20 ramps of 10 us settle, and
       the 10 ms ramp settles at the four crossings where it was run (schematic
       note). The start-up bench must include the dead start and the 10 ms ramp:
       ``vtref:spec:startup_time*``.
   * - 11
     - A vcn replica of N4 over a copy of N2 and a string equal to R1 at a quarter
       of the current cannot put N2's drain in its window. In the schematic the
       core then sits at 0.03 to 0.08 uA with vref at 0.31 to 0.39 V (tt, sf, ss
       at -40 and 27 C, 1.2 V).
     - Core does not run.
     - The replica is a quarter-width N4 diode on 22 units of l 61.2 um (about
       12.2 R1) at a quarter of a core branch, so N2's drain sits near 3 V(R1).
       With N4a mended (row 16), ``gurvtr headroom`` gives N2 at least 30.3 mV
       and N4 at least 128.7 mV over 4 kT/q at the 30 points of row 5.
     - dc bench margins, ``tests/test_headroom.py``.
   * - 12
     - A vcp branch fed from g through a copy of N1 forms a second loop with the
       PMOS cascodes, whose current then no longer needs P1 to P3. The operating
       point at tt, 1.2 V, -40 C found a state with node a at 27 mV and 0.18 uA,
       and a transient from that state ended at 1.3 nA with vref at 0.27 V.
     - Second stable state, part dead.
     - The cascode gates of P4 to P6 are tied to node a. P4 to P6 are eight
       times as wide as P1 to P3 and eight times shorter, so P1 to P3 run at
       VSG(P2) - VSG(P5), 0.16 to 0.24 V.
     - ``benches/study/startup_cases.sh``.
   * - 13
     - Transmission gates of regular-threshold devices are both below threshold
       at -40 C and 1.2 V, where the taps sit near 0.66 V. vref was still 11 %
       low 500 us after start-up at ss, -40 C, 1.2 V with 1 pF.
     - Fails startup_time at cold, slows trim changes.
     - The mux uses low-threshold devices (nfet W 1 um, L 0.15 um, pfet W 1 um,
       L 0.35 um). Off-state leakage at ff, 125 C only moves charge between taps
       of the string.
     - ``benches/study/startup_cases.sh``; ``vtref:spec:startup_time*``.
   * - 14
     - The box at the best code of each kit section is 1.42 to 1.58 % on the
       schematic with N4a mended (row 16), above the 1.5 % limit at ff, sf and fs.
       At 1.4 V alone, over temperature, it is 1.26 to 1.41 %, so the curvature of
       VGS3 and V(R1) is most of it and the supply adds about 0.2 %. One code is
       1.4 % of the ratio. With every L 2 um core device at L 1 um the box is 1.41
       to 1.62 %, within 0.05 % of L 2 um at each section. An earlier version of
       the schematic gave 1.47 to 1.67 % at L 1 um, which is not reproduced here.
     - Blocks box_variation.
     - Cascodes of P4 to P6, N4 and N4a kept at L 2 um. The rest is open for the
       sizing step and the curvature study: the pair's length, the inversion level
       of N3 and N1, and a correction current into n3.
     - ``vtref:spec:box_variation*``. Figures from ``bash
       benches/study/tap_box.sh`` and ``VARIANT=cascode_l1 bash
       benches/study/tap_box.sh``, recorded in the schematic note.
   * - 15
     - ngspice can converge to a non-physical state in which the first R1 unit
       carries 28 V, where the kit's voltage coefficient of res_xhigh_po
       (bp2 = -0.1228) turns the body resistance negative. An operating point
       at tt, -40 C, 1.2 V with reltol 1e-4 gave V(R1) = -0.60 V, node a at
       -0.51 V and vref at 1.10 V, and a 10 us ramp at fs, -40 C, 1.6 V with
       0.2 us steps fell into the same state.
     - A figure from such a state would pass as the reference's.
     - One running-state node set, ``benches/running_state.spice``, is read by
       the dc bench and by both studies. signoff inlines it into the deck it runs
       (read in ``build/signoff/vtref/spec/dc/*/run.sp``, signoff 1.6c). The dc
       bench and the tap study print no figure unless V(R1) is above 20 mV, R2
       carries R1's current within 20 % and vref (in the tap study, tap 31) lies
       below vdd, at every point of a sweep. The start-up study makes the same
       test of its operating point, steps at most 50 ns, and calls a run
       non-physical when R1's top falls below -0.1 V after the release or a tap
       ends outside 0 V to vdd. Its dead start at sf, -40 C, 1.6 V, with the
       hold switches closed at time 0, began on tap 0 at 2.87 V and tap 21 at
       -0.33 V and never left, so the switches now close over the first
       microsecond from the running state. The tap study's former
       short node set put the first schematic at vref 1.756 V and t31 at -0.38 V
       at ff, 125 C, 1.2 V. A node set with t0 at 0.58 V put the operating point at
       tt, 125 C, 1.6 V on n3 at -0.64 V, and the dc bench refused it, so t0 is
       left out.
     - ``tests/test_headroom.py`` (R1 cut from N2's source, and the short node
       set on the first schematic at ff, 125 C, 1.2 V, must both fail the bench);
       ``tests/test_studies.py`` (R1 cut must fail the tap study);
       ``benches/study/startup_cases.sh``.
   * - 16
     - N4a, four units like N4, left saturation at 125 C, because its drain is
       node g, only VGS(N1) above ground. Its least margin over 4 kT/q at 125 C
       was -42.3 mV at tt, -27.0 mV at ss_cold, -56.5 mV at ff_hot, -62.6 mV at
       sf_cold and -21.8 mV at fs_hot (``gurvtr headroom --schematic`` on the
       schematic with N4a as four units of W 2 um, L 2 um). No vcn mends it,
       because N4a's and N2's margins add up to VGS(N1) - V(R1) - 8 kT/q.
     - PSRR and box at hot. A margin no bench printed.
     - N4a is one device of W 1 um, L 2 um, an eighth of N4's W/L, so n1d sits
       about Vt ln 8 below n2d and N1 runs at N2's drain-source voltage. The
       least margins over the 30 points of row 5 are now N1 14.8 mV (ss_cold,
       27 C, 1.2 V), N2 30.3 mV, N4 128.7 mV, N4a 26.1 mV, N5 209.6 mV and P8
       185.5 mV (``gurvtr headroom``). vref rose by 3.9 to 4.7 mV over those
       points. The best-code box rose by 0.01 to 0.04 % against the tap study
       run on the schematic before the change (row 14).
     - ``gurvtr headroom`` prints every margin at every point;
       ``tests/test_headroom.py`` holds them above zero, tests each limit one
       step either side, and requires the first N4a to fail at ff_hot, 125 C.
       ``gurvtr size`` holds N1, N2, N4, N4a and N5 at 10 mV or more in both
       columns at every corner (``tests/test_size.py``, one step either side).
       On the sized schematic the least is N4a at 11.0 mV (sf_cold, 125 C,
       1.6 V, ``gurvtr headroom``), against 11.5 mV in the core deck.
   * - 17
     - The part of R2 that sets vref was off R1's centroid. Read back from the
       built GDS, the section up to t21 lay 3.92 um right of and 0.81 um below
       R1's centroid, the section up to t0 5.20 um and 3.57 um. Metal3 tap
       risers passed beside the bodies of row 1 only.
     - Gradient error in the output, which Monte Carlo does not show.
     - R1 and R2 units 1 to 48 sit in mirror places about the centre column, and
       the tap columns are added from the centre outwards on alternate sides. The
       section up to t21 is now 0.47 um from R1's centroid, within the 1.5 um
       unit pitch. A metal3 riser runs in every gap of the array and no metal
       lies over a body.
     - ``mag/res_centroids.py`` on the built cell in ``tests/test_layout.py``
       (fails beyond one unit pitch), figures in the cells note;
       ``layout:rule_script`` for the whole block.
   * - 18
     - A segment of res_high_po in R1 cut the simulated best-code box to 0.6 to
       0.7 %, but only because ngspice holds res_xhigh_po flat. With the kit's
       stated drift the ratio R2/R1 would move by about 3e-3 per K in silicon
       (figures of the plan's review, not reproduced here).
     - A design that passes sign-off and fails in silicon.
     - Rejected. R1 and R2 stay res_xhigh_po of one geometry. Every curvature
       candidate is judged as simulated and with the kit's drift applied.
     - The silicon column of ``trim:table`` and of the curvature study, both
       open under ``vtref:spec:box_variation*``.
   * - 19
     - The PMOS stack cannot meet 4 kT/q at fs_hot. At 125 C and 1.6 V, P5 is a
       diode at 63 mV (``gurvtr headroom``) against an edge of 137 mV. A PMOS
       threshold above 137 mV would be needed, and the kit gives 85 mV there.
     - Mirror error as most of the box's supply share.
     - The stack is judged by its mirror error. ``gurvtr headroom`` prints I1/I2
       and I3/I2 from the device currents and holds their change from 1.2 to
       1.6 V to 0.3 %. The largest change is 0.28 % (I3/I2 at tt, -40 C), and at
       fs_hot, 125 C, I3/I2 moves from 1.0062 to 1.0080.
     - ``tests/test_headroom.py`` (budget, one step either side of it, and the
       device-current I3/I2 against the same ratio from the voltages across R2
       and R1); ``gurvtr size`` holds both changes to 0.3 % at every corner, with
       P1 to P3 length and the cascode size as knobs (``tests/test_size.py``).
       On the sized schematic I3/I2 moves by at most 0.19 % (fs_hot, 125 C) and
       I1/I2 by 0.15 % (``gurvtr headroom``); the box row's supply share,
       ``vtref:spec:box_variation*``.
   * - 20
     - A code predicted from a whole-block sweep agrees with the box bench by
       construction, because the mux carries no current and that sweep holds
       every tap.
     - ratio_agreement cannot fail.
     - ``gurvtr trim`` predicts the ratio from the core deck of ``gurvtr size``
       (real mirror, cascodes, N3, no mux, start-up or replica, fed by the
       extracted devices), and the box bench finds the best code by sweeping
       the whole block. On the sized schematic they part by 0.23 to 0.54 steps
       at the five corners (``doc/proof.md``). A patch that moves the predicted
       ratio up by three steps fails the ratio row with 2.63 to 3.54 steps.
     - The ratio_agreement row in ``signoff run`` at five corners; the fault
       ``ratio_three_steps`` (``tests/faults/ratio_three_steps.patch``);
       ``tests/test_trim.py`` and ``tests/test_box.py``.
   * - 21
     - With the kit's stated drift applied to every xhigh_po unit, the first
       schematic's best codes fall to 4 or 5 (ratio 2.94 to 3.00) and the box
       reaches 1.59 to 1.72 % (figures of the second review round, not
       reproduced here). Code 4 can fall to about 0 with mismatch and res high.
     - Silicon misses the box row, and the trim range is too narrow.
     - ``gurvtr size`` judges every candidate with the kit's drift applied to
       every resistor as well as flat, picks the least box with drift among
       those under 1.5 % as simulated, and sets the base of the range so that
       the optima of both columns, widened by three sigma and two codes, lie
       within taps 0 to 31. The sized block's optima are codes 18 to 20 as
       simulated and 10 to 11 with drift, from tap 0 at 25 units of R1's 12,
       and its worst box is 1.136 % as simulated and 1.337 % with drift (core
       deck, ``doc/sizing.md``). The trim table gives codes 10 and 11 with drift
       at the five corners, and the whole block with the drift applied (study
       deck) is best at the same codes, with a box of 1.25 to 1.34 %
       (``doc/proof.md``). The 1.0 % target with drift is not reached.
     - ``tests/test_size.py`` (trim range one code either side, choice in both
       orders); the silicon column of ``gurvtr trim``;
       ``benches/study/drift_box.py`` (run outside CI);
       ``vtref:spec:box_variation*``.
   * - 22
     - One whole-block sweep on the box grid takes about 36 s at ss, so a search
       rerun in CI does not fit the 3-minute tool budget.
     - CI time.
     - The search runs on a core deck, 48 candidates an ngspice process, with
       temperature in steps of about 7 C. ``gurvtr size --wide`` runs all three
       stages outside CI and commits the record; ``gurvtr size`` evaluates the
       ten best again in 12 to 14 s on 2 workers and stops if a figure moved.
       The second and third stages of the last wide run took 994 s on 2
       workers; the first stage's 1152 candidates came from an earlier run.
     - ``gurvtr size`` timing line, ``.ci/run`` stage times,
       ``doc/sizing.md``.
   * - 23
     - Own checks passed silently. ``threshold_check`` passed 0.30 V against
       0.15 V, and its limit grew with the pfet's n, which passed a 0.138 V gap
       at tt. A corner key written ``rse`` read as nominal. A Magic generator
       that painted an unknown layer built as a pass.
     - Checks that cannot fail.
     - The threshold limit is 3.2 kT/q, never more than a quarter of the kit's
       vth, so a factor of 2 fails either way. Every second check is tested one
       step inside and past its limit and on garbled input. Unknown corner keys
       and repeated corner names are refused. The layout build fails on any
       line Magic writes on stderr. The pfet threshold at tt now fails and is
       listed.
     - ``tests/test_extract.py``, ``tests/test_cli.py``, ``tests/test_layout.py``
       (bad generators in ``tests/cases/``); ``miss:extract_pfet_threshold_tt``.
   * - 24
     - At 125 C and 1.2 V the drain of P6 sits only 105 mV below P3's drain at
       fs_hot (0.899 V against t31 at 0.794 V), under 4 kT/q of 137 mV, so the
       output branch loses its cascode and the supply rejection at 1 kHz falls
       to 40.04 dB. It is 46.7 dB at 1.25 V and 52.3 dB at 1.4 V. The sizing
       search judges N1, N2, N4, N4a, N5 and P8 by their drain voltage, but the
       PMOS stack only by its DC mirror error, which stays at 0.19 %.
     - The psrr_1khz row is met by 0.04 dB on the schematic, with nothing left
       for the layout's parasitics or mismatch.
     - Not fixed yet. The top of R2 is set by the 32 taps above N3, so the room
       must come from the PMOS stack: a shorter or wider P1 to P3 or larger
       cascodes, judged by P6's drain voltage at 125 C and 1.2 V in the search.
       The review of the curvature correction found the sized block at 36.15 dB
       at the kit's fs section with nominal resistors, 125 C, 1.2 V, a
       crossing that the limits file's corners do not hold (fs_hot has res
       high), so the block misses the 40 dB row there.
     - The psrr bench in ``signoff run`` (fs_hot, 125 C, 1.2 V);
       ``vtref:spec:psrr_1khz*``; the review's deck at fs, res nominal (not
       committed).
   * - 25
     - The curvature correction at fs with nominal resistors, 125 C, 1.2 V:
       37.33 dB of supply rejection at 1 kHz as simulated and 31.35 dB with the
       drift, against 45.21 dB for the changed core alone. The correction
       raises vref from 0.727 to 0.784 V and takes P6's margin over 4 kT/q from
       +20 to -41 mV (review of the correction, second review round).
     - The binding 40 dB row would fail with the correction built in.
     - The correction is left out of the block (curvature note, section
       Decision). Any later attempt must give P6 at least 4 kT/q at 125 C,
       1.2 V at fs with res nominal and low, by biasing P6's gate below node
       a or re-splitting the voltage of P3 and P6.
     - Review deck at fs, res nominal, 125 C, 1.2 V (not committed);
       ``doc/curvature.md``.
   * - 26
     - A DC sweep of temperature on the corrected netlist at sf, res low, 1.4 V,
       code 24, reached vref = -0.490 V at 125 C after ten failed gmin steps,
       and took about ten times the CPU of the sized block's sweep.
     - A box sweep of that netlist could read a non-physical point, and the
       sweep does not fit the bench's time budget.
     - Not built. The box bench already refuses any point where V(R1), the
       ladder current, a tap's order or a tap's range is not the running
       reference, so such a sweep fails rather than passing. The corrected
       netlist's box figures in the simulated column come from sweeps that
       passed those tests.
     - ``tests/test_box.py`` (running-state tests, dead reference);
       review deck at sf, res low (not committed).
   * - 27
     - Headroom of the correction at 125 C, 1.2 V: P6 at -41 mV over 4 kT/q
       (fs, res nominal), -0.4 mV (ss, res high), -15 to -30 mV with the drift;
       PG2 at -48 mV (tt), -110 mV (ff, res low) and -126 mV (fs, res nominal).
       The study note had claimed 11.8 mV for every core device and 92 mV for
       every generator device.
     - The note's headroom claim was false for P6 and PG2.
     - The correction is left out of the block. The curvature note carries
       the review's figures beside its own.
     - Review decks at 125 C, 1.2 V (not committed).
   * - 28
     - Mismatch of the corrected block at tt_mm, 27 C, 1.4 V, code 24, 40
       samples with drift resistors: sigma/mean 1.69 % (95 % interval 1.39 to
       2.17 %), against 1.54 % in the note. The changed core without the
       correction gives 2.31 % on the same seeds, so the halved pair is the
       cost, and that core alone would fail the 2 % row.
     - The 1.5 % target is missed and the 2 % row is thin.
     - The correction and its changed core are left out; a later attempt must
       keep the pair's area.
     - Review Monte Carlo, seeds 1 to 5, 8 copies a run (not committed).
   * - 29
     - A kick of 50 nA for 1 us into x at ss, res high, -40 C, 1.2 V: the loop
       is stable but slew-limited, and vref dips 9.7 mV (1.3 %) for about
       15 us. A dead start on the 10 us ramp at the same point overshoots to
       0.871 V, 14.5 % above its final value, with 4.8 uA of supply current.
     - Low for this block; it matters for the next release's buffer.
     - The correction is left out. A later attempt should raise the feed into
       xd or trim the compensation, and limit the copy's current while pg is
       pulled low at start-up.
     - Review kick and start-up decks (not committed).
   * - 30
     - The curvature note went to review with its start-up, kick, trim-range,
       run and Monte Carlo box sections unfilled, and it counted 22 PMOS stacks
       where the netlist has 23.
     - Trivial.
     - The sections were filled from the study's runs and the count mended.
     - ``doc/curvature.md``.
   * - 31
     - The review assumed a tap mux of nfet_01v8 and pfet_01v8 gates. At ss,
       -40 C, 1.2 V the five gates then measure about 1.7 GOhm, the mux alone
       rejects the supply by only 20 to 31 dB at 1 kHz, and vref settles in
       349 us with 50 fF on it (review decks). With lvt gates the same decks
       give 66 dB and 51 us with 1 pF.
     - Would block psrr_1khz and startup_time; does not apply to the block.
     - The mux is built from nfet_01v8_lvt (W 1 um, L 0.15 um) and
       pfet_01v8_lvt (W 1 um, L 0.35 um) gates, the case the review found
       sound. vref runs on the channel track beside vss only (it lay beside
       vdd in the plan the review got).
     - psrr_1khz and startup_time at ss_cold on the extracted block
       (``doc/vtref_layout.md``).
   * - 32
     - s1, s2, s3, s7 and su connect to nothing outside their cells, so a
       top-cell label over them needs top-cell metal under it. In the review's
       Magic test a label over a subcell's metal alone was dropped without a
       warning, and ngspice ignores a node set on a missing node.
     - The benches would lose their node sets and headroom figures on the
       extracted netlist.
     - The generator draws a metal2 patch over each of these tracks in the top
       cell and labels the patch. The port order is set by Magic port indices
       and compared by LVS.
     - ``tests/test_top_cell.py`` (every ``xdut.NAME`` of the benches is a
       label on metal of the top cell).
   * - 33
     - Dummies drawn only in the layout fail LVS, because netgen keeps a
       device whose pins share one net (review test on hand-written netlists).
       A pair dummy sharing diffusion with an active unit would short src2 or
       n2d to vss.
     - Would block LVS; does not apply to the block.
     - Every dummy is in its cell's subcircuit (the pair's ring, the array's
       end columns, the mirror's row ends and RN's two new units). LVS of
       every cell and of the block passes, which it would not with src2 or
       n2d shorted to vss.
     - ``signoff run``, lvs.
   * - 34
     - Two unconnected pieces labelled alike came out of Magic as one node,
       with only a feedback entry, so an open between them could pass LVS
       (reasoned by the review, not run).
     - Would hide opens on multi-piece nets.
     - Sign-off's LVS names the pieces apart. A copy of the block with the t5
       wire cut failed it with "unmatched nets of the layout:
       t5@(38.41,39.325)". For vss and vdd, which the substrate also joins,
       ``mag/supply_rings.py`` checks the metal.
     - The cut-wire run (once, on a copy, not committed); ``tests/test_top_cell.py``.
   * - 35
     - Supply rejection on the extracted block at fs, 125 C, 1.2 V: 39.17 dB
       against 40.04 dB on the schematic. With the extracted drain areas and
       perimeters removed the same deck gives 39.65 dB, and at 10 Hz it gives
       39.74 dB with them and 40.09 dB without, so about 0.35 dB comes from
       the junctions of the drawn devices at DC and about 0.5 dB from wiring
       capacitance at 1 kHz, most of it the mirror's coupling of a and vdd
       into g and t31 (``doc/vtref_layout.md``).
     - Blocks psrr_1khz at one crossing.
     - Open. The cascodes' drain areas (W 32 um, one finger) and P6's
       headroom are the places to look; both need a sizing run.
     - ``vtref:spec:psrr_1khz*`` in ``signoff/pending``; the decks that
       split the loss were one-off copies of the sign-off run (not
       committed).
   * - 36
     - On the extracted block single operating points landed on a
       non-physical solution of the string (n3 at 3.1 V and t0 at -1.2 V at
       tt, 1.4 V, 28 C with the mux at code 23; V(R1) at -0.90 V at fs,
       1.6 V, -40 C; Monte Carlo sample 18 under gmin stepping), each fixed
       by one change and another one broken by it. Source stepping alone put
       ss, -40 C, 1.2 V in the dead state.
     - Voids sign-off runs and the faults' runs.
     - The node set holds every tap. The dc, psrr, mc and startup decks solve
       an operating point that is not the running reference again with gmin
       stepping and then source stepping. The box bench sweeps each supply and
       direction as a run of its own, sweeps a run that ngspice stops in parts
       of 12 points, and solves each stray point afresh by Newton, gmin
       stepping and source stepping in turn. A point that none of them solves,
       or a file with more than 12 stray points, still fails the bench.
     - ``tests/test_box.py`` (solvers, parts and the count limit),
       ``tests/test_headroom.py`` (one solver block in every deck); every
       bench's own running-state test.
   * - 37
     - A supply dip left vcn at 0.3 V, N4a starved and g at vdd, and seeds
       stayed off (ss, sf, -40 C, 1.2 V).
     - Part dead after a dip.
     - N10 bypasses N4 while g is high.
     - Row restart_after_dip; fault bypass_deleted.
   * - 38
     - The restart bench starts from a fixed state instead of running the dip.
       On a copy with N10's gate on vss (the same mismatch draws) and the
       xhigh_po voltage term switched off, that state failed none of 40 seeds
       at ss_cold (slowest 145.9 us), where the dip itself failed 11 of 40. At
       sf_cold it failed 24 of 40 (the review's decks).
     - The row may not show the fault at one corner.
     - The dip is not run, because the kit's voltage term, as it stands, sends
       the string to a non-physical state on the way down. The fault
       bypass_deleted removes N10 and must fail the row on the extracted block.
       It does: 10 of 40 seeds over 200 us at ss_cold (2 off at 300 us), 36 of
       40 at sf_cold (28 off), none at tt (22.3 to 38.9 us), in the sign-off run
       of doc/vtref_layout.md.
     - Fault ``bypass_deleted``; ``restart_after_dip``.
   * - 39
     - With one operating point from the running node set, the block without
       N10 landed on the starved state (ss seed 6; sf seeds 6, 36, 40: vref 0.30
       to 0.37 V, g 1.197 V), and a bench without a test of it would read sf
       seed 40 as back in 4.6 us at 0.309 V.
     - A stuck sample could pass.
     - Not open in the bench as built. The final value must pass the
       running-state test (V(R1) above 20 mV, R2 at R1's current, vref below
       vdd), which the starved state fails with V(R1) under 3 mV. Where neither
       start finds the running reference, the end of the run stands in only if
       it passes the same test, and a sample off the reference at the end reads
       as the whole run, 300 us.
     - ``tests/test_restart.py`` (a dead final value, a dead end).
   * - 40
     - With steps of at most 0.5 us, 5 of 80 seeds of the review's copy of the
       bench ended non-physical (a at -0.52 V, n2d at -0.55 V, vref 1.04 to
       1.06 V); the same seeds settled with 0.1 us steps, with gear, or with the
       voltage term off.
     - False failures of the row.
     - The deck integrates with gear. It writes a, n2d, n3 and t31 beside vref
       and src2, and a run in which any of them leaves 0 V to vdd by more than
       50 mV is run again from a Newton start, and then from source stepping.
       All 120 samples of the row gave a figure on the extracted block, one
       (tt, seed 10, a wave file that went back in time) from its second start,
       and all 120 on the schematic from their first (``signoff run``;
       ``signoff sim ... restart --schematic``).
     - ``tests/test_restart.py`` (a node at either edge of the supply, a
       transient below ground run again).
   * - 41
     - The change note claimed that N10 joins the start from 0 V. On a 10 us
       ramp at ss_cold, -40 C, 1.2 V, vcn reached 0.32 to 0.40 V at 6 to 10 us
       while g stayed at 0.13 to 0.19 V, so N10 saw at most 0.06 V.
     - Trivial. P10, N8 and N9 still start the block.
     - The schematic note gives the start from 0 V to P10, N8 and N9 alone.
     - The startup bench.
   * - 42
     - Without N10 the starved state was also found at tt, -40 C, 1.2 V (seed
       6), at ss with low resistors and at sf with high resistors (seeds 6, 36
       and 40), outside the corners of the first restart row.
     - The row would miss a corner.
     - The row runs at tt, -40 C, 1.2 V as well as at ss_cold and sf_cold. A
       study outside CI ran the bench on the extracted block at ff_hot and
       fs_hot with 40 seeds and at 30 crossings of the five transistor corners
       with low and high passives, at -40 C and 1.2 and 1.6 V and at 125 C and
       1.2 V, ten seeds each, and every sample was back within 8.3 to 17.3 us.
     - ``restart_after_dip``; the crossings study (run once, not committed).
   * - 43
     - Supply rejection at 125 C, 1.2 V on the schematic, before N10 and with
       it alike: 31.05 dB with fs transistors and low passives, 37.91 dB with ss
       and low passives, and at fs_hot 19 of 40 mismatch seeds below 40 dB
       (lowest 33.3 dB).
     - Blocks psrr_1khz at crossings and in mismatch.
     - Not mended here; the circuit changes only by N10. The crossings are
       listed under ``study:crossings`` and the mismatch figure under
       ``psrr_1khz`` in ``signoff/pending``.
     - ``vtref:spec:psrr_1khz*``, ``study:crossings``.
   * - 44
     - vref is a tap of the resistor string with no buffer, so a DC load on it
       drops across the string's output resistance.
     - A load current moves vref out of its box.
     - The README's port table gives vref as a gate drive, with 1 pF.
     - None.
