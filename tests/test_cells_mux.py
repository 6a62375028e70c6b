import os
import re
import struct
import subprocess
from pathlib import Path

import pytest

from gurvtr import schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "mag" / "magic_build.sh"

METAL3 = 70
TEXT_TYPES = (5, 16)
DRAWING = 20
EDGE_REACH = 0.3  # um, label to the edge of the cell's metal3
TAP = re.compile(r"t(\d+)$")
TAPS = [f"t{tap}" for tap in range(32)]


class LayoutError(Exception):
    pass


# GDS READING
# A plain reader of the top cell's own boundaries and texts, which is all the
# port check needs; both generators draw every port and its metal3 in the top cell.
def gds_real(data):
    sign = -1 if data[0] & 0x80 else 1
    exponent = (data[0] & 0x7F) - 64
    mantissa = int.from_bytes(data[1:8], "big")
    return sign * mantissa / 2**56 * 16.0**exponent


def read_gds(path):
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    structures = {}
    referenced = set()
    unit = None
    element = None
    current = None
    position = 0
    ended = False
    while position < len(data):
        if position + 4 > len(data):
            raise LayoutError(f"cannot read {path}: a record is cut short")
        size, kind, _ = struct.unpack(">HBB", data[position:position + 4])
        if size < 4 or position + size > len(data):
            raise LayoutError(f"cannot read {path}: a record is cut short")
        body = data[position + 4:position + size]
        position += size
        if kind == 0x03:  # UNITS
            unit = gds_real(body[8:16]) / 1e-6
        elif kind == 0x06:  # STRNAME
            current = structures.setdefault(body.rstrip(b"\0").decode(), [])
        elif kind in (0x08, 0x0C):  # BOUNDARY, TEXT
            element = {"kind": "text" if kind == 0x0C else "boundary"}
        elif kind == 0x12:  # SNAME
            referenced.add(body.rstrip(b"\0").decode())
        elif element is not None and kind == 0x0D:
            element["layer"] = struct.unpack(">h", body)[0]
        elif element is not None and kind in (0x0E, 0x16):
            element["type"] = struct.unpack(">h", body)[0]
        elif element is not None and kind == 0x10:
            element["xy"] = struct.unpack(f">{len(body) // 4}i", body)
        elif element is not None and kind == 0x19:
            element["string"] = body.rstrip(b"\0").decode()
        elif kind == 0x11:  # ENDEL
            if element is not None and current is not None:
                current.append(element)
            element = None
        elif kind == 0x04:  # ENDLIB
            ended = True
            break
    if not ended or unit is None:
        raise LayoutError(f"cannot read {path}: no library end or no units")
    tops = [name for name in structures if name not in referenced]
    if len(tops) != 1:
        raise LayoutError(f"{path} has {len(tops)} top cells, not one")
    return unit, structures[tops[0]]


def tap_labels(path):
    """The tap labels on metal3 in nm, and the least and greatest y of the top cell's metal3."""
    unit, elements = read_gds(path)
    nm = unit * 1000.0
    labels = {}
    for element in elements:
        if element["kind"] != "text" or element.get("layer") != METAL3 or element.get("type") not in TEXT_TYPES:
            continue
        if not TAP.match(element["string"]):
            continue
        point = (round(element["xy"][0] * nm), round(element["xy"][1] * nm))
        if labels.setdefault(element["string"], point) != point:
            raise LayoutError(f"{path}: label {element['string']} stands at two places")
    heights = [y * nm for element in elements if element["kind"] == "boundary"
               and element.get("layer") == METAL3 and element.get("type") == DRAWING for y in element["xy"][1::2]]
    if not heights:
        raise LayoutError(f"{path}: no metal3 in the top cell")
    return labels, (round(min(heights)), round(max(heights)))


# PORT CHECK
def order_problems(res_labels, mux_labels):
    """The mux inputs must run in the order of the resistor taps, with the same x offsets to the nm."""
    problems = []
    for cell, labels in (("vtref_res", res_labels), ("vtref_mux", mux_labels)):
        missing = [name for name in TAPS if name not in labels]
        if missing:
            problems.append(f"{cell} lacks {' '.join(missing)}")
    if problems:
        return problems
    res_order = sorted(TAPS, key=lambda name: res_labels[name][0])
    mux_order = sorted(TAPS, key=lambda name: mux_labels[name][0])
    if res_order != mux_order:
        place = next(index for index, (a, b) in enumerate(zip(res_order, mux_order)) if a != b)
        problems.append(f"place {place} from the left holds {res_order[place]} in vtref_res but {mux_order[place]} in vtref_mux")
        return problems
    res_first = res_labels[res_order[0]][0]
    mux_first = mux_labels[mux_order[0]][0]
    for name in res_order:
        res_offset = res_labels[name][0] - res_first
        mux_offset = mux_labels[name][0] - mux_first
        if res_offset != mux_offset:
            problems.append(f"{name} lies {res_offset} nm from the first tap in vtref_res but {mux_offset} nm in vtref_mux")
    return problems


def edge_problems(labels, extreme, side):
    """Every tap label within EDGE_REACH of the cell's metal3 edge (top or bottom)."""
    limit = round(EDGE_REACH * 1000)
    problems = []
    for name in TAPS:
        if name not in labels:
            continue
        distance = extreme - labels[name][1] if side == "top" else labels[name][1] - extreme
        if distance > limit:
            problems.append(f"{name} lies {distance} nm from the {side} edge")
    return problems


# BUILDS
def magic_build(generator, gds, sizes=None):
    environ = {key: value for key, value in os.environ.items() if key != "VTREF_SIZES"}
    if sizes is not None:
        environ["VTREF_SIZES"] = str(sizes)
    return subprocess.run(["sh", str(BUILD), str(generator), str(gds)], capture_output=True, text=True,
                          timeout=900, env=environ)


def sizes_tcl(folder, checked=True, **changes):
    sizes = {**schematic.read(CASES / "sizes_first_schematic.json"), **changes}
    assert (schematic.check(sizes) == []) == checked
    path = folder / "sizes.tcl"
    path.write_text(schematic.tcl_text(sizes, "sizes_first_schematic.json"))
    return path


def build_pair_of_cells(folder, **changes):
    sizes = sizes_tcl(folder, **changes)
    built = {}
    for cell in ("vtref_res", "vtref_mux"):
        gds = folder / f"{cell}.gds"
        run = magic_build(ROOT / "mag" / f"{cell}.tcl", gds, sizes)
        assert run.returncode == 0, run.stderr
        built[cell] = gds
    return built


# (18, 49) is the first schematic; at (12, 25) n3 rises between t30 and t24
@pytest.fixture(scope="module", params=[(18, 49), (12, 25), (24, 59)], ids=lambda shape: f"r1_{shape[0]}_r2_{shape[1]}")
def built(request, tmp_path_factory):
    r1_units, r2_base_units = request.param
    folder = tmp_path_factory.mktemp(f"mux_{r1_units}_{r2_base_units}")
    return build_pair_of_cells(folder, r1_units=r1_units, r2_base_units=r2_base_units)


def test_mux_inputs_follow_res_taps(built):
    res_labels, (_, res_top) = tap_labels(built["vtref_res"])
    mux_labels, (mux_bottom, _) = tap_labels(built["vtref_mux"])
    assert order_problems(res_labels, mux_labels) == []
    assert edge_problems(res_labels, res_top, "top") == []
    assert edge_problems(mux_labels, mux_bottom, "bottom") == []
    xs = sorted(x for x, _ in mux_labels.values())
    assert min(b - a for a, b in zip(xs, xs[1:])) == 1500


def test_mux_log_names_its_gates(built):
    log = built["vtref_mux"].with_name("vtref_mux.magic.log").read_text()
    assert "vtref_mux: 62 transmission gates" in log


def test_mux_needs_sizes(tmp_path):
    run = magic_build(ROOT / "mag" / "vtref_mux.tcl", tmp_path / "vtref_mux.gds")
    assert run.returncode == 1
    assert "VTREF_SIZES is not set" in run.stderr


def test_mux_takes_32_taps_only(tmp_path):
    run = magic_build(ROOT / "mag" / "vtref_mux.tcl", tmp_path / "vtref_mux.gds",
                      sizes_tcl(tmp_path, checked=False, taps=31))
    assert run.returncode == 1
    assert "takes 32 taps, not 31" in run.stderr


# A gate column is 1.5 um wide, which holds a diffusion of L + 0.58 um up to L 0.65 um
@pytest.mark.parametrize("length, builds", [(0.65, True), (0.66, False)])
def test_gate_length_limit(tmp_path, length, builds):
    run = magic_build(ROOT / "mag" / "vtref_mux.tcl", tmp_path / "vtref_mux.gds", sizes_tcl(tmp_path, mux_p_l=length))
    assert (run.returncode == 0) == builds, run.stderr
    if not builds:
        assert "vtref_mux_tgp is too wide for the 1.50 um column" in run.stderr


# CHECK ON HAND-MADE LABELS
def spaced(names, pitch=1500, y=0):
    return {name: (index * pitch, y) for index, name in enumerate(names)}


def test_same_order_and_pitch_pass():
    assert order_problems(spaced(TAPS), spaced(TAPS)) == []


def test_offset_counts_not_absolute_x():
    shifted = {name: (x + 7000, y) for name, (x, y) in spaced(TAPS).items()}
    assert order_problems(spaced(TAPS), shifted) == []


@pytest.mark.parametrize("step, passes", [(0, True), (1, False)])
def test_one_nm_off_fails(step, passes):
    mux = spaced(TAPS)
    x, y = mux["t5"]
    mux["t5"] = (x + step, y)
    assert (order_problems(spaced(TAPS), mux) == []) == passes


@pytest.mark.parametrize("swapped", ["vtref_res", "vtref_mux"])
def test_swapped_taps_fail_in_either_cell(swapped):
    order = list(TAPS)
    order[3], order[4] = order[4], order[3]
    res, mux = (spaced(order), spaced(TAPS)) if swapped == "vtref_res" else (spaced(TAPS), spaced(order))
    problems = order_problems(res, mux)
    assert len(problems) == 1 and "place 3" in problems[0]


def test_gap_in_one_cell_only_fails():
    # the resistor array leaves one pitch for n3 among its taps
    res = {name: (x + (1500 if x >= 3000 else 0), y) for name, (x, y) in spaced(TAPS).items()}
    problems = order_problems(res, spaced(TAPS))
    assert problems and "t2 lies 4500 nm" in problems[0]
    assert order_problems(res, dict(res)) == []


@pytest.mark.parametrize("cell", ["vtref_res", "vtref_mux"])
def test_missing_tap_fails(cell):
    short = spaced(TAPS)
    del short["t31"]
    res, mux = (short, spaced(TAPS)) if cell == "vtref_res" else (spaced(TAPS), short)
    assert order_problems(res, mux) == [f"{cell} lacks t31"]


@pytest.mark.parametrize("distance, passes", [(300, True), (301, False)])
def test_edge_reach(distance, passes):
    labels = spaced(TAPS, y=10_000 - distance)
    assert (edge_problems(labels, 10_000, "top") == []) == passes
    labels = spaced(TAPS, y=-10_000 + distance)
    assert (edge_problems(labels, -10_000, "bottom") == []) == passes


def test_garbled_gds_is_error(built, tmp_path):
    whole = built["vtref_mux"].read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    with pytest.raises(LayoutError, match="cannot read"):
        tap_labels(cut)


def test_missing_gds_is_error(tmp_path):
    with pytest.raises(LayoutError, match="cannot read"):
        tap_labels(tmp_path / "absent.gds")
