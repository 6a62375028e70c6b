"""Tables of one curvature study from the outputs of box_study.py, points.py, loop.py and mc.py."""
import csv
import sys
from collections import defaultdict

import common


def read(path):
    if not path.is_file():
        return []
    with open(path, newline="") as stream:
        return list(csv.DictReader(stream))


def number(text):
    try:
        return float(text)
    except (TypeError, ValueError):
        return None


def box_table(name):
    rows = read(common.OUT / name / "box" / "box.csv")
    if not rows:
        return ["no box run"]
    table = {(row["corner"], row["column"]): row for row in rows}
    lines = ["| corner | best code, simulated | box, simulated (%) | best code, drift | box, drift (%) |", "|---|---|---|---|---|"]
    for corner in common.corner_list():
        simulated = table.get((corner.name, "simulated"), {})
        silicon = table.get((corner.name, "silicon"), {})
        lines.append(f"| {corner.name} | {simulated.get('best_code', '-')} | {fmt(simulated.get('box_pct'), 3)}{mark(simulated)} "
                     f"| {silicon.get('best_code', '-')} | {fmt(silicon.get('box_pct'), 3)}{mark(silicon)} |")
    return lines


def mark(row):
    return " (sweeps only)" if row.get("note") else ""


def fmt(text, places):
    value = number(text)
    return "-" if value is None else f"{value:.{places}f}"


def points_table(name):
    rows = read(common.OUT / name / "points" / "points.csv")
    if not rows:
        return ["no points run"]
    lines = ["| corner | column | max idd (uA) | at | min PSRR 1 kHz (dB) | at | least core margin (mV) | least generator margin (mV) |",
             "|---|---|---|---|---|---|---|---|"]
    missing = 0
    for corner in common.corner_list():
        for column in common.COLUMNS:
            selected = [row for row in rows if row["corner"] == corner.name and row["column"] == column]
            good = [row for row in selected if number(row["idd"]) is not None and number(row["psrr"]) is not None]
            missing += len(selected) - len(good)
            if not good:
                lines.append(f"| {corner.name} | {column} | no result | | | | | |")
                continue
            top = max(good, key=lambda row: number(row["idd"]))
            low = min(good, key=lambda row: number(row["psrr"]))
            core = least(good, ("n1margin", "n2margin", "n4margin", "n4amargin", "n5margin", "p8margin"))
            generator = least(good, ("nsmargin", "psmargin", "pxmargin", "pkmargin", "pk1margin"))
            lines.append(f"| {corner.name} | {column} | {number(top['idd']):.3f} | {top['temp']} C, {top['vdd']} V "
                         f"| {number(low['psrr']):.2f} | {low['temp']} C, {low['vdd']} V | {core} | {generator} |")
    if missing:
        lines.append(f"{missing} points gave no result")
    return lines


def least(rows, figures):
    found = [(number(row.get(figure)), figure, row) for row in rows for figure in figures if number(row.get(figure)) is not None]
    if not found:
        return "-"
    value, figure, row = min(found, key=lambda item: item[0])
    return f"{value:.1f} ({figure.replace('margin', '')}, {row['temp']} C, {row['vdd']} V)"


def loop_table(name):
    rows = read(common.OUT / name / "loop" / "loop.csv")
    if not rows:
        return ["no loop run"]
    figures = defaultdict(dict)
    for row in rows:
        figures[(row["run"], row["corner"])][row["figure"]] = number(row["value"])
    lines = ["| corner | core loop gain, DC and peak (least, most) | correction loop: DC gain (dB), unity (kHz), least phase margin | kick: swing of vref in 25 us windows after the kick into node a (first, third) and in the last window, end error, then x after the kick into Rx (windows from 100, 150, 200, 275 us), all mV |",
             "|---|---|---|---|"]
    for corner in common.corner_list():
        ac = figures.get(("ac", corner.name), {})
        kick = figures.get(("kick", corner.name), {})
        core_dc = [value for key, value in ac.items() if key.startswith("coredc_")]
        core_peak = [value for key, value in ac.items() if key.startswith("corepeak_")]
        margins = {key: value for key, value in ac.items() if key.startswith("pm_")}
        loop_dc = [value for key, value in ac.items() if key.startswith("loopdc_")]
        unity = [value for key, value in ac.items() if key.startswith("unity_")]
        core = f"{min(core_dc):.3f} to {max(core_dc):.3f}, peak {max(core_peak):.3f} ({len(core_dc)} points)" if core_dc else "no result"
        if margins:
            key = min(margins, key=margins.get)
            correction = (f"{min(loop_dc):.1f} to {max(loop_dc):.1f} dB, {min(unity) / 1e3:.0f} to {max(unity) / 1e3:.0f} kHz, "
                          f"{margins[key]:.1f} deg at {key[3:].replace('_', ' V, ', 1)} C ({len(margins)} points)")
        else:
            correction = "-"
        if kick.get("vrefswing_20") is not None:
            shown = (f"a kick: {kick['vrefswing_20']:.3f}, {kick['vrefswing_70']:.4f}; "
                     f"last window {kick['vrefswing_275']:.4f}; end error {kick.get('error_end_mv', float('nan')):.4f}")
            if "xswing_100" in kick:
                shown += (f"; x kick: x {kick['xswing_100']:.2f}, {kick['xswing_150']:.3f}, {kick['xswing_200']:.4f}, "
                          f"{kick['xswing_275']:.4f}")
        else:
            shown = "no result"
        lines.append(f"| {corner.name} | {core} | {correction} | {shown} |")
    return lines


def mc_table(name):
    rows = read(common.OUT / name / "mc" / "mc.csv")
    if not rows:
        return ["no mc run"]
    lines = ["| column | samples | mean (V) | sigma (mV) | sigma/mean (%) | range (V) |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['column']} | {row['samples']} | {row['mean_v']} | {row['sigma_mv']} | {row['sigma_over_mean_pct']} | {row['min_v']} to {row['max_v']} |")
    return lines


def main(names):
    for name in names:
        print(f"## {name}\n")
        for table in (box_table, points_table, loop_table, mc_table):
            print("\n".join(table(name)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
