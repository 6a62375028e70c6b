import math
import os
import re
import resource
import signal
import subprocess
import tempfile
from pathlib import Path

SPICEINIT = "set num_threads=1\n"

ERROR_PATTERNS = [
    re.compile(pattern, re.IGNORECASE)
    for pattern in (
        r"^\s*error\b",
        r"^\s*fatal\b",
        r"could not find a valid modelname",
        r"no such vector",
        r"not available or has zero length",
        r"simulation\(s\) aborted",
        r"doAnalyses:.*failed",
        r"timestep too small",
        r"^\s*meas\w*\s.*\bfailed!",
    )
]

ASSIGNMENT = re.compile(r"^\s*(?P<name>[^\s=]+)\s*=\s*(?P<value>\S*)(?P<rest>.*)$")
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?")
TRAILER = re.compile(r"^\s*(?:\w+\s*=.*)?$")  # meas appends "at=" or "targ= ... trig=" fields


class NgspiceError(RuntimeError):
    pass


class NgspiceTimeout(NgspiceError):
    pass


def parse(output: str, names, returncode: int = 0) -> dict[str, float]:
    names = list(names)

    # ERROR LINES
    for number, line in enumerate(output.splitlines(), start=1):
        for pattern in ERROR_PATTERNS:
            if pattern.search(line):
                raise NgspiceError(f"ngspice reported an error on output line {number}: {line.strip()}")
    if returncode != 0:
        raise NgspiceError(f"ngspice exited with status {returncode}.")
    if not output.strip():
        raise NgspiceError("ngspice printed nothing.")

    # REQUESTED VALUES
    wanted = {name.lower(): name for name in names}
    values: dict[str, float] = {}
    for number, line in enumerate(output.splitlines(), start=1):
        match = ASSIGNMENT.match(line)
        if not match or match["name"].lower() not in wanted:
            continue
        name = wanted[match["name"].lower()]
        text = match["value"]
        if not NUMBER.fullmatch(text) or not TRAILER.match(match["rest"]):
            raise NgspiceError(f"{name} is not a number on output line {number}: {line.strip()}")
        value = float(text)
        if not math.isfinite(value):
            raise NgspiceError(f"{name} is not finite on output line {number}: {line.strip()}")
        values[name] = value  # the last print of a name wins

    missing = [name for name in names if name not in values]
    if missing:
        raise NgspiceError("ngspice output lacks " + ", ".join(missing) + ".")
    return values


def run(deck: str, names, *, label: str = "deck", build: Path = Path("build"), cpu_seconds: int = 120) -> dict[str, float]:
    return run_in_folder(deck, names, label=label, build=build, cpu_seconds=cpu_seconds)[0]


def run_in_folder(deck: str, names, *, label: str = "deck", build: Path = Path("build"), cpu_seconds: int = 120) -> tuple[dict[str, float], Path]:
    runs = Path(build) / "ngspice"
    runs.mkdir(parents=True, exist_ok=True)
    folder = Path(tempfile.mkdtemp(prefix=f"{label}-", dir=runs))
    returncode, output = execute(deck, folder, cpu_seconds)
    try:
        return parse(output, names, returncode), folder
    except NgspiceError as error:
        raise NgspiceError(f"{error} See {folder / 'ngspice.log'}.") from None


def execute(deck: str, folder: Path, cpu_seconds: int) -> tuple[int, str]:
    # Writes the deck into its own folder, runs ngspice on one thread and keeps the log
    (folder / "deck.spice").write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)

    environ = dict(os.environ, OMP_NUM_THREADS="1")

    # Limit CPU seconds rather than wall time, because a busy machine must not cause false time-outs.
    # The wall-clock guard only catches a run that hangs without using the CPU.
    def limit_cpu():
        resource.setrlimit(resource.RLIMIT_CPU, (cpu_seconds, cpu_seconds + 1))

    try:
        result = subprocess.run(
            ["ngspice", "-b", "deck.spice"],
            cwd=folder,
            env=environ,
            stdin=subprocess.DEVNULL,
            capture_output=True,
            text=True,
            errors="replace",
            preexec_fn=limit_cpu,
            timeout=10 * cpu_seconds + 60,
        )
    except FileNotFoundError as error:
        raise NgspiceError("ngspice is not on PATH.") from error
    except subprocess.TimeoutExpired as error:
        raise NgspiceTimeout(f"ngspice in {folder} passed the wall-clock guard of {error.timeout} s.") from error

    (folder / "ngspice.log").write_text(result.stdout + result.stderr)

    if result.returncode in (-signal.SIGXCPU, -signal.SIGKILL):
        raise NgspiceTimeout(f"ngspice in {folder} used up its {cpu_seconds} s of CPU time.")
    return result.returncode, result.stdout + "\n" + result.stderr
