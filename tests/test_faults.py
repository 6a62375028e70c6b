import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = tomllib.loads((ROOT / "signoff" / "vtref.toml").read_text())["fault"]


def touched(patch: Path) -> list[str]:
    return [line.split()[1][2:] for line in patch.read_text().splitlines() if line.startswith("+++ ")]


@pytest.mark.parametrize("fault", FAULTS, ids=[fault["name"] for fault in FAULTS])
def test_fault_patch_says_what_it_is_and_applies(fault, tmp_path):
    patch = ROOT / fault["patch"]
    assert patch.read_text().startswith("Deliberate test bug: ")
    files = touched(patch)
    assert files
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    result = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_every_fault_names_the_row_it_must_fail():
    # the locked rows and the project's own
    rows = {row["name"] for name in ("vtref.limits.toml", "vtref.toml")
            for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", [])}
    for fault in FAULTS:
        kind, row = fault["fails"].split(":")
        assert kind == "spec" and row in rows
