import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from gurvtr import schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "mag" / "magic_build.sh"
CENTROIDS = ROOT / "mag" / "res_centroids.py"
PAIR_CENTROIDS = ROOT / "mag" / "pair_centroids.py"

# res_centroids.py needs the klayout module, which the test environment lacks
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or shutil.which("python3")


def magic_build(generator, gds, sizes=None):
    environ = {key: value for key, value in os.environ.items() if key != "VTREF_SIZES"}
    if sizes is not None:
        environ["VTREF_SIZES"] = str(sizes)
    return subprocess.run(["sh", str(BUILD), str(generator), str(gds)], capture_output=True, text=True, timeout=900, env=environ)


def sizes_tcl(folder, checked=True, **changes):
    sizes = {**schematic.read(CASES / "sizes_first_schematic.json"), **changes}
    assert (schematic.check(sizes) == []) == checked
    path = folder / "sizes.tcl"
    path.write_text(schematic.tcl_text(sizes, "sizes_first_schematic.json"))
    return path


def centroids(gds, *options):
    return subprocess.run([KLAYOUT_PYTHON, str(CENTROIDS), str(gds), *options], capture_output=True, text=True)


def pair_centroids(gds):
    return subprocess.run([KLAYOUT_PYTHON, str(PAIR_CENTROIDS), str(gds)], capture_output=True, text=True)


def chain_gds(tmp_path, spec, name="chain"):
    spec_path = tmp_path / f"{name}.json"
    spec_path.write_text(json.dumps(spec))
    gds = tmp_path / f"{name}.gds"
    made = subprocess.run([KLAYOUT_PYTHON, str(CASES / "layout_chain.py"), str(spec_path), str(gds)],
                          capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return gds


def table(output):
    rows = {}
    for line in output.splitlines():
        match = re.match(r"(R1|n3 to t\d+)\s+(\d+)\s+(.*)$", line)
        if match:
            rows[match.group(1)] = [int(match.group(2))] + [float(value) for value in match.group(3).split()]
    return rows


def pitch(output):
    return float(re.search(r"unit pitch ([\d.]+) um", output).group(1))


# MAGIC BUILD
def test_clean_generator_builds(tmp_path):
    gds = tmp_path / "magic_good.gds"
    run = magic_build(CASES / "magic_good.tcl", gds)
    assert run.returncode == 0, run.stderr
    assert gds.stat().st_size > 0
    assert (tmp_path / "magic_good.magic.err").read_text() == ""


@pytest.mark.parametrize("case, message", [
    ("magic_bad_layer", "Unrecognized layer: metal9"),
    ("magic_tcl_error", 'invalid command name "draw_the_rest"'),
    ("magic_missing_cell", "Cell no_such_cell couldn't be read"),
])
def test_magic_error_fails_build(tmp_path, case, message):
    # each of these exits 0 and writes a GDS, so only stderr gives them away
    gds = tmp_path / f"{case}.gds"
    run = magic_build(CASES / f"{case}.tcl", gds)
    assert run.returncode == 1
    assert message in run.stderr
    assert not gds.exists()


def test_missing_generator_fails(tmp_path):
    run = magic_build(CASES / "magic_absent.tcl", tmp_path / "magic_absent.gds")
    assert run.returncode == 1
    assert "is missing" in run.stderr


@pytest.mark.parametrize("cell", ["vtref_pair", "vtref_res"])
def test_cell_generator_is_clean(tmp_path, cell):
    run = magic_build(ROOT / "mag" / f"{cell}.tcl", tmp_path / f"{cell}.gds", sizes_tcl(tmp_path))
    assert run.returncode == 0, run.stderr


@pytest.mark.parametrize("cell", ["vtref_pair", "vtref_res"])
def test_cell_generator_needs_sizes(tmp_path, cell):
    run = magic_build(ROOT / "mag" / f"{cell}.tcl", tmp_path / f"{cell}.gds")
    assert run.returncode == 1
    assert "VTREF_SIZES is not set" in run.stderr


def edit_instance(source, target, cell, place, action, exact=True):
    # applies action to the subcell instance nearest place (um) in a copy of the GDS
    script = (
        "import klayout.db as kdb, sys\n"
        f"layout = kdb.Layout(); layout.read(sys.argv[1]); top = layout.cell('{cell}')\n"
        f"place = kdb.DVector({place[0]}, {place[1]})\n"
        "instance = min(top.each_inst(), key=lambda i: (i.dcplx_trans.disp - place).length())\n"
        + ("assert (instance.dcplx_trans.disp - place).length() < 1e-3\n" if exact else "")
        + f"{action}\n"
        "layout.write(sys.argv[2])\n"
    )
    made = subprocess.run([KLAYOUT_PYTHON, "-c", script, str(source), str(target)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr


def build_cell(tmp_path_factory, cell):
    folder = tmp_path_factory.mktemp(cell)
    run = magic_build(ROOT / "mag" / f"{cell}.tcl", folder / f"{cell}.gds", sizes_tcl(folder))
    assert run.returncode == 0, run.stderr
    return folder / f"{cell}.gds"


# PAIR
@pytest.fixture(scope="module")
def built_pair(tmp_path_factory):
    return build_cell(tmp_path_factory, "vtref_pair")


def test_built_pair_shares_centroid(built_pair):
    run = pair_centroids(built_pair)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "N1 4 units, N2 32, dummies 28" in run.stdout


def test_pair_shape_from_the_sizes(tmp_path):
    # 3 by 6 places: N1 on the centre column, mirrored through the centre, and 5 x 8 - 18 dummies
    sizes = sizes_tcl(tmp_path, n1_units=2, n2_units=16, pair_columns=3, pair_rows=6)
    run = magic_build(ROOT / "mag" / "vtref_pair.tcl", tmp_path / "vtref_pair.gds", sizes)
    assert run.returncode == 0, run.stderr
    assert "N1 at (1,1) (4,1) (row, column)" in (tmp_path / "vtref_pair.magic.log").read_text()
    run = pair_centroids(tmp_path / "vtref_pair.gds")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "N1 2 units, N2 16, dummies 22" in run.stdout
    assert "PASS: every N1 unit has an N1 unit mirrored through the array centre" in run.stdout


def test_short_pair_builds(tmp_path):
    # L 0.5 um is the shortest unit, with the narrow gate column
    sizes = sizes_tcl(tmp_path, pair_l=0.5)
    run = magic_build(ROOT / "mag" / "vtref_pair.tcl", tmp_path / "vtref_pair.gds", sizes)
    assert run.returncode == 0, run.stderr
    run = pair_centroids(tmp_path / "vtref_pair.gds")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "N1 4 units, N2 32, dummies 28" in run.stdout


def test_pair_shorter_than_its_unit_fails(tmp_path):
    sizes = sizes_tcl(tmp_path, checked=False, pair_l=0.495)
    run = magic_build(ROOT / "mag" / "vtref_pair.tcl", tmp_path / "vtref_pair.gds", sizes)
    assert run.returncode == 1
    assert "pair_l is 0.495 um, but the pair unit needs 0.5 um or more" in run.stderr
    assert not (tmp_path / "vtref_pair.gds").exists()


def test_removed_n1_unit_is_caught(built_pair, tmp_path):
    # N1's unit at inner row and column 1 sits at (-7.5, -5.25); without it N1 is lopsided
    cut = tmp_path / "cut.gds"
    edit_instance(built_pair, cut, "vtref_pair", (-7.5, -5.25), "instance.delete()")
    run = pair_centroids(cut)
    assert run.returncode == 1
    assert "N1 3 units, N2 32, dummies 28" in run.stdout
    assert "FAIL: 1 N1 units have no N1 unit mirrored" in run.stdout
    assert "FAIL: the gate centroids of N1 and N2 are" in run.stdout


# CENTROIDS OF THE BUILT CELL
@pytest.fixture(scope="module")
def built_res(tmp_path_factory):
    return build_cell(tmp_path_factory, "vtref_res")


def test_built_res_shares_centroid(built_res):
    run = centroids(built_res)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "R1 18 units, R2 80, dummies 4" in run.stdout
    rows = table(run.stdout)
    assert [rows[part][0] for part in ("R1", "n3 to t0", "n3 to t21", "n3 to t31")] == [18, 49, 70, 80]
    assert pitch(run.stdout) == 1.5
    assert rows["n3 to t21"][5] <= 1.5


def test_res_shape_from_the_sizes(tmp_path):
    sizes = sizes_tcl(tmp_path, r1_units=12, r2_base_units=33, nominal_code=12)
    run = magic_build(ROOT / "mag" / "vtref_res.tcl", tmp_path / "vtref_res.gds", sizes)
    assert run.returncode == 0, run.stderr
    run = centroids(tmp_path / "vtref_res.gds", "--nominal", "12")
    assert run.returncode == 0, run.stdout + run.stderr
    assert "R1 12 units, R2 64, dummies 4" in run.stdout
    assert table(run.stdout)["n3 to t12"][0] == 45


def test_moved_unit_is_error(built_res, tmp_path):
    # R1_9 sits at the centre of row 0; moved off its heads, R1 is open
    moved = tmp_path / "moved.gds"
    edit_instance(built_res, moved, "vtref_res", (37.5, 0), "instance.transform(kdb.DTrans(0, -30.0))", exact=False)
    run = centroids(moved)
    assert run.returncode == 2
    assert "R1 ends after" in run.stderr


# CENTROIDS OF SMALL CHAINS
def test_centroid_by_hand(tmp_path):
    spec = {"r1": [[0, 0], [3, 0], [6, 12]], "r2": [[10, 0], [13, 0], [16, 0], [19, 0]], "below_t0": 2}
    run = centroids(chain_gds(tmp_path, spec), "--codes", "0", "2", "--nominal", "0")
    rows = table(run.stdout)
    # R1: x (0 + 3 + 6) / 3 = 3, y (0 + 0 + 12) / 3 = 4; up to t0: R2 units 1 and 2
    assert rows["R1"] == [3, 3.0, 4.0]
    assert rows["n3 to t0"] == [2, 11.5, 0.0, 8.5, -4.0, round(math.hypot(8.5, 4.0), 3)]
    assert rows["n3 to t2"][:3] == [4, 14.5, 0.0]
    assert run.returncode == 1


@pytest.mark.parametrize("offset, status", [(1.99, 0), (2.01, 1)])
def test_offset_limit_is_one_pitch(tmp_path, offset, status):
    # R1 centroid (4, 0); the t0 section is R2 unit 1 alone at (4, offset); pitch 2 um
    spec = {"r1": [[0, 0], [8, 0]], "r2": [[4, offset], [6, offset]], "below_t0": 1}
    run = centroids(chain_gds(tmp_path, spec), "--codes", "0", "--nominal", "0")
    assert pitch(run.stdout) == 2.0
    assert table(run.stdout)["n3 to t0"][5] == offset
    assert run.returncode == status, run.stdout + run.stderr


@pytest.mark.parametrize("r2_x", [[30, 32, 34.5], [30, 32.5, 34.5]])
def test_pitch_is_least_spacing(tmp_path, r2_x):
    spec = {"r1": [[0, 0], [20, 0]], "r2": [[x, 0] for x in r2_x], "below_t0": 1}
    run = centroids(chain_gds(tmp_path, spec), "--codes", "0", "--nominal", "0")
    assert pitch(run.stdout) == 2.0


@pytest.mark.parametrize("label", ["src2", "n3", "vss", "t0", "t1"])
def test_missing_label_is_error(tmp_path, label):
    spec = {"r1": [[0, 0], [3, 0]], "r2": [[10, 0], [13, 0], [16, 0]], "below_t0": 1, "omit": [label]}
    run = centroids(chain_gds(tmp_path, spec), "--codes", "0", "1", "--nominal", "0")
    assert run.returncode == 2
    assert f"no label {label}" in run.stderr


def test_stray_unit_is_error(tmp_path):
    spec = {"r1": [[0, 0], [3, 0]], "r2": [[10, 0], [13, 0]], "below_t0": 1, "stray": [[20, 0]]}
    run = centroids(chain_gds(tmp_path, spec), "--codes", "0", "--nominal", "0")
    assert run.returncode == 2
    assert "(20.000, 0.000) is in neither chain" in run.stderr


def test_garbled_gds_is_error(tmp_path):
    spec = {"r1": [[0, 0], [3, 0]], "r2": [[10, 0], [13, 0]], "below_t0": 1}
    whole = chain_gds(tmp_path, spec).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    run = centroids(cut, "--codes", "0", "--nominal", "0")
    assert run.returncode == 2
    assert "cannot read" in run.stderr


def test_missing_gds_is_error(tmp_path):
    run = centroids(tmp_path / "absent.gds")
    assert run.returncode == 2
    assert "cannot read" in run.stderr
