import json
import os
import shutil
import subprocess
from pathlib import Path

import pytest

from gurvtr import schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "mag" / "magic_build.sh"

# the klayout module is not in the test environment
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or shutil.which("python3")

# top cell instances and via1 cuts, in um
READ_BACK = """
import json, sys
import klayout.db as kdb
layout = kdb.Layout()
layout.read(sys.argv[1])
top = layout.top_cells()[0]
instances = [[layout.cell(i.cell_index).name, i.dcplx_trans.disp.x, i.dcplx_trans.disp.y] for i in top.each_inst()]
top.flatten(-1, True)
def boxes(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    return [[b.left * layout.dbu, b.bottom * layout.dbu, b.right * layout.dbu, b.top * layout.dbu]
            for b in (s.bbox() for s in top.shapes(index).each())]
print(json.dumps({"instances": instances, "via1": boxes(68, 44), "diffusion": boxes(65, 20),
                  "bodies": boxes(66, 13)}))
"""


def sizes_tcl(folder, checked=True, **changes):
    sizes = {**schematic.read(CASES / "sizes_first_schematic.json"), **changes}
    assert (schematic.check(sizes) == []) == checked
    path = folder / "sizes.tcl"
    path.write_text(schematic.tcl_text(sizes, "sizes_first_schematic.json"))
    return path


def build(folder, cell, sizes):
    environ = {key: value for key, value in os.environ.items() if key != "VTREF_SIZES"}
    if sizes is not None:
        environ["VTREF_SIZES"] = str(sizes)
    gds = folder / f"{cell}.gds"
    run = subprocess.run(["sh", str(BUILD), str(ROOT / "mag" / f"{cell}.tcl"), str(gds)],
                         capture_output=True, text=True, timeout=900, env=environ)
    log = folder / f"{cell}.magic.log"
    return run, gds, log.read_text() if log.exists() else ""


def read_back(gds):
    run = subprocess.run([KLAYOUT_PYTHON, "-c", READ_BACK, str(gds)], capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    return json.loads(run.stdout)


def centre(box):
    return (box[0] + box[2]) / 2.0, (box[1] + box[3]) / 2.0


# BOTH CELLS
@pytest.mark.parametrize("cell", ["vtref_nmos", "vtref_rn"])
def test_generator_needs_sizes(tmp_path, cell):
    run, gds, _ = build(tmp_path, cell, None)
    assert run.returncode == 1
    assert "VTREF_SIZES is not set" in run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("cell, size", [("vtref_nmos", "n3_units"), ("vtref_rn", "rn_l")])
def test_missing_size_fails(tmp_path, cell, size):
    sizes = sizes_tcl(tmp_path)
    sizes.write_text("".join(line for line in sizes.read_text().splitlines(keepends=True)
                             if not line.startswith(f"set {size} ")))
    run, gds, _ = build(tmp_path, cell, sizes)
    assert run.returncode == 1
    assert f'can\'t read "{size}"' in run.stderr
    assert not gds.exists()


@pytest.mark.parametrize("cell", ["vtref_nmos", "vtref_rn"])
def test_garbled_sizes_fail(tmp_path, cell):
    sizes = sizes_tcl(tmp_path)
    sizes.write_text(sizes.read_text().replace("set n4_w 2", "set n4_w {2"))
    run, gds, _ = build(tmp_path, cell, sizes)
    assert run.returncode == 1
    assert not gds.exists()


# NMOS GROUP
@pytest.mark.parametrize("n3_units, n4_units, row", [
    (4, 4, "N10 N4a N4_1 N4_2 N3_1 N3_2 N3_3 N3_4 N4_3 N4_4 N5"),
    (2, 3, "N10 N4a N4_1 N3_1 N3_2 N4_2 N4_3 N5"),
    (1, 1, "N10 N4a N3_1 N4_1 N5"),
])
def test_nmos_row_from_sizes(tmp_path, n3_units, n4_units, row):
    run, gds, log = build(tmp_path, "vtref_nmos", sizes_tcl(tmp_path, n3_units=n3_units, n4_units=n4_units))
    assert run.returncode == 0, run.stderr
    assert f"vtref_nmos: row {row}," in log
    names = [name for name, x, y in read_back(gds)["instances"]]
    assert len(names) == len(row.split())


def test_n3_surroundings_are_mirrored(tmp_path):
    # N3 at L 0.5 um between N4 units at L 2 um; the via1 cuts of the N3 units and of
    # their neighbours must mirror about the centre of N3, as must the neighbours
    run, gds, _ = build(tmp_path, "vtref_nmos", sizes_tcl(tmp_path, n3_units=2, n3_l=0.5, n4_units=4))
    assert run.returncode == 0, run.stderr
    shapes = read_back(gds)
    row = sorted(shapes["instances"], key=lambda instance: instance[1])
    n3 = [index for index, instance in enumerate(row) if instance[0] == "vtref_nmos_n3"]
    assert len(n3) == 2 and n3[1] == n3[0] + 1
    middle = (row[n3[0]][1] + row[n3[1]][1]) / 2.0
    left, right = row[n3[0] - 1], row[n3[1] + 1]
    assert left[0] == right[0] == "vtref_nmos_n4"
    assert abs((middle - left[1]) - (right[1] - middle)) < 1e-3

    reach = right[1] - middle + 1.5
    cuts = sorted((round(x - middle, 3), round(y, 3)) for x, y in map(centre, shapes["via1"]) if abs(x - middle) < reach)
    mirrored = sorted((-x if x else 0.0, y) for x, y in cuts)
    assert len(cuts) == 12
    assert cuts == mirrored


@pytest.mark.parametrize("n3_w, n4_w", [(2.0, 5.0), (5.0, 2.0)])
def test_gate_tracks_clear_the_widest_unit(tmp_path, n3_w, n4_w):
    # the uppermost of the three gate tracks (g, vcn, n3) lies 0.39 + 0.5 + 2 x 0.5 um
    # above the top of the widest diffusion
    run, gds, _ = build(tmp_path, "vtref_nmos", sizes_tcl(tmp_path, n3_w=n3_w, n4_w=n4_w))
    assert run.returncode == 0, run.stderr
    shapes = read_back(gds)
    top = max(box[3] for box in shapes["diffusion"])
    assert abs(top - 5.0) < 1e-3
    assert abs(max(centre(box)[1] for box in shapes["via1"]) - (top + 1.89)) < 1e-3


@pytest.mark.parametrize("n3_w, status", [(20.55, 0), (20.6, 1)])
def test_latch_up_reach(tmp_path, n3_w, status):
    # at the first sizes the middle of the row is out of reach across, so the ring
    # above and below must reach the middle of N3: 14.5 um at w 20.55 um, with three
    # gate tracks above the row
    run, gds, _ = build(tmp_path, "vtref_nmos", sizes_tcl(tmp_path, n3_w=n3_w))
    assert run.returncode == status, run.stderr
    if status:
        assert "N3_1 lies 14.52 um from the ring's contacts" in run.stderr
        assert not gds.exists()


@pytest.mark.parametrize("n3_l, status", [(0.51, 0), (0.505, 1)])
def test_nmos_sizes_in_whole_hundredths(tmp_path, n3_l, status):
    run, gds, _ = build(tmp_path, "vtref_nmos", sizes_tcl(tmp_path, checked=not status, n3_l=n3_l))
    assert run.returncode == status, run.stderr
    if status:
        assert "multiples of 0.01 um only" in run.stderr


# REPLICA STRING
@pytest.mark.parametrize("rn_units, end", [(22, "top"), (3, "bottom"), (1, "bottom")])
def test_rn_units_from_sizes(tmp_path, rn_units, end):
    run, gds, log = build(tmp_path, "vtref_rn", sizes_tcl(tmp_path, rn_units=rn_units))
    assert run.returncode == 0, run.stderr
    assert f"vtref_rn: {rn_units} units of l 61.2 um and two dummies, ends at the {end}" in log
    shapes = read_back(gds)
    assert len(shapes["bodies"]) == rn_units + 2
    assert sorted(name for name, x, y in shapes["instances"]) == ["vtref_rn_unit"] * (rn_units + 2)
    # every head has a via1 on its track, and each ring side one per track
    assert len(shapes["via1"]) == 2 * (rn_units + 2) + 4


@pytest.mark.parametrize("rn_l, status", [(0.51, 0), (0.505, 1)])
def test_rn_shortest_unit(tmp_path, rn_l, status):
    run, gds, _ = build(tmp_path, "vtref_rn", sizes_tcl(tmp_path, checked=not status, rn_units=3, rn_l=rn_l))
    assert run.returncode == status, run.stderr
    if status:
        assert "rn_l is 0.505 um, but the string's unit needs 0.51 um or more" in run.stderr
