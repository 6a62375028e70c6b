import math

import numpy as np
import pytest
from scipy.special import erf

from gurvtr import fits
from gurvtr.fits import FitError

STEP = 0.005
GATE = np.round(STEP * np.arange(1, 361), 9)  # 5 mV to 1.8 V
GRID = tuple(round(0.30 + 0.01 * index, 2) for index in range(121))
VSB = np.round(0.1 * np.arange(9), 9)
TEMPS = np.arange(-40.0, 126.0, 5.0)


# THRESHOLD

def bump_sweep(peak, width=0.1, height=0.03, gate=GATE):
    # sqrt(Id) whose slope is a Gaussian centred on peak, so the tangent there meets zero at peak - width sqrt(pi) / 2
    root = 0.5 * height * (1 + erf((gate - peak) / width))
    return gate, root**2


def bump_threshold(peak, width=0.1):
    return peak - width * math.sqrt(math.pi) / 2


@pytest.mark.parametrize("peak", [0.5, 1.3])
def test_threshold_known_answer_either_side_of_middle(peak):
    fit = fits.sqrt_threshold(*bump_sweep(peak))
    assert fit.vth == pytest.approx(bump_threshold(peak), abs=1e-4)
    assert fit.vgs == pytest.approx(peak)
    assert (fit.index < len(GATE) // 2) == (peak < GATE[len(GATE) // 2])


def test_threshold_square_law():
    gate = GATE
    vth, beta, theta = 0.45, 2e-4, 0.8
    drive = np.clip(gate - vth, 0, None)
    current = beta / 2 * drive**2 / (1 + theta * drive) ** 2 + 1e-12
    fit = fits.sqrt_threshold(gate, current)
    assert vth - 0.01 < fit.vth < vth + 0.01


@pytest.mark.parametrize("index, passes", [(fits.EDGE_POINTS - 1, False), (fits.EDGE_POINTS, True)])
def test_steepest_point_near_start(index, passes):
    sweep = bump_sweep(GATE[index], width=0.02)
    if passes:
        assert fits.sqrt_threshold(*sweep).index == index
    else:
        with pytest.raises(FitError, match="end of the sweep"):
            fits.sqrt_threshold(*sweep)


@pytest.mark.parametrize("offset, passes", [(fits.EDGE_POINTS - 1, False), (fits.EDGE_POINTS, True)])
def test_steepest_point_near_end(offset, passes):
    index = len(GATE) - 1 - offset
    sweep = bump_sweep(GATE[index], width=0.02)
    if passes:
        assert fits.sqrt_threshold(*sweep).index == index
    else:
        with pytest.raises(FitError, match="end of the sweep"):
            fits.sqrt_threshold(*sweep)


def test_slope_still_rising_at_end():
    current = (np.log1p(np.exp((GATE - 0.45) / 0.08)) * 1e-3) ** 2
    with pytest.raises(FitError, match="end of the sweep"):
        fits.sqrt_threshold(GATE, current)


@pytest.mark.parametrize("count, passes", [(fits.MIN_SWEEP_POINTS - 1, False), (fits.MIN_SWEEP_POINTS, True)])
def test_threshold_point_count(count, passes):
    gate = np.linspace(0.2, 0.8, count)
    sweep = bump_sweep(0.5, width=0.1, gate=gate)
    if passes:
        fits.sqrt_threshold(*sweep)
    else:
        with pytest.raises(FitError, match="at least"):
            fits.sqrt_threshold(*sweep)


@pytest.mark.parametrize("first, passes", [(-1e-18, False), (0.0, True)])
def test_negative_current(first, passes):
    gate, current = bump_sweep(0.7)
    current[0] = first
    if passes:
        fits.sqrt_threshold(gate, current)
    else:
        with pytest.raises(FitError, match="negative"):
            fits.sqrt_threshold(gate, current)


def test_current_not_finite():
    gate, current = bump_sweep(0.7)
    current[100] = np.nan
    with pytest.raises(FitError, match="not finite"):
        fits.sqrt_threshold(gate, current)


# BODY COEFFICIENT

def body_thresholds(two_phi_f, gamma=0.35, vth0=0.43, vsb=VSB):
    return vth0 + gamma * (np.sqrt(two_phi_f + vsb) - np.sqrt(two_phi_f))


@pytest.mark.parametrize("two_phi_f", [0.55, 1.25])
def test_body_known_answer_either_side_of_centre(two_phi_f):
    fit = fits.body_coefficient(VSB, body_thresholds(two_phi_f), GRID)
    assert fit.two_phi_f == pytest.approx(two_phi_f)
    assert fit.gamma == pytest.approx(0.35, rel=1e-6)
    assert fit.vth0 == pytest.approx(0.43, abs=1e-9)
    assert (fit.two_phi_f < GRID[len(GRID) // 2]) == (two_phi_f < 0.9)


@pytest.mark.parametrize("two_phi_f, passes", [(0.30, False), (0.31, True), (1.49, True), (1.50, False)])
def test_body_grid_edge(two_phi_f, passes):
    vth = body_thresholds(two_phi_f)
    if passes:
        assert fits.body_coefficient(VSB, vth, GRID).two_phi_f == pytest.approx(two_phi_f)
    else:
        with pytest.raises(FitError, match="edge of the grid"):
            fits.body_coefficient(VSB, vth, GRID)


def least_body_rms(vth):
    return min(fits.body_line(VSB, vth, two_phi_f)[2] for two_phi_f in GRID)


@pytest.mark.parametrize("ratio, passes", [(1.02, False), (0.98, True)])
def test_body_rms_limit(ratio, passes):
    pattern = np.array([1, -1, 1, -1, 1, -1, 1, -1, 1], dtype=float) * 1e-3
    clean = body_thresholds(0.7)
    scale = fits.BODY_RMS_LIMIT / least_body_rms(clean + pattern) * ratio
    vth = clean + scale * pattern
    assert (least_body_rms(vth) <= fits.BODY_RMS_LIMIT) == passes
    if passes:
        fits.body_coefficient(VSB, vth, GRID)
    else:
        with pytest.raises(FitError, match="rms residual"):
            fits.body_coefficient(VSB, vth, GRID)


@pytest.mark.parametrize("top, passes", [(0.59, False), (0.60, True)])
def test_body_span(top, passes):
    vsb = np.linspace(0, top, 7)
    vth = body_thresholds(0.7, vsb=vsb)
    if passes:
        fits.body_coefficient(vsb, vth, GRID)
    else:
        with pytest.raises(FitError, match="at least 0.6 V"):
            fits.body_coefficient(vsb, vth, GRID)


@pytest.mark.parametrize("count, passes", [(fits.MIN_BODY_POINTS - 1, False), (fits.MIN_BODY_POINTS, True)])
def test_body_point_count(count, passes):
    vsb = np.linspace(0, 0.8, count)
    vth = body_thresholds(0.7, vsb=vsb)
    if passes:
        fits.body_coefficient(vsb, vth, GRID)
    else:
        with pytest.raises(FitError, match="at least"):
            fits.body_coefficient(vsb, vth, GRID)


def test_two_point_gamma():
    vth = body_thresholds(0.7)
    assert fits.two_point_gamma(VSB[0], vth[0], VSB[-1], vth[-1], 0.7) == pytest.approx(0.35)
    assert fits.two_point_gamma(VSB[2], vth[2], VSB[5], vth[5], 0.7) == pytest.approx(0.35)


@pytest.mark.parametrize("low, high, two_phi_f", [(0.8, 0.0, 0.7), (0.4, 0.4, 0.7), (-0.1, 0.8, 0.7), (0.0, 0.8, 0.0), (0.0, 0.8, math.nan)])
def test_two_point_gamma_refuses(low, high, two_phi_f):
    with pytest.raises(FitError, match="two-point gamma"):
        fits.two_point_gamma(low, 0.43, high, 0.56, two_phi_f)


# SUBTHRESHOLD FACTOR

def exponential_sweep(factor, temp_c=27.0, gate=GATE):
    return gate, 1e-12 * np.exp(gate / (factor * fits.thermal_voltage(temp_c)))


@pytest.mark.parametrize("temp_c", [-40.0, 27.0, 125.0])
def test_factor_known_answer(temp_c):
    gate, current = exponential_sweep(1.5, temp_c)
    fit = fits.subthreshold_factor(gate, current, 60e-9, temp_c)
    assert fit.factor == pytest.approx(1.5, rel=1e-6)
    assert current[0] < 60e-9 < current[-1]
    expected = 1.5 * fits.thermal_voltage(temp_c) * math.log(60e-9 / 1e-12)
    assert fit.vgs == pytest.approx(expected, abs=1e-6)


def test_factor_quadratic_log():
    # ln Id bends, so the local slope at the target differs from the mean slope
    gate = GATE
    logarithm = -25 + 30 * gate - 6 * gate**2
    target = math.exp(-25 + 30 * 0.4 - 6 * 0.16)
    fit = fits.subthreshold_factor(gate, np.exp(logarithm), target, 27.0)
    assert fit.slope == pytest.approx(30 - 12 * 0.4, rel=1e-6)


def test_target_above_sweep():
    gate, current = exponential_sweep(1.5)
    with pytest.raises(FitError, match="outside the sweep"):
        fits.subthreshold_factor(gate, current, current[-1] * 1.01, 27.0)
    with pytest.raises(FitError, match="outside the sweep"):
        fits.subthreshold_factor(gate, current, current[0] * 0.99, 27.0)


@pytest.mark.parametrize("crossing, passes", [
    (fits.SLOPE_WINDOW - 1, False),
    (fits.SLOPE_WINDOW, True),
    (len(GATE) - fits.SLOPE_WINDOW, True),
    (len(GATE) - fits.SLOPE_WINDOW + 1, False),
])
def test_target_near_sweep_end(crossing, passes):
    gate, current = exponential_sweep(1.5)
    target = math.sqrt(current[crossing - 1] * current[crossing])
    if passes:
        fits.subthreshold_factor(gate, current, target, 27.0)
    else:
        with pytest.raises(FitError, match="points of the sweep end"):
            fits.subthreshold_factor(gate, current, target, 27.0)


@pytest.mark.parametrize("factor, passes", [(0.99, False), (1.01, True)])
def test_factor_below_one(factor, passes):
    gate, current = exponential_sweep(factor)
    if passes:
        fits.subthreshold_factor(gate, current, 60e-9, 27.0)
    else:
        with pytest.raises(FitError, match="steeper than kT/q"):
            fits.subthreshold_factor(gate, current, 60e-9, 27.0)


def test_factor_current_falls_near_target():
    gate, current = exponential_sweep(1.5)
    index = int(np.argmax(current > 60e-9))
    current[index + 1] = current[index - 1]
    with pytest.raises(FitError, match="does not rise steadily"):
        fits.subthreshold_factor(gate, current, 60e-9, 27.0)


def test_operating_point_factor():
    current = 60e-9
    gm = current / (1.6 * fits.thermal_voltage(27.0))
    assert fits.operating_point_factor(current, gm, 27.0) == pytest.approx(1.6)


# ZERO-KELVIN THRESHOLD

def linear_vgs(temps, vt0=0.63, alpha=7.3e-4):
    return vt0 - alpha * (temps + fits.ZERO_CELSIUS)


def test_zero_kelvin_known_answer():
    fit = fits.zero_kelvin(TEMPS, linear_vgs(TEMPS))
    assert fit.vt0 == pytest.approx(0.63, abs=1e-12)
    assert fit.slope == pytest.approx(-7.3e-4)
    assert fit.rms == pytest.approx(0, abs=1e-12)


def test_two_point_vt0():
    vgs = linear_vgs(TEMPS)
    assert fits.two_point_vt0(TEMPS[0], vgs[0], TEMPS[-1], vgs[-1]) == pytest.approx(0.63)


@pytest.mark.parametrize("low, high", [(125.0, -40.0), (27.0, 27.0), (math.nan, 125.0)])
def test_two_point_vt0_refuses(low, high):
    with pytest.raises(FitError, match="do not ascend"):
        fits.two_point_vt0(low, 0.46, high, 0.34)


@pytest.mark.parametrize("count, passes", [(fits.MIN_TEMPERATURES - 1, False), (fits.MIN_TEMPERATURES, True)])
def test_zero_kelvin_temperature_count(count, passes):
    temps = np.linspace(-40, 125, count)
    if passes:
        fits.zero_kelvin(temps, linear_vgs(temps))
    else:
        with pytest.raises(FitError, match="at least"):
            fits.zero_kelvin(temps, linear_vgs(temps))


@pytest.mark.parametrize("span, passes", [(fits.MIN_TEMPERATURE_SPAN - 1, False), (fits.MIN_TEMPERATURE_SPAN, True)])
def test_zero_kelvin_span(span, passes):
    temps = np.linspace(0, span, 10)
    if passes:
        fits.zero_kelvin(temps, linear_vgs(temps))
    else:
        with pytest.raises(FitError, match="span"):
            fits.zero_kelvin(temps, linear_vgs(temps))


@pytest.mark.parametrize("ratio, passes", [(1.01, False), (0.99, True)])
def test_zero_kelvin_rms_limit(ratio, passes):
    bow = ((TEMPS - 42.5) / 82.5) ** 2
    bow -= np.polyval(np.polyfit(TEMPS, bow, 1), TEMPS)
    bow *= fits.ZERO_KELVIN_RMS_LIMIT * ratio / np.sqrt(np.mean(bow**2))
    vgs = linear_vgs(TEMPS) + bow
    if passes:
        fits.zero_kelvin(TEMPS, vgs)
    else:
        with pytest.raises(FitError, match="rms residual"):
            fits.zero_kelvin(TEMPS, vgs)


# PELGROM

def pair_differences(coefficient, area, count=100, seed=3):
    draws = np.random.default_rng(seed).standard_normal(count)
    draws = (draws - draws.mean()) / draws.std(ddof=1)
    return coefficient / math.sqrt(area) * draws


@pytest.mark.parametrize("order", [(8.0, 32.0), (32.0, 8.0)])
def test_pelgrom_known_answer(order):
    samples = {area: pair_differences(7.7e-3, area, seed=int(area)) for area in order}
    fit = fits.pelgrom_pair(samples)
    assert fit.coefficient == pytest.approx(7.7e-3, rel=1e-9)
    assert fit.areas == (8.0, 32.0)
    assert fit.sigmas[0] > fit.sigmas[1]


@pytest.mark.parametrize("count, passes", [(fits.MIN_SAMPLES - 1, False), (fits.MIN_SAMPLES, True)])
def test_pelgrom_sample_count(count, passes):
    samples = {area: pair_differences(7.7e-3, area, count) for area in (8.0, 32.0)}
    if passes:
        fits.pelgrom_pair(samples)
    else:
        with pytest.raises(FitError, match="at least"):
            fits.pelgrom_pair(samples)


@pytest.mark.parametrize("ratio, passes", [(fits.MIN_AREA_RATIO * 0.99, False), (fits.MIN_AREA_RATIO, True)])
def test_pelgrom_area_ratio(ratio, passes):
    samples = {area: pair_differences(7.7e-3, area) for area in (8.0, 8.0 * ratio)}
    if passes:
        fits.pelgrom_pair(samples)
    else:
        with pytest.raises(FitError, match="areas differ"):
            fits.pelgrom_pair(samples)


def test_pelgrom_one_area():
    with pytest.raises(FitError, match="at least 2"):
        fits.pelgrom_pair({8.0: pair_differences(7.7e-3, 8.0)})


def pelgrom_residual(stretch):
    # Relative rms departure when the wide pair's sigma is stretch times its Pelgrom value
    sigmas = np.array([1.0, 0.5 * stretch])
    inverse_root = np.array([1.0, 0.5])
    coefficient = np.sum(sigmas * inverse_root) / np.sum(inverse_root**2)
    return float(np.sqrt(np.mean((sigmas / (coefficient * inverse_root) - 1) ** 2)))


@pytest.mark.parametrize("margin, passes", [(1.01, False), (0.99, True)])
def test_pelgrom_residual_limit(margin, passes):
    low, high = 1.0, 3.0
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if pelgrom_residual(middle) < fits.PELGROM_RESIDUAL_LIMIT else (low, middle)
    stretch = 1 + (low - 1) * margin
    samples = {8.0: pair_differences(7.7e-3, 8.0), 32.0: stretch * pair_differences(7.7e-3, 32.0)}
    if passes:
        assert fits.pelgrom_pair(samples).residual <= fits.PELGROM_RESIDUAL_LIMIT
    else:
        with pytest.raises(FitError, match="departs from"):
            fits.pelgrom_pair(samples)


# RESISTOR DRIFT

def resistor(temps, tc1=-2.47e-3, tc2=2.7e-6, nominal=19300.0):
    offset = temps - 25.0
    return nominal * (1 + tc1 * offset + tc2 * offset**2)


def test_drift_known_answer():
    fit = fits.resistor_drift(TEMPS, resistor(TEMPS))
    assert fit.tc1 == pytest.approx(-2.47e-3, rel=1e-9)
    assert fit.tc2 == pytest.approx(2.7e-6, rel=1e-9)
    assert fit.nominal == pytest.approx(19300.0)


def test_drift_flat():
    fit = fits.resistor_drift(TEMPS, np.full(len(TEMPS), 19300.0))
    assert fit.tc1 == pytest.approx(0, abs=1e-15) and fit.tc2 == pytest.approx(0, abs=1e-15)


@pytest.mark.parametrize("count, passes", [(fits.MIN_RESISTOR_TEMPERATURES - 1, False), (fits.MIN_RESISTOR_TEMPERATURES, True)])
def test_drift_temperature_count(count, passes):
    temps = np.linspace(-40, 125, count)
    if passes:
        fits.resistor_drift(temps, resistor(temps))
    else:
        with pytest.raises(FitError, match="at least"):
            fits.resistor_drift(temps, resistor(temps))


def test_drift_negative_resistance():
    values = resistor(TEMPS)
    values[3] = -1.0
    with pytest.raises(FitError, match="not positive"):
        fits.resistor_drift(TEMPS, values)


@pytest.mark.parametrize("ratio, passes", [(1.01, False), (0.99, True)])
def test_drift_rms_limit(ratio, passes):
    offset = TEMPS - 25.0
    cubic = offset**3
    cubic -= np.polyval(np.polyfit(offset, cubic, 2), offset)
    cubic *= fits.RESISTOR_RMS_LIMIT * ratio / np.sqrt(np.mean(cubic**2))
    values = 19300.0 * (1 + cubic)
    if passes:
        fits.resistor_drift(TEMPS, values)
    else:
        with pytest.raises(FitError, match="residual"):
            fits.resistor_drift(TEMPS, values)
