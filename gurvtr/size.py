import csv
import itertools
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, fields, replace
from pathlib import Path

import numpy as np

from gurvtr import corners, extract, fits, ngspice, schematic
from gurvtr.kit import find_kit

BUILD = Path("build")
DEVICES = BUILD / "gurvtr" / "devices.csv"
SIZES = BUILD / "gurvtr" / "sizes.json"
RECORD = Path("netlist/sizing/search.csv")

# CONSTRAINTS
MARGIN_LIMIT_MV = 10.0          # over 4 kT/q, N1, N2, N4, N4a and N5
MIRROR_SUPPLY_LIMIT = 0.003     # change of I1/I2 and I3/I2 from 1.2 to 1.6 V
CURRENT_LIMIT_UA = 1.5          # as ngspice simulates the kit
CURRENT_LIMIT_SILICON_UA = 3.0  # with the kit's stated xhigh_po drift
SIGMA_LIMIT = 0.015             # predicted untrimmed sigma/mean at tt
AREA_LIMIT_UM2 = 15000.0
BOX_LIMIT_PCT = 1.5

# GRID OF THE CORE DECK
SUPPLIES = (1.2, 1.4, 1.6)
SWEEPS = {"up": "27 125 7", "down": "27 -40 -6.7"}  # both start at 27 C, where the node set holds
RATIO_RANGE = (1.5, 6.0)

# FIXED SIZES
# Sizes that the search does not vary, with the reason in the cell note.
FIXED = {
    "pair_w": 2.0,
    "n3_w": 2.0,
    "mirror_w": 2.0,
    "mirror_units": 4,
    "n4_w": 2.0,
    "n4_l": 2.0,
    "n4_units": 4,
    "n5_w": 2.0,
    "n5_l": 2.0,
    "res_l": 6.12,
    "rn_l": 61.2,
}


class SizeError(RuntimeError):
    pass


@dataclass(frozen=True, order=True)
class Candidate:
    pair_l: float
    n1_units: int
    k: int              # N2 units over N1 units
    n3_units: int
    n3_l: float
    r1_units: int
    mirror_l: float
    cascode_w: float
    cascode_l: float
    n4a_w: float
    n4a_l: float
    rn_units: int         # replica string, l 61.2 um a unit; N2's drain sits near RN/(4 R1) V(R1)

    @property
    def n2_units(self) -> int:
        return self.k * self.n1_units

    @property
    def r2_units(self) -> int:
        # R2 only loads P6 in the core deck; the output is formed from V(R1) below
        return round(3.4 * self.r1_units) + 16

    def deck_parameters(self) -> dict:
        values = {**FIXED, **asdict(self), "n2_units": self.n2_units, "r2_units": self.r2_units}
        values["rn_ratio"] = self.rn_units * FIXED["rn_l"] / (self.r1_units * FIXED["res_l"])
        for name in ("k", "rn_l", "rn_units"):
            values.pop(name)
        return values

    def label(self) -> str:
        return (f"pair L {self.pair_l:g} N1 {self.n1_units} K {self.k}, N3 {self.n3_units} L {self.n3_l:g}, R1 {self.r1_units}, "
                f"mirror L {self.mirror_l:g}, cascode {self.cascode_w:g}/{self.cascode_l:g}, N4a {self.n4a_w:g}/{self.n4a_l:g}, "
                f"RN {self.rn_units}")


FIRST_SCHEMATIC = Candidate(pair_l=4, n1_units=4, k=8, n3_units=4, n3_l=4, r1_units=18, mirror_l=16,
                            cascode_w=16, cascode_l=2, n4a_w=1, n4a_l=2, rn_units=22)


# DEVICE DATA

@dataclass(frozen=True)
class Resistor:
    r27: float
    tc1: float
    tc2: float
    source: str


def read_devices(path: Path = DEVICES) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing; run gurvtr extract first.")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"device", "corner", "figure", "value", "source"} <= set(reader.fieldnames):
            raise SizeError(f"{path} lacks the columns device, corner, figure, value and source.")
        table = {}
        for number, row in enumerate(reader, start=2):
            table[(row["device"], row["corner"], row["figure"])] = (row["value"], row["source"], number)
    return table


def figure(table: dict, device: str, corner: str, name: str) -> tuple[float, str]:
    # A figure the extraction could not make reads "failed", which stops only a step that needs it
    if (device, corner, name) not in table:
        raise SizeError(f"{DEVICES} gives no {name} of {device} at {corner}.")
    text, source, number = table[(device, corner, name)]
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise SizeError(f"{DEVICES}:{number}: {name} of {device} at {corner} is not a number: {text!r}.") from None
    if not math.isfinite(value):
        raise SizeError(f"{DEVICES}:{number}: {name} of {device} at {corner} is not finite.")
    return value, source


def resistor(table: dict, corner: str) -> Resistor:
    device = "res_xhigh_po_0p69"
    r27, source = figure(table, device, corner, "resistance_27")
    tc1, _ = figure(table, device, corner, "tc1_kit_body")
    tc2, _ = figure(table, device, corner, "tc2_kit_body")
    if not (1e3 < r27 < 1e6) or not (-1e-2 < tc1 < 0) or abs(tc2) > 1e-4:
        raise SizeError(f"the unit resistor at {corner} reads {r27:g} Ohm, tc1 {tc1:g}, tc2 {tc2:g}, outside any xhigh_po unit.")
    return Resistor(r27, tc1, tc2, source)


# CORE DECK

OFFSETS = ("none", "n2", "n3", "p1", "p3")
QUANTITIES = ("vgs3", "vr1", "i32", "i12", "idd", "i2", "n1d", "n2d", "a", "g", "vcn", "rn0", "top")


def parameter_lines(candidate: Candidate) -> list[str]:
    return [f"{name}={value:g}" for name, value in candidate.deck_parameters().items()]


def core_deck(header: str, corner, candidates, resistor_data: Resistor, mismatch: bool, sweeps: dict = SWEEPS) -> str:
    return extract.environment().get_template("core.spice.j2").render(
        header=header, corner=corner, candidates=candidates, params=parameter_lines, resistor=resistor_data,
        supplies=SUPPLIES, sweeps=sweeps, mismatch=mismatch, offsets=OFFSETS)


def read_sweep(path: Path) -> np.ndarray | None:
    # wrdata with a single scale: temperature, then one column a quantity
    if not path.is_file():
        return None
    lines = path.read_text().split("\n")
    header = lines[0].split()
    if len(header) != len(QUANTITIES) + 1:
        raise SizeError(f"{path} has {len(header)} columns, expected {len(QUANTITIES) + 1}.")
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError:
        raise SizeError(f"{path} holds a value that is not a number.") from None
    if data.ndim != 2 or data.shape[1] != len(QUANTITIES) + 1 or not np.all(np.isfinite(data)):
        raise SizeError(f"{path} is garbled.")
    return data


def sweep_points(direction: str, sweeps: dict = SWEEPS) -> int:
    start, stop, step = (float(word) for word in sweeps[direction].split())
    return int(round((stop - start) / step)) + 1


@dataclass
class Sweep:
    temps: np.ndarray        # C, every point of both sweeps
    vdd: np.ndarray
    values: dict             # quantity: array over the points


def collect(folder: Path, index: int, column: int, sweeps: dict = SWEEPS) -> Sweep | None:
    temps, supplies, parts = [], [], []
    for supply in SUPPLIES:
        for direction in sweeps:
            data = read_sweep(folder / f"c{index}_s{column}_v{supply}_{direction}.txt")
            if data is None or len(data) != sweep_points(direction, sweeps):
                return None  # the sweep stopped short
            rows = data if direction == "up" else data[1:]  # 27 C once
            temps.append(rows[:, 0])
            supplies.append(np.full(len(rows), supply))
            parts.append(rows[:, 1:])
    stacked = np.vstack(parts)
    return Sweep(np.concatenate(temps), np.concatenate(supplies),
                 {name: stacked[:, position] for position, name in enumerate(QUANTITIES)})


FATAL = ("circuit not parsed", "could not find a valid modelname", "no such device or model name", "unknown parameter")


def run_deck(deck: str, folder: Path, cpu_seconds: int, resume: bool = False) -> str:
    # One folder a run. A candidate whose sweep does not converge leaves its data files
    # short and is judged as failed; a deck that does not parse stops the search.
    finished = folder / "finished"
    if resume and finished.is_file() and (folder / "deck.spice").is_file() and (folder / "deck.spice").read_text() == deck:
        return (folder / "ngspice.log").read_text()
    if folder.exists():
        for old in folder.iterdir():
            old.unlink()
    folder.mkdir(parents=True, exist_ok=True)
    returncode, output = ngspice.execute(deck, folder, cpu_seconds)
    if returncode != 0:
        raise SizeError(f"ngspice in {folder} exited with status {returncode}; see {folder / 'ngspice.log'}.")
    for number, line in enumerate(output.splitlines(), start=1):
        if any(text in line.lower() for text in FATAL):
            raise SizeError(f"ngspice in {folder}, output line {number}: {line.strip()}")
    finished.write_text("")
    return output


def read_echoes(output: str, names) -> dict:
    values = {}
    for line in output.splitlines():
        match = ngspice.ASSIGNMENT.match(line)
        if match and match["name"] in names and ngspice.NUMBER.fullmatch(match["value"]):
            values[match["name"]] = float(match["value"])
    return values


def run_corner(header: str, corner, candidates, resistor_data: Resistor, mismatch: bool, folder: Path,
               cpu_seconds: int = 1800, resume: bool = False, sweeps: dict = SWEEPS):
    deck = core_deck(header, corner, candidates, resistor_data, mismatch, sweeps)
    output = run_deck(deck, folder, cpu_seconds, resume)
    names = {f"c{index}_{source}_{part}" for index in range(len(candidates)) for source in OFFSETS for part in ("vgs3", "ptat")}
    echoes = read_echoes(output, names | {f"c{index}_done" for index in range(len(candidates))})
    results = []
    for index in range(len(candidates)):
        columns = [collect(folder, index, column, sweeps) for column in (0, 1)]
        offsets = None
        if mismatch:
            wanted = {source: (f"c{index}_{source}_vgs3", f"c{index}_{source}_ptat") for source in OFFSETS}
            if all(name in echoes for pair in wanted.values() for name in pair):
                offsets = {source: (echoes[first], echoes[second]) for source, (first, second) in wanted.items()}
        results.append((columns, offsets))
    return results


# FIGURES OF A CANDIDATE

MARGIN_DEVICES = ("n1", "n2", "n4", "n4a", "n5")
COLUMNS = ("simulated", "silicon")


def margins_mv(sweep: Sweep) -> dict:
    edge = np.array([4 * fits.thermal_voltage(temp) for temp in sweep.temps])
    v = sweep.values
    drains = {
        "n1": v["n1d"],
        "n2": v["n2d"] - v["vr1"],
        "n4": v["a"] - v["n2d"],
        "n4a": v["g"] - v["n1d"],
        "n5": v["vcn"] - v["rn0"],
    }
    margins = {device: float(np.min(drains[device] - edge) * 1000) for device in MARGIN_DEVICES}
    # N1 with N4a and N2 with N4 share a fixed voltage, which N4a's size and RN only split
    margins["n1_n4a"] = float(np.min(v["g"] - 2 * edge) * 1000)
    margins["n2_n4"] = float(np.min(v["a"] - v["vr1"] - 2 * edge) * 1000)
    return margins


def mirror_change(sweep: Sweep) -> dict:
    changes = {}
    for name in ("i32", "i12"):
        low = sweep.values[name][sweep.vdd == SUPPLIES[0]]
        high = sweep.values[name][sweep.vdd == SUPPLIES[-1]]
        changes[name] = float(np.max(np.abs(high / low - 1)))
    return changes


def supply_current_ua(sweep: Sweep) -> float:
    # the core branches, and the replica branch at a quarter of I2
    return float(np.max(sweep.values["idd"] + sweep.values["i2"] / 4) * 1e6)


def typical_index(sweep: Sweep) -> int:
    found = np.flatnonzero((np.abs(sweep.temps - 27) < 1e-6) & (sweep.vdd == 1.4))
    if len(found) != 1:
        raise SizeError("the core sweep holds no single point at 27 C and 1.4 V.")
    return int(found[0])


def best_box(sweep: Sweep, r1_units: int) -> dict:
    # Vref = VGS3 + r V(R1) I3/I2, one row a ratio on the unit grid j / r1_units
    vgs3 = sweep.values["vgs3"]
    ptat = sweep.values["vr1"] * sweep.values["i32"]
    steps = np.arange(math.ceil(RATIO_RANGE[0] * r1_units), math.floor(RATIO_RANGE[1] * r1_units) + 1)
    ratios = steps / r1_units
    vref = vgs3[None, :] + ratios[:, None] * ptat[None, :]
    typical = vref[:, typical_index(sweep)]
    boxes = (vref.max(axis=1) - vref.min(axis=1)) / typical * 100
    best = int(np.argmin(boxes))
    if best in (0, len(steps) - 1):
        raise SizeError(f"the least box lies at the end of the ratio range {RATIO_RANGE}.")
    return {"units": int(steps[best]), "ratio": float(ratios[best]), "box_pct": float(boxes[best]),
            "vref_v": float(typical[best])}


def running(sweep: Sweep | None) -> bool:
    # the dead state or a non-physical one, as in the dc bench
    return sweep is not None and bool(np.all(sweep.values["vr1"] > 0.02)) and bool(np.all(sweep.values["top"] < sweep.vdd))


def judge(candidate: Candidate, sweeps) -> dict | str:
    # the figures of both columns at one corner, or the reason there are none
    if not all(running(sweep) for sweep in sweeps):
        return "no running state"
    figures = {}
    for column, sweep in zip(COLUMNS, sweeps):
        try:
            box = best_box(sweep, candidate.r1_units)
        except SizeError as error:
            return f"{column}: {error}".rstrip(".")
        figures[column] = {
            **box,
            "margins_mv": margins_mv(sweep),
            "mirror_change": mirror_change(sweep),
            "idd_ua": supply_current_ua(sweep),
        }
    return figures


# MISMATCH

OFFSET_STEP_V = 1e-3  # the core deck's offset sources are stepped by 1 mV


@dataclass(frozen=True)
class Mismatch:
    nfet_pair: float       # Pelgrom pair coefficient, V um
    pfet_pair: float
    resistor_unit: float   # relative sigma of one xhigh_po unit
    sources: str


def read_mismatch(table: dict, kit) -> Mismatch:
    nfet, nfet_source = figure(table, "nfet_01v8_lvt", "tt", "pelgrom_pair")
    pfet, _ = figure(table, "pfet_01v8_lvt", "tt", "pelgrom_pair")
    coefficient, model_source = resistor_mismatch(kit)
    unit = coefficient / math.sqrt(0.69 * FIXED["res_l"])
    return Mismatch(nfet * 1e-3, pfet * 1e-3, unit, f"{DEVICES} pelgrom_pair at tt ({nfet_source}); {model_source}")


def resistor_mismatch(kit) -> tuple[float, str]:
    path = kit.folder / "libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise SizeError(f"{path} is missing.")
    match = re.search(r"sw_mm_sky130_fd_pr__res_xhigh_po\s*=\s*([0-9.eE+-]+)", path.read_text(errors="replace"))
    if not match:
        raise SizeError(f"{path} gives no sw_mm_sky130_fd_pr__res_xhigh_po.")
    return float(match[1]), f"sw_mm_sky130_fd_pr__res_xhigh_po in $PDK_ROOT/{kit.name}/libs.tech/combined/continuous/models_global.spice"


def offset_sigmas(candidate: Candidate, mismatch: Mismatch) -> dict:
    # Threshold sigma of each device; the per-device coefficient is the pair coefficient over sqrt(2)
    device_n = mismatch.nfet_pair / math.sqrt(2)
    device_p = mismatch.pfet_pair / math.sqrt(2)
    pair_area = FIXED["pair_w"] * candidate.pair_l
    mirror_area = candidate.mirror_l * FIXED["mirror_w"] * FIXED["mirror_units"]
    return {
        "n1": device_n / math.sqrt(candidate.n1_units * pair_area),
        "n2": device_n / math.sqrt(candidate.n2_units * pair_area),
        "n3": device_n / math.sqrt(candidate.n3_units * FIXED["n3_w"] * candidate.n3_l),
        "p1": device_p / math.sqrt(mirror_area),
        "p2": device_p / math.sqrt(mirror_area),
        "p3": device_p / math.sqrt(mirror_area),
    }


def predicted_sigma(candidate: Candidate, offsets: dict, ratio: float, mismatch: Mismatch) -> dict:
    # The core deck steps the gates of N2, N3, P1 and P3. N1 is N2's step in the other
    # sense, and a common step of P1 to P3 leaves the currents alone, so P2's slope is
    # minus the sum of P1's and P3's.
    base_vgs3, base_ptat = offsets["none"]
    vref = base_vgs3 + ratio * base_ptat
    slopes = {}
    for source in ("n2", "n3", "p1", "p3"):
        vgs3, ptat = offsets[source]
        slopes[source] = ((vgs3 - base_vgs3) + ratio * (ptat - base_ptat)) / OFFSET_STEP_V
    slopes["n1"] = -slopes["n2"]
    slopes["p2"] = -(slopes["p1"] + slopes["p3"])
    sigmas = offset_sigmas(candidate, mismatch)
    parts = {device: slopes[device] * sigma / vref for device, sigma in sigmas.items()}
    section = round(ratio * candidate.r1_units)
    ratio_sigma = mismatch.resistor_unit * math.sqrt(1 / candidate.r1_units + 1 / section)
    parts["r2_r1"] = ratio * base_ptat * ratio_sigma / vref
    total = math.sqrt(sum(part ** 2 for part in parts.values()))
    return {"sigma_over_mean": total, "parts": parts}


# AREA ESTIMATE
# Footprints calibrated on the drawn cells: a pair unit slot is (W + 1.5) by (L + 1.0) um
# (vtref_pair, 5.0 by 3.5 um at W 2, L 4), a resistor unit 27.45 um2 with its share of
# ring and risers (vtref_res, 2799.8 um2 for 102 units). The other groups take the
# factors of the floorplan estimate, and wiring adds a quarter.
PAIR_RING_UM = 3.5
RES_UNIT_UM2 = 2799.8 / 102
RN_UNIT_UM2 = 2700 / 22            # l 61.2 um
PMOS_FACTOR = 2.2                  # n-well, ring and dummies
NMOS_SMALL_FACTOR = 4.6            # N3, N4, N4a, N5 with their share of the pair's ring
FIXED_UM2 = 700                    # start-up, mux and trim inverters
WIRING_FACTOR = 1.25


def slot(width: float, length: float) -> float:
    return (width + 1.5) * (length + 1.0)


def pair_shape(total: int) -> tuple[int, int]:
    # rows by columns, the factor pair nearest to square
    rows = max(row for row in range(1, int(math.isqrt(total)) + 1) if total % row == 0)
    return rows, total // rows


def area_um2(candidate: Candidate, base_units: int | None = None) -> dict:
    rows, columns = pair_shape(candidate.n1_units + candidate.n2_units)
    width = FIXED["pair_w"]
    span_x = (columns + 2) * (candidate.pair_l + 1.0)
    span_y = (rows + 2) * (width + 1.5)
    pair = (rows + 2) * (columns + 2) * slot(width, candidate.pair_l) + 2 * PAIR_RING_UM * (span_x + span_y) + 4 * PAIR_RING_UM ** 2
    r2 = (base_units if base_units is not None else round(2.9 * candidate.r1_units)) + TAPS - 1
    resistors = RES_UNIT_UM2 * (candidate.r1_units + r2 + 4)
    replica = RN_UNIT_UM2 * candidate.rn_units
    units = FIXED["mirror_units"]
    pmos = PMOS_FACTOR * ((3 * units + 1) * slot(FIXED["mirror_w"], candidate.mirror_l)
                          + (3 * units + 1) * slot(candidate.cascode_w, candidate.cascode_l) + 3 * slot(0.42, 8))
    nmos = NMOS_SMALL_FACTOR * (candidate.n3_units * slot(FIXED["n3_w"], candidate.n3_l)
                                + FIXED["n4_units"] * slot(FIXED["n4_w"], FIXED["n4_l"])
                                + slot(candidate.n4a_w, candidate.n4a_l) + slot(FIXED["n5_w"], FIXED["n5_l"]))
    parts = {"pair": pair, "resistors": resistors, "replica": replica, "pmos": pmos, "nmos": nmos, "fixed": FIXED_UM2}
    return {"total": WIRING_FACTOR * sum(parts.values()), "parts": parts}


# TRIM RANGE

TAPS = 32
SPARE_CODES = 2


def trim_range(optima: list[int], sigma_codes: float) -> dict | None:
    # Tap 0 at base units; every optimum, widened by three sigma and two codes, within 0 to 31
    reach = math.ceil(3 * sigma_codes) + SPARE_CODES
    low = min(optima) - reach
    high = max(optima) + reach
    if high - low > TAPS - 1:
        return None
    base = low - (low - (high - TAPS + 1)) // 2   # centred in the slack
    if base % 2 == 0:                             # the array takes an odd unit count below tap 0
        base += 1 if base + 1 <= low else -1
    if not (high - TAPS + 1 <= base <= low):
        return None
    return {"base_units": base, "reach_codes": reach, "low_units": low, "high_units": high}


# JUDGEMENT OF A CANDIDATE


def summarise(candidate: Candidate, judged: dict, offsets: dict | None, mismatch: Mismatch, split: bool = True) -> dict:
    # judged: corner name -> judge() result, a reason where a corner gave no figures
    summary = {"candidate": candidate, "reasons": [], "offsets": offsets}
    failed = [f"{figures} at {name}" for name, figures in judged.items() if isinstance(figures, str)]
    if failed:
        summary["reasons"].extend(failed)
        return summary
    if offsets is None:
        summary["reasons"].append("no mismatch sensitivities at tt")
        return summary

    # BOX AT THE BEST CODE OF EVERY CORNER
    for column in COLUMNS:
        corner, figures = max(judged.items(), key=lambda item: (item[1][column]["box_pct"], item[0]))
        summary[f"box_{column}_pct"] = figures[column]["box_pct"]
        summary[f"box_{column}_corner"] = corner
        summary[f"units_{column}"] = {name: figures[column]["units"] for name, figures in judged.items()}

    # HEADROOM, MIRROR AND CURRENT
    # Without the split (first stage), a shared voltage counts for two margins
    devices = MARGIN_DEVICES if split else ("n1_n4a", "n2_n4", "n5")
    scale = {"n1_n4a": 0.5, "n2_n4": 0.5}
    margins = [(figures[column]["margins_mv"][device] * scale.get(device, 1), name, column, device)
               for name, figures in judged.items() for column in COLUMNS for device in devices]
    summary["margin_mv"], summary["margin_corner"], summary["margin_column"], summary["margin_device"] = min(margins)
    mirrors = [(figures["simulated"]["mirror_change"][ratio], name, ratio) for name, figures in judged.items() for ratio in ("i32", "i12")]
    summary["mirror_change"], summary["mirror_corner"], summary["mirror_ratio"] = max(mirrors)
    for column in COLUMNS:
        summary[f"idd_{column}_ua"] = max(figures[column]["idd_ua"] for figures in judged.values())

    # MISMATCH AT TT
    tt = judged.get("tt")
    if tt is None:
        summary["reasons"].append("the limits file has no corner tt for the mismatch figure")
        return summary
    prediction = predicted_sigma(candidate, offsets, tt["simulated"]["ratio"], mismatch)
    summary["sigma_over_mean"] = prediction["sigma_over_mean"]
    summary["sigma_parts"] = prediction["parts"]
    step_v = offsets["none"][1] / candidate.r1_units
    summary["sigma_codes"] = prediction["sigma_over_mean"] * tt["simulated"]["vref_v"] / step_v

    # TRIM RANGE AND AREA
    optima = list(summary["units_simulated"].values()) + list(summary["units_silicon"].values())
    trim = trim_range(optima, summary["sigma_codes"])
    summary["trim"] = trim
    summary["area_um2"] = area_um2(candidate, trim["base_units"] if trim else None)["total"]

    # CONSTRAINTS
    reasons = summary["reasons"]
    if summary["margin_mv"] < MARGIN_LIMIT_MV:
        reasons.append(f"{summary['margin_device']} margin {summary['margin_mv']:.2f} mV at {summary['margin_corner']} ({summary['margin_column']})")
    if summary["mirror_change"] > MIRROR_SUPPLY_LIMIT:
        reasons.append(f"{summary['mirror_ratio']} moves {summary['mirror_change'] * 100:.3f} % at {summary['mirror_corner']}")
    if summary["idd_simulated_ua"] > CURRENT_LIMIT_UA:
        reasons.append(f"supply current {summary['idd_simulated_ua']:.3f} uA as simulated")
    if summary["idd_silicon_ua"] > CURRENT_LIMIT_SILICON_UA:
        reasons.append(f"supply current {summary['idd_silicon_ua']:.3f} uA with resistor drift")
    if summary["sigma_over_mean"] > SIGMA_LIMIT:
        reasons.append(f"sigma/mean {summary['sigma_over_mean'] * 100:.3f} %")
    if trim is None:
        reasons.append(f"optima at {min(optima)} to {max(optima)} units with three sigma of {summary['sigma_codes']:.2f} codes do not fit 32 taps")
    if summary["area_um2"] > AREA_LIMIT_UM2:
        reasons.append(f"area {summary['area_um2']:.0f} um2")
    if trim is not None:
        entries = size_entries(candidate, trim, summary["sigma_codes"], tt["simulated"]["units"], "", Path("."))
        reasons.extend(f"refused by gurvtr netlist: {problem}" for problem in schematic.check({name: entry["value"] for name, entry in entries.items()}))
    return summary


def rank_key(summary: dict, rule_simulated_limit: float = BOX_LIMIT_PCT) -> tuple:
    # Under the box limit as simulated, the least box with resistor drift wins; otherwise the least simulated box
    if summary["box_simulated_pct"] < rule_simulated_limit:
        return (0, summary["box_silicon_pct"], summary["box_simulated_pct"], astuple_key(summary["candidate"]))
    return (1, summary["box_simulated_pct"], summary["box_silicon_pct"], astuple_key(summary["candidate"]))


def astuple_key(candidate: Candidate) -> tuple:
    return tuple(getattr(candidate, item.name) for item in fields(candidate))


def choose(summaries: list[dict]) -> list[dict]:
    feasible = [summary for summary in summaries if not summary["reasons"]]
    return sorted(feasible, key=rank_key)


# EVALUATION

CHUNK = 48  # candidates a run; a deck that stops takes only its own chunk with it


@dataclass
class Context:
    kit: object
    corners: list
    table: dict
    mismatch: Mismatch
    headers: dict
    resistors: dict


def context(devices: Path = DEVICES, limits: Path = corners.LIMITS) -> Context:
    kit = find_kit()
    chosen = corners.read(limits)
    table = read_devices(devices)
    names = {name for (_, name, _) in table}
    missing = [corner.name for corner in chosen if corner.name not in names]
    if missing:
        raise SizeError(f"{devices} holds no figures for the corner(s) {', '.join(missing)} of {limits}; run gurvtr extract again.")
    extra = sorted(names - {corner.name for corner in chosen})
    if extra:
        raise SizeError(f"{devices} holds figures for {', '.join(extra)}, which {limits} does not name; run gurvtr extract again.")
    return Context(kit, chosen, table, read_mismatch(table, kit),
                   {corner.name: corners.model_header(kit, corner) for corner in chosen},
                   {corner.name: resistor(table, corner.name) for corner in chosen})


def check_candidate(candidate: Candidate):
    for name in ("pair_l", "n3_l", "n4a_l", "mirror_l", "cascode_l"):
        length = getattr(candidate, name)
        if not 0.5 <= length <= 20:
            raise SizeError(f"{name} {length:g} um lies outside the model bins used here (0.5 to 20 um).")
    for name in ("cascode_w", "n4a_w"):
        if getattr(candidate, name) < 0.42:
            raise SizeError(f"{name} {getattr(candidate, name):g} um is below the least width of 0.42 um.")
    for name in ("n1_units", "k", "n3_units", "r1_units"):
        if getattr(candidate, name) < 1 or getattr(candidate, name) != int(getattr(candidate, name)):
            raise SizeError(f"{name} must be a whole number of units, not {getattr(candidate, name)}.")
    if candidate.r1_units % 2:
        raise SizeError(f"r1_units must be even, because the array holds two units a column, not {candidate.r1_units}.")


def evaluate(candidates: list[Candidate], ctx: Context, folder: Path, workers: int = 2, split: bool = True, report=print,
             resume: bool = False) -> list[dict]:
    for candidate in candidates:
        check_candidate(candidate)
    chunks = [candidates[start:start + CHUNK] for start in range(0, len(candidates), CHUNK)]
    tasks = [(corner, number, chunk) for corner in ctx.corners for number, chunk in enumerate(chunks)]
    started = time.perf_counter()

    def work(task):
        corner, number, chunk = task
        return task, run_corner(ctx.headers[corner.name], corner, chunk, ctx.resistors[corner.name],
                                corner.name == "tt", folder / f"{corner.name}-{number}", resume=resume)

    results = {}
    done = {corner.name: 0 for corner in ctx.corners}
    with ThreadPoolExecutor(max_workers=workers) as pool:
        for (corner, number, chunk), result in pool.map(work, tasks):
            results[(corner.name, number)] = result
            done[corner.name] += 1
            if done[corner.name] == len(chunks):
                report(f"size: {corner.name} done, {len(candidates)} candidates in {len(chunks)} run(s), "
                       f"{time.perf_counter() - started:.0f} s from the start")

    summaries = []
    for number, chunk in enumerate(chunks):
        for index, candidate in enumerate(chunk):
            judged, offsets = {}, None
            for corner in ctx.corners:
                sweeps, corner_offsets = results[(corner.name, number)][index]
                judged[corner.name] = judge(candidate, sweeps)
                if corner.name == "tt":
                    offsets = corner_offsets
            summaries.append(summarise(candidate, judged, offsets, ctx.mismatch, split))
    return summaries


# SEARCH
# The first stage crosses every knob of the curvature with the others at one setting,
# judging headroom by the voltage each pair of stacked devices shares. The second
# crosses the knobs that split those voltages, N4a and the replica string, on seeds of
# the first taken at three levels of headroom. The third crosses the mirror's knobs
# with the best of the second.

FIRST_STAGE = {
    "pair_l": (0.5, 1.0, 2.0, 4.0),
    "n1_units": (2, 4, 8, 16),
    "k": (8, 15),
    "n3_units": (2, 4, 8),
    "n3_l": (0.5, 1.0, 2.0),
    "r1_units": (12, 14, 16, 18),
}
FIRST_STAGE_SETTING = {"mirror_l": 20.0, "cascode_w": 32.0, "cascode_l": 2.0, "n4a_w": 1.0, "n4a_l": 2.0}
FIRST_STAGE_REPLICA = 1.222           # RN units over R1 units, 12.22 times R1's resistance
SEED_LEVELS_MV = (10.0, 15.0, 18.0)   # least half of a shared voltage
SEEDS_A_LEVEL = 4
SECOND_STAGE_N4A = ((1.0, 2.0), (1.0, 3.0), (1.0, 4.0), (1.0, 6.0), (0.5, 4.0))
SECOND_STAGE_REPLICA = (1.0, 1.5)     # RN units over R1 units, every whole unit between
THIRD_STAGE_MIRROR_L = (12.0, 16.0, 20.0)
THIRD_STAGE_CASCODE = ((16.0, 2.0), (32.0, 2.0), (32.0, 4.0))
THIRD_STAGE_SEEDS = 10
KEPT = 10  # the best candidates, re-evaluated on every run of gurvtr size
WHOLE_BLOCK_SWEEP_S = 18.0  # one section of the whole block on the box grid (model check: five in 45 s on 2 workers)


def first_stage() -> list[Candidate]:
    names = list(FIRST_STAGE)
    candidates = []
    for values in itertools.product(*FIRST_STAGE.values()):
        knobs = dict(zip(names, values))
        candidates.append(Candidate(**knobs, **FIRST_STAGE_SETTING, rn_units=round(FIRST_STAGE_REPLICA * knobs["r1_units"])))
    return candidates


def seeds(summaries: list[dict]) -> list[Candidate]:
    chosen = []
    for level in SEED_LEVELS_MV:
        ranked = [summary["candidate"] for summary in choose(summaries) if summary["margin_mv"] >= level]
        chosen += [candidate for candidate in ranked if candidate not in chosen][:SEEDS_A_LEVEL]
    return chosen


def second_stage(seed_list: list[Candidate]) -> list[Candidate]:
    candidates = []
    for seed in seed_list:
        low, high = (round(ratio * seed.r1_units) for ratio in SECOND_STAGE_REPLICA)
        for (n4a_w, n4a_l), rn_units in itertools.product(SECOND_STAGE_N4A, range(low, high + 1)):
            candidates.append(replace(seed, n4a_w=n4a_w, n4a_l=n4a_l, rn_units=rn_units))
    return list(dict.fromkeys(candidates))


def third_stage(seed_list: list[Candidate]) -> list[Candidate]:
    candidates = []
    for seed in seed_list:
        for mirror_l, (cascode_w, cascode_l) in itertools.product(THIRD_STAGE_MIRROR_L, THIRD_STAGE_CASCODE):
            candidates.append(replace(seed, mirror_l=mirror_l, cascode_w=cascode_w, cascode_l=cascode_l))
    return list(dict.fromkeys(candidates))


# RECORD

KNOBS = tuple(item.name for item in fields(Candidate))
RECORD_FIGURES = ("box_simulated_pct", "box_simulated_corner", "box_silicon_pct", "box_silicon_corner", "margin_mv",
                  "margin_device", "margin_corner", "margin_column", "mirror_change", "idd_simulated_ua", "idd_silicon_ua",
                  "sigma_over_mean", "area_um2", "base_units")
RECORD_COLUMNS = ("stage",) + KNOBS + RECORD_FIGURES + ("reasons",)


def record_row(stage: str, summary: dict) -> dict:
    row = {"stage": stage, **{name: getattr(summary["candidate"], name) for name in KNOBS}}
    for name in RECORD_FIGURES:
        if name == "base_units":
            trim = summary.get("trim")
            value = trim["base_units"] if trim else ""
        else:
            value = summary.get(name, "")
        row[name] = f"{value:.6g}" if isinstance(value, float) else value
    row["reasons"] = "; ".join(summary["reasons"])
    return row


def write_record(rows: list[dict], path: Path, command: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# written by {command}; every candidate of the search, the figures of gurvtr/size.py\n")
        writer = csv.DictWriter(handle, fieldnames=RECORD_COLUMNS)
        writer.writeheader()
        writer.writerows(rows)


def read_record(path: Path = RECORD) -> list[dict]:
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing; run gurvtr size --wide to make the search record.")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# written by"):
        raise SizeError(f"{path} does not start with the line that names its command.")
    reader = csv.DictReader(lines[1:])
    if tuple(reader.fieldnames or ()) != RECORD_COLUMNS:
        raise SizeError(f"{path} has the columns {reader.fieldnames}, expected {', '.join(RECORD_COLUMNS)}.")
    rows = list(reader)
    if not rows:
        raise SizeError(f"{path} holds no candidate.")
    return rows


def row_candidate(row: dict) -> Candidate:
    values = {}
    for item in fields(Candidate):
        text = row[item.name]
        try:
            values[item.name] = int(text) if item.type in (int, "int") else float(text)
        except (TypeError, ValueError):
            raise SizeError(f"the search record gives {item.name} = {text!r}, which is not a number.") from None
    return Candidate(**values)


def wide_search(ctx: Context, folder: Path, workers: int = 2, report=print) -> tuple[list[dict], list[dict]]:
    first = first_stage()
    report(f"size: first stage, {len(first)} candidates at {len(ctx.corners)} corners")
    first_summaries = evaluate(first, ctx, folder / "first", workers, split=False, report=report, resume=True)
    seed_list = seeds(first_summaries)
    if not seed_list:
        raise SizeError("no candidate of the first stage meets its constraints.")
    second = second_stage(seed_list)
    report(f"size: second stage, {len(second)} candidates from {len(seed_list)} seeds of the first")
    second_summaries = evaluate(second, ctx, folder / "second", workers, split=True, report=report, resume=True)
    best = [summary["candidate"] for summary in choose(second_summaries)[:THIRD_STAGE_SEEDS]]
    if not best:
        raise SizeError("no candidate of the second stage meets every constraint.")
    third = [candidate for candidate in third_stage(best) if candidate not in set(second)]
    report(f"size: third stage, {len(third)} candidates from the best {len(best)} of the second")
    third_summaries = evaluate(third, ctx, folder / "third", workers, split=True, report=report, resume=True)
    rows = ([record_row("first", summary) for summary in first_summaries]
            + [record_row("second", summary) for summary in second_summaries]
            + [record_row("third", summary) for summary in third_summaries])
    return rows, second_summaries + third_summaries


# SIZES FILE

START_UP_AND_MUX = {  # kept from the first schematic; the search does not touch them
    "p10_w": (0.42, "um"), "p10_l": (8.0, "um"), "p10_stack": (3, "units"),
    "n8_w": (1.0, "um"), "n8_l": (1.0, "um"), "n9_w": (0.42, "um"), "n9_l": (1.0, "um"),
    "mux_n_w": (1.0, "um"), "mux_n_l": (0.15, "um"), "mux_p_w": (1.0, "um"), "mux_p_l": (0.35, "um"),
    "inv_w": (0.42, "um"), "inv_l": (0.5, "um"),
}
BYPASS = {"n10_w": (1.0, "um"), "n10_l": (2.0, "um")}  # N10, the start-up bypass of N4


def rounded(value, digits: int = 5):
    return float(f"{value:.{digits}g}") if isinstance(value, float) else value


def size_entries(candidate: Candidate, trim: dict, sigma_codes: float, tt_units: int, chosen: str, folder: Path) -> dict:
    fixed = "fixed in gurvtr/size.py, not a knob of the search"
    sizes = {}

    def put(name, value, unit, source):
        sizes[name] = {"value": rounded(value), "unit": unit, "source": source}

    rows, columns = pair_shape(candidate.n1_units + candidate.n2_units)
    shape = "the factor pair of n1_units + n2_units nearest to square (gurvtr/size.py pair_shape)"
    put("pair_w", FIXED["pair_w"], "um", fixed)
    put("pair_l", candidate.pair_l, "um", chosen)
    put("n1_units", candidate.n1_units, "units", chosen)
    put("n2_units", candidate.n2_units, "units", f"K = {candidate.k} times n1_units, {chosen}")
    put("pair_columns", columns, "units", shape)
    put("pair_rows", rows, "units", shape)
    put("n3_w", FIXED["n3_w"], "um", fixed)
    put("n3_l", candidate.n3_l, "um", chosen)
    put("n3_units", candidate.n3_units, "units", chosen)
    for name in ("n4_w", "n4_l", "n4_units"):
        put(name, FIXED[name], "units" if name.endswith("units") else "um", fixed)
    put("n4a_w", candidate.n4a_w, "um", chosen)
    put("n4a_l", candidate.n4a_l, "um", chosen)
    put("n5_w", FIXED["n5_w"], "um", "one unit of N4, a quarter of N4's width; " + fixed)
    put("n5_l", FIXED["n5_l"], "um", fixed)
    put("mirror_w", FIXED["mirror_w"], "um", fixed)
    put("mirror_l", candidate.mirror_l, "um", chosen)
    put("mirror_units", FIXED["mirror_units"], "units", fixed)
    put("cascode_w", candidate.cascode_w, "um", chosen)
    put("cascode_l", candidate.cascode_l, "um", chosen)
    put("res_w", 0.69, "um", "sky130_fd_pr__res_xhigh_po_0p69")
    put("res_l", FIXED["res_l"], "um", fixed)
    put("r1_units", candidate.r1_units, "units", chosen)
    put("r2_base_units", trim["base_units"], "units",
        f"every optimum ({trim['low_units'] + trim['reach_codes']} to {trim['high_units'] - trim['reach_codes']} units, "
        f"simulated and with resistor drift) widened by {trim['reach_codes']} codes (three sigma of "
        f"{sigma_codes:.2f} codes and two spare) within taps 0 to 31, centred, odd for the array")
    put("r2_step_units", 1, "units", "one unit a code")
    put("taps", TAPS, "taps", "five trim bits")
    put("nominal_code", tt_units - trim["base_units"], "code", f"the best code at tt as simulated, core deck in {folder}")
    put("rn_l", FIXED["rn_l"], "um", fixed)
    put("rn_units", candidate.rn_units, "units", chosen)
    for name, (value, unit) in START_UP_AND_MUX.items():
        put(name, value, unit, "first schematic; " + fixed)
    for name, (value, unit) in BYPASS.items():
        put(name, value, unit, "start-up bypass of N4; " + fixed)
    return sizes


def sizes_document(summary: dict, rank_text: str, record: Path, folder: Path, equation: dict) -> dict:
    candidate = summary["candidate"]
    trim = summary["trim"]
    sizes = size_entries(candidate, trim, summary["sigma_codes"], summary["units_simulated"]["tt"],
                         f"search record {record}, {rank_text}", folder)

    # PREDICTIONS
    predictions = {}

    def predict(name, value, unit, source):
        predictions[name] = {"value": rounded(value), "unit": unit, "source": source}

    for column in COLUMNS:
        predict(f"box_{column}_worst_pct", summary[f"box_{column}_pct"], "%",
                f"core deck, best code at {summary[f'box_{column}_corner']}, {folder}")
        for name, units in summary[f"units_{column}"].items():
            predict(f"optimum_{column}_{name}_code", units - trim["base_units"], "code", f"core deck at {name}, {folder}")
    predict("sigma_over_mean_tt", summary["sigma_over_mean"], "1",
            "Pelgrom pair coefficients of build/gurvtr/devices.csv and the core deck's offset slopes at tt, 27 C, 1.4 V")
    for source, part in summary["sigma_parts"].items():
        predict(f"sigma_part_{source}", part, "1", "share of sigma_over_mean_tt, same run")
    predict("margin_least_mv", summary["margin_mv"], "mV",
            f"{summary['margin_device']} at {summary['margin_corner']} ({summary['margin_column']}), core deck")
    predict("mirror_change_largest", summary["mirror_change"], "1", f"{summary['mirror_ratio']} at {summary['mirror_corner']}, core deck")
    predict("idd_simulated_ua", summary["idd_simulated_ua"], "uA", "core deck, three branches and the replica at a quarter")
    predict("idd_silicon_ua", summary["idd_silicon_ua"], "uA", "core deck with the kit's stated xhigh_po drift")
    predict("area_um2", summary["area_um2"], "um2", "gurvtr/size.py area_um2, footprints of the drawn cells")
    predict("equation_13_ratio_tt", equation["ratio"], "1", equation["source"])
    return {"written_by": "gurvtr size", "devices": str(DEVICES), "sizes": sizes, "predictions": predictions}


# HAND CHECK

EQUATION_13_LIMIT = 0.45  # relative, so a factor of 2 either way fails; the paper's form lies 8 to 50 % off on such sizes


def equation_13_ratio(vt0: float, factor: float, vgs3: float, k: int, temp: float = 27.0) -> float:
    # R2/R1 = (VT0 - VGS3) / (n Vt ln K) (paper, equation 13), at the temperature of n
    return (vt0 - vgs3) / (factor * fits.thermal_voltage(temp) * math.log(k))


def equation_13(summary: dict, offsets: dict, ctx: Context) -> dict:
    candidate = summary["candidate"]
    vt0, _ = figure(ctx.table, "nfet_01v8_lvt", "tt", "vt0_1x")
    factor, _ = figure(ctx.table, "nfet_01v8_lvt", "tt", "subthreshold_factor")
    vgs3 = offsets["none"][0]
    ratio = equation_13_ratio(vt0, factor, vgs3, candidate.k)
    return {"ratio": ratio, "vt0": vt0, "n": factor, "vgs3": vgs3,
            "source": f"(VT0 - VGS3) / (n Vt ln K) with VT0 {vt0:.4f} V and n {factor:.3f} from {DEVICES} (nfet_01v8_lvt, tt), "
                      f"VGS3 {vgs3:.4f} V from the core deck at tt, 27 C, 1.4 V, K {candidate.k}"}


def equation_13_error(summary: dict, equation: dict) -> float:
    deck_ratio = summary["units_simulated"]["tt"] / summary["candidate"].r1_units
    return equation["ratio"] / deck_ratio - 1


def check_equation_13(error: float):
    if not abs(error) <= EQUATION_13_LIMIT:
        raise SizeError(f"equation 13 and the core deck part by {error * 100:+.1f} %, more than {EQUATION_13_LIMIT * 100:.0f} %.")


# COMMAND

TOLERANCE = {"box_simulated_pct": 1e-3, "box_silicon_pct": 1e-3, "margin_mv": 0.01, "sigma_over_mean": 1e-6}


def recorded(row: dict, name: str) -> float:
    try:
        return float(row[name])
    except (TypeError, ValueError):
        raise SizeError(f"the search record gives {name} = {row[name]!r} for {row_candidate(row).label()}.") from None


def best_rows(rows: list[dict], count: int = KEPT) -> list[dict]:
    kept = [row for row in rows if row["stage"] in ("second", "third") and not row["reasons"]]
    pseudo = [{"candidate": row_candidate(row), "box_simulated_pct": recorded(row, "box_simulated_pct"),
               "box_silicon_pct": recorded(row, "box_silicon_pct"), "row": row} for row in kept]
    return [item["row"] for item in sorted(pseudo, key=rank_key)[:count]]


def run(wide: bool = False, workers: int = 2, record: Path = RECORD, sizes_path: Path = SIZES, devices: Path = DEVICES,
        build: Path = BUILD, report=print) -> int:
    started = time.perf_counter()
    if workers < 1:
        raise SizeError(f"--jobs must be 1 or more, not {workers}.")
    ctx = context(devices)
    folder = build / "gurvtr" / "size"
    if wide:
        rows, _ = wide_search(ctx, folder / "wide", workers, report)
        write_record(rows, record, "gurvtr size --wide")
        report(f"size: wrote {record} ({len(rows)} candidates) in {time.perf_counter() - started:.0f} s")

    # THE BEST OF THE RECORD, AGAIN
    rows = read_record(record)
    kept = best_rows(rows)
    if not kept:
        raise SizeError(f"{record} holds no candidate of the second or third stage that meets every constraint.")
    report(f"size: evaluating the best {len(kept)} of {len(rows)} recorded candidates again at {len(ctx.corners)} corners")
    summaries = evaluate([row_candidate(row) for row in kept], ctx, folder / "kept", workers, split=True, report=report)
    for row, summary in zip(kept, summaries):
        if summary["reasons"]:
            raise SizeError(f"{summary['candidate'].label()} now fails ({'; '.join(summary['reasons'])}), "
                            f"so {record} is stale; run gurvtr size --wide.")
        for name, tolerance in TOLERANCE.items():
            if abs(summary[name] - recorded(row, name)) > tolerance:
                raise SizeError(f"{name} of {summary['candidate'].label()} is {summary[name]:.6g} against {row[name]} "
                                f"in {record}, so the record is stale; run gurvtr size --wide.")

    # CHOICE AND HAND CHECK
    ranked = choose(summaries)
    best = ranked[0]
    equation = equation_13(best, best["offsets"], ctx)
    error = equation_13_error(best, equation)
    report(f"size: equation 13 gives a ratio of {equation['ratio']:.3f} at tt against "
           f"{best['units_simulated']['tt'] / best['candidate'].r1_units:.3f} from the core deck "
           f"({error * 100:+.1f} %, limit {EQUATION_13_LIMIT * 100:.0f} %)")
    check_equation_13(error)

    document = sizes_document(best, f"rank 1 of the {len(ranked)} best, evaluated again by gurvtr size", record, folder / "kept", equation)
    sizes_path.parent.mkdir(parents=True, exist_ok=True)
    sizes_path.write_text(json.dumps(document, indent=2) + "\n")

    for place, summary in enumerate(ranked, start=1):
        report(f"size: {place:2d} box {summary['box_simulated_pct']:.3f} % simulated, {summary['box_silicon_pct']:.3f} % with drift, "
               f"sigma {summary['sigma_over_mean'] * 100:.2f} %, least margin {summary['margin_mv']:.1f} mV, {summary['candidate'].label()}")
    elapsed = time.perf_counter() - started
    evaluations = len(kept) * len(ctx.corners)
    report(f"size: wrote {sizes_path} in {elapsed:.0f} s, {evaluations} candidate-corner evaluations in both columns; "
           f"whole-block sweeps of the same would take about {evaluations * 2 * WHOLE_BLOCK_SWEEP_S / workers:.0f} s "
           f"on {workers} worker(s)")
    return 0
