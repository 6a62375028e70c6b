import ast
import importlib.util
import sys
import tomllib
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
BOX_SCRIPT = ROOT / "benches" / "box.py"
COMMON_MODULE = ROOT / "benches" / "bench_common.py"
CASES = ROOT / "tests" / "cases" / "box"
LIMITS = ROOT / "signoff" / "vtref.limits.toml"
SCHEMATIC = ROOT / "build" / "netlist" / "vtref.spice"

spec = importlib.util.spec_from_file_location("box_bench", BOX_SCRIPT)
box = importlib.util.module_from_spec(spec)
spec.loader.exec_module(box)

TABLE = {"ratio": 3.75, "r1_units": 12, "r2_base_units": 25, "taps": 32}
TRIM_TABLE = """corner,column,figure,value,unit,source
all,all,r1_units,12,units,test
all,all,r2_base_units,25,units,test
all,all,taps,32,taps,test
tt,simulated,ratio,3.75,,test
"""

# Temperatures of the sweep files in tests/cases/box, thinned to 15 C steps
THINNED = {
    "hot": [27, 42, 57, 72, 87, 102, 117, 125],
    "cold": [27, 12, -3, -18, -33, -40],
}


def spec_max(name):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["name"] == name)


def running_columns(temperatures, taps=32, tap_values=None, vdd=1.4):
    # A running reference: 66 mV on R1, 5.5 mV a unit on R2, N3 at 0.43 V
    count = len(temperatures)
    columns = {
        "temperature": list(temperatures),
        "v(xdut.src2)": [0.066] * count,
        "v(xdut.n3)": [0.43] * count,
        "v(vdd)": [vdd] * count,
    }
    for code in range(taps):
        columns[box.tap(code)] = [0.43 + 0.0055 * (25 + code)] * count
    for code, values in (tap_values or {}).items():
        columns[box.tap(code)] = list(values)
    return columns


def synthetic_sweeps(box_of_code, typical=0.68):
    # Each code moves linearly with temperature from -40 to 125 C and not with supply,
    # so its box is exactly the given percentage of its value at 27 C
    sweeps = {}
    for supply in box.SUPPLIES:
        for direction, temperatures in THINNED.items():
            values = {
                code: [typical * (1 + spread / 100 * (temperature - 27) / 165) for temperature in temperatures]
                for code, spread in box_of_code.items()
            }
            sweeps[supply, direction] = running_columns(temperatures, tap_values=values)
    return sweeps


def write_table(path, text=TRIM_TABLE):
    path.write_text(text)
    return path


# STANDARD LIBRARY ONLY
@pytest.mark.parametrize("script", [BOX_SCRIPT, COMMON_MODULE])
def test_bench_imports_only_the_standard_library(script):
    tree = ast.parse(script.read_text())
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            modules.add(node.module.split(".")[0])
    modules.discard(COMMON_MODULE.stem)
    assert modules <= sys.stdlib_module_names, modules - sys.stdlib_module_names


# MINIMUM AND MAXIMUM OF A CODE
@pytest.mark.parametrize(
    "values, low, high",
    [
        ([0.701, 0.690, 0.695, 0.683], 0.683, 0.701),
        ([0.683, 0.695, 0.690, 0.701], 0.683, 0.701),
    ],
)
def test_extremes_with_the_extreme_first_and_last(values, low, high):
    sweeps = {(1.4, "hot"): running_columns([27, 60, 90, 125], tap_values={7: values})}
    assert box.tap_extremes(sweeps, 7) == (low, high)


def test_extremes_across_sweeps():
    sweeps = {
        (1.2, "hot"): running_columns([27, 125], tap_values={3: [0.650, 0.662]}),
        (1.6, "cold"): running_columns([27, -40], tap_values={3: [0.652, 0.641]}),
    }
    assert box.tap_extremes(sweeps, 3) == (0.641, 0.662)


# BEST CODE
def test_best_code_first():
    assert box.best_code([0.8] + [1.0 + code / 100 for code in range(1, 32)]) == 0


def test_best_code_last():
    assert box.best_code([2.0 - code / 100 for code in range(31)] + [0.9]) == 31


def test_best_code_tie_takes_the_lower_code():
    values = [1.3] * 32
    values[12] = values[19] = 1.1
    assert box.best_code(values) == 12


def test_best_code_from_swept_boxes():
    spreads = {code: 2.0 for code in range(32)}
    spreads[9] = 1.2
    spreads[23] = 1.2
    boxes = box.boxes(synthetic_sweeps(spreads), 32)
    assert box.best_code(boxes) == 9
    assert boxes[9] == pytest.approx(1.2, rel=1e-9)


# LIMITS ONE STEP PAST
def test_box_just_past_its_limit():
    limit = spec_max("box_variation")
    spreads = {code: 3.0 for code in range(32)}
    spreads[17] = 1.51
    boxes = box.boxes(synthetic_sweeps(spreads), 32)
    best = box.best_code(boxes)
    assert best == 17
    assert boxes[best] == pytest.approx(1.51, rel=1e-9)
    assert boxes[best] > limit


@pytest.mark.parametrize("offset, over", [(1.01, True), (0.99, False), (-1.01, True), (-0.99, False)])
def test_ratio_error_around_one_step(offset, over):
    limit = spec_max("ratio_agreement")
    best = 10
    ratio = (TABLE["r2_base_units"] + best + offset) / TABLE["r1_units"]
    steps = box.ratio_error_steps(ratio, best, TABLE)
    assert steps == pytest.approx(abs(offset), rel=1e-9)
    assert (steps > limit) is over


# PREDICTED CODE AND TRIM BITS
@pytest.mark.parametrize("ratio, code", [(3.75, 20), (3.7083, 19), (3.7499, 20), (1.0, 0), (9.0, 31)])
def test_predicted_code(ratio, code):
    assert box.predicted_code(ratio, TABLE) == code


def test_trim_bits_of_code_20():
    assert box.trim_sources(20) == {"TRIM0": "0", "TRIM1": "0", "TRIM2": "{vdd}", "TRIM3": "0", "TRIM4": "{vdd}"}


# TRIM TABLE
def test_trim_table_read(tmp_path):
    table = box.read_trim_table(write_table(tmp_path / "trim.csv"), "tt")
    assert table == TABLE


def test_trim_table_missing(tmp_path):
    with pytest.raises(box.BoxError, match="no trim table"):
        box.read_trim_table(tmp_path / "absent.csv", "tt")


def test_trim_table_missing_corner_row(tmp_path):
    with pytest.raises(box.BoxError, match="no row ss_cold,simulated,ratio"):
        box.read_trim_table(write_table(tmp_path / "trim.csv"), "ss_cold")


def test_trim_table_missing_units_row(tmp_path):
    text = TRIM_TABLE.replace("all,all,r2_base_units,25,units,test\n", "")
    with pytest.raises(box.BoxError, match="no row all,all,r2_base_units"):
        box.read_trim_table(write_table(tmp_path / "trim.csv", text), "tt")


@pytest.mark.parametrize("value", ["nan", "inf", "", "3.7x"])
def test_trim_table_ratio_not_a_finite_number(tmp_path, value):
    text = TRIM_TABLE.replace("tt,simulated,ratio,3.75", f"tt,simulated,ratio,{value}")
    with pytest.raises(box.BoxError, match="not (a number|finite)"):
        box.read_trim_table(write_table(tmp_path / "trim.csv", text), "tt")


# NETLIST AGAINST THE TABLE
def test_netlist_agrees(tmp_path):
    netlist = tmp_path / "vtref.spice"
    netlist.write_text("* cells\n.param vtref_r1_units=12 vtref_r2_units=56 vtref_nominal_code=20\n")
    units = box.netlist_units(netlist)
    assert units == {"vtref_r1_units": 12, "vtref_r2_units": 56}
    box.check_netlist(units, TABLE)


def test_netlist_disagrees(tmp_path):
    netlist = tmp_path / "vtref.spice"
    netlist.write_text("* cells\n.param vtref_r1_units=12\n+ vtref_r2_units=57 vtref_nominal_code=20\n")
    with pytest.raises(box.BoxError, match="vtref_r2_units=57"):
        box.check_netlist(box.netlist_units(netlist), TABLE)


@pytest.mark.parametrize("text", ["* parameters\n", "* parameters\n.param vtref_r1_units=12\n"])
def test_parameters_without_units_fail(tmp_path, text):
    parameters = tmp_path / "vtref_params.spice"
    parameters.write_text(text)
    with pytest.raises(box.BoxError, match="no vtref_r[12]_units"):
        box.check_netlist(box.netlist_units(parameters), TABLE)


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(box.BoxError, match="gurvtr netlist writes it"):
        box.netlist_units(tmp_path / "vtref_params.spice")


# NGSPICE RESULTS
def copy_case(tmp_path, name="sweep_1.4_hot.txt"):
    path = tmp_path / name
    path.write_text((CASES / name).read_text())
    return path


def test_data_file_missing(tmp_path):
    with pytest.raises(box.BoxError, match="missing"):
        box.read_wrdata(tmp_path / "sweep_1.4_hot.txt", box.vectors(32), THINNED["hot"])


def test_data_file_not_a_number(tmp_path):
    path = copy_case(tmp_path)
    lines = path.read_text().splitlines()
    lines[3] = lines[3].replace("e-01", "?-01", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(box.BoxError, match="line 4"):
        box.read_wrdata(path, box.vectors(32), THINNED["hot"])


def test_data_file_nan(tmp_path):
    path = copy_case(tmp_path)
    lines = path.read_text().splitlines()
    fields = lines[2].split()
    fields[5] = "nan"
    lines[2] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(box.BoxError, match="not finite"):
        box.read_wrdata(path, box.vectors(32), THINNED["hot"])


def test_data_file_short(tmp_path):
    path = copy_case(tmp_path)
    path.write_text("\n".join(path.read_text().splitlines()[:-2]) + "\n")
    with pytest.raises(box.BoxError, match="6 points, not 8"):
        box.read_wrdata(path, box.vectors(32), THINNED["hot"])


def test_data_file_cut_mid_line(tmp_path):
    path = copy_case(tmp_path)
    text = path.read_text()
    path.write_text(text[: len(text) - 200])
    with pytest.raises(box.BoxError, match="fields"):
        box.read_wrdata(path, box.vectors(32), THINNED["hot"])


def test_data_file_wrong_columns(tmp_path):
    path = copy_case(tmp_path)
    with pytest.raises(box.BoxError, match="columns"):
        box.read_wrdata(path, box.vectors(31), THINNED["hot"])


def test_dead_reference(tmp_path):
    # Everything near ground, as from a sweep that found the dead state
    path = copy_case(tmp_path)
    lines = path.read_text().splitlines()
    dead = [lines[0]]
    for line in lines[1:]:
        fields = line.split()
        dead.append(" ".join([fields[0]] + ["1.0e-06"] * (len(fields) - 2) + [fields[-1]]))
    path.write_text("\n".join(dead) + "\n")
    columns = box.read_wrdata(path, box.vectors(32), THINNED["hot"])
    with pytest.raises(box.BoxError, match="V\\(R1\\).*not the running reference"):
        box.check_running(columns, TABLE, "1.4 V")


@pytest.mark.parametrize(
    "node, value, message",
    [
        ("v(xdut.src2)", 0.015, "V\\(R1\\) is 0.015 V"),
        ("v(xdut.src2)", 0.09, "R2 carries"),
        ("v(xdut.t31)", 1.4, "R2 carries|reaches vdd"),
        ("v(xdut.t0)", 0.42, "tap 0 is not above n3"),
        ("v(xdut.t14)", 0.66, "tap 15 is below tap 14"),
    ],
)
def test_running_state_tests(node, value, message):
    columns = running_columns([27, 60, 125])
    box.check_running(columns, TABLE, "1.4 V")
    columns[node][1] = value
    with pytest.raises(box.BoxError, match=f"({message}).*60 C, not the running reference"):
        box.check_running(columns, TABLE, "1.4 V")


# SOLVERS
@pytest.mark.parametrize("temperatures, line", [([28], "dc temp 28 28 1"), ([27, 28, 29], "dc temp 27 29 1"),
                                                  ([27, 26, 25], "dc temp 27 25 -1"), ([27, -40], "dc temp 27 -40 -67")])
def test_sweep_line(temperatures, line):
    assert box.sweep_line(temperatures) == line


def test_the_sweep_decks_hold_the_sweeps_and_retries(tmp_path, monkeypatch):
    written = {}
    monkeypatch.setattr(box, "run_ngspice", lambda folder, deck, label: None)
    monkeypatch.setattr(box, "read_wrdata", lambda path, names, temperatures: running_columns(temperatures))
    monkeypatch.setattr(box, "write_deck", lambda template, path, fields: written.setdefault(path.name, fields))
    monkeypatch.setattr(box, "deck_fields", lambda settings, code, taps: {})
    box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")
    assert written == {"sweep_1.6_hot.sp": {"SOLVER": "", "POINTS": "alterparam vdd=1.6\nreset\ndc temp 27 29 1\n"
                                            f"wrdata sweep_1.6_hot.txt {' '.join(box.vectors(32))}"}}


def fake_ngspice(monkeypatch, sweep, retries, failing=()):
    """The sweep file gives sweep (or its run raises it), a part gives a running
    reference unless its label is in failing, and a retry file gives retries[solver]
    at its temperature (or its run raises the BoxError that stands there)."""
    calls = []

    def run(folder, deck, label):
        calls.append(label)
        if label == "sweep 1.6 V hot" and isinstance(sweep, Exception):
            raise sweep
        if label in failing:
            raise box.BoxError(f"{label} stopped")
        for solver, outcome in retries.items():
            if label.endswith(f"({solver})") and isinstance(outcome, Exception):
                raise outcome

    def read(path, names, temperatures):
        name = Path(path).name
        if name == "sweep_1.6_hot.txt":
            return {vector: list(values) for vector, values in sweep.items()}
        if "_part" in name:
            return running_columns(temperatures)
        solver = {"newton": "newton", "gmin": "gmin stepping", "source": "source stepping"}[name.split("_")[3]]
        columns = running_columns(temperatures)
        columns["v(vref)"] = [0.68]
        for vector, value in retries[solver].items():
            columns[vector] = [value]
        return columns

    monkeypatch.setattr(box, "run_ngspice", run)
    monkeypatch.setattr(box, "read_wrdata", read)
    monkeypatch.setattr(box, "write_deck", lambda template, path, fields: None)
    monkeypatch.setattr(box, "deck_fields", lambda settings, code, taps: {})
    return calls


FILES = {(1.6, "hot"): ("sweep_1.6_hot.txt", [27, 28, 29], box.vectors(32))}


def test_a_point_missed_by_the_sweep_is_solved_afresh(tmp_path, monkeypatch):
    sweep = running_columns([27, 28, 29])
    sweep["v(xdut.src2)"][1] = -0.9
    calls = fake_ngspice(monkeypatch, sweep, {"newton": {"v(xdut.src2)": 0.0667}})
    result = box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")
    assert calls == ["sweep 1.6 V hot", "sweep 1.6 V hot (newton)"]
    assert result[1.6, "hot"]["v(xdut.src2)"] == [0.066, 0.0667, 0.066]


def test_the_next_solver_takes_a_point_that_newton_misses_again(tmp_path, monkeypatch):
    sweep = running_columns([27, 28, 29])
    sweep["v(xdut.src2)"][2] = -0.9
    calls = fake_ngspice(monkeypatch, sweep, {"newton": {"v(xdut.src2)": -0.8}, "gmin stepping": {"v(xdut.src2)": 0.0671}})
    result = box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")
    assert calls == ["sweep 1.6 V hot", "sweep 1.6 V hot (newton)", "sweep 1.6 V hot (gmin stepping)"]
    assert result[1.6, "hot"]["v(xdut.src2)"] == [0.066, 0.066, 0.0671]


def test_a_solver_that_ngspice_stops_hands_over(tmp_path, monkeypatch):
    sweep = running_columns([27, 28, 29])
    sweep["v(xdut.src2)"][0] = -0.9
    calls = fake_ngspice(monkeypatch, sweep, {"newton": box.BoxError("ngspice reports 'error'"),
                                              "gmin stepping": {"v(xdut.src2)": 0.0665}})
    result = box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")
    assert calls == ["sweep 1.6 V hot", "sweep 1.6 V hot (newton)", "sweep 1.6 V hot (gmin stepping)"]
    assert result[1.6, "hot"]["v(xdut.src2)"][0] == 0.0665


def test_a_point_that_no_solver_finds_fails_with_every_reason(tmp_path, monkeypatch):
    sweep = running_columns([27, 28, 29])
    sweep["v(xdut.src2)"][1] = -0.9
    fake_ngspice(monkeypatch, sweep, {"newton": {"v(xdut.src2)": -0.9}, "gmin stepping": box.BoxError("stopped"),
                                      "source stepping": {"v(xdut.src2)": 0.001}})
    with pytest.raises(box.BoxError, match="sweep 1.6 V hot: V\\(R1\\) is -0.9 V.*newton: V\\(R1\\).*gmin stepping: stopped; "
                                           "source stepping: V\\(R1\\) is 0.001 V at 1.6 V, 28 C"):
        box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")


def test_a_sweep_that_ngspice_stops_is_swept_again_in_parts(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, box.BoxError("ngspice output line 60 reports 'error'"), {})
    result = box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")
    assert calls == ["sweep 1.6 V hot", "sweep 1.6 V hot part 0"]
    assert result[1.6, "hot"]["v(xdut.src2)"] == [0.066] * 3


def test_a_part_that_ngspice_stops_is_solved_afresh_point_by_point(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, box.BoxError("ngspice output line 60 reports 'error'"),
                         {"newton": {"v(xdut.src2)": 0.0668}}, failing=["sweep 1.6 V hot part 0"])
    result = box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")
    assert calls == ["sweep 1.6 V hot", "sweep 1.6 V hot part 0", "sweep 1.6 V hot (newton)"]
    assert result[1.6, "hot"]["v(xdut.src2)"] == [0.0668] * 3
    assert result[1.6, "hot"]["temperature"] == [27, 28, 29]


def test_a_file_with_more_stray_points_than_the_limit_is_not_retried(tmp_path, monkeypatch):
    temperatures = list(range(27, 27 + box.RETRY_POINTS + 2))
    sweep = running_columns(temperatures)
    for point in range(box.RETRY_POINTS + 1):
        sweep["v(xdut.src2)"][point] = 0.001
    calls = fake_ngspice(monkeypatch, sweep, {"newton": {}})
    files = {(1.6, "hot"): ("sweep_1.6_hot.txt", temperatures, box.vectors(32))}
    with pytest.raises(box.BoxError, match="V\\(R1\\) is 0.001 V at 1.6 V, 27 C"):
        box.solve(tmp_path, "sweep", {}, 20, TABLE, files, "")
    assert calls == ["sweep 1.6 V hot"]


def test_a_file_with_stray_points_up_to_the_limit_is_retried(tmp_path, monkeypatch):
    temperatures = list(range(27, 27 + box.RETRY_POINTS + 2))
    sweep = running_columns(temperatures)
    for point in range(box.RETRY_POINTS):
        sweep["v(xdut.src2)"][point] = 0.001
    calls = fake_ngspice(monkeypatch, sweep, {"newton": {}})
    files = {(1.6, "hot"): ("sweep_1.6_hot.txt", temperatures, box.vectors(32))}
    box.solve(tmp_path, "sweep", {}, 20, TABLE, files, "")
    assert calls == ["sweep 1.6 V hot", "sweep 1.6 V hot (newton)"]


def test_a_clean_sweep_runs_no_retry(tmp_path, monkeypatch):
    calls = fake_ngspice(monkeypatch, running_columns([27, 28, 29]), {})
    box.solve(tmp_path, "sweep", {}, 20, TABLE, FILES, "")
    assert calls == ["sweep 1.6 V hot"]


def test_tap_at_vdd():
    columns = running_columns([27, 125], vdd=0.6)
    with pytest.raises(box.BoxError, match="reaches vdd"):
        box.check_running(columns, TABLE, "0.6 V")


@pytest.mark.parametrize(
    "line",
    [
        "Error: unknown subckt: xdut vdd 0 vref vtrf",
        "fatal error in model",
        "doAnalyses: TRAN:  Timestep too small",
        "Could not find a valid modelname",
        "no such device",
        "simulation(s) aborted",
    ],
)
def test_ngspice_failure_lines(line):
    with pytest.raises(box.BoxError, match="sweep: ngspice output line 2"):
        box.bench_common.check_output(f"Circuit: * vtref\n{line}\n", "sweep")


def test_ngspice_exit_status(tmp_path):
    (tmp_path / "quit.sp").write_text("* exits with status 1\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n")
    with pytest.raises(box.BoxError, match="status 1"):
        box.run_ngspice(tmp_path, "quit.sp", "quit")
    assert (tmp_path / ".spiceinit").read_text() == box.bench_common.spiceinit()


def test_ngspice_out_of_cpu_time(tmp_path, monkeypatch):
    monkeypatch.setattr(box, "CPU_SECONDS", 1)
    (tmp_path / "forever.sp").write_text((ROOT / "tests" / "cases" / "rc_forever.spice").read_text())
    with pytest.raises(box.BoxError, match="1 s of CPU time"):
        box.run_ngspice(tmp_path, "forever.sp", "forever")


def test_mux_error():
    confirms = {
        (1.2, "cold"): running_columns([27, -40], tap_values={20: [0.68, 0.67]}),
        (1.6, "hot"): running_columns([27, 125], tap_values={20: [0.68, 0.69]}),
    }
    for columns in confirms.values():
        columns["v(vref)"] = [value + 2e-5 for value in columns[box.tap(20)]]
    assert box.check_mux(confirms, 20) == pytest.approx(2e-5, rel=1e-6)

    confirms[1.6, "hot"]["v(vref)"][1] -= 1.5e-4
    assert box.mux_error(confirms, 20) == pytest.approx(1.3e-4, rel=1e-6)
    with pytest.raises(box.BoxError, match="0.13 mV from tap 20 through the mux"):
        box.check_mux(confirms, 20)


# HAND CALCULATION ON THE SCHEMATIC AT TT
def test_box_by_hand():
    # Tap 20 of the sweep files in tests/cases/box (the tt schematic run, thinned to
    # 15 C steps), read with awk over column 24 of all six files: the maximum at 1.6 V
    # and 125 C, the minimum at 1.2 V and 27 C, and the typical from the 27 C row of
    # sweep_1.4_hot.txt.
    high = 6.87411878e-01
    low = 6.80397092e-01
    typical = 6.80847596e-01

    sweeps = {}
    for supply in box.SUPPLIES:
        for direction, temperatures in THINNED.items():
            path = CASES / box.sweep_file(supply, direction)
            columns = box.read_wrdata(path, box.vectors(32), temperatures)
            box.check_running(columns, TABLE, f"{supply:g} V")
            sweeps[supply, direction] = columns

    boxes = box.boxes(sweeps, 32)
    assert boxes[20] == pytest.approx((high - low) / typical * 100, rel=1e-6)
    assert box.typical(sweeps, 20) == typical


# BENCH BEFORE NGSPICE
@pytest.mark.parametrize(
    "table, parameters, message",
    [
        ("absent.csv", ".param vtref_r1_units=12 vtref_r2_units=56\n", "no trim table"),
        ("trim.csv", ".param vtref_r1_units=11 vtref_r2_units=56\n", "vtref_r1_units=11, the trim table gives 12"),
        ("trim.csv", None, "vtref_params.spice is missing"),
    ],
)
def test_bench_stops_before_ngspice(tmp_path, monkeypatch, capsys, table, parameters, message):
    write_table(tmp_path / "trim.csv")
    (tmp_path / "header.spice").write_text("* nokit\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    if parameters is not None:
        (tmp_path / "vtref_params.spice").write_text("* parameters\n" + parameters)
    monkeypatch.setattr(box.bench_common, "PARAMETERS", tmp_path / "vtref_params.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert box.main(["--trim-table", str(tmp_path / table)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err
    assert not (tmp_path / "sweep.sp").exists()


def test_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert box.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


# WHOLE BENCH ON THE SCHEMATIC
def run_bench(tmp_path, netlist, command_bench):
    table = write_table(tmp_path / "trim.csv")
    return command_bench(tmp_path, BOX_SCRIPT, netlist, 27, ["--trim-table", str(table)])


def test_bench_on_the_schematic(tmp_path, command_bench, figures_of):
    result = run_bench(tmp_path, SCHEMATIC, command_bench)
    assert result.returncode == 0, result.stderr

    figures = figures_of(result.stdout)
    assert set(figures) == {"box_pct", "best_code", "ratio_error_steps", "vref_typ_v", "predicted_code", "mux_error_mv"}
    assert 0 <= figures["best_code"] <= 31 and figures["best_code"] == int(figures["best_code"])
    assert 0.6 <= figures["vref_typ_v"] <= 0.75
    assert 0 < figures["box_pct"] < 5
    assert figures["predicted_code"] == 20
    assert 0 <= figures["mux_error_mv"] <= 0.1


def test_bench_refuses_a_reference_that_does_not_run(tmp_path, command_bench):
    # R1 cut from N2's source, so R2 no longer carries R1's current
    text = SCHEMATIC.read_text() if SCHEMATIC.is_file() else ""
    assert "XR1_1 src2 r1_1 vss" in text, f"{SCHEMATIC} is missing or holds no XR1_1"
    broken = tmp_path / "vtref_r1_cut.spice"
    broken.write_text(text.replace("XR1_1 src2 r1_1 vss", "XR1_1 vss r1_1 vss"))

    result = run_bench(tmp_path, broken, command_bench)
    assert result.returncode != 0
    assert "not the running reference" in result.stderr
    assert result.stdout == ""
