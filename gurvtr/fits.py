from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5  # V/K
ZERO_CELSIUS = 273.15

# FIT-QUALITY LIMITS
MIN_SWEEP_POINTS = 20  # gate sweep of one diode
EDGE_POINTS = 3  # steepest point must lie this many points inside either end
MIN_BODY_POINTS = 4  # body-bias values
MIN_BODY_SPAN = 0.6  # V of source-bulk bias
BODY_RMS_LIMIT = 1e-3  # V, residual of the straightest line
SLOPE_WINDOW = 3  # points each side of the design current for ln Id
MIN_FACTOR = 1.0  # subthreshold factor below this is steeper than kT/q
MIN_TEMPERATURES = 8
MIN_TEMPERATURE_SPAN = 100.0  # K
ZERO_KELVIN_RMS_LIMIT = 2e-3  # V, residual of VGS against T
MIN_SAMPLES = 50  # Monte Carlo pairs at one area
MIN_AREA_RATIO = 2.0  # largest over smallest pair area
PELGROM_RESIDUAL_LIMIT = 0.25  # relative rms of sigma about A / sqrt(WL)
MIN_RESISTOR_TEMPERATURES = 3
RESISTOR_RMS_LIMIT = 1e-4  # relative residual of the quadratic in T


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class Threshold:
    vth: float
    vgs: float  # gate voltage of the steepest point
    slope: float  # d sqrt(Id) / d VGS there, sqrt(A)/V
    index: int


@dataclass(frozen=True)
class BodyEffect:
    vth0: float
    gamma: float
    two_phi_f: float
    rms: float


@dataclass(frozen=True)
class Subthreshold:
    factor: float
    vgs: float  # gate voltage at the target current
    slope: float  # d ln Id / d VGS there, 1/V


@dataclass(frozen=True)
class ZeroKelvin:
    vt0: float
    slope: float  # V/K
    rms: float


@dataclass(frozen=True)
class Pelgrom:
    coefficient: float  # V um for the pair
    sigmas: tuple
    areas: tuple
    residual: float  # relative rms


@dataclass(frozen=True)
class Drift:
    nominal: float
    tc1: float
    tc2: float
    rms: float  # relative


def thermal_voltage(temp_c: float) -> float:
    return BOLTZMANN_OVER_Q * (temp_c + ZERO_CELSIUS)


def as_arrays(name, *columns, minimum=2):
    arrays = [np.asarray(column, dtype=float) for column in columns]
    length = len(arrays[0])
    if any(array.ndim != 1 or len(array) != length for array in arrays):
        raise FitError(f"{name}: the columns differ in length.")
    if length < minimum:
        raise FitError(f"{name}: {length} points, at least {minimum} are needed.")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError(f"{name}: a value is not finite.")
    return arrays


def check_currents(name, current):
    if np.any(current < 0):
        index = int(np.argmax(current < 0))
        raise FitError(f"{name}: current {current[index]:.3e} A at point {index} is negative.")


def check_ascending(name, x):
    if np.any(np.diff(x) <= 0):
        raise FitError(f"{name}: the sweep is not strictly ascending.")


# THRESHOLD

def sqrt_threshold(vgs, current) -> Threshold:
    vgs, current = as_arrays("threshold", vgs, current, minimum=MIN_SWEEP_POINTS)
    check_ascending("threshold", vgs)
    check_currents("threshold", current)

    root = np.sqrt(current)
    slope = np.gradient(root, vgs)
    index = int(np.argmax(slope))
    if index < EDGE_POINTS or index > len(vgs) - 1 - EDGE_POINTS:
        raise FitError(
            f"threshold: the steepest point of sqrt(Id) lies at {vgs[index]:.4g} V, at the end of the sweep "
            f"({vgs[0]:.4g} to {vgs[-1]:.4g} V)."
        )
    if slope[index] <= 0:
        raise FitError("threshold: sqrt(Id) does not rise with VGS.")
    vth = vgs[index] - root[index] / slope[index]
    return Threshold(float(vth), float(vgs[index]), float(slope[index]), index)


# BODY COEFFICIENT

def body_line(vsb, vth, two_phi_f):
    x = np.sqrt(two_phi_f + vsb) - np.sqrt(two_phi_f)
    gamma, vth0 = np.polyfit(x, vth, 1)
    residual = vth - (vth0 + gamma * x)
    return float(vth0), float(gamma), float(np.sqrt(np.mean(residual**2)))


def body_coefficient(vsb, vth, grid) -> BodyEffect:
    vsb, vth = as_arrays("body coefficient", vsb, vth, minimum=MIN_BODY_POINTS)
    grid = np.asarray(grid, dtype=float)
    if np.any(vsb < 0):
        raise FitError("body coefficient: a source-bulk bias is negative.")
    span = float(np.ptp(vsb))
    if span < MIN_BODY_SPAN - 1e-9:
        raise FitError(f"body coefficient: VSB spans {span:.3g} V, at least {MIN_BODY_SPAN} V is needed.")
    if len(grid) < 3 or np.any(grid <= 0) or np.any(np.diff(grid) <= 0):
        raise FitError("body coefficient: the 2phiF grid must hold three or more ascending positive values.")

    # Straightest line over the 2phiF grid
    fits = [body_line(vsb, vth, two_phi_f) for two_phi_f in grid]
    rms = np.array([fit[2] for fit in fits])
    best = int(np.argmin(rms))
    if best == 0 or best == len(grid) - 1:
        order = np.argsort(vsb)
        steps = np.diff(vth[order]) / np.diff(vsb[order])
        bend = "rises" if steps[-1] > steps[0] else "falls"
        raise FitError(
            f"body coefficient: the straightest line is at 2phiF = {grid[best]:.3g} V, the edge of the grid "
            f"({grid[0]:.3g} to {grid[-1]:.3g} V). dVTH/dVSB {bend} from {steps[0]:.3g} to {steps[-1]:.3g} over the sweep."
        )
    vth0, gamma, residual = fits[best]
    if residual > BODY_RMS_LIMIT:
        raise FitError(f"body coefficient: rms residual {residual * 1e3:.3g} mV exceeds {BODY_RMS_LIMIT * 1e3:g} mV.")
    return BodyEffect(vth0, gamma, float(grid[best]), residual)


def two_point_gamma(vsb_low, vth_low, vsb_high, vth_high, two_phi_f) -> float:
    if not (two_phi_f > 0 and 0 <= vsb_low < vsb_high):
        raise FitError(
            f"two-point gamma: needs 2phiF above 0 and 0 <= VSB low < VSB high, "
            f"not 2phiF = {two_phi_f:g} V and VSB {vsb_low:g} to {vsb_high:g} V."
        )
    rise = np.sqrt(two_phi_f + vsb_high) - np.sqrt(two_phi_f + vsb_low)
    return float((vth_high - vth_low) / rise)


# SUBTHRESHOLD FACTOR

def subthreshold_factor(vgs, current, target, temp_c) -> Subthreshold:
    vgs, current = as_arrays("subthreshold factor", vgs, current, minimum=2 * SLOPE_WINDOW + 1)
    check_ascending("subthreshold factor", vgs)
    check_currents("subthreshold factor", current)
    if not target > 0:
        raise FitError(f"subthreshold factor: target current {target!r} is not positive.")
    if not current[0] < target < current[-1]:
        raise FitError(
            f"subthreshold factor: {target:.3e} A lies outside the sweep ({current[0]:.3e} to {current[-1]:.3e} A)."
        )

    # Quadratic in ln Id over a window around the crossing
    above = int(np.argmax(current > target))
    low = above - 1 - (SLOPE_WINDOW - 1)
    high = above + SLOPE_WINDOW
    if low < 0 or high > len(vgs):
        raise FitError(f"subthreshold factor: {target:.3e} A lies within {SLOPE_WINDOW} points of the sweep end.")
    window = slice(low, high)
    if np.any(current[window] <= 0) or np.any(np.diff(current[window]) <= 0):
        raise FitError("subthreshold factor: Id does not rise steadily around the target current.")
    logarithm = np.log(current[window])
    curve = np.polyfit(vgs[window], logarithm, 2)
    roots = np.roots(curve - np.array([0.0, 0.0, np.log(target)]))
    roots = roots[np.isreal(roots)].real
    roots = roots[(roots >= vgs[low]) & (roots <= vgs[high - 1])]
    if len(roots) != 1:
        raise FitError("subthreshold factor: ln Id does not cross the target current once inside the window.")
    gate = float(roots[0])
    slope = float(np.polyval(np.polyder(curve), gate))
    factor = 1.0 / (slope * thermal_voltage(temp_c))
    if factor < MIN_FACTOR:
        raise FitError(f"subthreshold factor: n = {factor:.3f} is below {MIN_FACTOR}, steeper than kT/q allows.")
    return Subthreshold(factor, gate, slope)


def operating_point_factor(current, gm, temp_c) -> float:
    return float(current / (gm * thermal_voltage(temp_c)))


# ZERO-KELVIN THRESHOLD

def zero_kelvin(temp_c, vgs) -> ZeroKelvin:
    temp_c, vgs = as_arrays("zero-kelvin threshold", temp_c, vgs, minimum=MIN_TEMPERATURES)
    check_ascending("zero-kelvin threshold", temp_c)
    span = float(temp_c[-1] - temp_c[0])
    if span < MIN_TEMPERATURE_SPAN:
        raise FitError(f"zero-kelvin threshold: temperatures span {span:.3g} K, at least {MIN_TEMPERATURE_SPAN:g} K is needed.")
    kelvin = temp_c + ZERO_CELSIUS
    slope, vt0 = np.polyfit(kelvin, vgs, 1)
    residual = vgs - (vt0 + slope * kelvin)
    rms = float(np.sqrt(np.mean(residual**2)))
    if rms > ZERO_KELVIN_RMS_LIMIT:
        raise FitError(
            f"zero-kelvin threshold: rms residual {rms * 1e3:.3g} mV exceeds {ZERO_KELVIN_RMS_LIMIT * 1e3:g} mV."
        )
    return ZeroKelvin(float(vt0), float(slope), rms)


def two_point_vt0(temp_low, vgs_low, temp_high, vgs_high) -> float:
    if not temp_low < temp_high:
        raise FitError(f"two-point VT0: the temperatures {temp_low:g} and {temp_high:g} C do not ascend.")
    low = temp_low + ZERO_CELSIUS
    high = temp_high + ZERO_CELSIUS
    slope = (vgs_high - vgs_low) / (high - low)
    return float(vgs_low - slope * low)


# PELGROM PAIR COEFFICIENT

def pelgrom_pair(differences_by_area: dict) -> Pelgrom:
    samples = differences_by_area
    if len(samples) < 2:
        raise FitError(f"Pelgrom: {len(samples)} area(s), at least 2 are needed.")
    areas = np.array(sorted(samples), dtype=float)
    if np.any(areas <= 0):
        raise FitError("Pelgrom: an area is not positive.")
    if areas[-1] / areas[0] < MIN_AREA_RATIO:
        raise FitError(f"Pelgrom: the areas differ by {areas[-1] / areas[0]:.3g} times, at least {MIN_AREA_RATIO:g} is needed.")

    sigmas = []
    for area in sorted(samples):
        (differences,) = as_arrays(f"Pelgrom at {area:g} um2", samples[area], minimum=MIN_SAMPLES)
        sigmas.append(float(np.std(differences, ddof=1)))
    sigmas = np.array(sigmas)

    # Least squares through the origin on 1/sqrt(area)
    inverse_root = 1.0 / np.sqrt(areas)
    coefficient = float(np.sum(sigmas * inverse_root) / np.sum(inverse_root**2))
    if coefficient <= 0:
        raise FitError("Pelgrom: the pairs show no spread.")
    residual = float(np.sqrt(np.mean((sigmas / (coefficient * inverse_root) - 1.0) ** 2)))
    if residual > PELGROM_RESIDUAL_LIMIT:
        raise FitError(
            f"Pelgrom: sigma departs from A/sqrt(WL) by {residual:.1%} rms, more than {PELGROM_RESIDUAL_LIMIT:.0%}."
        )
    return Pelgrom(coefficient, tuple(sigmas), tuple(areas), residual)


# RESISTOR DRIFT

def resistor_drift(temp_c, resistance, tnom=25.0) -> Drift:
    temp_c, resistance = as_arrays("resistor drift", temp_c, resistance, minimum=MIN_RESISTOR_TEMPERATURES)
    check_ascending("resistor drift", temp_c)
    if np.any(resistance <= 0):
        raise FitError("resistor drift: a resistance is not positive.")
    offset = temp_c - tnom
    second, first, nominal = np.polyfit(offset, resistance, 2)
    residual = resistance / (nominal + first * offset + second * offset**2) - 1.0
    rms = float(np.sqrt(np.mean(residual**2)))
    if rms > RESISTOR_RMS_LIMIT:
        raise FitError(f"resistor drift: relative rms residual {rms:.2e} exceeds {RESISTOR_RMS_LIMIT:.0e}.")
    return Drift(float(nominal), float(first / nominal), float(second / nominal), rms)
