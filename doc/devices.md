Written by `gurvtr extract --note doc/devices.md --time-per-point 40` on 2026-12-25 from the template gurvtr/templates/devices.md.j2. Edit the template, not this file.

# Device parameters

vtref is built from three unit devices, and the sizing steps will read their figures from build/gurvtr/devices.csv. We characterise each unit in ngspice 45 at every corner of signoff/vtref.limits.toml, with the kit's model files included as its own sections do, but with the resistor and capacitor level taken from the corner. PMOS voltages are given as magnitudes (source to gate, source to drain, bulk to source).

| device | unit | current at the unit | used for |
| --- | --- | --- | --- |
| nfet_01v8_lvt | W 2 um, L 4 um | 60 nA | N1, N2, N3 |
| pfet_01v8_lvt | W 2 um, L 16 um | 40 nA | P1 to P3 |
| res_xhigh_po_0p69 | l 6.12 um | 0.25 uA | R1, R2 |

The unit currents are those of the schematic at 27 C, and the same current is used at every corner.

## Methods

- The threshold is the intercept of the tangent to sqrt(Id) against VGS at its steepest point, with the device connected as a diode (VDS = VGS) and swept in 5 mV steps (Integrated Circuit Design, Lecture 5 Notes, section on finding Vth from the square root of Ids).
- The body coefficient comes from the same threshold at VSB from 0 to 0.8 V, fitted as VTH = VTH0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF)) (lecture notes, section on finding the body coefficient gamma). 2phiF is the value from 0.30 to 1.50 V that makes the line straightest, as the paper "A Voltage and Temperature Stable Threshold-Voltage Reference Circuit" picks 2psiB in Section 3. A best value at the edge of that range is not accepted.
- The subthreshold factor n is 1 / (kT/q d ln Id / d VGS) on the same diode sweep at the unit current. Note that the PMOS unit sits close to its threshold at 40 nA, so its n includes the onset of inversion and is not a weak-inversion slope.
- VT0 is the gate voltage of a diode-connected unit at constant current from -40 to 125 C in 1 C steps, extrapolated linearly to 0 K, at 0.25, 1.0, 4.0 times the unit current (paper, Section 2, equation 12, and the lecture notes, section on MOS temperature characteristics, Vth(T) = Vth(0 K) - alpha T). The spread is the largest minus the smallest of the three.
- The Pelgrom pair coefficient is fitted to sigma(VGS1 - VGS2) = A_pair / sqrt(W L) from 100 diode pairs at the unit size and 100 pairs 4 times wider, at equal current density, with mismatch switched on as in the kit's tt_mm section and fixed seeds (nfet_01v8_lvt 11, pfet_01v8_lvt 12). It is a pair coefficient, so the kit's per-device value must be multiplied by sqrt(2) before the two are compared.
- The unit resistor is measured from -40 to 125 C, and tc1 and tc2 come from a quadratic fit about 25 C.

Every fit refuses data that cannot give a trustworthy answer. The limits are constants in gurvtr/fits.py, for example a body-effect line within 1 mV rms and a VGS(T) line within 2 mV rms.

## Results

### nfet_01v8_lvt

| corner | VTH (V) | gamma (V^0.5) | 2phiF (V) | n | VT0 at 0.25, 1.0, 4.0 x (V) | VT0 spread (mV) | dVGS/dT at 1 x (mV/K) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt (tt, 27 C) | 0.428 | 0.337 | 0.62 | 1.61 | 0.614, 0.631, 0.655 | 41.6 | -0.726 |
| ss_cold (ss, -40 C) | 0.506 | 0.318 | 0.58 | 1.81 | 0.634, 0.651, 0.676 | 41.8 | -0.722 |
| ff_hot (ff, 125 C) | 0.336 | 0.371 | 0.73 | 1.48 | 0.594, 0.611, 0.635 | 41.5 | -0.730 |
| sf_cold (sf, -40 C) | 0.459 | 0.320 | 0.61 | 1.81 | 0.586, 0.603, 0.627 | 41.7 | -0.728 |
| fs_hot (fs, 125 C) | 0.385 | 0.371 | 0.73 | 1.49 | 0.642, 0.659, 0.684 | 41.5 | -0.725 |

### pfet_01v8_lvt

| corner | VTH (V) | gamma (V^0.5) | 2phiF (V) | n | VT0 at 0.25, 1.0, 4.0 x (V) | VT0 spread (mV) | dVGS/dT at 1 x (mV/K) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt (tt, 27 C) | 0.578 | failed | failed | 3.14 | 1.026, 1.066, 1.120 | 93.4 | -1.708 |
| ss_cold (ss, -40 C) | 0.725 | failed | failed | 3.29 | 1.111, 1.149, 1.200 | 88.4 | -1.711 |
| ff_hot (ff, 125 C) | 0.409 | failed | failed | 2.84 | 0.941, 0.983, 1.042 | 100.7 | -1.706 |
| sf_cold (sf, -40 C) | 0.760 | failed | failed | 3.20 | 1.166, 1.204, 1.252 | 85.9 | -1.719 |
| fs_hot (fs, 125 C) | 0.397 | failed | failed | 2.91 | 0.879, 0.925, 0.989 | 109.6 | -1.697 |

### Mismatch

| device | sigma, unit pair (mV) | sigma, wide pair (mV) | A_pair (mV um) | kit per device (mV um) | kit times sqrt(2) (mV um) |
| --- | --- | --- | --- | --- | --- |
| nfet_01v8_lvt | 2.46 | 1.35 | 7.09 | 5.456 | 7.72 |
| pfet_01v8_lvt | 2.60 | 1.12 | 14.30 | 10.890 | 15.40 |

The kit's mismatch is given at the typical corner, so the pairs are run at tt only.

### res_xhigh_po_0p69

| corner | res | R at -40 C (Ohm) | R at 27 C (Ohm) | R at 125 C (Ohm) | tc1, ngspice (ppm/K) | tc2, ngspice (ppm/K2) | tc1, kit body (ppm/K) | tc2, kit body (ppm/K2) | R(-40)/R(125), ngspice | R(-40)/R(125), kit body |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | nom | 19298 | 19303 | 19272 | -4.1 | -0.124 | -2470 | 2.7 | 1.0014 | 1.502 |
| ss_cold | high | 22189 | 22194 | 22158 | -4.0 | -0.121 | -2620 | 2.7 | 1.0014 | 1.545 |
| ff_hot | low | 16408 | 16412 | 16385 | -4.2 | -0.128 | -2320 | 2.7 | 1.0014 | 1.462 |
| sf_cold | low | 16408 | 16412 | 16385 | -4.2 | -0.128 | -2320 | 2.7 | 1.0014 | 1.462 |
| fs_hot | high | 22189 | 22194 | 22158 | -4.0 | -0.121 | -2620 | 2.7 | 1.0014 | 1.545 |

ngspice holds the unit resistor flat. It drops the body's tc1 and tc2 because the kit writes the body resistance as an expression of its own voltage, and only the small drift of the contact heads remains. Every figure that depends on R1 over temperature is therefore the kit as ngspice simulates it, and the silicon drift must be applied separately in a study deck (design review, finding 2).

## Second checks

The threshold, n, VT0, body coefficient and unit resistance are compared at one point for every device and corner, and the Pelgrom coefficient at tt, each with a second simulation or a hand calculation. A check out of its limit fails `gurvtr extract`.

| check | device | corner | figure | reference | error | limit | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
| model_header | kit | tt | 1.637e-06 | 1.637e-06 | +0 | 1e-09 | pass |
| threshold | nfet_01v8_lvt | tt | 0.428 | 0.4462 | -0.0182 | 0.0828 | pass |
| subthreshold_factor | nfet_01v8_lvt | tt | 1.608 | 1.621 | -0.00782 | 0.03 | pass |
| vt0 | nfet_01v8_lvt | tt | 0.6308 | 0.6339 | -0.00311 | 0.006 | pass |
| body_coefficient | nfet_01v8_lvt | tt | 0.3374 | 0.3369 | +0.00133 | 0.03 | pass |
| pelgrom_pair | nfet_01v8_lvt | tt | 7.087 | 7.716 | -0.0815 | 0.15 | pass |
| threshold | pfet_01v8_lvt | tt | 0.5776 | 0.4391 | +0.138 | 0.0828 | FAIL |
| subthreshold_factor | pfet_01v8_lvt | tt | 3.136 | 3.144 | -0.00258 | 0.03 | pass |
| vt0 | pfet_01v8_lvt | tt | 1.066 | 1.067 | -0.000702 | 0.006 | pass |
| pelgrom_pair | pfet_01v8_lvt | tt | 14.3 | 15.4 | -0.0715 | 0.15 | pass |
| resistance | res_xhigh_po_0p69 | tt | 1.93e+04 | 1.93e+04 | -8.74e-06 | 0.001 | pass |
| threshold | nfet_01v8_lvt | ss_cold | 0.5057 | 0.5231 | -0.0174 | 0.0643 | pass |
| subthreshold_factor | nfet_01v8_lvt | ss_cold | 1.814 | 1.83 | -0.00844 | 0.03 | pass |
| vt0 | nfet_01v8_lvt | ss_cold | 0.6509 | 0.654 | -0.00312 | 0.006 | pass |
| body_coefficient | nfet_01v8_lvt | ss_cold | 0.3177 | 0.3171 | +0.00183 | 0.03 | pass |
| threshold | pfet_01v8_lvt | ss_cold | 0.7246 | 0.6644 | +0.0602 | 0.0643 | pass |
| subthreshold_factor | pfet_01v8_lvt | ss_cold | 3.285 | 3.292 | -0.00209 | 0.03 | pass |
| vt0 | pfet_01v8_lvt | ss_cold | 1.149 | 1.15 | -0.000855 | 0.006 | pass |
| resistance | res_xhigh_po_0p69 | ss_cold | 2.219e+04 | 2.219e+04 | -8.57e-06 | 0.001 | pass |
| threshold | nfet_01v8_lvt | ff_hot | 0.3364 | 0.3431 | -0.00672 | 0.0858 | pass |
| subthreshold_factor | nfet_01v8_lvt | ff_hot | 1.484 | 1.496 | -0.00817 | 0.03 | pass |
| vt0 | nfet_01v8_lvt | ff_hot | 0.6107 | 0.6138 | -0.0031 | 0.006 | pass |
| body_coefficient | nfet_01v8_lvt | ff_hot | 0.3705 | 0.3702 | +0.000931 | 0.03 | pass |
| threshold | pfet_01v8_lvt | ff_hot | 0.4089 | 0.152 | +0.257 | 0.038 | FAIL |
| subthreshold_factor | pfet_01v8_lvt | ff_hot | 2.835 | 2.87 | -0.012 | 0.03 | pass |
| vt0 | pfet_01v8_lvt | ff_hot | 0.9833 | 0.9838 | -0.00051 | 0.006 | pass |
| resistance | res_xhigh_po_0p69 | ff_hot | 1.641e+04 | 1.641e+04 | -8.98e-06 | 0.001 | pass |
| threshold | nfet_01v8_lvt | sf_cold | 0.4591 | 0.474 | -0.0149 | 0.0643 | pass |
| subthreshold_factor | nfet_01v8_lvt | sf_cold | 1.808 | 1.823 | -0.00856 | 0.03 | pass |
| vt0 | nfet_01v8_lvt | sf_cold | 0.6027 | 0.6058 | -0.0031 | 0.006 | pass |
| body_coefficient | nfet_01v8_lvt | sf_cold | 0.3204 | 0.3198 | +0.00196 | 0.03 | pass |
| threshold | pfet_01v8_lvt | sf_cold | 0.7599 | 0.7247 | +0.0352 | 0.0643 | pass |
| subthreshold_factor | pfet_01v8_lvt | sf_cold | 3.2 | 3.207 | -0.00202 | 0.03 | pass |
| vt0 | pfet_01v8_lvt | sf_cold | 1.204 | 1.205 | -0.00104 | 0.006 | pass |
| resistance | res_xhigh_po_0p69 | sf_cold | 1.641e+04 | 1.641e+04 | -8.98e-06 | 0.001 | pass |
| threshold | nfet_01v8_lvt | fs_hot | 0.3847 | 0.3922 | -0.00748 | 0.098 | pass |
| subthreshold_factor | nfet_01v8_lvt | fs_hot | 1.489 | 1.501 | -0.00785 | 0.03 | pass |
| vt0 | nfet_01v8_lvt | fs_hot | 0.6589 | 0.662 | -0.00312 | 0.006 | pass |
| body_coefficient | nfet_01v8_lvt | fs_hot | 0.3708 | 0.3705 | +0.000935 | 0.03 | pass |
| threshold | pfet_01v8_lvt | fs_hot | 0.3965 | 0.08543 | +0.311 | 0.0214 | FAIL |
| subthreshold_factor | pfet_01v8_lvt | fs_hot | 2.914 | 2.999 | -0.0284 | 0.03 | pass |
| vt0 | pfet_01v8_lvt | fs_hot | 0.9248 | 0.9249 | -0.000145 | 0.006 | pass |
| resistance | res_xhigh_po_0p69 | fs_hot | 2.219e+04 | 2.219e+04 | -8.57e-06 | 0.001 | pass |

The limits, and why each is what it is:

- model_header: the header that `gurvtr extract` builds for tt must give the same currents in one NMOS unit, one PMOS unit and one resistor unit as the kit's `.lib` section tt, within 1e-9. The other corners have no kit section with the same resistor and capacitor levels.
- threshold: the intercept is compared with BSIM4's vth (@m[vth]) at the bias of the steepest point, in volts. The tangent touches in moderate inversion, and BSIM4's vth is the parameter of its own smoothing function, so the two may differ by the width of moderate inversion. The limit is 3.2 kT/q at the temperature of the corner (2 n kT/q with n held at 1.6), and never more than 0.25 times the kit's vth, so a threshold at half or twice the kit's vth fails with a margin of 2 or more. The n of the device under test is not used, because the PMOS n at its unit current includes the onset of inversion and would widen the limit with the error the check looks for.
- subthreshold_factor: n is compared with Id/(gm kT/q) at the operating point of the constant-current diode, as a relative error within 3 %. The diode sweep moves VDS with VGS, so its slope includes gds, about 1 % of gm at these lengths.
- vt0: the fitted VT0 at the unit current is compared with the line through the -40 and 125 C values alone, within 6 mV. When VGS(T) bows, the chord meets 0 K about 2.2 times the fit's rms residual away from the least-squares line, and the fit allows 2 mV rms.
- body_coefficient: gamma is compared with the rise of the threshold from the lowest to the highest VSB over the rise of sqrt(2phiF + VSB), as a relative error within 3 %. Both use the same thresholds, so they differ only by the line's residual at the two ends.
- resistance: the unit at 27 C is compared with the kit's equation for the xhigh_po body and its two heads at 25 C, with the sheet resistance, head factor and poly CD of the corner, as a relative error within 0.1 %. The unit sees 5 mV, where the body's voltage terms move it by less than 1e-4.
- pelgrom_pair: A_pair is compared with the kit's per-device coefficient times sqrt(2), as a relative error within 15 %, about three standard errors of a sigma from 100 pairs.

## Run time

This run made 19 ngspice runs, 2 at a time with one thread each, and took 8.8 s from finding the kit to the last fit. Done as one ngspice process for every bias or temperature point and every Monte Carlo sample, the same work is 35292 runs.
We timed 40 such single-point runs (nfet_01v8_lvt at tt, 2 at a time), which took 4.2 s. Scaled to every point, and not run in full, the whole work would take about 1.0 h.

Loading the models through the kit's `.lib` section is slow. The two kit runs of this extraction took 0.3 s with the includes of `gurvtr extract` and 5.8 s through `.lib`, so every deck, the single-point ones included, loads the models through the includes.

## Open items

The following figures could not be found or failed their check in this run, and stay open:

- pfet_01v8_lvt at tt, body_coefficient: body coefficient: the straightest line is at 2phiF = 1.5 V, the edge of the grid (0.3 to 1.5 V). dVTH/dVSB rises from 0.12 to 0.135 over the sweep.
- pfet_01v8_lvt at tt, check_body_coefficient: the body coefficient is missing, so the check cannot run
- pfet_01v8_lvt at ss_cold, body_coefficient: body coefficient: the straightest line is at 2phiF = 1.5 V, the edge of the grid (0.3 to 1.5 V). dVTH/dVSB falls from 0.168 to 0.157 over the sweep.
- pfet_01v8_lvt at ss_cold, check_body_coefficient: the body coefficient is missing, so the check cannot run
- pfet_01v8_lvt at ff_hot, body_coefficient: body coefficient: the straightest line is at 2phiF = 1.5 V, the edge of the grid (0.3 to 1.5 V). dVTH/dVSB rises from 0.0634 to 0.107 over the sweep.
- pfet_01v8_lvt at ff_hot, check_body_coefficient: the body coefficient is missing, so the check cannot run
- pfet_01v8_lvt at sf_cold, body_coefficient: body coefficient: the straightest line is at 2phiF = 1.5 V, the edge of the grid (0.3 to 1.5 V). dVTH/dVSB falls from 0.192 to 0.166 over the sweep.
- pfet_01v8_lvt at sf_cold, check_body_coefficient: the body coefficient is missing, so the check cannot run
- pfet_01v8_lvt at fs_hot, body_coefficient: body coefficient: the straightest line is at 2phiF = 1.5 V, the edge of the grid (0.3 to 1.5 V). dVTH/dVSB rises from 0.0404 to 0.0916 over the sweep.
- pfet_01v8_lvt at fs_hot, check_body_coefficient: the body coefficient is missing, so the check cannot run
- pfet_01v8_lvt at tt, check threshold: 0.5776 against 0.4391, error +0.138 beyond 0.0828.
- pfet_01v8_lvt at ff_hot, check threshold: 0.4089 against 0.152, error +0.257 beyond 0.038.
- pfet_01v8_lvt at fs_hot, check threshold: 0.3965 against 0.08543, error +0.311 beyond 0.0214.

Where the body coefficient is missing, the thresholds are straighter in VSB than sqrt(2phiF + VSB) is for any 2phiF of the grid, and at the warmer corners dVTH/dVSB even grows with VSB. The best value therefore runs off the top of the grid. The grid is not extended, because 2phiF cannot exceed about 1.1 V in silicon and its top already lies above that, so the figure stays open.

Where the threshold check fails, the kit's vth and the square-root intercept part by more than the width of moderate inversion, or by more than 0.25 times the kit's vth. The limit is not widened to pass these cases, so the figures stay open.
