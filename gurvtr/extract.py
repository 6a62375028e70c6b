import csv
import datetime
import math
import re
import time
from concurrent.futures import ProcessPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import jinja2
import numpy as np

from gurvtr import corners, fits, ngspice
from gurvtr.kit import Kit, find_kit

BUILD = Path("build")
TABLE = BUILD / "gurvtr" / "devices.csv"
TEMPLATES = Path(__file__).resolve().parent / "templates"
COLUMNS = ("device", "corner", "figure", "value", "unit", "source")
CHECKS_FAILED = 3


@dataclass(frozen=True)
class Device:
    name: str
    kind: str  # mos or resistor
    w: float
    l: float
    sign: int = 1  # -1 for PMOS, whose voltages are reported as magnitudes
    current: float = 0.0  # A


# DEVICES
# Every corner is measured at the unit currents of the schematic at 27 C.
DESIGN_CURRENT = {  # A
    "nfet_01v8_lvt": 60e-9,
    "pfet_01v8_lvt": 40e-9,
    "res_xhigh_po_0p69": 0.25e-6,  # about one core branch
}
DEVICES = {
    "nfet_01v8_lvt": Device("nfet_01v8_lvt", "mos", 2, 4, 1, DESIGN_CURRENT["nfet_01v8_lvt"]),
    "pfet_01v8_lvt": Device("pfet_01v8_lvt", "mos", 2, 16, -1, DESIGN_CURRENT["pfet_01v8_lvt"]),
    "res_xhigh_po_0p69": Device("res_xhigh_po_0p69", "resistor", 0.69, 6.12, 1, DESIGN_CURRENT["res_xhigh_po_0p69"]),
}

# SWEEPS
GATE_STEP = 5e-3  # V
GATE_STOP = 1.8  # V
BODY_STEP = 0.1  # V
BODY_STOP = 0.8  # V
TWO_PHI_F_GRID = tuple(round(0.30 + 0.01 * index, 2) for index in range(121))  # 0.30 to 1.50 V
CURRENT_LEVELS = (0.25, 1.0, 4.0)  # times the design current
TEMPERATURE_START = -40
TEMPERATURE_STOP = 125
TEMPERATURE_STEP = 1
RESISTOR_TEMPERATURES = (-40, 27, 125)
TNOM = 25.0  # C, the kit's resistor models

# MONTE CARLO
PELGROM_CORNER = "tt"
PELGROM_PAIRS = 100  # a pair area
PELGROM_WIDTH_SCALE = 4  # large pair is 4 times wider at the same length and current density
PELGROM_SEEDS = {"nfet_01v8_lvt": 11, "pfet_01v8_lvt": 12}

# SECOND-CHECK LIMITS
# The sqrt(Id) tangent touches in moderate inversion, where BSIM4's vth is only the
# parameter of its smoothing function, so the two may differ by the width of moderate
# inversion, 2 n kT/q. n is held at 1.6 and not taken from the device under test,
# because the PMOS n at its unit current includes the onset of inversion and would
# widen the limit with the very error the check looks for.
THRESHOLD_THERMAL_VOLTAGES = 3.2  # kT/q, 2 n with n = 1.6, 83 mV at 27 C
# A threshold at half or twice the kit's vth is off by half or all of that vth, so a
# cap at a quarter of it fails a factor of 2 either way with a margin of 2 or more.
THRESHOLD_CAP = 0.25  # relative to the kit's vth
# The sweep keeps VDS = VGS, so its slope adds gds to gm (about 1 % at L of 4 um).
FACTOR_CHECK_LIMIT = 0.03  # relative
# A chord through -40 and 125 C meets 0 K about 2.2 times the fit's rms residual
# away from the least-squares line when VGS(T) bows quadratically.
VT0_CHECK_LIMIT = 3 * fits.ZERO_KELVIN_RMS_LIMIT  # V
# Both figures use the same thresholds, so they differ only by the residual at the
# two ends (1 mV each) over a threshold rise of 100 mV or more.
BODY_CHECK_LIMIT = 0.03  # relative
PELGROM_CHECK_LIMIT = 0.15  # relative, against the kit's device value times sqrt(2)
# The unit sees 5 mV, where the body's voltage terms move it by less than 1e-4, and
# the heads drift by about 1e-5 from 25 to 27 C.
RESISTANCE_CHECK_LIMIT = 1e-3  # relative

# The header is held against the kit's own section where one matches the corner.
HEADER_CORNER = "tt"
KIT_CURRENTS = ("nfet_current", "pfet_current", "resistor_current")
HEADER_CHECK_LIMIT = 1e-9  # relative, ngspice prints 12 digits

# XHIGH_PO GEOMETRY
# Constants of sky130_fd_pr__res_xhigh_po in models_resistors.spice, for the hand check.
LENGTH_LOSS = 0.0592  # um
WIDTH_LOSS = 0.056  # um
HEAD_OHM_UM = 188.2
HEAD_WIDTH = 1.41  # um

# KIT REFERENCES
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
MISMATCH_PATTERN = r"sw_mm_vth0_sky130_fd_pr__{name}\s*=\s*(" + NUMBER + ")"
RESBODY_PATTERN = re.compile(
    rf"\.model\s+resbody\s+r\s+tc1\s*=\s*\{{\s*({NUMBER})\s*-\s*({NUMBER})\s*\*\s*sw_sky130_fd_pr__res_xhigh_po_rs\s*\}}"
    rf"\s*tc2\s*=\s*({NUMBER})\s*tnom\s*=\s*({NUMBER})",
    re.IGNORECASE,
)


class ExtractError(RuntimeError):
    pass


@dataclass(frozen=True)
class Job:
    device: str
    corner: str
    kind: str  # mos, pelgrom, resistor or point
    deck: str
    names: tuple
    tables: dict  # table name: column names after the scale
    build: Path = BUILD

    @property
    def label(self) -> str:
        return f"{self.device}-{self.corner}-{self.kind}"


@dataclass
class Run:
    job: Job
    folder: Path
    values: dict
    tables: dict
    seconds: float

    @property
    def deck(self) -> Path:
        return self.folder / "deck.spice"


@dataclass
class Result:
    rows: list = field(default_factory=list)
    checks: list = field(default_factory=list)
    failures: list = field(default_factory=list)

    def add(self, device, corner, figure, value, unit, source):
        self.rows.append({"device": device, "corner": corner, "figure": figure, "value": value, "unit": unit, "source": source})

    def fail(self, device, corner, figure, message):
        self.failures.append((device, corner, figure, message))
        self.add(device, corner, figure, "failed", "", message)

    def extend(self, other):
        self.rows += other.rows
        self.checks += other.checks
        self.failures += other.failures


@dataclass(frozen=True)
class Check:
    device: str
    corner: str
    name: str
    value: float
    reference: float
    error: float
    limit: float
    unit: str
    method: str

    @property
    def passed(self) -> bool:
        limit_usable = math.isfinite(self.limit) and self.limit > 0
        return bool(limit_usable and math.isfinite(self.error) and abs(self.error) <= self.limit)

    @property
    def verdict(self) -> str:
        return "pass" if self.passed else "FAIL"


# DECKS

def environment() -> jinja2.Environment:
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
    )


def sweep(start, stop, step):
    return {"start": f"{start:.6g}", "stop": f"{stop:.6g}", "step": f"{step:.6g}"}


def gate_values():
    count = int(round(GATE_STOP / GATE_STEP))
    return np.round(GATE_STEP * np.arange(1, count + 1), 9)


def body_values():
    count = int(round(BODY_STOP / BODY_STEP))
    return np.round(BODY_STEP * np.arange(0, count + 1), 9)


def temperatures():
    return np.arange(TEMPERATURE_START, TEMPERATURE_STOP + TEMPERATURE_STEP, TEMPERATURE_STEP, dtype=float)


def mos_job(kit: Kit, device: Device, corner: corners.Corner, build: Path = BUILD) -> Job:
    sign = device.sign
    deck = environment().get_template("mos.spice.j2").render(
        device=device,
        corner=corner,
        header=corners.model_header(kit, corner),
        currents=[level * device.current for level in CURRENT_LEVELS],
        middle=CURRENT_LEVELS.index(1.0) + 1,
        gate=sweep(sign * GATE_STEP, sign * GATE_STOP, sign * GATE_STEP),
        body=sweep(0, -sign * BODY_STOP, -sign * BODY_STEP),
        temperature=sweep(TEMPERATURE_START, TEMPERATURE_STOP, TEMPERATURE_STEP),
    )
    levels = [f"diode{index}" for index in range(1, len(CURRENT_LEVELS) + 1)]
    tables = {"sweep": ("gate", "bulk", "current", "vth"), "temperature": (*levels, "id", "gm")}
    return Job(device.name, corner.name, "mos", deck, ("sweep_rows", "temperature_rows"), tables, build)


def pelgrom_job(kit: Kit, device: Device, corner: corners.Corner, build: Path = BUILD) -> Job:
    groups = [
        {"name": "unit", "w": device.w, "l": device.l, "current": device.current, "pairs": PELGROM_PAIRS},
        {
            "name": "large",
            "w": device.w * PELGROM_WIDTH_SCALE,
            "l": device.l,
            "current": device.current * PELGROM_WIDTH_SCALE,
            "pairs": PELGROM_PAIRS,
        },
    ]
    deck = environment().get_template("pelgrom.spice.j2").render(
        device=device,
        corner=corner,
        seed=PELGROM_SEEDS[device.name],
        header=corners.model_header(kit, corner, mismatch=True),
        groups=groups,
    )
    names = tuple(f"{group['name']}_{index}" for group in groups for index in range(group["pairs"]))
    return Job(device.name, corner.name, "pelgrom", deck, names, {}, build)


def resistor_job(kit: Kit, device: Device, corner: corners.Corner, build: Path = BUILD) -> Job:
    deck = environment().get_template("resistor.spice.j2").render(
        device=device,
        corner=corner,
        header=corners.model_header(kit, corner),
        temperature=sweep(TEMPERATURE_START, TEMPERATURE_STOP, TEMPERATURE_STEP),
    )
    names = ("sheet_resistance", "head_factor", "poly_cd", "temperature_rows")
    return Job(device.name, corner.name, "resistor", deck, names, {"temperature": ("top",)}, build)


def kit_job(kit: Kit, corner: corners.Corner, own: bool, build: Path = BUILD) -> Job:
    if own:
        header, source = corners.model_header(kit, corner), "the header of gurvtr extract"
    else:
        header, source = f".lib {kit.model_library} {corner.process}", f"the kit's section {corner.process}"
    deck = environment().get_template("kit.spice.j2").render(corner=corner, header=header, source=source)
    return Job("kit", corner.name, "header" if own else "library", deck, KIT_CURRENTS, {}, build)


def point_job(kit: Kit, device: Device, corner: corners.Corner, index: int, gate: float, vsb: float, build: Path = BUILD) -> Job:
    deck = environment().get_template("point.spice.j2").render(
        device=device,
        corner=corner,
        header=corners.model_header(kit, corner),
        temp=corner.temp,
        gate=device.sign * gate,
        bulk=-device.sign * vsb,
    )
    return Job(device.name, corner.name, f"point{index}", deck, ("current",), {}, build)


def plan(kit: Kit, devices, chosen_corners, build: Path = BUILD) -> list[Job]:
    jobs = []
    for corner in chosen_corners:
        if corner.name == HEADER_CORNER:
            jobs += [kit_job(kit, corner, True, build), kit_job(kit, corner, False, build)]
        for name in devices:
            device = DEVICES[name]
            if device.kind == "resistor":
                jobs.append(resistor_job(kit, device, corner, build))
                continue
            jobs.append(mos_job(kit, device, corner, build))
            if corner.name == PELGROM_CORNER:
                jobs.append(pelgrom_job(kit, device, corner, build))
    return jobs


def point_count(jobs) -> int:
    # One process for every bias or temperature point, and one for every Monte Carlo sample.
    per_kind = {
        "header": 1,
        "library": 1,
        "mos": len(gate_values()) * len(body_values()) + len(temperatures()),
        "resistor": len(temperatures()),
        "pelgrom": 2 * PELGROM_PAIRS,
    }
    return sum(per_kind[job.kind] for job in jobs)


# RUNS

def read_table(path: Path, columns, rows: int) -> np.ndarray:
    path = Path(path)
    if not path.is_file():
        raise ExtractError(f"{path} is missing; ngspice wrote no table.")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise ExtractError(f"{path} is empty.")
    header = lines[0].split()
    if len(header) != len(columns) + 1:
        raise ExtractError(f"{path} has the columns {' '.join(header)}, expected a scale and {' '.join(columns)}.")
    data = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            values = [float(text) for text in fields]
        except ValueError:
            raise ExtractError(f"{path}:{number} is not a row of numbers: {line.strip()}") from None
        if len(values) != len(header) or not all(math.isfinite(value) for value in values):
            raise ExtractError(f"{path}:{number} is not a row of {len(header)} finite numbers: {line.strip()}")
        data.append(values)
    if len(data) != rows:
        raise ExtractError(f"{path} holds {len(data)} rows, but ngspice reported {rows}.")
    return np.array(data)[:, 1:]


def run_job(job: Job) -> Run:
    start = time.perf_counter()
    values, folder = ngspice.run_in_folder(job.deck, job.names, label=job.label, build=job.build)
    seconds = time.perf_counter() - start

    tables = {}
    for name, columns in job.tables.items():
        rows = values.get(f"{name}_rows")
        if rows is None or rows != int(rows):
            raise ExtractError(f"{folder}: ngspice gave no row count for {name}.")
        tables[name] = read_table(folder / f"{name}.txt", columns, int(rows))
    return Run(job, folder, values, tables, seconds)


def run_all(jobs, workers: int = 2, report=print):
    runs, failures = {}, []
    with ProcessPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(run_job, job): job for job in jobs}
        for future in as_completed(futures):
            job = futures[future]
            try:
                run = future.result()
            except (ngspice.NgspiceError, ExtractError, OSError) as error:
                failures.append((job.device, job.corner, job.kind, str(error)))
                report(f"extract: {job.device} at {job.corner} ({job.kind}) FAILED: {error}")
                continue
            runs[(job.device, job.corner, job.kind)] = run
            report(f"extract: {job.device} at {job.corner} ({job.kind}) done in {run.seconds:.1f} s, {run.folder}")
    return runs, failures


# KIT VALUES

def device_mismatch(kit: Kit, name: str) -> tuple[float, str]:
    path = kit.folder / "libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise ExtractError(f"{path} is missing.")
    match = re.search(MISMATCH_PATTERN.format(name=re.escape(name)), path.read_text(errors="replace"))
    if not match:
        raise ExtractError(f"{path} gives no sw_mm_vth0_sky130_fd_pr__{name}.")
    return float(match[1]), f"$PDK_ROOT/{kit.name}/libs.tech/combined/continuous/models_global.spice"


def resistor_body_drift(kit: Kit) -> tuple[float, float, float, float, str]:
    path = kit.folder / "libs.tech/combined/continuous/models_resistors.spice"
    if not path.is_file():
        raise ExtractError(f"{path} is missing.")
    match = RESBODY_PATTERN.search(path.read_text(errors="replace"))
    if not match:
        raise ExtractError(f"{path} has no .model resbody line of the expected form.")
    offset, per_rs, tc2, tnom = (float(text) for text in match.groups())
    return offset, per_rs, tc2, tnom, f"$PDK_ROOT/{kit.name}/libs.tech/combined/continuous/models_resistors.spice"


# SECOND CHECKS

def relative_error(value, reference) -> float:
    # A zero or non-finite reference gives NaN, which no check passes.
    if reference == 0 or not math.isfinite(reference):
        return math.nan
    return value / reference - 1


def threshold_check(device, corner, vth, model_vth, temp_c, gate):
    width = THRESHOLD_THERMAL_VOLTAGES * fits.thermal_voltage(temp_c)
    cap = THRESHOLD_CAP * model_vth
    if cap < width:
        limit, reason = cap, f"{THRESHOLD_CAP:g} times the kit's vth, so that a factor of 2 fails"
    else:
        limit, reason = width, f"{THRESHOLD_THERMAL_VOLTAGES:g} kT/q at {temp_c:g} C, the width of moderate inversion"
    method = f"threshold against @m[vth] at VGS = VDS = {gate:.3f} V"
    return Check(device, corner, "threshold", vth, model_vth, vth - model_vth, limit, "V", method), reason


def factor_check(device, corner, factor, model_factor, current, temp_c):
    method = f"n against Id/(gm kT/q) at the {current * 1e9:.4g} nA operating point, {temp_c:g} C"
    check = Check(device, corner, "subthreshold_factor", factor, model_factor, relative_error(factor, model_factor),
                  FACTOR_CHECK_LIMIT, "relative", method)
    return check, "VDS follows VGS in the sweep, so its slope includes gds"


def vt0_check(device, corner, vt0, cold, hot):
    method = f"vt0_1x against the line through {cold[0]:g} C ({cold[1]:.4f} V) and {hot[0]:g} C ({hot[1]:.4f} V)"
    try:
        hand = fits.two_point_vt0(cold[0], cold[1], hot[0], hot[1])
    except fits.FitError as error:
        return Check(device, corner, "vt0", vt0, math.nan, math.nan, VT0_CHECK_LIMIT, "V", method), str(error)
    check = Check(device, corner, "vt0", vt0, hand, vt0 - hand, VT0_CHECK_LIMIT, "V", method)
    return check, "3 times the rms limit of the fit, for a bowed VGS(T)"


def body_check(device, corner, gamma, low, high, two_phi_f):
    method = f"gamma against the thresholds at VSB {low[0]:.1f} and {high[0]:.1f} V with 2phiF = {two_phi_f:.2f} V"
    try:
        hand = fits.two_point_gamma(low[0], low[1], high[0], high[1], two_phi_f)
    except fits.FitError as error:
        return Check(device, corner, "body_coefficient", gamma, math.nan, math.nan, BODY_CHECK_LIMIT, "relative", method), str(error)
    check = Check(device, corner, "body_coefficient", gamma, hand, relative_error(gamma, hand), BODY_CHECK_LIMIT, "relative", method)
    return check, "end residuals of 1 mV over the threshold rise"


def unit_resistance(length, width, sheet, head_factor, poly_cd):
    effective_width = width - WIDTH_LOSS + 2 * poly_cd
    head = HEAD_OHM_UM / (effective_width + HEAD_WIDTH) * head_factor
    return sheet * (length - LENGTH_LOSS) / effective_width + 2 * head


def resistance_check(device, corner, measured, hand, temp_c):
    method = f"resistance at {temp_c:g} C against the kit's equation at 25 C, rs (l - {LENGTH_LOSS}) / weff + 2 rhead"
    check = Check(device, corner, "resistance", measured, hand, relative_error(measured, hand), RESISTANCE_CHECK_LIMIT, "relative", method)
    return check, "voltage terms and head drift well below 1e-3"


def header_check(corner, own: dict, library: dict, decks=()):
    missing = [name for name in KIT_CURRENTS if name not in own or name not in library]
    if missing:
        raise ExtractError(f"the kit runs at {corner.name} give no {', '.join(missing)}.")
    errors = {name: relative_error(own[name], library[name]) for name in KIT_CURRENTS}

    # A NaN error counts as the worst, since it compares false with every other.
    worst = max(KIT_CURRENTS, key=lambda name: abs(errors[name]) if math.isfinite(errors[name]) else math.inf)
    method = f"{worst} through the header against the kit's .lib section {corner.process}"
    if decks:
        method += f" ({' and '.join(str(deck) for deck in decks)})"
    check = Check("kit", corner.name, "model_header", own[worst], library[worst], errors[worst], HEADER_CHECK_LIMIT, "relative", method)
    return check, "the same model files must give the same currents"


def pelgrom_check(device, corner, coefficient, kit_device_value):
    reference = kit_device_value * math.sqrt(2)
    method = "A_pair in mV um against sqrt(2) times the kit's per-device coefficient"
    check = Check(device, corner, "pelgrom_pair", coefficient * 1e3, reference * 1e3, relative_error(coefficient, reference),
                  PELGROM_CHECK_LIMIT, "relative", method)
    return check, f"about 3 standard errors of a sigma from {PELGROM_PAIRS} pairs an area"


# ANALYSIS

def where(run: Run, table: str | None = None) -> str:
    text = f"{run.deck} ({run.job.kind} deck)"
    return f"{text}, {table}.txt" if table else text


def check_row(result: Result, check: Check, reason: str, place: str = ""):
    result.checks.append(check)
    source = f"{check.method}: {check.value:.6g} against {check.reference:.6g}, limit {check.limit:.3g} ({reason}); {check.verdict}"
    result.add(check.device, check.corner, f"check_{check.name}", f"{check.error:.6g}", check.unit, f"{source}; {place}" if place else source)


def split_sweep(run: Run, device: Device):
    table = run.tables["sweep"]
    gate = device.sign * table[:, 0]
    vsb = -device.sign * table[:, 1]
    current = -device.sign * table[:, 2]
    model_vth = table[:, 3]
    expected = body_values()
    groups = []
    for value in expected:
        mask = np.isclose(vsb, value, atol=1e-6)
        groups.append((float(value), gate[mask], current[mask], model_vth[mask]))
    counts = {len(group[1]) for group in groups}
    if sum(len(group[1]) for group in groups) != len(gate) or counts != {len(gate_values())}:
        raise ExtractError(
            f"{run.folder}: the sweep holds {len(gate)} rows, not {len(gate_values())} gate points at each of "
            f"{len(expected)} body biases."
        )
    return groups


def analyse_mos(run: Run, device: Device, corner: corners.Corner) -> Result:
    result = Result()
    name, label = device.name, corner.name

    # THRESHOLD AT EACH BODY BIAS
    groups = split_sweep(run, device)
    thresholds = {}
    for vsb, gate, current, model_vth in groups:
        figure = "threshold" if vsb == 0 else f"threshold_vsb_{vsb:.1f}".replace(".", "p")
        try:
            fit = fits.sqrt_threshold(gate, current)
        except fits.FitError as error:
            result.fail(name, label, figure, str(error))
            continue
        thresholds[vsb] = (fit, model_vth[fit.index])
        result.add(
            name, label, figure, f"{fit.vth:.6g}", "V",
            f"tangent of sqrt(Id) against VGS at its steepest point, VGS = VDS = {fit.vgs:.3f} V, VSB = {vsb:.1f} V; "
            + where(run, "sweep"),
        )

    # BODY COEFFICIENT
    body = None
    if len(thresholds) == len(groups):
        vsb = np.array(sorted(thresholds))
        vth = np.array([thresholds[value][0].vth for value in vsb])
        grid = f"{TWO_PHI_F_GRID[0]:.2f} to {TWO_PHI_F_GRID[-1]:.2f} V in 0.01 V steps"
        try:
            body = fits.body_coefficient(vsb, vth, TWO_PHI_F_GRID)
        except fits.FitError as error:
            result.fail(name, label, "body_coefficient", str(error))
        else:
            equation = f"VTH = VTH0 + gamma (sqrt(2phiF + VSB) - sqrt(2phiF)) over VSB 0 to {vsb[-1]:.1f} V"
            result.add(name, label, "body_coefficient", f"{body.gamma:.6g}", "V^0.5", f"{equation}, from threshold and threshold_vsb_*; " + where(run))
            result.add(
                name, label, "two_phi_f", f"{body.two_phi_f:.3f}", "V",
                f"2phiF of the straightest line, least rms residual over {grid} (the paper, Section 3); " + where(run),
            )
            result.add(name, label, "body_fit_rms", f"{body.rms:.6g}", "V", f"rms residual of {equation}; " + where(run, "sweep"))
    else:
        result.fail(name, label, "body_coefficient", "a threshold of the body-bias set is missing")

    # SUBTHRESHOLD FACTOR
    _, gate, current, _ = groups[0]
    factor = None
    try:
        factor = fits.subthreshold_factor(gate, current, device.current, corner.temp)
    except fits.FitError as error:
        result.fail(name, label, "subthreshold_factor", str(error))
    else:
        result.add(
            name, label, "subthreshold_factor", f"{factor.factor:.6g}", "1",
            f"1 / (kT/q d ln Id / d VGS) at Id = {device.current * 1e9:.4g} nA, VGS = VDS = {factor.vgs:.4f} V, "
            f"VSB = 0, {corner.temp:g} C; " + where(run, "sweep"),
        )

    # ZERO-KELVIN THRESHOLD
    table = run.tables["temperature"]
    temps = temperatures()
    if len(table) != len(temps):
        raise ExtractError(f"{run.folder}: the temperature sweep holds {len(table)} rows, not {len(temps)}.")
    vt0 = {}
    for index, level in enumerate(CURRENT_LEVELS):
        figure = f"vt0_{level:g}x".replace(".", "p")
        vgs = device.sign * table[:, index]
        try:
            fit = fits.zero_kelvin(temps, vgs)
        except fits.FitError as error:
            result.fail(name, label, figure, str(error))
            continue
        vt0[level] = (fit, vgs)
        result.add(
            name, label, figure, f"{fit.vt0:.6g}", "V",
            f"VGS of the diode at {level * device.current * 1e9:.4g} nA over {TEMPERATURE_START} to {TEMPERATURE_STOP} C "
            f"({len(temps)} temperatures), line extrapolated to 0 K, rms {fit.rms * 1e3:.2f} mV; " + where(run, "temperature"),
        )
        if level == 1.0:
            result.add(name, label, "vgs_slope", f"{fit.slope:.6g}", "V/K", "slope of the vt0_1x line; " + where(run, "temperature"))
    if len(vt0) == len(CURRENT_LEVELS):
        values = [vt0[level][0].vt0 for level in CURRENT_LEVELS]
        result.add(
            name, label, "vt0_spread", f"{max(values) - min(values):.6g}", "V",
            "largest minus smallest of " + ", ".join(f"vt0_{level:g}x".replace(".", "p") for level in CURRENT_LEVELS)
            + "; " + where(run, "temperature"),
        )

    # SECOND CHECKS
    if 0.0 in thresholds:
        fit, model = thresholds[0.0]
        check_row(result, *threshold_check(name, label, fit.vth, float(model), corner.temp, fit.vgs), where(run, "sweep"))
    else:
        result.fail(name, label, "check_threshold", "the threshold is missing, so the check cannot run")

    rows = np.flatnonzero(np.isclose(temps, corner.temp))
    if len(rows) != 1:
        raise ExtractError(f"{corner.temp:g} C is not a point of the temperature sweep.")
    model_factor = fits.operating_point_factor(abs(table[rows[0], -2]), abs(table[rows[0], -1]), corner.temp)
    if factor is not None:
        check_row(result, *factor_check(name, label, factor.factor, model_factor, device.current, corner.temp), where(run, "temperature"))
    else:
        result.fail(name, label, "check_subthreshold_factor", "n is missing, so the check cannot run")

    if 1.0 in vt0:
        fit, vgs = vt0[1.0]
        check_row(result, *vt0_check(name, label, fit.vt0, (temps[0], vgs[0]), (temps[-1], vgs[-1])), where(run, "temperature"))
    else:
        result.fail(name, label, "check_vt0", "vt0_1x is missing, so the check cannot run")

    if body is not None:
        low, high = min(thresholds), max(thresholds)
        ends = ((low, thresholds[low][0].vth), (high, thresholds[high][0].vth))
        check_row(result, *body_check(name, label, body.gamma, *ends, body.two_phi_f), where(run, "sweep"))
    else:
        result.fail(name, label, "check_body_coefficient", "the body coefficient is missing, so the check cannot run")
    return result


def analyse_pelgrom(run: Run, device: Device, corner: corners.Corner, kit: Kit) -> Result:
    result = Result()
    name, label = device.name, corner.name
    areas = {"unit": device.w * device.l, "large": device.w * PELGROM_WIDTH_SCALE * device.l}
    samples = {}
    for group, area in areas.items():
        samples[area] = np.array([run.values[f"{group}_{index}"] for index in range(PELGROM_PAIRS)])
    seed = PELGROM_SEEDS[name]

    try:
        fit = fits.pelgrom_pair(samples)
    except fits.FitError as error:
        result.fail(name, label, "pelgrom_pair", str(error))
        return result

    for (group, area), sigma in zip(sorted(areas.items(), key=lambda item: item[1]), fit.sigmas):
        width = area / device.l
        result.add(
            name, label, f"pelgrom_sigma_{group}", f"{sigma:.6g}", "V",
            f"sigma of the VGS difference of {PELGROM_PAIRS} pairs of W {width:g} um L {device.l:g} um, "
            f"both devices at {device.current * width / device.w * 1e9:.4g} nA, "
            f"mismatch on as in tt_mm, seed {seed}; " + where(run),
        )
    result.add(
        name, label, "pelgrom_pair", f"{fit.coefficient * 1e3:.6g}", "mV um",
        f"pair coefficient: sigma(VGS1 - VGS2) = A_pair / sqrt(W L), fitted over {fit.areas[0]:g} and {fit.areas[1]:g} um2 "
        f"(residual {fit.residual:.1%}); compare with the kit's per-device value times sqrt(2) (design review, finding 8); " + where(run),
    )
    value, source = device_mismatch(kit, name)
    result.add(name, label, "pelgrom_device_kit", f"{value * 1e3:.6g}", "mV um", f"sw_mm_vth0_sky130_fd_pr__{name}, per device, {source}")
    check_row(result, *pelgrom_check(name, label, fit.coefficient, value), where(run))
    return result


def analyse_resistor(run: Run, device: Device, corner: corners.Corner, kit: Kit) -> Result:
    result = Result()
    name, label = device.name, corner.name
    temps = temperatures()
    resistance = run.tables["temperature"][:, 0] / device.current
    if len(resistance) != len(temps):
        raise ExtractError(f"{run.folder}: the temperature sweep holds {len(resistance)} rows, not {len(temps)}.")

    measured = {}
    for temp in RESISTOR_TEMPERATURES:
        row = int(np.flatnonzero(np.isclose(temps, temp))[0])
        measured[temp] = float(resistance[row])
        tag = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
        result.add(name, label, f"resistance_{tag}", f"{resistance[row]:.6g}", "Ohm",
                   f"V/I of one unit (l {device.l:g} um) at {device.current * 1e6:g} uA, {temp:g} C; " + where(run, "temperature"))

    sheet, head, poly_cd = (run.values[key] for key in ("sheet_resistance", "head_factor", "poly_cd"))
    hand = unit_resistance(device.l, device.w, sheet, head, poly_cd)
    nearest = min(measured, key=lambda temp: abs(temp - TNOM))
    check_row(result, *resistance_check(name, label, measured[nearest], hand, nearest), where(run, "temperature"))

    try:
        drift = fits.resistor_drift(temps, resistance, TNOM)
    except fits.FitError as error:
        result.fail(name, label, "tc1_ngspice", str(error))
        return result
    span = f"quadratic in T - {TNOM:g} C over {temps[0]:g} to {temps[-1]:g} C"
    result.add(name, label, "tc1_ngspice", f"{drift.tc1:.4g}", "1/K", f"{span}, as ngspice applies it")
    result.add(name, label, "tc2_ngspice", f"{drift.tc2:.4g}", "1/K2", f"{span}, as ngspice applies it")

    offset, per_rs, tc2, tnom, source = resistor_body_drift(kit)
    tc1 = offset - per_rs * sheet
    result.add(name, label, "sheet_resistance", f"{sheet:.6g}", "Ohm/sq", "sw_sky130_fd_pr__res_xhigh_po_rs of this corner, " + where(run))
    result.add(name, label, "tc1_kit_body", f"{tc1:.4g}", "1/K", f"resbody tc1 = {offset:g} - {per_rs:g} rs, {source}")
    result.add(name, label, "tc2_kit_body", f"{tc2:.4g}", "1/K2", f"resbody tc2, tnom {tnom:g} C, {source}")

    def ratio(first, second):
        return (1 + first * (-40 - TNOM) + second * (-40 - TNOM) ** 2) / (1 + first * (125 - TNOM) + second * (125 - TNOM) ** 2)

    result.add(name, label, "ratio_m40_125_ngspice", f"{ratio(drift.tc1, drift.tc2):.4f}", "1", "R(-40 C) / R(125 C) from tc1_ngspice and tc2_ngspice")
    result.add(name, label, "ratio_m40_125_kit_body", f"{ratio(tc1, tc2):.4f}", "1", "R(-40 C) / R(125 C) of the body from tc1_kit_body and tc2_kit_body")
    return result


# OUTPUTS

def write_table(rows, path: Path = TABLE):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def figure_lookup(rows):
    return {(row["device"], row["corner"], row["figure"]): row["value"] for row in rows}


def write_note(path: Path, rows, checks, failures, chosen_corners, timing: dict, command: str = "gurvtr extract"):
    lookup = figure_lookup(rows)

    def value(device, corner, figure, scale=1.0, digits=3):
        text = lookup.get((device, corner, figure))
        if text is None:
            return "not run"
        if text == "failed":
            return "failed"
        return f"{float(text) * scale:.{digits}f}"

    text = environment().get_template("devices.md.j2").render(
        date=datetime.date.today().isoformat(),
        command=command,
        corners=chosen_corners,
        devices=DEVICES,
        value=value,
        checks=checks,
        failures=failures,
        timing=timing,
        levels=CURRENT_LEVELS,
        limits={
            "threshold": THRESHOLD_THERMAL_VOLTAGES,
            "threshold_cap": THRESHOLD_CAP,
            "factor": FACTOR_CHECK_LIMIT,
            "vt0": VT0_CHECK_LIMIT,
            "body": BODY_CHECK_LIMIT,
            "pelgrom": PELGROM_CHECK_LIMIT,
            "resistance": RESISTANCE_CHECK_LIMIT,
        },
        pairs=PELGROM_PAIRS,
        seeds=PELGROM_SEEDS,
        scale=PELGROM_WIDTH_SCALE,
        grid=TWO_PHI_F_GRID,
        body_stop=BODY_STOP,
        gate_step=GATE_STEP,
        fits=fits,
        table=TABLE,
    )
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


# COMMAND

def analyse(runs, kit, chosen_corners, devices) -> Result:
    result = Result()
    for corner in chosen_corners:
        if corner.name == HEADER_CORNER:
            own, library = runs.get(("kit", corner.name, "header")), runs.get(("kit", corner.name, "library"))
            if own and library:
                try:
                    check_row(result, *header_check(corner, own.values, library.values, (own.deck, library.deck)))
                except ExtractError as error:
                    result.fail("kit", corner.name, "check_model_header", str(error))
            else:
                result.fail("kit", corner.name, "check_model_header", "a kit run is missing, so the check cannot run")
        for name in devices:
            device = DEVICES[name]
            kinds = ("resistor",) if device.kind == "resistor" else ("mos", "pelgrom") if corner.name == PELGROM_CORNER else ("mos",)
            for kind in kinds:
                run = runs.get((name, corner.name, kind))
                if run is None:
                    continue
                try:
                    if kind == "mos":
                        part = analyse_mos(run, device, corner)
                    elif kind == "pelgrom":
                        part = analyse_pelgrom(run, device, corner, kit)
                    else:
                        part = analyse_resistor(run, device, corner, kit)
                except (ExtractError, fits.FitError) as error:
                    result.fail(name, corner.name, kind, str(error))
                    continue
                result.extend(part)
    return result


def time_per_point(kit, devices, chosen_corners, count: int, workers: int, build: Path = BUILD):
    transistors = [name for name in devices if DEVICES[name].kind == "mos"]
    if not transistors:
        raise ExtractError("per-point timing needs a transistor among the chosen devices.")
    device = DEVICES[transistors[0]]
    corner = chosen_corners[0]
    gates = np.linspace(GATE_STEP, GATE_STOP, count)
    jobs = [point_job(kit, device, corner, index, float(gate), 0.0, build) for index, gate in enumerate(gates)]
    start = time.perf_counter()
    _, failures = run_all(jobs, workers, report=lambda line: None)
    seconds = time.perf_counter() - start
    if failures:
        raise ExtractError(f"per-point timing: {failures[0][3]}")
    return {"points_sampled": count, "seconds": seconds, "device": device.name, "corner": corner.name}


def covers_everything(devices, chosen_corners, every_corner) -> bool:
    return set(devices) == set(DEVICES) and {corner.name for corner in chosen_corners} == {corner.name for corner in every_corner}


def extract(corner_names=None, device_names=None, workers: int = 2, per_point: int = 0, note: Path | None = None,
            table: Path = TABLE, build: Path = BUILD, command: str = "gurvtr extract", report=print) -> int:
    start = time.perf_counter()
    kit = find_kit()
    chosen_corners = corners.choose(corner_names)
    devices = list(device_names or DEVICES)
    unknown = [name for name in devices if name not in DEVICES]
    if unknown:
        raise ExtractError(f"unknown device {', '.join(unknown)}; gurvtr extract knows {', '.join(DEVICES)}.")
    repeated = sorted({name for name in devices if devices.count(name) > 1})
    if repeated:
        raise ExtractError(f"device {', '.join(repeated)} is named more than once in --devices.")
    if workers < 1:
        raise ExtractError(f"--jobs must be 1 or more, not {workers}.")
    if per_point < 0:
        raise ExtractError(f"--time-per-point must be 0 or more, not {per_point}.")
    if note is not None and not covers_everything(devices, chosen_corners, corners.read()):
        raise ExtractError(f"{note} is written only from a run of every device and corner.")

    jobs = plan(kit, devices, chosen_corners, build)
    report(f"extract: {len(jobs)} ngspice runs for {len(devices)} device(s) at {len(chosen_corners)} corner(s), {workers} at a time")
    runs, run_failures = run_all(jobs, workers, report)
    result = analyse(runs, kit, chosen_corners, devices)
    for device, corner, kind, message in run_failures:
        result.fail(device, corner, kind, message)
    elapsed = time.perf_counter() - start

    timing = {"extract_seconds": elapsed, "runs": len(jobs), "workers": workers, "points": point_count(jobs)}
    for kind in ("header", "library"):
        run = runs.get(("kit", HEADER_CORNER, kind))
        if run is not None:
            timing[f"{kind}_seconds"] = run.seconds
    if per_point:
        sample = time_per_point(kit, devices, chosen_corners, per_point, workers, build)
        timing.update(sample)
        report(f"extract: {sample['points_sampled']} single-point runs took {sample['seconds']:.1f} s, "
               f"{sample['seconds'] / sample['points_sampled'] * timing['points'] / 3600:.1f} h for all {timing['points']} points")

    write_table(result.rows, table)
    report(f"extract: wrote {table} ({len(result.rows)} rows) in {elapsed:.1f} s")

    for check in result.checks:
        report(f"check {check.name:20s} {check.device:18s} {check.corner:8s} {check.value:10.4g} against "
               f"{check.reference:10.4g}  error {check.error:+.3g} limit {check.limit:.3g}  {check.verdict}")
    for device, corner, figure, message in result.failures:
        report(f"extract: {device} at {corner}, {figure}: {message}")

    if note is not None:
        write_note(note, result.rows, result.checks, result.failures, chosen_corners, timing, command)
        report(f"extract: wrote {note}")

    # Status 3 tells make that the table was written although some checks failed
    failed = [check for check in result.checks if not check.passed]
    if failed or result.failures:
        report(f"extract: {len(failed)} second check(s) out of limit, {len(result.failures)} figure(s) or check(s) could not be made")
        return CHECKS_FAILED
    return 0
