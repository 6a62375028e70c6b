"""Best code and box of every mismatch sample of a vtref netlist at tt_mm, as simulated and with the kit's stated xhigh_po drift."""
import argparse
import csv
import statistics
import sys
import time
from pathlib import Path

import common
import mc

SUPPLIES = (1.2, 1.4, 1.6)
SWEEPS = {"hot": (27, 125, 1), "cold": (27, -40, -1)}


def deck(run, seed, netlist, corrected):
    lines = [f"* vtref tap sweeps of {mc.COPIES} mismatch samples at tt_mm, seed {seed}",
             f".options seed={seed}", f".lib {mc.LIBRARY} tt_mm", f".include {netlist}", ".param vdd=1.4",
             "Vdd vdd 0 1.4"]
    # Trim inputs sit at vdd or 0; the code does not matter, every tap is read
    lines += [f"Vt{bit} trim{bit} 0 0" for bit in range(5)]
    state = [line for line in common.RUNNING_STATE.read_text().splitlines() if not line.startswith("*")]
    if corrected:
        state.append(common.GENERATOR_NODESET)
    vectors = []
    for copy in range(1, mc.COPIES + 1):
        lines.append(f"Xdut{copy} vdd 0 vref{copy} trim0 trim1 trim2 trim3 trim4 vtref")
        lines += [line.replace("xdut.", f"xdut{copy}.") for line in state]
        vectors += [f"v(xdut{copy}.src2)"] + [f"v(xdut{copy}.t{tap})" for tap in range(32)]
    # The supply is changed with alter, because reset would draw the mismatch again
    lines += [".control", "set wr_singlescale", "set wr_vecnames"]
    for supply in SUPPLIES:
        lines.append(f"alter vdd dc={supply:g}")
        for name, (start, stop, step) in SWEEPS.items():
            lines.append(f"dc temp {start} {stop} {step}")
            lines.append(f"wrdata sweep_{supply:g}_{name}.txt {' '.join(vectors)}")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_sweep(path):
    rows = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    header = rows[0]
    return {name: [float(row[index]) for row in rows[1:]] for index, name in enumerate(header)}


def samples(folder, run):
    sweeps = {(supply, name): read_sweep(folder / f"sweep_{supply:g}_{name}.txt") for supply in SUPPLIES for name in SWEEPS}
    found = []
    for copy in range(1, mc.COPIES + 1):
        if any(min(data[f"v(xdut{copy}.src2)"]) < 0.02 for data in sweeps.values()):
            found.append((f"{run}.{copy}", None, None, None))
            continue
        typical_data = sweeps[1.4, "hot"]
        boxes = []
        for tap in range(32):
            values = [value for data in sweeps.values() for value in data[f"v(xdut{copy}.t{tap})"]]
            boxes.append((max(values) - min(values)) / typical_data[f"v(xdut{copy}.t{tap})"][0] * 100)
        best = min(range(32), key=lambda tap: (boxes[tap], tap))
        found.append((f"{run}.{copy}", best, boxes[best], typical_data[f"v(xdut{copy}.t{best})"][0]))
    return found


def run_one(job):
    column, run, seed, folder, netlist, corrected = job
    run_folder = folder / f"run{run}"
    run_folder.mkdir(parents=True, exist_ok=True)
    (run_folder / "deck.sp").write_text(deck(run, seed, netlist, corrected))
    returncode, output, seconds = common.run_ngspice(run_folder, cpu_seconds=1800)
    try:
        found = samples(run_folder, run)
    except (OSError, IndexError, KeyError, ValueError):
        found = []
    return column, run, returncode, found, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="mc_box.py")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("name")
    parser.add_argument("--seed", type=int, default=mc.SEED)
    parser.add_argument("--columns", nargs="*", default=list(common.COLUMNS))
    arguments = parser.parse_args(argv)

    text = arguments.netlist.read_text()
    corrected = common.corrected(text)
    tt = common.corner_list(["tt"])[0]
    out = common.OUT / arguments.name / "mc_box"
    jobs = []
    for column in arguments.columns:
        folder = out / column
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "vtref.spice"
        if column == "simulated":
            netlist.write_text(text)
        else:
            netlist.write_text(mc.with_resistor_mismatch(common.drift_text(text, tt, folder), mc.unit_lengths(text)))
        jobs += [(column, run, arguments.seed + run, folder, netlist.resolve(), corrected) for run in range(mc.RUNS)]

    started = time.monotonic()
    results = common.parallel(run_one, jobs)

    status = 0
    with open(out / "mc_box.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["column", "sample", "best_code", "box_pct", "vref_best_v"])
        for column in arguments.columns:
            rows = [sample for result in results if result[0] == column for sample in result[3]]
            for result in results:
                if result[0] == column:
                    print(f"{column} run {result[1]}: {len(result[3])} samples, {result[4]:.0f} s")
            good = [row for row in rows if row[1] is not None]
            for row in rows:
                writer.writerow([column, *row])
            if len(good) != mc.RUNS * mc.COPIES:
                status = 1
                print(f"{column}: {len(good)} of {mc.RUNS * mc.COPIES} samples ran")
            if len(good) < 2:
                continue
            codes = [row[1] for row in good]
            boxes = [row[2] for row in good]
            print(f"{column}: best code mean {statistics.fmean(codes):.2f} sigma {statistics.stdev(codes):.2f} codes, "
                  f"range {min(codes)} to {max(codes)}; box at the own best code mean {statistics.fmean(boxes):.3f} %, "
                  f"largest {max(boxes):.3f} %")
    print(f"wall time {time.monotonic() - started:.0f} s")
    return status


if __name__ == "__main__":
    sys.exit(main())
