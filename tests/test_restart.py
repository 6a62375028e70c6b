import importlib.util
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
RESTART_SCRIPT = BENCHES / "restart.py"
SCHEMATIC = ROOT / "build" / "netlist" / "vtref.spice"

sys.path.insert(0, str(BENCHES))
spec = importlib.util.spec_from_file_location("restart_bench", RESTART_SCRIPT)
restart = importlib.util.module_from_spec(spec)
spec.loader.exec_module(restart)
bench_common = restart.bench_common

FINAL = 0.70
UNITS = {"code": 20, "r1_units": 12, "r2_units": 56}
SUPPLY = 1.2
OP_HEADER = " vdd v(vref) v(vdd) v(xdut.src2) v(xdut.n3) v(xdut.t31)\n"
WAVE_HEADER = " time v(vref) v(vdd) v(xdut.src2) v(xdut.a) v(xdut.n2d) v(xdut.n3) v(xdut.t31)\n"
N3 = 0.50


def op_text(vref=FINAL, src2=0.055):
    # a running reference at 1.2 V: R2 at R1's current, 56 units above n3
    return OP_HEADER + f" 1.2 {vref} 1.2 {src2} {N3} {N3 + src2 / 12 * 56}\n"


def wave_text(values, stop_us=300, src2=0.055, a=0.45, n2d=0.18):
    # vref as given, the rest of a running block; src2 at the end sets the ladder's state
    step = stop_us / (len(values) - 1)
    rows = []
    for index, value in enumerate(values):
        end = index == len(values) - 1
        r1 = src2 if end else 0.055
        rows.append(f" {index * step * 1e-6:.9e} {value} 1.2 {r1} {a} {n2d} {N3} {N3 + r1 / 12 * 56}\n")
    return WAVE_HEADER + "".join(rows)


def taps_text(base=0.45):
    return " code tap\n" + "".join(f" {code} {base + code * 0.005}\n" for code in range(32))


def settings(tmp_path):
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def fake_ngspice(ops, transients):
    # Each run of a deck takes the next outcome of its list: an exception to raise,
    # None to write nothing, or the text (the op) or texts (waveform, taps) to write.
    ran = []

    def run(folder, deck, label, bench, cpu_seconds):
        folder = Path(folder)
        ran.append(deck)
        outcomes = ops if deck == "restart_op.sp" else transients
        outcome = outcomes[sum(1 for name in ran if name == deck) - 1]
        if isinstance(outcome, Exception):
            raise outcome
        if outcome is None:
            return
        if deck == "restart_op.sp":
            (folder / "restart_op.txt").write_text(outcome)
        else:
            (folder / "restart_wave.txt").write_text(outcome[0])
            (folder / "restart_taps.txt").write_text(outcome[1])
    return run, ran


def judged(tmp_path, monkeypatch, ops, transients):
    run, ran = fake_ngspice(ops, transients)
    monkeypatch.setattr(bench_common, "run_ngspice", run)
    return restart.run(tmp_path, settings(tmp_path), UNITS, SUPPLY), ran


ERROR = bench_common.BenchError("restart: ngspice output line 19 reports 'error'")
DEAD_OP = op_text(vref=0.37, src2=0.0006)


# DECKS
@pytest.mark.parametrize("start", [start for _, start in restart.STARTS])
def test_final_value_deck_holds_the_running_state(tmp_path, start):
    deck = tmp_path / "restart_op.sp"
    fields = {**restart.startup.deck_fields(restart.RESTART, settings(tmp_path), 20), "START": start}
    bench_common.write_deck(restart.OP_DECK, deck, fields)
    text = deck.read_text().splitlines()
    for line in [f".include {restart.startup.RUNNING_STATE}", "Vt2 trim2 vdd 0", "Vt3 trim3 0 0", "Cload vref 0 1p",
                 "wrdata restart_op.txt v(vref) v(vdd) v(xdut.src2) v(xdut.n3) v(xdut.t31)"]:
        assert line in text
    # the start, then the solvers of every deck
    assert text.index(start) < text.index("op") < text.index("* SOLVERS")
    assert not any(line.startswith((".ic", "tran")) for line in text)


@pytest.mark.parametrize("start", [start for _, start in restart.STARTS])
def test_restart_deck_starts_from_the_dip_state(tmp_path, start):
    deck = tmp_path / "restart.sp"
    fields = {**restart.startup.deck_fields(restart.RESTART, settings(tmp_path), 20), "START": start}
    bench_common.write_deck(restart.DECK, deck, fields)
    text = deck.read_text().splitlines()
    for line in [".ic v(xdut.a)=0.59 v(xdut.g)=0.59 v(xdut.vcn)=0.29 v(xdut.su)=0", "Vdd vdd 0 dc {vdd}",
                 "tran 0.2u 300u 0 0.5u", "Cload vref 0 1p", "wrdata restart_taps.txt tap",
                 "wrdata restart_wave.txt " + " ".join(restart.WAVE_NAMES)]:
        assert line in text
    assert text.index(start) < text.index("tran 0.2u 300u 0 0.5u")
    assert not any("running_state" in line or line.strip() == "op" for line in text)


def test_the_starts():
    assert [start for _, start in restart.STARTS] == ["option noopiter", "* Newton run first",
                                                      "option noopiter gminsteps=0"]


# ONE SAMPLE
def test_a_sample_back_within_the_band(tmp_path, monkeypatch):
    values = [0.45] * 40 + [FINAL * 1.02] + [FINAL] * 60
    result, ran = judged(tmp_path, monkeypatch, [op_text()], [(wave_text(values), taps_text())])
    assert ran == ["restart_op.sp", "restart.sp"]
    assert result["final"] == FINAL and result["source"] == "the operating point"
    assert result["start_s"] == pytest.approx(120e-6)
    assert "note" not in result


@pytest.mark.parametrize("end, back", [(FINAL * 1.0099, True), (FINAL * 1.0101, False),
                                       (FINAL * 0.9901, True), (FINAL * 0.9899, False)])
def test_a_sample_at_the_band_edge_at_the_end(tmp_path, monkeypatch, end, back):
    values = [0.45] * 50 + [end] * 51
    result, _ = judged(tmp_path, monkeypatch, [op_text()], [(wave_text(values), taps_text())])
    if back:
        assert result["start_s"] == pytest.approx(147e-6) and "note" not in result
    else:
        # not back at the end: the sample reads as the whole run
        assert result["start_s"] == pytest.approx(300e-6)
        assert "not back" in result["note"]


def test_a_sample_that_stays_off_reads_as_the_whole_run(tmp_path, monkeypatch):
    result, _ = judged(tmp_path, monkeypatch, [op_text()], [(wave_text([0.45] + [0.38] * 100), taps_text())])
    assert result["start_s"] == pytest.approx(300e-6)
    assert result["note"] == "vref ends -45.7 % from its final value, not back"


def test_without_a_final_value_a_dead_end_reads_as_the_whole_run(tmp_path, monkeypatch):
    # every start of the final value lands on the dead state, and so does the transient
    wave = wave_text([0.45] + [0.37] * 100, src2=0.0006)
    result, ran = judged(tmp_path, monkeypatch, [DEAD_OP] * 3, [(wave, taps_text())])
    assert ran == ["restart_op.sp"] * 3 + ["restart.sp"]
    assert result["final"] is None
    assert result["start_s"] == pytest.approx(300e-6)
    assert "off the running reference at the end of the run (V(R1) is 0.0006 V" in result["note"]
    assert len(result["op_failures"]) == 3


def test_without_a_final_value_a_running_end_stands_in(tmp_path, monkeypatch):
    values = [0.45] * 20 + [0.71] * 81
    result, _ = judged(tmp_path, monkeypatch, [ERROR, DEAD_OP, ERROR], [(wave_text(values), taps_text())])
    assert result["final"] == 0.71 and result["source"] == "the end of the run"
    assert result["start_s"] == pytest.approx(57e-6)
    assert [failure.split(":")[0] for failure in result["op_failures"]] == [
        "from gmin stepping", "from a Newton run", "from source stepping"]


def test_a_failed_first_start_of_the_final_value_is_tried_again(tmp_path, monkeypatch):
    result, ran = judged(tmp_path, monkeypatch, [ERROR, op_text()], [(wave_text([FINAL] * 11), taps_text())])
    assert ran == ["restart_op.sp", "restart_op.sp", "restart.sp"]
    assert result["final"] == FINAL and result["start_s"] == 0.0


def test_the_second_start_runs_a_newton_run_first(tmp_path, monkeypatch):
    decks = []

    def run(folder, deck, label, bench, cpu_seconds):
        text = (Path(folder) / deck).read_text()
        decks.append((deck, "* Newton run first" in text))
        if deck == "restart_op.sp":
            if len(decks) == 1:
                raise ERROR
            (Path(folder) / "restart_op.txt").write_text(op_text())
        else:
            (Path(folder) / "restart_wave.txt").write_text(wave_text([FINAL] * 11))
            (Path(folder) / "restart_taps.txt").write_text(taps_text())
    monkeypatch.setattr(bench_common, "run_ngspice", run)
    restart.run(tmp_path, settings(tmp_path), UNITS, SUPPLY)
    assert decks == [("restart_op.sp", False), ("restart_op.sp", True), ("restart.sp", False)]


def test_a_stale_final_value_is_not_read(tmp_path, monkeypatch):
    (tmp_path / "restart_op.txt").write_text(op_text())
    result, _ = judged(tmp_path, monkeypatch, [None] * 3, [(wave_text([FINAL] * 11), taps_text())])
    assert result["source"] == "the end of the run"
    assert all("restart_op.txt is missing" in failure for failure in result["op_failures"])


# NON-PHYSICAL TRANSIENTS
def test_a_transient_below_ground_is_run_again(tmp_path, monkeypatch):
    # the first start put a at -0.52 V, as a review of the bench saw on the schematic
    bad = wave_text([1.05] * 11, a=-0.52)
    result, ran = judged(tmp_path, monkeypatch, [op_text()], [(bad, taps_text()), (wave_text([FINAL] * 11), taps_text())])
    assert ran == ["restart_op.sp", "restart.sp", "restart.sp"]
    assert result["start_s"] == 0.0
    assert len(result["transient_failures"]) == 1
    assert result["transient_failures"][0].startswith("from gmin stepping: v(xdut.a) runs from -0.52")


@pytest.mark.parametrize("n2d, physical", [(-0.049, True), (-0.051, False), (1.249, True), (1.251, False)])
def test_a_node_at_the_edge_of_the_supply(tmp_path, monkeypatch, n2d, physical):
    wave = wave_text([FINAL] * 11, n2d=n2d)
    if physical:
        _, ran = judged(tmp_path, monkeypatch, [op_text()], [(wave, taps_text())])
        assert ran == ["restart_op.sp", "restart.sp"]
    else:
        with pytest.raises(bench_common.BenchError,
                           match="from source stepping: v\\(xdut.n2d\\) runs from .* a non-physical solution"):
            judged(tmp_path, monkeypatch, [op_text()], [(wave, taps_text())] * 3)


def test_taps_below_ground_on_both_starts_fail_the_sample(tmp_path, monkeypatch):
    with pytest.raises(bench_common.BenchError, match="no physical transient.*from gmin stepping: restart: the taps "
                                                      "end between .*; from a Newton run: restart: the taps .*; "
                                                      "from source stepping: restart: the taps"):
        judged(tmp_path, monkeypatch, [op_text()], [(wave_text([FINAL] * 11), taps_text(-0.75))] * 3)


def test_an_ngspice_error_in_the_transient_is_run_again(tmp_path, monkeypatch):
    _, ran = judged(tmp_path, monkeypatch, [op_text()], [ERROR, (wave_text([FINAL] * 11), taps_text())])
    assert ran == ["restart_op.sp", "restart.sp", "restart.sp"]


def test_a_transient_that_overflows_twice_is_solved_by_source_stepping(tmp_path, monkeypatch):
    # seed 7 at tt, -40 C, 1.2 V without N10: both first starts overflowed the
    # string's voltage term in dynamic gmin stepping
    overflow = bench_common.BenchError("restart: ngspice output line 366 reports 'error': Error: 1.0244e+193, "
                                       "2 out of range for ^")
    decks = []
    run, ran = fake_ngspice([op_text()], [overflow, overflow, (wave_text([FINAL] * 11), taps_text())])

    def recording(folder, deck, label, bench, cpu_seconds):
        decks.append((Path(folder) / deck).read_text())
        return run(folder, deck, label, bench, cpu_seconds)
    monkeypatch.setattr(bench_common, "run_ngspice", recording)
    result = restart.run(tmp_path, settings(tmp_path), UNITS, SUPPLY)
    assert ran == ["restart_op.sp"] + ["restart.sp"] * 3
    assert "option noopiter gminsteps=0" in decks[-1].splitlines()
    assert result["start_s"] == 0.0
    assert [failure.split(":")[0] for failure in result["transient_failures"]] == [
        "from gmin stepping", "from a Newton run"]


def test_a_physical_transient_that_stays_off_is_not_run_again(tmp_path, monkeypatch):
    result, ran = judged(tmp_path, monkeypatch, [op_text()],
                         [(wave_text([0.45] + [0.38] * 100), taps_text()), (wave_text([FINAL] * 11), taps_text())])
    assert ran == ["restart_op.sp", "restart.sp"]
    assert result["start_s"] == pytest.approx(300e-6)


# MISSING AND GARBLED FILES
def test_missing_waveform(tmp_path, monkeypatch):
    with pytest.raises(bench_common.BenchError, match="restart_wave.txt is missing"):
        judged(tmp_path, monkeypatch, [op_text()], [None] * 3)


def test_short_waveform(tmp_path, monkeypatch):
    short = (wave_text([FINAL] * 11, stop_us=250), taps_text())
    with pytest.raises(bench_common.BenchError, match="not 0 to 300 us"):
        judged(tmp_path, monkeypatch, [op_text()], [short] * 3)


def test_garbled_waveform(tmp_path, monkeypatch):
    garbled = (wave_text([FINAL] * 11).replace("1.2", "1.2.", 3), taps_text())
    with pytest.raises(bench_common.BenchError, match="not a number"):
        judged(tmp_path, monkeypatch, [op_text()], [garbled] * 3)


def test_waveform_with_the_old_columns(tmp_path, monkeypatch):
    old = (" time v(vref) v(vdd) v(xdut.src2)\n 0 0.7 1.2 0.05\n 3e-4 0.7 1.2 0.05\n", taps_text())
    with pytest.raises(bench_common.BenchError, match="columns"):
        judged(tmp_path, monkeypatch, [op_text()], [old] * 3)


def test_supply_not_at_the_corner_at_the_end(tmp_path, monkeypatch):
    wave = (wave_text([FINAL] * 11).replace(" 1.2 ", " 1.4 "), taps_text())
    with pytest.raises(bench_common.BenchError, match="vdd ends at 1.4 V, not 1.2 V"):
        judged(tmp_path, monkeypatch, [op_text()], [wave])


# HAND CALCULATION ON THE EXTRACTED BLOCK AT SS_COLD
def test_restart_time_by_hand():
    # tests/cases/restart holds sample 1 of the bench at ss_cold, -40 C, 1.2 V on the
    # extracted block, the waveform thinned to every fifth point and its last. The last
    # point more than 1 % from the final value of restart_op.txt was read with awk
    # (tests/cases/restart/reading.txt gives the command and what it printed), on the
    # thinned file and on the whole one alike.
    cases = ROOT / "tests" / "cases" / "restart"
    reading = dict(line.split(" = ") for line in (cases / "reading.txt").read_text().splitlines() if " = " in line)
    final = restart.startup.check_running(restart.startup.read_op(cases / "restart_op.txt"), UNITS, SUPPLY)
    wave = restart.startup.read_waveform(cases / "restart_wave.txt", restart.RESTART.stop_s, restart.WAVE_NAMES)
    restart.check_nodes(wave, SUPPLY)
    result = restart.judge(wave, UNITS, SUPPLY, final)
    assert final == float(reading["final"])
    assert result["start_s"] == pytest.approx(float(reading["last outside"]), abs=1e-15)
    assert "note" not in result


# THE KIT'S NGSPICE SETTINGS
def test_kit_settings():
    text = bench_common.spiceinit()
    assert text.splitlines()[0] == "set num_threads=1"
    assert "set ngbehavior=hsa" in text.splitlines()


def test_kit_settings_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(bench_common.BenchError, match="PDK_ROOT is not set"):
        bench_common.spiceinit()


def test_kit_settings_missing(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(bench_common.BenchError, match="spinit is missing"):
        bench_common.spiceinit()


def test_kit_settings_without_the_compatibility_mode(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    path = tmp_path / bench_common.KIT_SPINIT
    path.parent.mkdir(parents=True)
    path.write_text("* nokit\nset ng_nomodcheck\n")
    with pytest.raises(bench_common.BenchError, match="does not set ngbehavior=hsa"):
        bench_common.spiceinit()


# BENCH BEFORE NGSPICE
def test_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert restart.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


# WHOLE BENCH ON THE SCHEMATIC
def test_bench_on_the_schematic(tmp_path, command_bench, figures_of):
    result = command_bench(tmp_path, RESTART_SCRIPT, SCHEMATIC, 27)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert set(figures) == {"t_restart_us", "final_v", "end_v"}
    assert 0 <= figures["t_restart_us"] < 200
    assert 0.6 < figures["final_v"] < 0.75
    assert abs(figures["end_v"] - figures["final_v"]) <= 0.01 * figures["final_v"]
    assert "from the operating point" in result.stderr
