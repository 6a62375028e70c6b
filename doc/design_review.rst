Design review of vtref
======================

This table carries the faults found in the plan of the reference and the ones found
since, while the schematic was drawn. Each row gives the case that fails, how much
it matters, what the design does about it, and the test or run that covers it. Where
that test does not exist yet, the row names the open item in ``signoff/pending``
that stands for it.

Rows 1 to 9 come from the first review of the plan. Rows 10 and 11 come from a
second review of the plan and the specification. Rows 12 to 15 were found while the
schematic was drawn and simulated.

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
       five kit sections, ratio 3.8 to 3.9, against 2.56 on the planning deck.
     - Blocks ratio_agreement, can block box_variation.
     - The trim range is centred on the schematic's own optimum. R1 is 18 units,
       R2 is 49 units below tap 0 and 31 tap units, so one code is 1/18 of R1
       (1.4 % of the ratio) and the range runs from ratio 2.72 to 4.44. The tool
       will predict the code from a sweep of the whole block, with equation 13
       as the hand check.
     - ``trim:table``, ``proof:swept_optimum``, ``vtref:spec:ratio_agreement*``.
       The tap study is ``benches/study/tap_box.sp``.
   * - 2
     - ngspice holds res_xhigh_po flat over temperature, so the silicon zero-TC
       ratio lies 9 to 19 % below the simulated one.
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
     - The dc bench prints the drain-source voltages of N2 and N4 and their
       margins over 4 kT/q; ``tests/test_headroom.py`` holds both margins above
       zero at the cold and hot crossings. PSRR at cold: ``vtref:spec:psrr_1khz*``.
   * - 6
     - Whether removing the drain-equalising cascode N4 fails the PSRR row was in
       doubt (planning deck: 32 to 37 dB without it).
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
       and 10 ms ramps, at every kit section, -40 and 125 C, 1.2 and 1.6 V
       (results in the schematic note). The start-up bench must include the dead
       start and the 10 ms ramp: ``vtref:spec:startup_time*``.
   * - 11
     - A vcn replica of N4 over a copy of N2 and a string equal to R1 at a quarter
       of the current cannot put N2's drain in its window. In the schematic the
       core then sits at 0.03 to 0.08 uA with vref at 0.31 to 0.39 V (tt, sf, ss
       at -40 and 27 C, 1.2 V).
     - Core does not run.
     - The replica is a quarter-width N4 diode on 22 units of l 61.2 um (about
       12.2 R1) at a quarter of a core branch, so N2's drain sits near 3 V(R1).
       N2's margin over 4 kT/q is at least 28 mV and N4's at least 132 mV at
       every corner on the schematic.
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
     - With cascodes of L 1 um the box at the best code of each kit section was
       1.47 to 1.67 % on the schematic. With L 2 um it is 1.41 to 1.54 %, still
       above the 1.5 % limit at ff and fs. The curvature of VGS3 and V(R1) gives
       about 1.3 % over temperature alone, the supply adds about 0.2 %, and one
       code is 1.4 % of the ratio.
     - Blocks box_variation.
     - Cascodes of P4 to P6, N4 and N4a lengthened from 1 to 2 um. The rest is
       open for the sizing step: the inversion level of N3 and N1, a finer trim
       step near the optimum, and the supply rejection of the mirror at DC.
     - ``vtref:spec:box_variation*``, ``benches/study/tap_box.sp``.
   * - 15
     - ngspice can converge to a non-physical state in which the first R1 unit
       carries 28 V, where the kit's voltage coefficient of res_xhigh_po
       (bp2 = -0.1228) turns the body resistance negative. An operating point
       at tt, -40 C, 1.2 V with reltol 1e-4 gave V(R1) = -0.60 V, node a at
       -0.51 V and vref at 1.10 V, and a 10 us ramp at fs, -40 C, 1.6 V with
       0.2 us steps fell into the same state.
     - A figure from such a state would pass as the reference's.
     - The dc bench sets node sets on the running state and prints no figure
       unless V(R1) is above 20 mV, R2 carries R1's current within 20 % and
       vref lies below vdd. The start-up study steps at most 50 ns, needs V(R1)
       above 30 mV in its operating point, and calls a run non-physical when
       R1's top falls below -0.1 V.
     - ``tests/test_headroom.py`` (a schematic with R1 cut from N2's source
       must fail the bench); ``benches/study/startup_cases.sh``.
