import os
import subprocess
from pathlib import Path

import pytest

from gurvtr.kit import find_kit

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "build" / "netlist" / "vtref.spice"


def run_command_bench(tmp_path, script, netlist, temp, arguments=()):
    # As sign-off starts a command bench at tt: the project root, a header and a folder of its own
    assert SCHEMATIC.is_file(), f"{SCHEMATIC} is missing; make netlist writes it"
    header = tmp_path / "header.spice"
    header.write_text(f"* tt\n.lib {find_kit().model_library} tt\n.temp {temp}\n.param vdd=1.4\n")
    folder = tmp_path / "run"
    folder.mkdir()
    environ = dict(os.environ, SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt", SIGNOFF_VDD="1.4", SIGNOFF_TEMP=str(temp),
                   SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))
    return subprocess.run(["python3", str(script), *arguments], cwd=ROOT, env=environ, capture_output=True, text=True,
                          timeout=900)


def printed_figures(stdout: str) -> dict:
    figures = {}
    for line in stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


@pytest.fixture
def command_bench():
    return run_command_bench


@pytest.fixture
def figures_of():
    return printed_figures
