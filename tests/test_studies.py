import importlib.util
import os
import subprocess
from pathlib import Path

import pytest

TAP_STUDY = Path("benches/study/tap_box.sh")
SCHEMATIC = Path("netlist/schematic/vtref.spice")


def tap_study(out, *sections, **settings):
    environ = {**os.environ, "OUT": str(out), "STEP": "55", "JOBS": "1", "CPU_SECONDS": "120", **settings}
    return subprocess.run(["bash", str(TAP_STUDY), *sections], env=environ, capture_output=True, text=True, timeout=900)


def summary(result) -> dict:
    lines = result.stdout.splitlines()
    header = lines[0].split()
    return {fields[0]: dict(zip(header, fields)) for fields in (line.split() for line in lines[1:])}


def test_tap_study_on_the_schematic(tmp_path):
    result = tap_study(tmp_path, "tt")
    assert result.returncode == 0, result.stderr
    row = summary(result)["tt"]
    assert 0 <= int(row["best_code"]) <= 31
    assert 0 < float(row["box_temperature_pct"]) <= float(row["box_pct"]) < 5
    assert 0.6 < float(row["vref_typ_v"]) < 0.72
    assert (tmp_path / "schematic" / "tt" / ".spiceinit").read_text() == "set num_threads=1\n"


def test_tap_study_refuses_a_reference_that_does_not_run(tmp_path):
    # R1 cut from N2's source, so R2 no longer carries R1's current
    text = SCHEMATIC.read_text()
    assert "XR1_1 src2 r1_1 vss" in text
    broken = tmp_path / "vtref_r1_cut.spice"
    broken.write_text(text.replace("XR1_1 src2 r1_1 vss", "XR1_1 vss r1_1 vss"))

    result = tap_study(tmp_path, "tt", SCHEMATIC=str(broken))
    assert result.returncode == 1
    assert "not the running reference" in result.stderr
    assert summary(result)["tt"]["best_code"] == "FAILED"


def test_tap_study_fails_when_out_of_cpu_time(tmp_path):
    result = tap_study(tmp_path, "tt", CPU_SECONDS="1")
    assert result.returncode == 1
    assert summary(result)["tt"]["best_code"] == "FAILED"


@pytest.mark.parametrize("variant, lines", [("cascode_l1", 18), ("schematic", 0)])
def test_tap_study_variant_netlist(tmp_path, variant, lines):
    # Only the L 2 um core devices change: four units each of P4, P5, P6 and N4, and P8
    # and N5 (N4a is at L 3 um in the sized netlist)
    tap_study(tmp_path, "nosection", VARIANT=variant, CPU_SECONDS="1")
    changed = (tmp_path / variant / "nosection" / "vtref.spice").read_text().splitlines()
    original = SCHEMATIC.read_text().splitlines()
    assert len(changed) == len(original)
    differ = [(old, new) for old, new in zip(original, changed) if old != new]
    assert len(differ) == lines
    assert all(old.endswith(" l=2") and new == old[:-1] + "1" for old, new in differ)


def test_tap_study_refuses_unknown_variant(tmp_path):
    result = tap_study(tmp_path, "tt", VARIANT="novariant")
    assert result.returncode != 0
    assert "unknown VARIANT novariant" in result.stderr


# DRIFT STUDY

def drift_study():
    spec = importlib.util.spec_from_file_location("drift_box", Path("benches/study/drift_box.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_drift_netlist_replaces_every_unit_and_nothing_else():
    study = drift_study()
    text = SCHEMATIC.read_text()
    units = [line for line in text.splitlines() if "sky130_fd_pr__res_xhigh_po_0p69" in line]
    assert len(units) == 12 + 56 + 16 + 4 + 2  # R1, R2 up to t31, RN, and the dummies of the array and of RN
    changed = study.drift_netlist(text, {"6.12": 19303.2, "61.2": 193057.0}, -2.47e-3, 2.7e-6)
    differ = [(old, new) for old, new in zip(text.splitlines(), changed.splitlines()) if old != new]
    assert len(changed.splitlines()) == len(text.splitlines())
    assert len(differ) == len(units)
    assert ("XR1_1 src2 r1_1 vss sky130_fd_pr__res_xhigh_po_0p69 l=6.12",
            "RR1_1 src2 r1_1 19303.2 tc1=-0.00247 tc2=2.7e-06") in differ
    assert "sky130_fd_pr__res_xhigh_po_0p69" not in changed


def test_drift_netlist_without_units_fails():
    with pytest.raises(SystemExit, match="no res_xhigh_po_0p69 unit"):
        drift_study().drift_netlist("* empty\n.end\n", {}, -2.47e-3, 2.7e-6)
