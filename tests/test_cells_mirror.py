import json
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
GENERATOR = ROOT / "mag" / "vtref_mirror.tcl"
CENTROIDS = ROOT / "mag" / "mirror_centroids.py"
UNITS = CASES / "mirror" / "mirror_units.py"

# the centroid script needs the klayout module, which the test environment lacks
KLAYOUT_PYTHON = os.environ.get("PYTHON_EXE") or shutil.which("python3")

PITCH = 4.0
BASE = {  # every centroid on x = 0, least spacing 4 um
    "P1": [-8, 8],
    "P2": [-4, 4],
    "P3": [-12, 12],
    "P7": [0],
}


def sizes_tcl(folder, **changes):
    sizes = {**schematic.read(CASES / "sizes_first_schematic.json"), **changes}
    path = folder / "sizes.tcl"
    path.write_text(schematic.tcl_text(sizes, "sizes_first_schematic.json"))
    return path


def magic_build(gds, sizes):
    environ = dict(os.environ, VTREF_SIZES=str(sizes))
    return subprocess.run(["sh", str(BUILD), str(GENERATOR), str(gds)], capture_output=True, text=True, timeout=900,
                          env=environ)


def centroids(gds):
    return subprocess.run([KLAYOUT_PYTHON, str(CENTROIDS), str(gds)], capture_output=True, text=True)


def units_gds(tmp_path, places, omit=(), extra=()):
    spec = {"units": [[role, x, 0] for role, xs in places.items() for x in xs] + list(extra), "omit": list(omit)}
    spec_path = tmp_path / "units.json"
    spec_path.write_text(json.dumps(spec))
    gds = tmp_path / "units.gds"
    made = subprocess.run([KLAYOUT_PYTHON, str(UNITS), str(spec_path), str(gds)], capture_output=True, text=True)
    assert made.returncode == 0, made.stderr
    return gds


def table(output):
    rows = {}
    for line in output.splitlines():
        match = re.match(r"(P\d)\s+(\d+)\s+(\S+)\s+(\S+)$", line)
        if match:
            rows[match.group(1)] = (int(match.group(2)), float(match.group(3)), float(match.group(4)))
    return rows


def apart(output):
    return {(match.group(1), match.group(2)): float(match.group(3))
            for match in re.finditer(r"centroids of (P\d) and (P\d) are ([\d.]+) um apart", output)}


# BUILT CELL
def test_built_mirror_shares_centroid(tmp_path):
    gds = tmp_path / "vtref_mirror.gds"
    build = magic_build(gds, sizes_tcl(tmp_path))
    assert build.returncode == 0, build.stderr
    run = centroids(gds)
    assert run.returncode == 0, run.stdout + run.stderr
    rows = table(run.stdout)
    assert [rows[role][0] for role in ("P1", "P2", "P3", "P7")] == [4, 4, 4, 1]
    assert set(apart(run.stdout).values()) == {0.0}
    assert "P4 4, P5 4, P6 4, P8 1" in run.stdout


def test_odd_mirror_units_stop_the_build(tmp_path):
    build = magic_build(tmp_path / "vtref_mirror.gds", sizes_tcl(tmp_path, mirror_units=3))
    assert build.returncode == 1
    assert "mirror_units is 3" in build.stderr


# LIMIT
@pytest.mark.parametrize("branch", ["P1", "P2", "P3"])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("offset, status", [(3.9, 0), (4.1, 1)])
def test_offset_limit_is_one_pitch(tmp_path, branch, side, offset, status):
    # the branch moves to 28 um and 2 * offset - 28 um, clear of the others by more than the pitch
    places = {**BASE, branch: [side * 28, side * (2 * offset - 28)]}
    run = centroids(units_gds(tmp_path, places))
    assert run.returncode == status, run.stdout + run.stderr
    assert f"unit pitch {PITCH:.3f} um" in run.stdout
    assert table(run.stdout)[branch][1] == round(side * offset, 3)
    for pair, distance in apart(run.stdout).items():
        assert distance == (offset if branch in pair else 0.0)


def test_dummies_count_in_the_pitch(tmp_path):
    run = centroids(units_gds(tmp_path, {**BASE, "dummy": [-15, 15]}))
    assert run.returncode == 0, run.stdout + run.stderr
    assert "unit pitch 3.000 um" in run.stdout


# ERRORS
@pytest.mark.parametrize("label", ["a", "s2", "vdd", "vcn"])
def test_missing_label_is_error(tmp_path, label):
    run = centroids(units_gds(tmp_path, BASE, omit=[label]))
    assert run.returncode == 2
    assert f"no label {label}" in run.stderr


def test_unknown_unit_is_error(tmp_path):
    run = centroids(units_gds(tmp_path, BASE, extra=[[["s1", "a", "s2"], 20, 0]]))
    assert run.returncode == 2
    assert "(20.000, 0.000) has gate a and sides s1 s2, which is no unit of the mirror" in run.stderr


def test_missing_branch_is_error(tmp_path):
    run = centroids(units_gds(tmp_path, {role: xs for role, xs in BASE.items() if role != "P7"}))
    assert run.returncode == 2
    assert "no P7 unit" in run.stderr


def test_garbled_gds_is_error(tmp_path):
    whole = units_gds(tmp_path, BASE).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    run = centroids(cut)
    assert run.returncode == 2
    assert "cannot read" in run.stderr


def test_missing_gds_is_error(tmp_path):
    run = centroids(tmp_path / "absent.gds")
    assert run.returncode == 2
    assert "cannot read" in run.stderr
