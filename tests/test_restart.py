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
OP_HEADER = " vdd v(vref) v(vdd) v(xdut.src2) v(xdut.n3) v(xdut.t31)\n"
WAVE_HEADER = " time v(vref) v(vdd) v(xdut.src2)\n"


def op_text(vref=FINAL, src2=0.055):
    # a running reference at 1.2 V: R2 at R1's current, 56 units above n3
    n3 = 0.50
    return OP_HEADER + f" 1.2 {vref} 1.2 {src2} {n3} {n3 + src2 / 12 * 56}\n"


def wave_text(values, stop_us=300):
    step = stop_us / (len(values) - 1)
    return WAVE_HEADER + "".join(f" {index * step * 1e-6:.9e} {value} 1.2 0.05\n" for index, value in enumerate(values))


def taps_text():
    return " code tap\n" + "".join(f" {code} {0.45 + code * 0.005}\n" for code in range(32))


def fake_ngspice(op=None, wave=None, taps=None):
    # writes what each deck would, and records the decks that ran
    ran = []

    def run(folder, deck, label, bench, cpu_seconds):
        ran.append(deck)
        folder = Path(folder)
        if deck == "restart_op.sp" and op is not None:
            (folder / "restart_op.txt").write_text(op)
        if deck == "restart.sp":
            if wave is not None:
                (folder / "restart_wave.txt").write_text(wave)
            if taps is not None:
                (folder / "restart_taps.txt").write_text(taps)
    return run, ran


def settings(tmp_path):
    return {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}


def judged(tmp_path, monkeypatch, **files):
    run, ran = fake_ngspice(**files)
    monkeypatch.setattr(bench_common, "run_ngspice", run)
    return restart.run(tmp_path, settings(tmp_path), UNITS, 1.2), ran


# DECKS
def test_final_value_deck_holds_the_running_state(tmp_path):
    deck = tmp_path / "restart_op.sp"
    bench_common.write_deck(restart.OP_DECK, deck, restart.startup.deck_fields(restart.RESTART, settings(tmp_path), 20))
    text = deck.read_text().splitlines()
    for line in [f".include {restart.startup.RUNNING_STATE}", "Vt2 trim2 vdd 0", "Vt3 trim3 0 0", "Cload vref 0 1p",
                 "wrdata restart_op.txt v(vref) v(vdd) v(xdut.src2) v(xdut.n3) v(xdut.t31)"]:
        assert line in text
    assert not any(line.startswith((".ic", "tran")) for line in text)


def test_restart_deck_starts_from_the_dip_state(tmp_path):
    deck = tmp_path / "restart.sp"
    bench_common.write_deck(restart.DECK, deck, restart.startup.deck_fields(restart.RESTART, settings(tmp_path), 20))
    text = deck.read_text().splitlines()
    for line in [".ic v(xdut.a)=0.59 v(xdut.g)=0.59 v(xdut.vcn)=0.29 v(xdut.su)=0", "Vdd vdd 0 dc {vdd}",
                 "option noopiter", "tran 0.2u 300u 0 0.5u", "Cload vref 0 1p",
                 "wrdata restart_wave.txt v(vref) v(vdd) v(xdut.src2)", "wrdata restart_taps.txt tap"]:
        assert line in text
    assert not any("running_state" in line or line.strip() == "op" for line in text)


# ONE SAMPLE
def test_a_sample_back_within_the_band(tmp_path, monkeypatch):
    values = [0.45] * 40 + [FINAL * 1.02] + [FINAL] * 60
    result, ran = judged(tmp_path, monkeypatch, op=op_text(), wave=wave_text(values), taps=taps_text())
    assert ran == ["restart_op.sp", "restart.sp"]
    assert result["final"] == FINAL
    assert result["start_s"] == pytest.approx(120e-6)


@pytest.mark.parametrize("end, fails", [(FINAL * 1.0099, False), (FINAL * 1.0101, True),
                                        (FINAL * 0.9901, False), (FINAL * 0.9899, True)])
def test_a_sample_at_the_band_edge_at_the_end(tmp_path, monkeypatch, end, fails):
    values = [0.45] * 50 + [end] * 51
    if fails:
        with pytest.raises(bench_common.BenchError, match="did not settle"):
            judged(tmp_path, monkeypatch, op=op_text(), wave=wave_text(values), taps=taps_text())
    else:
        result, _ = judged(tmp_path, monkeypatch, op=op_text(), wave=wave_text(values), taps=taps_text())
        assert result["start_s"] == pytest.approx(147e-6)


def test_a_sample_that_stays_off_fails(tmp_path, monkeypatch):
    with pytest.raises(bench_common.BenchError, match="vref ends at 0.38 V, -45.7 % .* did not settle"):
        judged(tmp_path, monkeypatch, op=op_text(), wave=wave_text([0.45] + [0.38] * 100), taps=taps_text())


def test_a_final_value_off_the_running_reference_fails_before_the_transient(tmp_path, monkeypatch):
    with pytest.raises(bench_common.BenchError, match="V\\(R1\\) is 0.0006 V .* not the running reference"):
        judged(tmp_path, monkeypatch, op=op_text(vref=0.37, src2=0.0006), wave=wave_text([FINAL] * 11),
               taps=taps_text())


# MISSING AND GARBLED FILES
def test_missing_final_value(tmp_path, monkeypatch):
    with pytest.raises(bench_common.BenchError, match="restart_op.txt is missing"):
        judged(tmp_path, monkeypatch, wave=wave_text([FINAL] * 11), taps=taps_text())


def test_missing_waveform(tmp_path, monkeypatch):
    with pytest.raises(bench_common.BenchError, match="restart_wave.txt is missing"):
        judged(tmp_path, monkeypatch, op=op_text(), taps=taps_text())


def test_short_waveform(tmp_path, monkeypatch):
    with pytest.raises(bench_common.BenchError, match="not 0 to 300 us"):
        judged(tmp_path, monkeypatch, op=op_text(), wave=wave_text([FINAL] * 11, stop_us=250), taps=taps_text())


def test_garbled_waveform(tmp_path, monkeypatch):
    wave = wave_text([FINAL] * 11).replace("1.2", "1.2.", 3)
    with pytest.raises(bench_common.BenchError, match="not a number"):
        judged(tmp_path, monkeypatch, op=op_text(), wave=wave, taps=taps_text())


def test_stale_files_are_removed_first(tmp_path, monkeypatch):
    (tmp_path / "restart_wave.txt").write_text(wave_text([FINAL] * 11))
    with pytest.raises(bench_common.BenchError, match="restart_wave.txt is missing"):
        judged(tmp_path, monkeypatch, op=op_text(), taps=taps_text())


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
