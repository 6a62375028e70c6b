import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common
import startup
from bench_common import BenchError

ROOT = Path(__file__).resolve().parents[1]
OP_DECK = ROOT / "benches" / "restart_op.sp"
DECK = ROOT / "benches" / "restart.sp"
CPU_SECONDS = 600

# Steps of 0.5 us, because every sample of the row runs this case
RESTART = startup.Case("restart", "t_restart_us", DECK, 300e-6,
                       {"STEP": "0.2u", "STOP": "300u", "MAX_STEP": "0.5u"}, own_op=False)
WAVE_NAMES = ("v(vref)", "v(vdd)", "v(xdut.src2)", "v(xdut.a)", "v(xdut.n2d)", "v(xdut.n3)", "v(xdut.t31)")
BOUNDED = ("v(vref)", "v(xdut.a)", "v(xdut.n2d)", "v(xdut.n3)", "v(xdut.t31)")   # within 0 V to vdd

# Each run starts its first solution with gmin stepping, then with a Newton run and
# then with source stepping alone, each only while ngspice reports an error or the
# solution is not what the run needs. A Newton run from the node set overflowed the
# string's voltage term at some seeds of sf_cold, and gmin stepping did so at
# fs_hot, or put the taps below 0 V at ss, res high, -40 C, 1.6 V. Without N10, the
# transient of seed 7 at tt, -40 C, 1.2 V overflowed the same term in the dynamic
# gmin stepping of both first starts, and source stepping solved it. A physical
# transient is never run again, settled or not.
STARTS = (("gmin stepping", "option noopiter"), ("a Newton run", "* Newton run first"),
          ("source stepping", "option noopiter gminsteps=0"))


# The result of the first start whose attempt raises no BenchError, or None, and
# what each failed start raised
def first_start(attempt):
    failures = []
    for name, line in STARTS:
        try:
            return attempt(line), failures
        except BenchError as error:
            failures.append(f"from {name}: {error}")
    return None, failures


# FINAL VALUE
# It comes from a run of its own, because the running-state node set of that run
# would also steer the transient's first solution. None when no start finds the
# running reference, which a block with a second state can do.
def final_value(folder, fields, netlist, supply):
    def attempt(line):
        (folder / "restart_op.txt").unlink(missing_ok=True)
        bench_common.write_deck(OP_DECK, folder / "restart_op.sp", {**fields, "START": line})
        bench_common.run_ngspice(folder, "restart_op.sp", "restart_op", "restart", CPU_SECONDS)
        return startup.check_running(startup.read_op(folder / "restart_op.txt"), netlist, supply)
    return first_start(attempt)


# TRANSIENT
def check_nodes(wave, supply):
    for name in BOUNDED:
        low, high = min(wave[name]), max(wave[name])
        if low < -startup.TAP_MARGIN_V or high > supply + startup.TAP_MARGIN_V:
            raise BenchError(f"{name} runs from {low:.4g} to {high:.4g} V, outside 0 V to vdd by more than "
                             f"{startup.TAP_MARGIN_V:g} V, a non-physical solution")


def transient(folder, fields, supply):
    files = {kind: folder / f"restart_{kind}.txt" for kind in ("wave", "taps")}

    def attempt(line):
        for path in files.values():
            path.unlink(missing_ok=True)
        bench_common.write_deck(DECK, folder / "restart.sp", {**fields, "START": line})
        bench_common.run_ngspice(folder, "restart.sp", "restart", "restart", CPU_SECONDS)
        wave = startup.read_waveform(files["wave"], RESTART.stop_s, WAVE_NAMES)
        taps = startup.read_taps(files["taps"])
        check_nodes(wave, supply)
        startup.check_physical(wave["time"], wave["v(xdut.src2)"], taps, wave["v(vdd)"][-1], 0.0, "restart")
        return wave
    wave, failures = first_start(attempt)
    if wave is None:
        raise BenchError("no physical transient from the state after the dip, " + "; ".join(failures))
    return wave, failures


# ONE SAMPLE
# Without an operating point of the running reference the end of the transient
# stands in for it, but only where it passes the running-state test, so a block that
# stays off cannot read as back. A sample that is off at the end, or not back within
# 1 % of the final value there, reads as the whole run.
def judge(wave, netlist, supply, final):
    startup.check_supply_end(wave, supply, "restart")
    time, vref = wave["time"], wave["v(vref)"]
    end = vref[-1]
    source = "the operating point"
    if final is None:
        last = {name: values[-1] for name, values in wave.items()}
        try:
            final = startup.check_running(last, netlist, supply)
            source = "the end of the run"
        except BenchError as error:
            return {"final": None, "end": end, "start_s": time[-1],
                    "note": f"off the running reference at the end of the run ({error})"}
    result = {"final": final, "end": end, "start_s": startup.start_time(time, vref, final), "source": source}
    if startup.outside(end, final):
        result["note"] = f"vref ends {(end - final) / final * 100:+.3g} % from its final value, not back"
    return result


def run(folder, settings, netlist, supply):
    fields = startup.deck_fields(RESTART, settings, netlist["code"])
    final, op_failures = final_value(folder, fields, netlist, supply)
    wave, failures = transient(folder, fields, supply)
    result = judge(wave, netlist, supply, final)
    result["op_failures"] = op_failures
    result["transient_failures"] = failures
    return result


# BENCH
def measure():
    settings = bench_common.environment(
        ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    supply = bench_common.finite(settings["SIGNOFF_VDD"], "SIGNOFF_VDD")
    netlist = startup.netlist_settings(bench_common.PARAMETERS)
    result = run(Path(settings["SIGNOFF_DIR"]), settings, netlist, supply)
    for failure in result["op_failures"]:
        print(f"restart: no running reference {failure}", file=sys.stderr)
    for failure in result["transient_failures"]:
        print(f"restart: no physical transient {failure}", file=sys.stderr)
    if "note" in result:
        print(f"restart: {result['note']}, so the sample reads as the whole run", file=sys.stderr)
    if result["final"] is None:
        return {"t_restart_us": result["start_s"] * 1e6, "end_v": result["end"]}
    print(f"restart: back within 1 % {result['start_s'] * 1e6:.4g} us after the dip, at {result['end']:.6g} V "
          f"of {result['final']:.6g} V from {result['source']}", file=sys.stderr)
    return {"t_restart_us": result["start_s"] * 1e6, "final_v": result["final"], "end_v": result["end"]}


def main(argv=None):
    argparse.ArgumentParser(prog="restart.py").parse_args(argv)
    try:
        figures = measure()
    except BenchError as error:
        print(f"restart: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
