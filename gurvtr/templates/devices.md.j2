Written by `{{ command }}` on {{ date }} from the template gurvtr/templates/devices.md.j2. Edit the template, not this file.

# Device parameters

vtref is built from three unit devices, and the sizing steps will read their figures from {{ table }}. We characterise each unit in ngspice 45 at every corner of signoff/vtref.limits.toml, with the kit's model files included as its own sections do, but with the resistor and capacitor level taken from the corner. PMOS voltages are given as magnitudes (source to gate, source to drain, bulk to source).

| device | unit | current at the unit | used for |
| --- | --- | --- | --- |
{% for name, device in devices.items() %}
{% if device.kind == "mos" %}
| {{ name }} | W {{ device.w }} um, L {{ device.l }} um | {{ "%g" % (device.current * 1e9) }} nA | {{ "N1, N2, N3" if device.sign > 0 else "P1 to P3" }} |
{% else %}
| {{ name }} | l {{ device.l }} um | {{ "%g" % (device.current * 1e6) }} uA | R1, R2 |
{% endif %}
{% endfor %}

The unit currents are those of the schematic at 27 C, and the same current is used at every corner.

## Methods

- The threshold is the intercept of the tangent to sqrt(Id) against VGS at its steepest point, with the device connected as a diode (VDS = VGS) and swept in {{ "%g" % (gate_step * 1e3) }} mV steps (Integrated Circuit Design, Lecture 5 Notes, section on finding Vth from the square root of Ids).
- The body coefficient comes from the same threshold at VSB from 0 to {{ body_stop }} V, fitted as VTH = VTH0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF)) (lecture notes, section on finding the body coefficient gamma). 2phiF is the value from {{ "%.2f" % grid[0] }} to {{ "%.2f" % grid[-1] }} V that makes the line straightest, as the paper "A Voltage and Temperature Stable Threshold-Voltage Reference Circuit" picks 2psiB in Section 3. A best value at the edge of that range is not accepted.
- The subthreshold factor n is 1 / (kT/q d ln Id / d VGS) on the same diode sweep at the unit current. Note that the PMOS unit sits close to its threshold at 40 nA, so its n includes the onset of inversion and is not a weak-inversion slope.
- VT0 is the gate voltage of a diode-connected unit at constant current from -40 to 125 C in 1 C steps, extrapolated linearly to 0 K, at {{ levels | map("string") | join(", ") }} times the unit current (paper, Section 2, equation 12, and the lecture notes, section on MOS temperature characteristics, Vth(T) = Vth(0 K) - alpha T). The spread is the largest minus the smallest of the three.
- The Pelgrom pair coefficient is fitted to sigma(VGS1 - VGS2) = A_pair / sqrt(W L) from {{ pairs }} diode pairs at the unit size and {{ pairs }} pairs {{ scale }} times wider, at equal current density, with mismatch switched on as in the kit's tt_mm section and fixed seeds ({% for name, seed in seeds.items() %}{{ name }} {{ seed }}{{ ", " if not loop.last }}{% endfor %}). It is a pair coefficient, so the kit's per-device value must be multiplied by sqrt(2) before the two are compared.
- The unit resistor is measured from -40 to 125 C, and tc1 and tc2 come from a quadratic fit about 25 C.

Every fit refuses data that cannot give a trustworthy answer. The limits are constants in gurvtr/fits.py, for example a body-effect line within {{ "%g" % (fits.BODY_RMS_LIMIT * 1e3) }} mV rms and a VGS(T) line within {{ "%g" % (fits.ZERO_KELVIN_RMS_LIMIT * 1e3) }} mV rms.

## Results

{% for name, device in devices.items() if device.kind == "mos" %}
### {{ name }}

| corner | VTH (V) | gamma (V^0.5) | 2phiF (V) | n | VT0 at {{ levels | map("string") | join(", ") }} x (V) | VT0 spread (mV) | dVGS/dT at 1 x (mV/K) |
| --- | --- | --- | --- | --- | --- | --- | --- |
{% for corner in corners %}
| {{ corner.name }} ({{ corner.process }}, {{ "%g" % corner.temp }} C) | {{ value(name, corner.name, "threshold") }} | {{ value(name, corner.name, "body_coefficient") }} | {{ value(name, corner.name, "two_phi_f", digits=2) if value(name, corner.name, "body_coefficient") != "failed" else "failed" }} | {{ value(name, corner.name, "subthreshold_factor", digits=2) }} | {{ value(name, corner.name, "vt0_0p25x") }}, {{ value(name, corner.name, "vt0_1x") }}, {{ value(name, corner.name, "vt0_4x") }} | {{ value(name, corner.name, "vt0_spread", 1e3, 1) }} | {{ value(name, corner.name, "vgs_slope", 1e3, 3) }} |
{% endfor %}

{% endfor %}
### Mismatch

| device | sigma, unit pair (mV) | sigma, wide pair (mV) | A_pair (mV um) | kit per device (mV um) | kit times sqrt(2) (mV um) |
| --- | --- | --- | --- | --- | --- |
{% for name, device in devices.items() if device.kind == "mos" %}
| {{ name }} | {{ value(name, "tt", "pelgrom_sigma_unit", 1e3, 2) }} | {{ value(name, "tt", "pelgrom_sigma_large", 1e3, 2) }} | {{ value(name, "tt", "pelgrom_pair", digits=2) }} | {{ value(name, "tt", "pelgrom_device_kit", digits=3) }} | {{ value(name, "tt", "pelgrom_device_kit", 2 ** 0.5, 2) }} |
{% endfor %}

The kit's mismatch is given at the typical corner, so the pairs are run at tt only.

{% for name, device in devices.items() if device.kind == "resistor" %}
### {{ name }}

| corner | res | R at -40 C (Ohm) | R at 27 C (Ohm) | R at 125 C (Ohm) | tc1, ngspice (ppm/K) | tc2, ngspice (ppm/K2) | tc1, kit body (ppm/K) | tc2, kit body (ppm/K2) | R(-40)/R(125), ngspice | R(-40)/R(125), kit body |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
{% for corner in corners %}
| {{ corner.name }} | {{ corner.res }} | {{ value(name, corner.name, "resistance_m40", digits=0) }} | {{ value(name, corner.name, "resistance_27", digits=0) }} | {{ value(name, corner.name, "resistance_125", digits=0) }} | {{ value(name, corner.name, "tc1_ngspice", 1e6, 1) }} | {{ value(name, corner.name, "tc2_ngspice", 1e6, 3) }} | {{ value(name, corner.name, "tc1_kit_body", 1e6, 0) }} | {{ value(name, corner.name, "tc2_kit_body", 1e6, 1) }} | {{ value(name, corner.name, "ratio_m40_125_ngspice", digits=4) }} | {{ value(name, corner.name, "ratio_m40_125_kit_body", digits=3) }} |
{% endfor %}

ngspice holds the unit resistor flat. It drops the body's tc1 and tc2 because the kit writes the body resistance as an expression of its own voltage, and only the small drift of the contact heads remains. Every figure that depends on R1 over temperature is therefore the kit as ngspice simulates it, and the silicon drift must be applied separately in a study deck (design review, finding 2).

{% endfor %}
## Second checks

The threshold, n, VT0, body coefficient and unit resistance are compared at one point for every device and corner, and the Pelgrom coefficient at tt, each with a second simulation or a hand calculation. A check out of its limit fails `gurvtr extract`.

| check | device | corner | figure | reference | error | limit | result |
| --- | --- | --- | --- | --- | --- | --- | --- |
{% for check in checks %}
| {{ check.name }} | {{ check.device }} | {{ check.corner }} | {{ "%.4g" % check.value }} | {{ "%.4g" % check.reference }} | {{ "%+.3g" % check.error }} | {{ "%.3g" % check.limit }} | {{ check.verdict }} |
{% endfor %}

The limits, and why each is what it is:

- model_header: the header that `gurvtr extract` builds for tt must give the same currents in one NMOS unit, one PMOS unit and one resistor unit as the kit's `.lib` section tt, within 1e-9. The other corners have no kit section with the same resistor and capacitor levels.
- threshold: the intercept is compared with BSIM4's vth (@m[vth]) at the bias of the steepest point, in volts. The tangent touches in moderate inversion, and BSIM4's vth is the parameter of its own smoothing function, so the two may differ by the width of moderate inversion. The limit is {{ "%g" % limits.threshold }} kT/q at the temperature of the corner (2 n kT/q with n held at {{ "%g" % (limits.threshold / 2) }}), and never more than {{ "%g" % limits.threshold_cap }} times the kit's vth, so a threshold at half or twice the kit's vth fails with a margin of 2 or more. The n of the device under test is not used, because the PMOS n at its unit current includes the onset of inversion and would widen the limit with the error the check looks for.
- subthreshold_factor: n is compared with Id/(gm kT/q) at the operating point of the constant-current diode, as a relative error within {{ "%g" % (limits.factor * 100) }} %. The diode sweep moves VDS with VGS, so its slope includes gds, about 1 % of gm at these lengths.
- vt0: the fitted VT0 at the unit current is compared with the line through the -40 and 125 C values alone, within {{ "%g" % (limits.vt0 * 1e3) }} mV. When VGS(T) bows, the chord meets 0 K about 2.2 times the fit's rms residual away from the least-squares line, and the fit allows {{ "%g" % (fits.ZERO_KELVIN_RMS_LIMIT * 1e3) }} mV rms.
- body_coefficient: gamma is compared with the rise of the threshold from the lowest to the highest VSB over the rise of sqrt(2phiF + VSB), as a relative error within {{ "%g" % (limits.body * 100) }} %. Both use the same thresholds, so they differ only by the line's residual at the two ends.
- resistance: the unit at 27 C is compared with the kit's equation for the xhigh_po body and its two heads at 25 C, with the sheet resistance, head factor and poly CD of the corner, as a relative error within {{ "%g" % (limits.resistance * 100) }} %. The unit sees 5 mV, where the body's voltage terms move it by less than 1e-4.
- pelgrom_pair: A_pair is compared with the kit's per-device coefficient times sqrt(2), as a relative error within {{ "%g" % (limits.pelgrom * 100) }} %, about three standard errors of a sigma from {{ pairs }} pairs.

## Run time

{% if timing %}
This run made {{ timing.runs }} ngspice runs, {{ timing.workers }} at a time with one thread each, and took {{ "%.1f" % timing.extract_seconds }} s from finding the kit to the last fit. Done as one ngspice process for every bias or temperature point and every Monte Carlo sample, the same work is {{ timing.points }} runs.
{% if timing.seconds is defined %}
We timed {{ timing.points_sampled }} such single-point runs ({{ timing.device }} at {{ timing.corner }}, {{ timing.workers }} at a time), which took {{ "%.1f" % timing.seconds }} s. Scaled to every point, and not run in full, the whole work would take about {{ "%.1f" % (timing.seconds / timing.points_sampled * timing.points / 3600) }} h.
{% else %}
The single-point runs were not timed in this run (`gurvtr extract --time-per-point N` times N of them).
{% endif %}
{% if timing.header_seconds is defined and timing.library_seconds is defined %}

Loading the models through the kit's `.lib` section is slow. The two kit runs of this extraction took {{ "%.1f" % timing.header_seconds }} s with the includes of `gurvtr extract` and {{ "%.1f" % timing.library_seconds }} s through `.lib`, so every deck, the single-point ones included, loads the models through the includes.
{% endif %}
{% endif %}

## Open items

{% if failures or checks | rejectattr("passed") | list %}
The following figures could not be found or failed their check in this run, and stay open:

{% for device, corner, figure, message in failures %}
- {{ device }} at {{ corner }}, {{ figure }}: {{ message }}
{% endfor %}
{% for check in checks if not check.passed %}
- {{ check.device }} at {{ check.corner }}, check {{ check.name }}: {{ "%.4g" % check.value }} against {{ "%.4g" % check.reference }}, error {{ "%+.3g" % check.error }} beyond {{ "%.3g" % check.limit }}.
{% endfor %}
{% if failures | selectattr(2, "equalto", "body_coefficient") | list %}

Where the body coefficient is missing, the thresholds are straighter in VSB than sqrt(2phiF + VSB) is for any 2phiF of the grid, and at the warmer corners dVTH/dVSB even grows with VSB. The best value therefore runs off the top of the grid. The grid is not extended, because 2phiF cannot exceed about 1.1 V in silicon and its top already lies above that, so the figure stays open.
{% endif %}
{% if checks | selectattr("name", "equalto", "threshold") | rejectattr("passed") | list %}

Where the threshold check fails, the kit's vth and the square-root intercept part by more than the width of moderate inversion, or by more than {{ "%g" % limits.threshold_cap }} times the kit's vth. The limit is not widened to pass these cases, so the figures stay open.
{% endif %}
{% else %}
Every figure was found and every second check passed in this run.
{% endif %}
