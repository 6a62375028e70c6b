import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common
from bench_common import BenchError

ROOT = Path(__file__).resolve().parents[1]
RAMP_DECK = ROOT / "benches" / "startup.sp"
DEAD_DECK = ROOT / "benches" / "startup_dead.sp"
RUNNING_STATE = ROOT / "benches" / "running_state.spice"

TRIM_BITS = 5
TAPS = 2**TRIM_BITS
CPU_SECONDS = 600
COLD_CORNERS = ("ss_cold", "sf_cold")   # cold and at 1.2 V, where the core starts slowest

BAND = 0.01                    # settled within 1 % of the final value
HELD_FRACTION = 0.5            # dead output at the release, of the final value
STOP_TOLERANCE_S = 1e-9
SUPPLY_TOLERANCE_V = 1e-6

MIN_VR1_V = 0.02               # V(R1) of a running core
LADDER_TOLERANCE = 0.2         # R2 current over R1 current, from 1

# A kit resistor unit whose voltage coefficient has turned it negative lets R1's
# top fall below ground or a tap leave the supply range, which silicon cannot do
SRC2_FLOOR_V = -0.1
TAP_MARGIN_V = 0.05

OP_NAMES = ("v(vref)", "v(vdd)", "v(xdut.src2)", "v(xdut.n3)", "v(xdut.t31)")
WAVE_NAMES = ("v(vref)", "v(vdd)", "v(xdut.src2)")

StartupError = BenchError


@dataclass(frozen=True)
class Case:
    name: str
    figure: str
    deck: Path
    stop_s: float
    fields: dict
    release_s: float = 0.0     # the start time is counted from here
    held: bool = False         # the output must be held dead up to the release
    own_op: bool = True        # its deck gives the final value, else the 10 us ramp's does


RAMP_10U = Case("ramp10u", "t_start_us", RAMP_DECK, 500e-6,
                {"RAMP": "10u", "STEP": "0.2u", "STOP": "500u", "MAX_STEP": "50n"})
DEAD = Case("dead", "t_dead_us", DEAD_DECK, 550e-6,
            {"RELEASE": "50u", "OPEN": "50.1u", "STEP": "0.2u", "STOP": "550u", "MAX_STEP": "50n"},
            release_s=50e-6, held=True, own_op=False)
RAMP_10M = Case("ramp10m", "t_ramp10m_us", RAMP_DECK, 12e-3,
                {"RAMP": "10m", "STEP": "5u", "STOP": "12m", "MAX_STEP": "2u"})


def cases(corner):
    if corner in COLD_CORNERS:
        return [RAMP_10U, DEAD, RAMP_10M]
    return [RAMP_10U]


# NETLIST
def netlist_settings(path):
    names = ("vtref_nominal_code", "vtref_r1_units", "vtref_r2_units")
    found = bench_common.netlist_parameters(path, names)
    missing = [name for name in names if name not in found]
    if missing:
        raise StartupError(f"{path} has no .param {', '.join(missing)}")
    code = found["vtref_nominal_code"]
    if code != int(code) or not 0 <= code < TAPS:
        raise StartupError(f"vtref_nominal_code is {code:g} in {path}, not a code from 0 to {TAPS - 1}")
    for name in ("vtref_r1_units", "vtref_r2_units"):
        if found[name] <= 0:
            raise StartupError(f"{name} is {found[name]:g} in {path}, not positive")
    return {"code": int(code), "r1_units": found["vtref_r1_units"], "r2_units": found["vtref_r2_units"]}


def trim_nodes(code):
    return {f"TRIM{bit}": "vdd" if code >> bit & 1 else "0" for bit in range(TRIM_BITS)}


# DATA FILES
def read_op(path):
    columns = bench_common.read_wrdata(path, "scale", OP_NAMES)
    if len(columns["v(vref)"]) != 1:
        raise StartupError(f"{path} holds {len(columns['v(vref)'])} operating points, not 1")
    return {name: columns[name][0] for name in OP_NAMES}


def read_waveform(path, stop_s, names=WAVE_NAMES):
    columns = bench_common.read_wrdata(path, "time", names, "time")
    time = columns["time"]
    if len(time) < 2:
        raise StartupError(f"{path} holds {len(time)} points, too few for a transient")
    for number in range(1, len(time)):
        if time[number] <= time[number - 1]:
            raise StartupError(f"{path} goes back in time at point {number + 1}")
    if abs(time[0]) > STOP_TOLERANCE_S or abs(time[-1] - stop_s) > STOP_TOLERANCE_S:
        raise StartupError(f"{path} runs from {time[0] * 1e6:g} to {time[-1] * 1e6:g} us, not 0 to {stop_s * 1e6:g} us")
    return columns


def read_taps(path):
    columns = bench_common.read_wrdata(path, "code", ["tap"], "code")
    if columns["code"] != [float(code) for code in range(TAPS)]:
        raise StartupError(f"{path} does not hold taps 0 to {TAPS - 1}")
    return columns["tap"]


# RUNNING REFERENCE
def check_running(op, units, supply):
    vr1 = op["v(xdut.src2)"]
    if abs(op["v(vdd)"] - supply) > SUPPLY_TOLERANCE_V:
        raise StartupError(f"the operating point is at vdd {op['v(vdd)']:.6g} V, not the corner's {supply:g} V")
    if vr1 <= MIN_VR1_V:
        raise StartupError(f"V(R1) is {vr1:.4g} V in the operating point, not the running reference")
    ladder = (op["v(xdut.t31)"] - op["v(xdut.n3)"]) * units["r1_units"] / (units["r2_units"] * vr1)
    if abs(ladder - 1) > LADDER_TOLERANCE:
        raise StartupError(f"R2 carries {ladder:.4g} times the current of R1 in the operating point, not the running reference")
    if op["v(vref)"] >= op["v(vdd)"]:
        raise StartupError(f"vref is {op['v(vref)']:.4g} V, not below vdd, in the operating point, not the running reference")
    return op["v(vref)"]


# START TIME
def outside(value, final):
    return abs(value - final) > BAND * abs(final)


def start_time(time, vref, final, release_s=0.0):
    last = None
    for moment, value in zip(time, vref):
        if moment >= release_s and outside(value, final):
            last = moment
    return 0.0 if last is None else last - release_s


def check_settled(vref, final, what):
    end = vref[-1]
    if outside(end, final):
        raise StartupError(f"{what}: vref ends at {end:.4g} V, {(end - final) / final * 100:+.3g} % from its final "
                           f"value {final:.4g} V, so the reference did not settle")
    return end


def held_value(time, vref, release_s):
    before = [value for moment, value in zip(time, vref) if moment <= release_s]
    if not before:
        raise StartupError(f"no point of the waveform lies before the release at {release_s * 1e6:g} us")
    return before[-1]


def check_held(time, vref, final, release_s, what):
    held = held_value(time, vref, release_s)
    if held >= HELD_FRACTION * final:
        raise StartupError(f"{what}: vref is {held:.4g} V at the release, not below half its final value "
                           f"{final:.4g} V, so the hold did not keep the reference dead")
    return held


def check_physical(time, src2, taps, vdd_end, release_s, what):
    after = [value for moment, value in zip(time, src2) if moment >= release_s]
    if after and min(after) < SRC2_FLOOR_V:
        raise StartupError(f"{what}: R1's top falls to {min(after):.4g} V, below {SRC2_FLOOR_V:g} V, a non-physical solution")
    if min(taps) < -TAP_MARGIN_V or max(taps) > vdd_end + TAP_MARGIN_V:
        raise StartupError(f"{what}: the taps end between {min(taps):.4g} and {max(taps):.4g} V, outside 0 V to vdd "
                           f"by more than {TAP_MARGIN_V:g} V, a non-physical solution")


def check_supply_end(wave, supply, what):
    vdd_end = wave["v(vdd)"][-1]
    if abs(vdd_end - supply) > SUPPLY_TOLERANCE_V:
        raise StartupError(f"{what}: vdd ends at {vdd_end:.6g} V, not {supply:g} V")
    return vdd_end


# ONE START
def judge(case, op, wave, taps, units, supply, final=None):
    if final is None:
        final = check_running(op, units, supply)
    time, vref = wave["time"], wave["v(vref)"]
    vdd_end = check_supply_end(wave, supply, case.name)
    check_physical(time, wave["v(xdut.src2)"], taps, vdd_end, case.release_s, case.name)
    result = {"final": final}
    if case.held:
        result["held"] = check_held(time, vref, final, case.release_s, case.name)
    result["end"] = check_settled(vref, final, case.name)
    result["start_s"] = start_time(time, vref, final, case.release_s)
    return result


def deck_fields(case, settings, code):
    return {
        "HEADER": Path(settings["SIGNOFF_HEADER"]).resolve(),
        "NETLIST": Path(settings["SIGNOFF_NETLIST"]).resolve(),
        "RUNNING_STATE": RUNNING_STATE,
        "PARAMETERS": bench_common.PARAMETERS.resolve(),
        "CASE": case.name,
        **trim_nodes(code),
        **case.fields,
    }


def run_case(case, folder, settings, netlist, supply, final=None):
    files = {kind: folder / f"{case.name}_{kind}.txt" for kind in ("op", "wave", "taps")}
    if not case.own_op and final is None:
        raise StartupError(f"{case.name} takes its final value from the 10 us ramp, which has not run")
    for path in files.values():
        path.unlink(missing_ok=True)

    deck = folder / f"{case.name}.sp"
    bench_common.write_deck(case.deck, deck, deck_fields(case, settings, netlist["code"]))
    bench_common.run_ngspice(folder, deck.name, case.name, "startup", CPU_SECONDS)

    op = read_op(files["op"]) if case.own_op else None
    return judge(case, op, read_waveform(files["wave"], case.stop_s), read_taps(files["taps"]), netlist, supply,
                 None if case.own_op else final)


# BENCH
def measure():
    settings = bench_common.environment(
        ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    supply = bench_common.finite(settings["SIGNOFF_VDD"], "SIGNOFF_VDD")
    folder = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]
    netlist = netlist_settings(bench_common.PARAMETERS)

    chosen = cases(corner)
    if len(chosen) == 1:
        print(f"startup: {corner} is not a cold corner ({', '.join(COLD_CORNERS)}), "
              "so the dead start and the 10 ms ramp are skipped", file=sys.stderr)

    figures = {}
    final = None
    for case in chosen:
        result = run_case(case, folder, settings, netlist, supply, final)
        if case is RAMP_10U:
            final = result["final"]
        held = f", held at {result['held']:.4g} V" if "held" in result else ""
        print(f"startup: {case.name} settles {result['start_s'] * 1e6:.4g} us after "
              f"{'the release' if case.release_s else 'the start of the ramp'}, at {result['end']:.6g} V "
              f"of {result['final']:.6g} V{held}", file=sys.stderr)
        figures[case.figure] = result["start_s"] * 1e6
        if case is RAMP_10U:
            figures["final_v"] = result["final"]
            figures["end_v"] = result["end"]
    return figures


def main(argv=None):
    argparse.ArgumentParser(prog="startup.py").parse_args(argv)
    try:
        figures = measure()
    except BenchError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
