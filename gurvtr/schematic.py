import json
import math
from pathlib import Path

SIZES = Path("build/gurvtr/sizes.json")
NETLIST = Path("build/netlist/vtref.spice")
PARAMETERS = Path("build/netlist/vtref_params.spice")
SIZES_TCL = Path("build/gurvtr/sizes.tcl")

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"
NFET_LVT = "sky130_fd_pr__nfet_01v8_lvt"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
RESISTOR = "sky130_fd_pr__res_xhigh_po_0p69"

# KIT LIMITS
LENGTH_BINS = {NFET: (0.15, 20.0), PFET: (0.15, 20.0), NFET_LVT: (0.15, 20.0), PFET_LVT: (0.35, 20.0)}
LEAST_WIDTH = 0.42
RESISTOR_WIDTH = 0.69
GRID = 0.005
TAPS = 32
TRIM_BITS = 5

TRANSISTORS = {  # width and length: the devices drawn at that size
    ("pair_w", "pair_l"): (NFET_LVT,),
    ("n3_w", "n3_l"): (NFET_LVT,),
    ("n4_w", "n4_l"): (NFET_LVT,),
    ("n4a_w", "n4a_l"): (NFET_LVT,),
    ("n5_w", "n5_l"): (NFET_LVT,),
    ("n10_w", "n10_l"): (NFET_LVT,),
    ("mirror_w", "mirror_l"): (PFET_LVT,),
    ("cascode_w", "cascode_l"): (PFET_LVT,),
    ("p10_w", "p10_l"): (PFET,),
    ("n8_w", "n8_l"): (NFET_LVT,),
    ("n9_w", "n9_l"): (NFET,),
    ("mux_n_w", "mux_n_l"): (NFET_LVT,),
    ("mux_p_w", "mux_p_l"): (PFET_LVT,),
    ("inv_w", "inv_l"): (NFET, PFET),
}
LENGTHS = ("res_w", "res_l", "rn_l")
COUNTS = {  # name: unit, least, most
    "n1_units": ("units", 2, None),
    "n2_units": ("units", 1, None),
    "pair_columns": ("units", 2, 16),
    "pair_rows": ("units", 2, 16),
    "n3_units": ("units", 1, None),
    "n4_units": ("units", 1, None),
    "mirror_units": ("units", 1, None),
    "r1_units": ("units", 12, 24),
    "r2_base_units": ("units", 25, 59),
    "r2_step_units": ("units", 1, 1),
    "taps": ("taps", TAPS, TAPS),
    "nominal_code": ("code", 0, TAPS - 1),
    "rn_units": ("units", 1, None),
    "p10_stack": ("units", 1, None),
}

# LAYOUT LIMITS
# The generators in mag/ are built and signed off over these ranges only.
PAIR_WIDTH = (2.0, 4.0)
PAIR_LENGTH = (0.5, 20.0)
PAIR_STEP = 0.01  # the kit centres the unit, so an odd count of grid steps is drawn one step longer
UNIT_LENGTH = (2.0, 20.0)
MIRROR_LEAST_LENGTH = 1.0  # the mirror units' metal1 gate column
RN_LEAST_LENGTH = 0.51     # the kit draws the body 0.16 um short of l
STACK_LEAST_LENGTH = 0.52  # P10's gate spine

NAMES = tuple(name for pair in TRANSISTORS for name in pair) + LENGTHS + tuple(COUNTS)


class SizesError(ValueError):
    def __init__(self, problems):
        super().__init__("\n".join(problems))
        self.problems = list(problems)


def number(value) -> str:
    return f"{value:g}" if isinstance(value, float) else str(value)


def on_grid(value: float, step: float = GRID) -> bool:
    return abs(value / step - round(value / step)) < 1e-6


# READING
def read(path=SIZES) -> dict:
    path = Path(path)
    if not path.is_file():
        raise SizesError([f"{path}: sizes file not found"])
    try:
        data = json.loads(path.read_text())
    except (UnicodeDecodeError, json.JSONDecodeError) as error:
        raise SizesError([f"{path}: cannot read as JSON: {error}"]) from None
    entries = data.get("sizes") if isinstance(data, dict) else None
    if not isinstance(entries, dict):
        raise SizesError([f"{path}: no \"sizes\" table"])

    sizes, problems = {}, []
    for name in NAMES:
        entry = entries.get(name)
        if entry is None:
            problems.append(f"{path}: size {name} is missing")
            continue
        if not isinstance(entry, dict) or "value" not in entry:
            problems.append(f"{path}: size {name} has no value: {entry!r}")
            continue
        value = entry["value"]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            problems.append(f"{path}: size {name} is not a number: {value!r}")
            continue
        unit = COUNTS[name][0] if name in COUNTS else "um"
        if entry.get("unit") != unit:
            problems.append(f"{path}: size {name} is given in {entry.get('unit')!r}, expected {unit!r}")
            continue
        if name in COUNTS and not isinstance(value, int):
            problems.append(f"{path}: size {name} must be a whole number of {unit}, not {value!r}")
            continue
        sizes[name] = value if name in COUNTS else float(value)
    if problems:
        raise SizesError(problems)

    problems = [f"{path}: {problem}" for problem in check(sizes)]
    if problems:
        raise SizesError(problems)
    return sizes


def check(sizes: dict) -> list[str]:
    problems = []

    # DEVICE SIZES
    for (width, length), devices in TRANSISTORS.items():
        for device in devices:
            least, most = LENGTH_BINS[device]
            if not least <= sizes[length] <= most:
                problems.append(f"{length} is {number(sizes[length])} um, outside the kit's model bins for {device} ({number(least)} to {number(most)} um)")
        if sizes[width] < LEAST_WIDTH:
            problems.append(f"{width} is {number(sizes[width])} um, below the kit's least width of {number(LEAST_WIDTH)} um")
    for name in (*(name for pair in TRANSISTORS for name in pair), *LENGTHS):
        if sizes[name] <= 0 or not on_grid(sizes[name]):
            problems.append(f"{name} is {number(sizes[name])} um, not a positive multiple of the {number(GRID)} um grid")
    if sizes["res_w"] != RESISTOR_WIDTH:
        problems.append(f"res_w is {number(sizes['res_w'])} um, but {RESISTOR} is {number(RESISTOR_WIDTH)} um wide")

    # COUNTS
    for name, (unit, least, most) in COUNTS.items():
        if sizes[name] < least or (most is not None and sizes[name] > most):
            span = f"exactly {least}" if least == most else f"{least} or more" if most is None else f"{least} to {most}"
            problems.append(f"{name} is {sizes[name]}, outside its range ({span} {unit})")

    # PAIR LAYOUT
    low, high = PAIR_WIDTH
    if not low <= sizes["pair_w"] <= high:
        problems.append(f"pair_w is {number(sizes['pair_w'])} um, but the pair layout takes {number(low)} to {number(high)} um")
    low, high = PAIR_LENGTH
    if not low <= sizes["pair_l"] <= high:
        problems.append(f"pair_l is {number(sizes['pair_l'])} um, but the pair layout takes {number(low)} to {number(high)} um")
    for name in ("pair_w", "pair_l"):
        if not on_grid(sizes[name], PAIR_STEP):
            problems.append(f"{name} is {number(sizes[name])} um, but the pair layout takes multiples of {number(PAIR_STEP)} um only")
    if sizes["n1_units"] % 2:
        problems.append(f"n1_units is {sizes['n1_units']}, but the pair layout needs an even count, placed in mirror pairs about the centre")
    places = sizes["pair_columns"] * sizes["pair_rows"]
    if sizes["n1_units"] + sizes["n2_units"] != places:
        problems.append(f"n1_units + n2_units is {sizes['n1_units'] + sizes['n2_units']}, but pair_columns x pair_rows gives {places} places")
    elif not n1_grids(sizes["n1_units"], sizes["pair_columns"], sizes["pair_rows"]):
        problems.append(f"n1_units {sizes['n1_units']} cannot form a grid symmetric about the centre of "
                        f"{sizes['pair_columns']} x {sizes['pair_rows']} places")

    # MIRROR, NMOS GROUP AND REPLICA LAYOUT
    if sizes["mirror_units"] % 2:
        problems.append(f"mirror_units is {sizes['mirror_units']}, but the mirror layout places P1 to P3 in mirrored pairs and needs an even count")
    for name in ("mirror_l", "cascode_l"):
        if sizes[name] < MIRROR_LEAST_LENGTH:
            problems.append(f"{name} is {number(sizes[name])} um, but the mirror layout needs {number(MIRROR_LEAST_LENGTH)} um or more")
    for name in ("n3_w", "n3_l", "n4_w", "n4_l", "n4a_w", "n4a_l", "n5_w", "n5_l", "n10_w", "n10_l"):
        if not on_grid(sizes[name], PAIR_STEP):
            problems.append(f"{name} is {number(sizes[name])} um, but the NMOS group layout takes multiples of {number(PAIR_STEP)} um only")
    for name in ("p10_w", "p10_l", "n8_w", "n8_l", "n9_w", "n9_l"):
        if not on_grid(sizes[name], PAIR_STEP):
            problems.append(f"{name} is {number(sizes[name])} um, but the start-up layout takes multiples of {number(PAIR_STEP)} um only")
    if sizes["p10_stack"] > 1 and sizes["p10_l"] < STACK_LEAST_LENGTH:
        problems.append(f"p10_l is {number(sizes['p10_l'])} um, but a stack of P10 units needs {number(STACK_LEAST_LENGTH)} um or more for its gate spine")
    if sizes["rn_l"] < RN_LEAST_LENGTH:
        problems.append(f"rn_l is {number(sizes['rn_l'])} um, but the replica layout needs {number(RN_LEAST_LENGTH)} um or more")

    # RESISTOR LAYOUT
    low, high = UNIT_LENGTH
    if not low <= sizes["res_l"] <= high:
        problems.append(f"res_l is {number(sizes['res_l'])} um, but the resistor layout takes {number(low)} to {number(high)} um")
    if sizes["r1_units"] % 2:
        problems.append(f"r1_units is {sizes['r1_units']}, but the resistor layout needs an even count, two units a column")
    if sizes["r2_base_units"] % 2 == 0:
        problems.append(f"r2_base_units is {sizes['r2_base_units']}, but the resistor layout needs an odd count, so that t0 falls in the middle of a column")
    return problems


def n1_grids(units: int, columns: int, rows: int) -> list[tuple[int, int]]:
    """N1 grids of a columns by b rows that can be mirrored about the array centre."""
    grids = []
    for across in range(1, columns + 1):
        if units % across or units // across > rows:
            continue
        down = units // across
        if (across % 2 and columns % 2 == 0) or (down % 2 and rows % 2 == 0):
            continue
        grids.append((across, down))
    return grids


def r2_units(sizes: dict) -> int:
    return sizes["r2_base_units"] + (sizes["taps"] - 1) * sizes["r2_step_units"]


def pair_dummies(sizes: dict) -> int:
    return (sizes["pair_columns"] + 2) * (sizes["pair_rows"] + 2) - sizes["pair_columns"] * sizes["pair_rows"]


# NETLIST
def card(name: str, nets, cell: str, width=None, length=None) -> str:
    words = [name, *nets, cell]
    if width is not None:
        words.append(f"w={number(width)}")
    if length is not None:
        words.append(f"l={number(length)}")
    return wrap(words)


def wrap(words, limit: int = 90) -> str:
    lines, line = [], []
    for word in words:
        if line and len(" ".join(line + [word])) > limit:
            lines.append(" ".join(line))
            line = ["+"]
        line.append(word)
    lines.append(" ".join(line))
    return "\n".join(lines)


def chain(prefix: str, count: int, first: str, last: str, node) -> list[tuple[str, str, str]]:
    """Units in series from first to last, each with its name and end nets."""
    nets = [first, *(node(index) for index in range(1, count)), last]
    return [(f"{prefix}_{index}", nets[index - 1], nets[index]) for index in range(1, count + 1)]


def pair_subckt(sizes: dict) -> list[str]:
    w, l = sizes["pair_w"], sizes["pair_l"]
    lines = [".subckt vtref_pair g n1d n2d src2 vss"]
    lines += [card(f"XN1_{unit}", ["n1d", "g", "vss", "vss"], NFET_LVT, w, l) for unit in range(1, sizes["n1_units"] + 1)]
    lines += [card(f"XN2_{unit}", ["n2d", "g", "src2", "vss"], NFET_LVT, w, l) for unit in range(1, sizes["n2_units"] + 1)]
    lines += [card(f"XD{unit}", ["vss"] * 4, NFET_LVT, w, l) for unit in range(1, pair_dummies(sizes) + 1)]
    lines.append(".ends vtref_pair")
    return lines


def resistor_subckt(sizes: dict) -> list[str]:
    l = sizes["res_l"]
    base, step = sizes["r2_base_units"], sizes["r2_step_units"]
    taps = [f"t{tap}" for tap in range(sizes["taps"])]

    def r2_node(unit):
        tap, rest = divmod(unit - base, step)
        return taps[tap] if unit >= base and rest == 0 else f"r2_{unit}"

    lines = [wrap([".subckt vtref_res src2 n3", *taps, "vss"])]
    for name, start, end in chain("XR1", sizes["r1_units"], "src2", "vss", lambda unit: f"r1_{unit}"):
        lines.append(card(name, [start, end, "vss"], RESISTOR, length=l))
    for name, start, end in chain("XR2", r2_units(sizes), "n3", taps[-1], r2_node):
        lines.append(card(name, [start, end, "vss"], RESISTOR, length=l))
    lines += [card(f"XRD{unit}", ["vss"] * 3, RESISTOR, length=l) for unit in range(1, 5)]
    lines.append(".ends vtref_res")
    return lines


def cells(sizes: dict) -> list[str]:
    return [
        "* TRANSMISSION GATE",
        ".subckt vtref_tg a b on onb vdd vss",
        card("XN", ["a", "on", "b", "vss"], NFET_LVT, sizes["mux_n_w"], sizes["mux_n_l"]),
        card("XP", ["a", "onb", "b", "vdd"], PFET_LVT, sizes["mux_p_w"], sizes["mux_p_l"]),
        ".ends vtref_tg",
        "",
        "* TWO-TO-ONE MUX",
        ".subckt vtref_mux2 in0 in1 out sel selb vdd vss",
        "Xpass0 in0 out selb sel vdd vss vtref_tg",
        "Xpass1 in1 out sel selb vdd vss vtref_tg",
        ".ends vtref_mux2",
        "",
        "* TRIM INVERTER",
        ".subckt vtref_inv in out vdd vss",
        card("XP", ["out", "in", "vdd", "vdd"], PFET, sizes["inv_w"], sizes["inv_l"]),
        card("XN", ["out", "in", "vss", "vss"], NFET, sizes["inv_w"], sizes["inv_l"]),
        ".ends vtref_inv",
    ]


def units(prefix: str, count: int, nets, cell: str, width, length) -> list[str]:
    return [card(f"{prefix}_{unit}", nets, cell, width, length) for unit in range(1, count + 1)]


def mirror_subckt(sizes: dict) -> list[str]:
    s = sizes
    top = f"t{s['taps'] - 1}"
    lines = [f".subckt vtref_mirror a g s1 s2 s3 s7 {top} vcn vdd", "* first stage"]
    for branch in (1, 2, 3):
        lines += units(f"XP{branch}", s["mirror_units"], [f"s{branch}", "a", "vdd", "vdd"], PFET_LVT, s["mirror_w"], s["mirror_l"])
    lines.append(card("XP7", ["s7", "a", "vdd", "vdd"], PFET_LVT, s["mirror_w"], s["mirror_l"]))
    lines.append("* second stage with its gates on node a")
    for branch, drain in ((4, "g"), (5, "a"), (6, top)):
        lines += units(f"XP{branch}", s["mirror_units"], [drain, "a", f"s{branch - 3}", "vdd"], PFET_LVT, s["cascode_w"], s["cascode_l"])
    lines.append(card("XP8", ["vcn", "a", "s7", "vdd"], PFET_LVT, s["cascode_w"], s["cascode_l"]))
    lines.append(".ends vtref_mirror")
    return lines


def nmos_subckt(sizes: dict) -> list[str]:
    s = sizes
    lines = [".subckt vtref_nmos a g n1d n2d n3 vcn rn0 vss", "* drain-equalising cascodes"]
    lines.append(card("XN4a", ["g", "vcn", "n1d", "vss"], NFET_LVT, s["n4a_w"], s["n4a_l"]))
    lines += units("XN4", s["n4_units"], ["a", "vcn", "n2d", "vss"], NFET_LVT, s["n4_w"], s["n4_l"])
    lines.append("* reference device and cascode bias")
    lines += units("XN3", s["n3_units"], ["n3", "n3", "vss", "vss"], NFET_LVT, s["n3_w"], s["n3_l"])
    lines.append(card("XN5", ["vcn", "vcn", "rn0", "vss"], NFET_LVT, s["n5_w"], s["n5_l"]))
    lines.append("* start-up bypass of N4, on while N4a starves and g rises")
    lines.append(card("XN10", ["a", "g", "n2d", "vss"], NFET_LVT, s["n10_w"], s["n10_l"]))
    lines.append(".ends vtref_nmos")
    return lines


def replica_subckt(sizes: dict) -> list[str]:
    lines = [".subckt vtref_rn rn0 vss"]
    for name, start, end in chain("XRN", sizes["rn_units"], "rn0", "vss", lambda unit: f"rn{unit}"):
        lines.append(card(name, [start, end, "vss"], RESISTOR, length=sizes["rn_l"]))
    lines += [card(f"XRND{unit}", ["vss"] * 3, RESISTOR, length=sizes["rn_l"]) for unit in (1, 2)]
    lines.append(".ends vtref_rn")
    return lines


def startup_subckt(sizes: dict) -> list[str]:
    s = sizes
    lines = [".subckt vtref_startup a vcn su vdd vss"]
    for name, start, end in chain("XP10", s["p10_stack"], "su", "vdd", lambda unit: f"pu{unit}"):
        lines.append(card(name, [start, "vcn", end, "vdd"], PFET, s["p10_w"], s["p10_l"]))
    lines.append(card("XN8", ["su", "vcn", "vss", "vss"], NFET_LVT, s["n8_w"], s["n8_l"]))
    lines.append(card("XN9", ["a", "su", "vss", "vss"], NFET, s["n9_w"], s["n9_l"]))
    lines.append(".ends vtref_startup")
    return lines


def mux_subckt(sizes: dict) -> list[str]:
    taps = [f"t{tap}" for tap in range(sizes["taps"])]
    trims = [f"trim{bit}" for bit in range(TRIM_BITS)]
    lines = [wrap([".subckt vtref_mux", *taps, *trims, "vref vdd vss"])]
    lines.append("* trim inverters, tb the complement and ts the buffered bit")
    for bit in range(TRIM_BITS):
        lines.append(f"XI{bit}b trim{bit} tb{bit} vdd vss vtref_inv")
        lines.append(f"XI{bit}s tb{bit} ts{bit} vdd vss vtref_inv")
    lines.append("* binary tree from trim0 (LSB) to trim4")
    inputs = taps
    for level in range(TRIM_BITS):
        outputs = [f"m{level}_{index}" for index in range(len(inputs) // 2)] if level < TRIM_BITS - 1 else ["vref"]
        for index, output in enumerate(outputs):
            lines.append(f"XM{level}_{index} {inputs[2 * index]} {inputs[2 * index + 1]} {output} ts{level} tb{level} vdd vss vtref_mux2")
        inputs = outputs
    lines.append(".ends vtref_mux")
    return lines


def top_subckt(sizes: dict) -> list[str]:
    s = sizes
    taps = [f"t{tap}" for tap in range(s["taps"])]
    trims = [f"trim{bit}" for bit in range(TRIM_BITS)]
    return [
        ".subckt vtref vdd vss vref " + " ".join(trims),
        f"Xmirror a g s1 s2 s3 s7 {taps[-1]} vcn vdd vtref_mirror",
        "Xnmos a g n1d n2d n3 vcn rn0 vss vtref_nmos",
        "Xpair g n1d n2d src2 vss vtref_pair",
        wrap(["Xres", "src2", "n3", *taps, "vss", "vtref_res"]),
        "Xrn rn0 vss vtref_rn",
        "Xstartup a vcn su vdd vss vtref_startup",
        wrap(["Xmux", *taps, *trims, "vref", "vdd", "vss", "vtref_mux"]),
        ".ends vtref",
    ]


def parameter_line(sizes: dict) -> str:
    return (f".param vtref_r1_units={sizes['r1_units']} vtref_r2_units={r2_units(sizes)} "
            f"vtref_nominal_code={sizes['nominal_code']}")


# The extracted netlist carries no parameters, so the benches include these.
def parameters_text(sizes: dict, source) -> str:
    return "\n".join([
        f"* vtref ladder units and nominal code: written by gurvtr netlist from {source}, do not edit",
        parameter_line(sizes),
    ]) + "\n"


def netlist_text(sizes: dict, source) -> str:
    lines = [
        f"* vtref: written by gurvtr netlist from {source}, do not edit",
        "",
        "* ladder units and nominal code for the benches",
        parameter_line(sizes),
        "",
        "* PAIR ARRAY",
        *pair_subckt(sizes),
        "",
        "* RESISTOR ARRAY",
        *resistor_subckt(sizes),
        "",
        *cells(sizes),
        "",
        "* PMOS MIRROR",
        *mirror_subckt(sizes),
        "",
        "* NMOS GROUP",
        *nmos_subckt(sizes),
        "",
        "* REPLICA STRING",
        *replica_subckt(sizes),
        "",
        "* START-UP",
        *startup_subckt(sizes),
        "",
        "* TAP MUX AND TRIM INVERTERS",
        *mux_subckt(sizes),
        "",
        "* REFERENCE",
        *top_subckt(sizes),
    ]
    return "\n".join(lines) + "\n"


# LAYOUT SIZES
def tcl_text(sizes: dict, source) -> str:
    lines = [f"# vtref sizes: written by gurvtr netlist from {source}, do not edit"]
    for name in NAMES:
        unit = COUNTS[name][0] if name in COUNTS else "um"
        lines.append(f"set {name} {number(sizes[name])}   ;# {unit}")
    return "\n".join(lines) + "\n"


def read_tcl(path) -> dict:
    """The sizes back from a sizes.tcl file, for tests and checks outside Magic."""
    sizes = {}
    for line_number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(";#")[0].split()
        if len(words) != 3 or words[0] != "set":
            raise SizesError([f"{path}:{line_number}: cannot read: {line}"])
        sizes[words[1]] = int(words[2]) if words[1] in COUNTS else float(words[2])
    return sizes
