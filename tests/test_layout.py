import json
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "mag" / "magic_build.sh"
CENTROIDS = ROOT / "mag" / "res_centroids.py"

# res_centroids.py needs the klayout module, which the test environment lacks
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or shutil.which("python3")


def magic_build(generator, gds):
    return subprocess.run(["sh", str(BUILD), str(generator), str(gds)], capture_output=True, text=True, timeout=900)


def centroids(gds, *options):
    return subprocess.run([KLAYOUT_PYTHON, str(CENTROIDS), str(gds), *options], capture_output=True, text=True)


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
    run = magic_build(ROOT / "mag" / f"{cell}.tcl", tmp_path / f"{cell}.gds")
    assert run.returncode == 0, run.stderr


# CENTROIDS OF THE BUILT CELL
@pytest.fixture(scope="module")
def built_res(tmp_path_factory):
    gds = tmp_path_factory.mktemp("res") / "vtref_res.gds"
    run = magic_build(ROOT / "mag" / "vtref_res.tcl", gds)
    assert run.returncode == 0, run.stderr
    return gds


def test_built_res_shares_centroid(built_res):
    run = centroids(built_res)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "R1 18 units, R2 80, dummies 4" in run.stdout
    rows = table(run.stdout)
    assert [rows[part][0] for part in ("R1", "n3 to t0", "n3 to t21", "n3 to t31")] == [18, 49, 70, 80]
    assert pitch(run.stdout) == 1.5
    assert rows["n3 to t21"][5] <= 1.5


def test_moved_unit_is_error(built_res, tmp_path):
    # R1_9 sits at the centre of row 0; moved off its heads, R1 is open
    moved = tmp_path / "moved.gds"
    script = (
        "import klayout.db as kdb, sys\n"
        "layout = kdb.Layout(); layout.read(sys.argv[1]); top = layout.cell('vtref_res')\n"
        "centre = kdb.DVector(37.5, 0)\n"
        "instance = min(top.each_inst(), key=lambda i: (i.dcplx_trans.disp - centre).length())\n"
        "instance.transform(kdb.DTrans(0, -30.0))\n"
        "layout.write(sys.argv[2])\n"
    )
    made = subprocess.run([KLAYOUT_PYTHON, "-c", script, str(built_res), str(moved)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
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
