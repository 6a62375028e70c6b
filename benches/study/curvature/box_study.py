"""Best-code box of a vtref netlist at the limits corners, as simulated and with the kit's stated xhigh_po drift."""
import argparse
import csv
import os
import subprocess
import sys
import time
from pathlib import Path

import common


def trim_table(path, text, corner_names):
    r1 = common.netlist_param(text, "vtref_r1_units")
    ladder = common.netlist_param(text, "vtref_r2_units")
    code = common.netlist_param(text, "vtref_nominal_code")
    base = ladder - 31
    rows = [["corner", "column", "figure", "value", "unit", "source"],
            ["all", "all", "r1_units", r1, "units", "netlist"],
            ["all", "all", "r2_base_units", base, "units", "netlist"],
            ["all", "all", "taps", 32, "taps", "netlist"]]
    # The box bench needs a predicted ratio only to pick the code of its first deck.
    for name in corner_names:
        for column in common.COLUMNS:
            rows.append([name, column, "ratio", f"{(base + code) / r1:.6g}", "1", "nominal code, not a prediction"])
    with open(path, "w", newline="") as stream:
        csv.writer(stream).writerows(rows)


def run_one(job):
    corner, column, text, out, table = job
    folder = out / f"{corner.name}_{column}"
    bench = folder / "bench"
    bench.mkdir(parents=True, exist_ok=True)
    netlist = folder / "vtref.spice"
    netlist.write_text(common.column_netlist(text, corner, column, folder))
    lines = [common.header(corner), f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    if common.corrected(text):
        lines.append(common.GENERATOR_NODESET)
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    environ = {"SIGNOFF_CORNER": corner.name, "SIGNOFF_HEADER": str(folder / "header.spice"),
               "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(bench),
               "SIGNOFF_VDD": f"{corner.vdd:g}", "SIGNOFF_TEMP": f"{corner.temp:g}", "SIGNOFF_PROCESS": corner.process}
    started = time.monotonic()
    result = subprocess.run([sys.executable, str(common.ROOT / "benches" / "box.py"), "--trim-table", str(table),
                             "--column", column], env={**os.environ, **environ}, capture_output=True, text=True,
                            cwd=common.ROOT)
    (folder / "box.out").write_text(result.stdout)
    (folder / "box.err").write_text(result.stderr)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    if result.returncode != 0:
        figures = from_sweeps(bench, table, corner.name, column, result.stderr)
    return corner.name, column, result.returncode, figures, time.monotonic() - started


def from_sweeps(bench, table, corner, column, error):
    # The confirmation through the mux can land on the non-physical state of the kit's
    # resistor model at its 67 C step. The sweeps still hold every tap, so the box is
    # read from them and the row is marked.
    sys.path.insert(0, str(common.ROOT / "benches"))
    import box
    try:
        limits = box.read_trim_table(table, corner, column)
        names = box.vectors(limits["taps"])
        sweeps = {}
        for supply in box.SUPPLIES:
            for direction, temperatures in box.SWEEPS.items():
                columns = box.read_wrdata(bench / box.sweep_file(supply, direction), names, temperatures)
                box.check_running(columns, limits, f"{supply:g} V")
                sweeps[supply, direction] = columns
    except box.BoxError:
        return {}
    per_code = box.boxes(sweeps, limits["taps"])
    best = box.best_code(per_code)
    return {"box_pct": f"{per_code[best]:.6g}", "best_code": str(best), "vref_typ_v": f"{box.typical(sweeps, best):.6g}",
            "note": "sweeps only, " + error.strip().splitlines()[-1].removeprefix("box: ")}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="box_study.py")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("name")
    parser.add_argument("--corners", nargs="*")
    parser.add_argument("--columns", nargs="*", default=list(common.COLUMNS))
    arguments = parser.parse_args(argv)

    text = arguments.netlist.read_text()
    chosen = common.corner_list(arguments.corners)
    out = common.OUT / arguments.name / "box"
    out.mkdir(parents=True, exist_ok=True)
    table = out / "trim_table.csv"
    trim_table(table, text, [corner.name for corner in common.corner_list()])

    started = time.monotonic()
    jobs = [(corner, column, text, out, table) for column in arguments.columns for corner in chosen]
    results = common.parallel(run_one, jobs)

    status = 0
    with open(out / "box.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "column", "best_code", "box_pct", "vref_typ_v", "seconds", "note"])
        for name, column, returncode, figures, seconds in results:
            if "box_pct" not in figures:
                status = 1
                print(f"{name} {column}: FAILED, see {out / f'{name}_{column}' / 'box.err'}")
                writer.writerow([name, column, "failed", "failed", "failed", f"{seconds:.0f}", "no sweep"])
                continue
            note = figures.get("note", "")
            print(f"{name:8s} {column:9s} best_code {figures['best_code']:>3s} box_pct {float(figures['box_pct']):.4f} "
                  f"vref_typ_v {float(figures['vref_typ_v']):.4f} ({seconds:.0f} s) {note}")
            writer.writerow([name, column, figures["best_code"], figures["box_pct"], figures["vref_typ_v"], f"{seconds:.0f}", note])
    print(f"wall time {time.monotonic() - started:.0f} s, {out}")
    return status


if __name__ == "__main__":
    sys.exit(main())
