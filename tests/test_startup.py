import ast
import importlib.util
import math
import sys
from pathlib import Path

import pytest


ROOT = Path(__file__).resolve().parents[1]
STARTUP_SCRIPT = ROOT / "benches" / "startup.py"
CASES = ROOT / "tests" / "cases" / "startup"
SCHEMATIC = ROOT / "build" / "netlist" / "vtref.spice"

spec = importlib.util.spec_from_file_location("startup_bench", STARTUP_SCRIPT)
startup = importlib.util.module_from_spec(spec)
spec.loader.exec_module(startup)

FINAL = 0.68
UNITS = {"code": 20, "r1_units": 12, "r2_units": 56}
WAVE_HEADER = " time            v(vref)         v(vdd)          v(xdut.src2)\n"


def running_op(**changes):
    # A running reference at 1.4 V: 66 mV on R1 and 5.5 mV a unit on R2 above n3
    op = {
        "v(vref)": FINAL,
        "v(vdd)": 1.4,
        "v(xdut.src2)": 0.066,
        "v(xdut.n3)": 0.43,
        "v(xdut.t31)": 0.43 + 0.0055 * 56,
    }
    op.update(changes)
    return op


def settling(times_us, tau_us, start=0.0, delay_us=0.0):
    # vref approaching FINAL from start, exponentially after delay_us
    return [start if t < delay_us else FINAL + (start - FINAL) * math.exp(-(t - delay_us) / tau_us) for t in times_us]


def write_wave(path, rows):
    path.write_text(WAVE_HEADER + "".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def ramp_rows(stop_us=500, step_us=1, vref=None):
    times = [index * step_us for index in range(int(stop_us / step_us) + 1)]
    values = vref or settling(times, 5, delay_us=10)
    return [(t * 1e-6, value, min(t / 10, 1) * 1.4, 0.066) for t, value in zip(times, values)]


# STANDARD LIBRARY ONLY
def test_bench_imports_only_the_standard_library():
    tree = ast.parse(STARTUP_SCRIPT.read_text())
    modules = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            modules.update(alias.name.split(".")[0] for alias in node.names)
        elif isinstance(node, ast.ImportFrom):
            modules.add(node.module.split(".")[0])
    modules.discard("bench_common")
    assert modules <= sys.stdlib_module_names, modules - sys.stdlib_module_names


# START TIME ON SYNTHETIC WAVEFORMS
def test_entering_the_band_from_below():
    # 0.68 (1 - exp(-t/5 us)) is 1 % low at t = 5 ln(100) = 23.03 us, so 23 us is the last point outside
    times = [float(t) for t in range(101)]
    vref = settling(times, 5)
    assert startup.start_time(times, vref, FINAL) == 23.0


def test_entering_the_band_from_above():
    # Down from 1.0 V: 0.32 exp(-t/5 us) is 1 % of 0.68 at t = 5 ln(0.32/0.0068) = 19.26 us
    times = [float(t) for t in range(101)]
    vref = settling(times, 5, start=1.0)
    assert startup.start_time(times, vref, FINAL) == 19.0


def test_a_late_exit_counts():
    times = [float(t) for t in range(101)]
    vref = settling(times, 5)
    vref[80] = FINAL * 1.02
    assert startup.start_time(times, vref, FINAL) == 80.0


@pytest.mark.parametrize("offset, expected", [(0.0099, 2.0), (-0.0099, 2.0), (0.0101, 3.0), (-0.0101, 3.0)])
def test_one_point_at_the_band_edge(offset, expected):
    times = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    vref = [0.0, 0.5, 0.6, FINAL * (1 + offset), FINAL, FINAL]
    assert startup.start_time(times, vref, FINAL) == expected


def test_inside_from_time_0():
    times = [0.0, 1.0, 2.0]
    assert startup.start_time(times, [FINAL * 1.005, FINAL, FINAL], FINAL) == 0.0


def test_dead_start_counted_from_the_release():
    times = [float(t) for t in range(101)]
    vref = [0.1] * 51 + [FINAL * 0.9] * 12 + [FINAL] * 38
    assert startup.start_time(times, vref, FINAL, release_s=50.0) == 12.0


def test_inside_from_the_release():
    times = [float(t) for t in range(101)]
    vref = [0.1] * 50 + [FINAL] * 51
    assert startup.start_time(times, vref, FINAL, release_s=50.0) == 0.0


# A REFERENCE THAT DOES NOT START
@pytest.mark.parametrize("end", [1e-6, 0.02, FINAL * 1.02, FINAL * 0.98])
def test_not_settled(end):
    with pytest.raises(startup.StartupError, match="did not settle"):
        startup.check_settled([0.0, 0.3, end], FINAL, "ramp10u")


def test_settled_end():
    assert startup.check_settled([0.0, 0.3, FINAL * 1.0099], FINAL, "ramp10u") == FINAL * 1.0099


def test_a_reference_that_stays_dead_fails_the_whole_start():
    rows = ramp_rows(vref=[2e-3] * 501)
    wave = {"time": [row[0] for row in rows], "v(vref)": [row[1] for row in rows],
            "v(vdd)": [row[2] for row in rows], "v(xdut.src2)": [0.0] * len(rows)}
    taps = [0.0] * 32
    with pytest.raises(startup.StartupError, match="did not settle"):
        startup.judge(startup.RAMP_10U, running_op(), wave, taps, UNITS, 1.4)


# RUNNING REFERENCE
def test_running_op():
    assert startup.check_running(running_op(), UNITS, 1.4) == FINAL


@pytest.mark.parametrize(
    "changes, message",
    [
        ({"v(xdut.src2)": 0.015}, "V\\(R1\\) is 0.015 V"),
        ({"v(xdut.src2)": 0.09}, "R2 carries 0.7333 times"),
        ({"v(xdut.t31)": 0.43 + 0.0055 * 56 * 1.21}, "R2 carries 1.21 times"),
        ({"v(vref)": 1.4}, "not below vdd"),
    ],
)
def test_not_the_running_reference(changes, message):
    with pytest.raises(startup.StartupError, match=f"{message}.*not the running reference"):
        startup.check_running(running_op(**changes), UNITS, 1.4)


def test_op_at_another_supply():
    with pytest.raises(startup.StartupError, match="not the corner's 1.2 V"):
        startup.check_running(running_op(), UNITS, 1.2)


# NON-PHYSICAL RULES AND THE HOLD
@pytest.mark.parametrize("floor, fails", [(-0.099, False), (-0.101, True)])
def test_r1_top_below_ground(floor, fails):
    times = [0.0, 1.0, 2.0, 3.0]
    src2 = [0.0, floor, 0.05, 0.066]
    check = lambda: startup.check_physical(times, src2, [0.5] * 32, 1.4, 0.0, "ramp10u")
    if fails:
        with pytest.raises(startup.StartupError, match="R1's top falls to -0.101 V.*non-physical"):
            check()
    else:
        check()


def test_r1_top_before_the_release_is_not_judged():
    times = [0.0, 1.0, 2.0, 3.0]
    startup.check_physical(times, [0.0, -0.3, 0.05, 0.066], [0.5] * 32, 1.4, 2.0, "dead")


@pytest.mark.parametrize(
    "tap, fails",
    [(-0.049, False), (-0.051, True), (1.4 + 0.049, False), (1.4 + 0.051, True)],
)
def test_tap_outside_the_supply(tap, fails):
    taps = [0.5] * 32
    taps[21] = tap
    check = lambda: startup.check_physical([0.0, 1.0], [0.066, 0.066], taps, 1.4, 0.0, "ramp10u")
    if fails:
        with pytest.raises(startup.StartupError, match="outside 0 V to vdd.*non-physical"):
            check()
    else:
        check()


@pytest.mark.parametrize("fraction, fails", [(0.49, False), (0.51, True)])
def test_hold_keeps_the_output_down(fraction, fails):
    times = [0.0, 10.0, 50.0, 60.0]
    vref = [0.0, 0.1, FINAL * fraction, FINAL]
    check = lambda: startup.check_held(times, vref, FINAL, 50.0, "dead")
    if fails:
        with pytest.raises(startup.StartupError, match="did not keep the reference dead"):
            check()
    else:
        assert check() == FINAL * fraction


# CORNERS
@pytest.mark.parametrize(
    "corner, names",
    [
        ("ss_cold", ["ramp10u", "dead", "ramp10m"]),
        ("sf_cold", ["ramp10u", "dead", "ramp10m"]),
        ("tt", ["ramp10u"]),
        ("ff_hot", ["ramp10u"]),
        ("fs_hot", ["ramp10u"]),
    ],
)
def test_starts_of_each_corner(corner, names):
    assert [case.name for case in startup.cases(corner)] == names


def test_trim_nodes_of_code_20():
    assert startup.trim_nodes(20) == {"TRIM0": "0", "TRIM1": "0", "TRIM2": "vdd", "TRIM3": "0", "TRIM4": "vdd"}


# DECKS
@pytest.mark.parametrize(
    "case, lines",
    [
        (startup.RAMP_10U, ["Vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})", "tran 0.2u 500u 0 50n"]),
        (startup.RAMP_10M, ["Vdd vdd 0 dc {vdd} pwl(0 0 10m {vdd})", "tran 5u 12m 0 2u"]),
        (startup.DEAD, ["Vdd vdd 0 dc {vdd} pwl(0 0 1u {vdd})", "Vhold hold 0 dc 1 pwl(0 1 50u 1 50.1u 0)",
                        "St xdut.t31 0 hold 0 hold", "tran 0.2u 550u 0 50n"]),
    ],
)
def test_deck_of_each_start(tmp_path, case, lines):
    settings = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"), "SIGNOFF_NETLIST": str(tmp_path / "cells.spice")}
    deck = tmp_path / f"{case.name}.sp"
    startup.bench_common.write_deck(case.deck, deck, startup.deck_fields(case, settings, 20))
    text = deck.read_text().splitlines()
    own_op = [
        f".include {startup.RUNNING_STATE}",
        f"wrdata {case.name}_op.txt v(vref) v(vdd) v(xdut.src2) v(xdut.n3) v(xdut.t31)",
    ]
    for line in lines + [
        f".include {tmp_path / 'header.spice'}",
        f".include {tmp_path / 'cells.spice'}",
        "Vt2 trim2 vdd 0",
        "Vt3 trim3 0 0",
        "Cload vref 0 1p",
        f"wrdata {case.name}_wave.txt v(vref) v(vdd) v(xdut.src2)",
        f"wrdata {case.name}_taps.txt tap",
    ] + (own_op if case.own_op else []):
        assert line in text
    # the dead start begins from the all-zero solution, with no operating point of its own
    if not case.own_op:
        assert not any(line.strip() == "op" or "RUNNING" in line or "running_state" in line for line in text)


def test_dead_start_needs_the_ramp_first(tmp_path):
    with pytest.raises(startup.StartupError, match="has not run"):
        startup.run_case(startup.DEAD, tmp_path, {}, {"code": 20}, 1.4)


def test_dead_start_takes_the_given_final_value():
    rows = ramp_rows(vref=[0.0] * 60 + [FINAL] * 441)
    wave = {"time": [row[0] for row in rows], "v(vref)": [row[1] for row in rows],
            "v(vdd)": [row[2] for row in rows], "v(xdut.src2)": [0.1] * len(rows)}
    result = startup.judge(startup.DEAD, None, wave, [0.5] * 32, UNITS, 1.4, FINAL)
    assert result["final"] == FINAL
    assert result["held"] == 0.0


# NETLIST PARAMETERS
def test_missing_parameters_fail(tmp_path):
    with pytest.raises(startup.StartupError, match="gurvtr netlist writes it"):
        startup.netlist_settings(tmp_path / "vtref_params.spice")


def test_netlist_settings(tmp_path):
    netlist = tmp_path / "vtref.spice"
    netlist.write_text("* cells\n.param vtref_r1_units=12\n+ vtref_r2_units=56 vtref_nominal_code=20\n")
    assert startup.netlist_settings(netlist) == UNITS


@pytest.mark.parametrize(
    "params, message",
    [
        (".param vtref_r1_units=12 vtref_r2_units=56\n", "no .param vtref_nominal_code"),
        (".param vtref_nominal_code=20\n", "no .param vtref_r1_units, vtref_r2_units"),
        (".param vtref_r1_units=12 vtref_r2_units=56 vtref_nominal_code=32\n", "not a code from 0 to 31"),
        (".param vtref_r1_units=12 vtref_r2_units=56 vtref_nominal_code=2.5\n", "not a code from 0 to 31"),
    ],
)
def test_parameters_without_a_usable_code(tmp_path, params, message):
    netlist = tmp_path / "vtref.spice"
    netlist.write_text("* cells\n" + params)
    with pytest.raises(startup.StartupError, match=message):
        startup.netlist_settings(netlist)


# DATA FILES
def test_waveform_read(tmp_path):
    path = write_wave(tmp_path / "wave.txt", ramp_rows())
    wave = startup.read_waveform(path, 500e-6)
    assert len(wave["time"]) == 501
    assert wave["v(vdd)"][-1] == 1.4


def test_waveform_missing(tmp_path):
    with pytest.raises(startup.StartupError, match="missing"):
        startup.read_waveform(tmp_path / "ramp10u_wave.txt", 500e-6)


def test_waveform_short(tmp_path):
    # ngspice stopped at 300 us
    path = write_wave(tmp_path / "wave.txt", ramp_rows(stop_us=300))
    with pytest.raises(startup.StartupError, match="from 0 to 300 us, not 0 to 500 us"):
        startup.read_waveform(path, 500e-6)


def test_waveform_cut_mid_line(tmp_path):
    path = write_wave(tmp_path / "wave.txt", ramp_rows())
    text = path.read_text()
    path.write_text(text[: len(text) - 30])
    with pytest.raises(startup.StartupError, match="fields"):
        startup.read_waveform(path, 500e-6)


def test_waveform_not_a_number(tmp_path):
    path = write_wave(tmp_path / "wave.txt", ramp_rows())
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "?-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(startup.StartupError, match="line 41.*not a number"):
        startup.read_waveform(path, 500e-6)


def test_waveform_nan(tmp_path):
    rows = ramp_rows()
    rows[200] = (rows[200][0], float("nan"), 1.4, 0.066)
    path = write_wave(tmp_path / "wave.txt", rows)
    with pytest.raises(startup.StartupError, match="v\\(vref\\) on .* line 202 is not finite"):
        startup.read_waveform(path, 500e-6)


def test_waveform_wrong_columns(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(vref) v(vdd)\n 0 0 0\n 5e-4 0.68 1.4\n")
    with pytest.raises(startup.StartupError, match="columns"):
        startup.read_waveform(path, 500e-6)


def test_waveform_empty(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("")
    with pytest.raises(startup.StartupError, match="empty"):
        startup.read_waveform(path, 500e-6)


def test_waveform_going_back_in_time(tmp_path):
    rows = ramp_rows()
    rows[10], rows[11] = rows[11], rows[10]
    path = write_wave(tmp_path / "wave.txt", rows)
    with pytest.raises(startup.StartupError, match="back in time at point 12"):
        startup.read_waveform(path, 500e-6)


def test_op_and_taps_read():
    op = startup.read_op(CASES / "ramp10u_op.txt")
    assert op["v(vref)"] == 6.87015670e-01
    taps = startup.read_taps(CASES / "ramp10u_taps.txt")
    assert len(taps) == 32 and taps[0] < taps[31] < op["v(vdd)"]


def test_op_with_two_points(tmp_path):
    path = tmp_path / "op.txt"
    lines = (CASES / "ramp10u_op.txt").read_text().splitlines()
    path.write_text("\n".join(lines + lines[1:]) + "\n")
    with pytest.raises(startup.StartupError, match="2 operating points"):
        startup.read_op(path)


def test_taps_short(tmp_path):
    path = tmp_path / "taps.txt"
    path.write_text("\n".join((CASES / "ramp10u_taps.txt").read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(startup.StartupError, match="taps 0 to 31"):
        startup.read_taps(path)


# HAND CALCULATION ON THE SCHEMATIC AT TT, 125 C
def test_start_time_by_hand():
    # tests/cases/startup holds the 10 us ramp of the bench at tt, 125 C, 1.4 V, the
    # waveform thinned to every tenth point and its last. The last point more than 1 %
    # from the final value 0.687015670 V of ramp10u_op.txt was read with
    #   awk 'NR>1 {d=$2-0.687015670; if (d<0) d=-d; if (d>0.01*0.687015670) t=$1} END {print t}'
    # as 1.93250000e-05 s, where vref is 0.695228666 V on its way down from an overshoot.
    op = startup.read_op(CASES / "ramp10u_op.txt")
    wave = startup.read_waveform(CASES / "ramp10u_wave.txt", 500e-6)
    taps = startup.read_taps(CASES / "ramp10u_taps.txt")
    result = startup.judge(startup.RAMP_10U, op, wave, taps, UNITS, 1.4)
    assert result["start_s"] * 1e6 == pytest.approx(19.325, abs=1e-9)
    assert result["final"] == 0.687015670
    assert result["end"] == 0.687016527


# BENCH BEFORE NGSPICE
def test_bench_outside_signoff(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert startup.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "SIGNOFF_DIR" in output.err


def test_bench_refuses_parameters_without_a_nominal_code(tmp_path, monkeypatch, capsys):
    (tmp_path / "header.spice").write_text("* nokit\n.param vdd=1.4\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    (tmp_path / "vtref_params.spice").write_text("* parameters\n.param vtref_r1_units=12 vtref_r2_units=56\n")
    monkeypatch.setattr(startup.bench_common, "PARAMETERS", tmp_path / "vtref_params.spice")
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "1.4")
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    assert startup.main([]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "no .param vtref_nominal_code" in output.err
    assert not (tmp_path / "ramp10u.sp").exists()


# WHOLE BENCH ON THE SCHEMATIC
def run_bench(tmp_path, netlist, command_bench):
    return command_bench(tmp_path, STARTUP_SCRIPT, netlist, 125)


def test_bench_on_the_schematic(tmp_path, command_bench, figures_of):
    result = run_bench(tmp_path, SCHEMATIC, command_bench)
    assert result.returncode == 0, result.stderr

    figures = figures_of(result.stdout)
    assert set(figures) == {"t_start_us", "final_v", "end_v"}
    assert 10 < figures["t_start_us"] < 200
    assert 0.6 < figures["final_v"] < 0.75
    assert abs(figures["end_v"] - figures["final_v"]) <= 0.01 * figures["final_v"]
    assert "dead start and the 10 ms ramp are skipped" in result.stderr
    assert "ramp10u run of ngspice took" in result.stderr
    assert (tmp_path / "run" / ".spiceinit").read_text() == startup.bench_common.spiceinit()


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
