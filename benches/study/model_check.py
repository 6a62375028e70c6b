"""Core deck against the whole block, for candidates of the search record.

Not part of CI. Run from the project root after `gurvtr size`:
    .venv/bin/python benches/study/model_check.py [RANK ...]
RANK counts the record's best candidates from 1 (default 1 to 10). Two more are
taken from the record for the order of three: the candidates that meet every
constraint with a worst simulated box nearest to the best's plus 0.15 % and plus
0.3 %. Each candidate is typed out as a netlist and swept by
benches/study/tap_box.sh at the five kit sections, and the core deck runs at the
same sections with nominal resistors.
"""
import json
import os
import subprocess
import sys
import time
from pathlib import Path

from gurvtr import corners, schematic, size

OUT = Path("build/study/model_check")
SECTIONS = ("tt", "ss", "ff", "sf", "fs")
BOX_TOLERANCE_PCT = 0.1
RATIO_TOLERANCE_STEPS = 1
SPREAD_PCT = (0.15, 0.3)


def core_at_sections(candidates, ctx):
    # nominal resistors, as the tap study runs the kit's own sections
    found = {}
    for section in SECTIONS:
        corner = corners.Corner(name=section, process=section, vdd=1.4, temp=27)
        results = size.run_corner(corners.model_header(ctx.kit, corner), corner, candidates, ctx.resistors["tt"], False,
                                  OUT / "core" / section)
        for candidate, (sweeps, _) in zip(candidates, results):
            figures = size.judge(candidate, sweeps)
            if isinstance(figures, str):
                raise SystemExit(f"{candidate.label()} at {section} in the core deck: {figures}")
            found[(candidate, section)] = figures["simulated"]
    return found


def whole_block(label: str, netlist: Path):
    environ = dict(os.environ, SCHEMATIC=str(netlist), VARIANT="schematic", OUT=str(OUT / "block" / label), STEP="1",
                   JOBS=os.environ.get("JOBS", "1"))
    run = subprocess.run(["bash", "benches/study/tap_box.sh", *SECTIONS], env=environ, capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    if run.returncode != 0:
        return None, run.stderr.strip()
    found = {}
    for line in run.stdout.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] in SECTIONS and words[1] == "schematic":
            found[words[0]] = {"code": int(words[2]), "box_pct": float(words[3]), "vref_v": float(words[5])}
    if sorted(found) != sorted(SECTIONS):
        return None, f"no result at {sorted(set(SECTIONS) - set(found))}"
    return found, ""


def spread(rows, best_box):
    # feasible candidates whose worst simulated box lies nearest the best's plus 0.15 and 0.3 %
    feasible = [row for row in rows if row["stage"] in ("second", "third") and not row["reasons"]]
    picks = []
    for step in SPREAD_PCT:
        target = best_box + step
        picks.append(min(feasible, key=lambda row: (abs(float(row["box_simulated_pct"]) - target), size.row_candidate(row))))
    return picks


def main(ranks):
    ctx = size.context()
    rows = size.read_record()
    kept = size.best_rows(rows, max(ranks))
    if len(kept) < max(ranks):
        raise SystemExit(f"the record holds only {len(kept)} candidates that meet every constraint")
    labels = [f"rank{rank}" for rank in ranks]
    picked = [kept[rank - 1] for rank in ranks]
    for number, row in enumerate(spread(rows, float(kept[0]["box_simulated_pct"])), start=1):
        labels.append(f"spread{number}")
        picked.append(row)
    chosen = [size.row_candidate(row) for row in picked]

    # SIZES AND NETLISTS AT THE LIMITS CORNERS
    summaries = size.evaluate(chosen, ctx, OUT / "limits", split=True)
    netlists = {}
    for label, summary in zip(labels, summaries):
        if summary["reasons"]:
            raise SystemExit(f"{label} fails: {'; '.join(summary['reasons'])}")
        equation = size.equation_13(summary, summary["offsets"], ctx)
        document = size.sizes_document(summary, f"{label} of the model check", size.RECORD, OUT / "limits", equation)
        folder = OUT / label
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "sizes.json").write_text(json.dumps(document, indent=2) + "\n")
        sizes = schematic.read(folder / "sizes.json")
        (folder / "vtref.spice").write_text(schematic.netlist_text(sizes, folder / "sizes.json"))
        netlists[label] = (folder / "vtref.spice", summary["trim"]["base_units"])

    # BOTH MODELS AT THE KIT SECTIONS
    core = core_at_sections(chosen, ctx)
    failures = []
    worst = {}
    print(f"{'candidate':>9} {'section':8} {'core code':>9} {'block code':>10} {'core box':>9} {'block box':>9} {'core vref':>9} {'block vref':>10}")
    for label, candidate in zip(labels, chosen):
        netlist, base = netlists[label]
        started = time.perf_counter()
        block, message = whole_block(label, netlist.resolve())
        print(f"{label}: five whole-block sweeps in {time.perf_counter() - started:.0f} s, {candidate.label()}")
        if block is None:
            failures.append(f"{label}: the whole-block sweep stopped: {message}")
            continue
        for section in SECTIONS:
            predicted = core[(candidate, section)]
            code = predicted["units"] - base
            swept = block[section]
            print(f"{label:>9} {section:8} {code:9d} {swept['code']:10d} {predicted['box_pct']:9.3f} {swept['box_pct']:9.3f} "
                  f"{predicted['vref_v']:9.4f} {swept['vref_v']:10.4f}")
            if abs(predicted["box_pct"] - swept["box_pct"]) > BOX_TOLERANCE_PCT:
                failures.append(f"{label} at {section}: box {predicted['box_pct']:.3f} % against {swept['box_pct']:.3f} %")
            if abs(code - swept["code"]) > RATIO_TOLERANCE_STEPS:
                failures.append(f"{label} at {section}: code {code} against {swept['code']}")
        worst[label] = (max(core[(candidate, section)]["box_pct"] for section in SECTIONS),
                        max(block[section]["box_pct"] for section in SECTIONS))
    for label in worst:
        print(f"{label}: worst box {worst[label][0]:.3f} % in the core deck, {worst[label][1]:.3f} % in the whole block")

    # ORDER OF THREE
    three = [label for label in (labels[0], "spread1", "spread2") if label in worst]
    if len(three) < 3:
        failures.append(f"the order of three cannot be judged, only {three} were swept")
    by_core = sorted(three, key=lambda label: worst[label][0])
    by_block = sorted(three, key=lambda label: worst[label][1])
    if by_core != by_block:
        failures.append(f"the core deck orders {by_core}, the whole block {by_block}")
    for failure in failures:
        print(f"model check: {failure}")
    print("model check: " + ("FAIL" if failures else "pass"))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main([int(word) for word in sys.argv[1:]] or list(range(1, 11))))
