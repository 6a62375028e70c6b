import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches" / "study"))
sys.path.insert(0, str(ROOT))

import drift_box  # noqa: E402
from gurvtr import corners, size  # noqa: E402
from gurvtr.kit import find_kit  # noqa: E402

OUT = ROOT / "build" / "study" / "curvature"
RUNNING_STATE = ROOT / "benches" / "running_state.spice"
COLUMNS = ("simulated", "silicon")
JOBS = int(os.environ.get("JOBS", "2"))

# node set of the generator near its running state, beside the core's
GENERATOR_NODESET = ".nodeset v(xdut.x)=0.42 v(xdut.xd)=0.42 v(xdut.pg)={vdd-0.6}"


def corrected(netlist_text):
    return "XNS " in netlist_text


def corner_list(names=None):
    return corners.choose(names or None, ROOT / corners.LIMITS)


def header(corner, mismatch=False):
    return corners.model_header(find_kit(), corner, mismatch)


# NETLIST WITH THE KIT'S STATED DRIFT
_units = {}


def drift_text(text, corner, folder):
    lengths = sorted({match.group(5) for match in map(drift_box.UNIT.match, text.splitlines()) if match})
    key = (corner.name, tuple(lengths))
    if key not in _units:
        units = Path(folder) / "units"
        units.mkdir(parents=True, exist_ok=True)
        _units[key] = drift_box.unit_resistances(header(corner), lengths, units)
    drift = size.resistor(size.read_devices(ROOT / "build" / "gurvtr" / "devices.csv"), corner.name)
    return drift_box.drift_netlist(text, _units[key], drift.tc1, drift.tc2)


def column_netlist(text, corner, column, folder):
    return text if column == "simulated" else drift_text(text, corner, folder)


def netlist_param(text, name):
    match = re.search(rf"\b{name}=(\S+)", text)
    if not match:
        raise SystemExit(f"the netlist has no {name}")
    return int(float(match[1]))


# NGSPICE
def run_ngspice(folder, deck="deck.sp", cpu_seconds=900):
    folder = Path(folder)
    (folder / ".spiceinit").write_text("set num_threads=1\n")

    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_seconds, cpu_seconds + 1))

    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, OMP_NUM_THREADS="1"),
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace",
                            preexec_fn=limit)
    output = result.stdout + result.stderr
    (folder / "deck.out").write_text(output)
    return result.returncode, output, time.monotonic() - started


def values(output):
    found = {}
    for line in output.splitlines():
        match = re.match(r"^\s*([A-Za-z_][\w.-]*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def parallel(function, items):
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return list(pool.map(function, items))
