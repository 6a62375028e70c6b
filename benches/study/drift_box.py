# Box bench of vtref with the kit's stated res_xhigh_po drift, against the silicon
# column of the trim table. Every xhigh_po unit of the built netlist becomes a
# resistor of its 27 C value with the corner's body tc1 and tc2, an ideal element
# allowed in this study only. Not part of CI. Run from the project root after make:
#   .venv/bin/python benches/study/drift_box.py [CORNER ...]
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from gurvtr import corners, ngspice, size
from gurvtr.kit import find_kit

NETLIST = Path("build/netlist/vtref.spice")
TRIM_TABLE = Path("build/gurvtr/trim_table.csv")
OUT = Path("build/study/drift_box")
UNIT = re.compile(r"^X(\S+) (\S+) (\S+) (\S+) sky130_fd_pr__res_xhigh_po_0p69 l=(\S+)$")


def unit_resistances(header: str, lengths, folder: Path) -> dict:
    # each length once, 1 uA through it at 27 C; ngspice holds these units flat
    lines = ["* unit resistances at 27 C", header, ".temp 27"]
    for index, length in enumerate(lengths):
        lines += [f"I{index} 0 n{index} 1u", f"X{index} n{index} 0 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}"]
    lines += [".control", "op", *(f'echo "r{index} = $&v(n{index})"' for index in range(len(lengths))), ".endc", ".end"]
    names = [f"r{index}" for index in range(len(lengths))]
    values, _ = ngspice.run_in_folder("\n".join(lines) + "\n", names, label="drift-units", build=folder)
    return {length: values[f"r{index}"] * 1e6 for index, length in enumerate(lengths)}


def drift_netlist(text: str, resistances: dict, tc1: float, tc2: float) -> str:
    out, count = [], 0
    for line in text.splitlines():
        match = UNIT.match(line)
        if match:
            name, first, second, _, length = match.groups()
            line = f"R{name} {first} {second} {resistances[length]:.6g} tc1={tc1:.6g} tc2={tc2:.6g}"
            count += 1
        out.append(line)
    if count == 0:
        raise SystemExit("no res_xhigh_po_0p69 unit found in the netlist")
    return "\n".join(out) + "\n"


def corner_run(corner, kit, table, text):
    folder = (OUT / corner.name).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = corners.model_header(kit, corner)
    lengths = sorted({match.group(5) for match in map(UNIT.match, text.splitlines()) if match})
    resistances = unit_resistances(header, lengths, folder)
    drift = size.resistor(table, corner.name)
    (folder / "vtref.spice").write_text(drift_netlist(text, resistances, drift.tc1, drift.tc2))
    (folder / "header.spice").write_text(f"{header}\n.temp {corner.temp:g}\n.param vdd={corner.vdd:g}\n")
    bench = folder / "bench"
    bench.mkdir(exist_ok=True)
    environ = {"SIGNOFF_CORNER": corner.name, "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(folder / "vtref.spice"), "SIGNOFF_DIR": str(bench),
               "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_PROCESS": corner.process}
    result = subprocess.run([sys.executable, "benches/box.py", "--trim-table", str(TRIM_TABLE), "--column", "silicon"],
                            env={**os.environ, **environ}, capture_output=True, text=True)
    (folder / "box.out").write_text(result.stdout)
    (folder / "box.err").write_text(result.stderr)
    return corner.name, result.returncode, result.stdout, resistances


def main(names) -> int:
    kit = find_kit()
    chosen = corners.choose(names or None)
    table = size.read_devices()
    text = NETLIST.read_text()
    status = 0
    with ThreadPoolExecutor(max_workers=2) as pool:
        for name, returncode, stdout, resistances in pool.map(lambda corner: corner_run(corner, kit, table, text), chosen):
            figures = dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)
            units = ", ".join(f"l {length}: {value:.0f} Ohm" for length, value in resistances.items())
            if returncode != 0:
                status = 1
                print(f"{name}: FAILED, see {OUT / name / 'box.err'}")
                continue
            print(f"{name}: best_code {figures.get('best_code')} box_pct {figures.get('box_pct')} "
                  f"ratio_error_steps {figures.get('ratio_error_steps')} vref_typ_v {figures.get('vref_typ_v')} ({units})")
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
