import math
import os
import re
import resource
import signal
import subprocess
import sys
import time
from pathlib import Path

NGSPICE_FAILURES = (
    "error",
    "fatal",
    "timestep too small",
    "could not find a valid modelname",
    "no such device",
    "aborted",
)


class BenchError(RuntimeError):
    pass


# NUMBERS
def finite(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise BenchError(f"{what} is not finite: {text!r}")
    return value


# ENVIRONMENT
def environment(names):
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not set: " + ", ".join(missing))
    settings = {name: os.environ[name] for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if name in settings and not Path(settings[name]).is_file():
            raise BenchError(f"{name} names no file: {settings[name]}")
    if "SIGNOFF_DIR" in settings and not Path(settings["SIGNOFF_DIR"]).is_dir():
        raise BenchError(f"SIGNOFF_DIR is no folder: {settings['SIGNOFF_DIR']}")
    return settings


# NETLIST PARAMETERS
# gurvtr netlist writes them beside the schematic, because the extracted
# netlist that sign-off simulates carries none.
PARAMETERS = Path("build/netlist/vtref_params.spice")


def netlist_parameters(path, names):
    if not Path(path).is_file():
        raise BenchError(f"{path} is missing; gurvtr netlist writes it")
    lines = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found = {}
    for line in lines:
        if not line.strip().lower().startswith(".param"):
            continue
        for name in names:
            match = re.search(rf"\b{name}\s*=\s*(\S+)", line, re.IGNORECASE)
            if match:
                found[name] = finite(match[1], f"{name} in {path}")
    return found


# DECKS AND NGSPICE
def write_deck(template, path, fields):
    text = Path(template).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[A-Z_0-9]+@", text)
    if left:
        raise BenchError(f"{template} has unfilled fields {sorted(set(left))}")
    Path(path).write_text(text)


def cpu_limit(seconds):
    def limit():
        resource.setrlimit(resource.RLIMIT_CPU, (seconds, seconds + 1))
    return limit


def check_output(text, label):
    for number, line in enumerate(text.splitlines(), start=1):
        lowered = line.lower()
        for word in NGSPICE_FAILURES:
            if word in lowered:
                raise BenchError(f"{label}: ngspice output line {number} reports '{word}': {line.strip()}")


# The kit's own ngspice settings, which sign-off's deck benches get too. Without the
# compatibility mode ngbehavior=hsa the kit's devices simulate differently.
KIT_SPINIT = Path("sky130A/libs.tech/ngspice/spinit")


def spiceinit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BenchError("PDK_ROOT is not set, so the kit's ngspice settings cannot be read")
    path = Path(root) / KIT_SPINIT
    if not path.is_file():
        raise BenchError(f"{path} is missing; it holds the kit's ngspice settings")
    settings = [line.strip() for line in path.read_text().splitlines() if line.strip().startswith("set ")]
    if "set ngbehavior=hsa" not in settings:
        raise BenchError(f"{path} does not set ngbehavior=hsa")
    return "\n".join(["set num_threads=1"] + settings) + "\n"


def run_ngspice(folder, deck, label, bench, cpu_seconds):
    folder = Path(folder)
    (folder / ".spiceinit").write_text(spiceinit())
    started = time.monotonic()
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck],
            cwd=folder,
            env=dict(os.environ, OMP_NUM_THREADS="1"),
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            preexec_fn=cpu_limit(cpu_seconds),
        )
    except FileNotFoundError:
        raise BenchError("ngspice is not on PATH") from None
    elapsed = time.monotonic() - started
    output = result.stdout + result.stderr
    log = folder / f"{label}.log"
    log.write_text(output)
    print(f"{bench}: {label} run of ngspice took {elapsed:.1f} s", file=sys.stderr)

    if result.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise BenchError(f"{label}: ngspice used up its {cpu_seconds} s of CPU time, see {log}")
    if result.returncode != 0:
        raise BenchError(f"{label}: ngspice exited with status {result.returncode}, see {log}")
    check_output(output, label)
    return output


# DATA FILES
# The scale column is returned under the name scale. An operating point heads it
# with the name of some node, so scale_header None accepts any heading there.
def read_wrdata(path, scale, names, scale_header=None):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise BenchError(f"{path} is empty")

    header = [name.lower() for name in lines[0].split()]
    expected = [name.lower() for name in names]
    if len(header) != len(expected) + 1 or header[1:] != expected or (
            scale_header is not None and header[0] != scale_header.lower()):
        shown = [scale_header or "(scale)"] + expected
        raise BenchError(f"{path} has the columns {lines[0].split()}, not {shown}")

    columns = {name: [] for name in [scale] + list(names)}
    order = list(columns)
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(order):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, not {len(order)}")
        for name, field in zip(order, fields):
            columns[name].append(finite(field, f"{name} on {path} line {number}"))
    return columns
