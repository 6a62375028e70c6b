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

# Steps of 0.5 us, because every sample of both cold corners runs this case. A sample
# that is not back within 1 % of the running reference at 300 us fails.
RESTART = startup.Case("restart", "t_restart_us", DECK, 300e-6,
                       {"STEP": "0.2u", "STOP": "300u", "MAX_STEP": "0.5u"}, own_op=False)


# The final value comes from a run of its own, because the running-state node set
# of that run would also steer the transient's first solution.
def run(folder, settings, netlist, supply):
    fields = startup.deck_fields(RESTART, settings, netlist["code"])
    files = {kind: folder / f"restart_{kind}.txt" for kind in ("op", "wave", "taps")}
    for path in files.values():
        path.unlink(missing_ok=True)

    bench_common.write_deck(OP_DECK, folder / "restart_op.sp", fields)
    bench_common.run_ngspice(folder, "restart_op.sp", "restart_op", "restart", CPU_SECONDS)
    final = startup.check_running(startup.read_op(files["op"]), netlist, supply)

    bench_common.write_deck(DECK, folder / "restart.sp", fields)
    bench_common.run_ngspice(folder, "restart.sp", "restart", "restart", CPU_SECONDS)
    wave = startup.read_waveform(files["wave"], RESTART.stop_s)
    return startup.judge(RESTART, None, wave, startup.read_taps(files["taps"]), netlist, supply, final)


def measure():
    settings = bench_common.environment(
        ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))
    supply = bench_common.finite(settings["SIGNOFF_VDD"], "SIGNOFF_VDD")
    netlist = startup.netlist_settings(bench_common.PARAMETERS)
    result = run(Path(settings["SIGNOFF_DIR"]), settings, netlist, supply)
    print(f"restart: back within 1 % {result['start_s'] * 1e6:.4g} us after the dip, at {result['end']:.6g} V "
          f"of {result['final']:.6g} V", file=sys.stderr)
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
