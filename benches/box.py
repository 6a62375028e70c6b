import argparse
import csv
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bench_common
from bench_common import finite, write_deck

ROOT = Path(__file__).resolve().parents[1]
SWEEP_DECK = ROOT / "benches" / "box.sp"
CONFIRM_DECK = ROOT / "benches" / "box_confirm.sp"
RUNNING_STATE = ROOT / "benches" / "running_state.spice"
TRIM_TABLE = ROOT / "build" / "gurvtr" / "trim_table.csv"

TRIM_BITS = 5
SUPPLIES = (1.2, 1.4, 1.6)
TYPICAL_SUPPLY = 1.4
TYPICAL_TEMP = 27.0
CONFIRM_SUPPLIES = (1.2, 1.6)
MUX_LIMIT_V = 1e-4
CPU_SECONDS = 600
TEMP_TOLERANCE = 1e-6

MIN_VR1_V = 0.02               # V(R1) of a running core
LADDER_TOLERANCE = 0.2         # R2 current over R1 current, from 1

BoxError = bench_common.BenchError


def sweep_temperatures(start, stop, step):
    count = int(round((stop - start) / step)) + 1
    return [start + index * step for index in range(count)]


# Each deck writes these files, the sweep in 1 C steps and the confirmation at the ends
SWEEPS = {
    "hot": sweep_temperatures(27, 125, 1),
    "cold": sweep_temperatures(27, -40, -1),
}
CONFIRMS = {
    "cold": [27, -40],
    "hot": [27, 125],
}


def sweep_file(supply, direction):
    return f"sweep_{supply:g}_{direction}.txt"


def confirm_file(supply, direction):
    return f"confirm_{supply:g}_{direction}.txt"


# TRIM TABLE
def whole(value, what):
    if value != int(value) or value < 1:
        raise BoxError(f"{what} is {value:g}, not a positive whole number")
    return int(value)


def read_trim_table(path, corner, column="simulated"):
    path = Path(path)
    if not path.is_file():
        raise BoxError(f"no trim table at {path}")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        header = ["corner", "column", "figure", "value", "unit", "source"]
        if reader.fieldnames != header:
            raise BoxError(f"{path} has the header {reader.fieldnames}, not {header}")
        rows = {}
        for row in reader:
            key = (row["corner"], row["column"], row["figure"])
            if key in rows:
                raise BoxError(f"{path} holds the row {','.join(key)} twice")
            rows[key] = row["value"]

    def value(key):
        if key not in rows:
            raise BoxError(f"{path} has no row {','.join(key)}")
        return finite(rows[key], f"{','.join(key)} in {path}")

    table = {"ratio": value((corner, column, "ratio"))}
    for figure in ("r1_units", "r2_base_units", "taps"):
        table[figure] = whole(value(("all", "all", figure)), f"{figure} in {path}")
    if table["taps"] > 2**TRIM_BITS:
        raise BoxError(f"{table['taps']} taps do not fit {TRIM_BITS} trim bits")
    return table


# NETLIST UNITS
def netlist_units(path):
    return bench_common.netlist_parameters(path, ("vtref_r1_units", "vtref_r2_units"))


def check_netlist(units, table):
    expected = {
        "vtref_r1_units": table["r1_units"],
        "vtref_r2_units": table["r2_base_units"] + table["taps"] - 1,
    }
    for name, value in expected.items():
        if name in units and units[name] != value:
            raise BoxError(f"the netlist has {name}={units[name]:g}, the trim table gives {value}")


# CODES
def predicted_code(ratio, table):
    code = math.floor(ratio * table["r1_units"] + 0.5) - table["r2_base_units"]
    return min(max(code, 0), table["taps"] - 1)


def trim_sources(code):
    return {f"TRIM{bit}": "{vdd}" if code >> bit & 1 else "0" for bit in range(TRIM_BITS)}


def tap(code):
    return f"v(xdut.t{code})"


def vectors(taps):
    return ["v(xdut.src2)", "v(xdut.n3)"] + [tap(code) for code in range(taps)] + ["v(vdd)"]


def ratio_error_steps(ratio, code, table):
    return abs(ratio - (table["r2_base_units"] + code) / table["r1_units"]) * table["r1_units"]


# NGSPICE
def run_ngspice(folder, deck, label):
    return bench_common.run_ngspice(folder, deck, label, "box", CPU_SECONDS)


# DATA FILES
def read_wrdata(path, names, temperatures):
    columns = bench_common.read_wrdata(path, "temperature", names, "temp-sweep")
    found = columns["temperature"]
    if len(found) != len(temperatures):
        raise BoxError(f"{path} has {len(found)} points, not {len(temperatures)}")
    for point, (temperature, wanted) in enumerate(zip(found, temperatures), start=1):
        if abs(temperature - wanted) > TEMP_TOLERANCE:
            raise BoxError(f"{path} point {point} is at {temperature:g} C, not {wanted:g} C")
    return columns


# RUNNING STATE
def check_running(columns, table, where):
    taps = table["taps"]
    ladder_units = table["r2_base_units"] + taps - 1
    for point, temperature in enumerate(columns["temperature"]):
        at = f"{where}, {temperature:g} C"
        vr1 = columns["v(xdut.src2)"][point]
        n3 = columns["v(xdut.n3)"][point]
        vdd = columns["v(vdd)"][point]
        voltages = [columns[tap(code)][point] for code in range(taps)]

        if vr1 <= MIN_VR1_V:
            raise BoxError(f"V(R1) is {vr1:.4g} V at {at}, not the running reference")
        ladder = (voltages[-1] - n3) * table["r1_units"] / (ladder_units * vr1)
        if abs(ladder - 1) > LADDER_TOLERANCE:
            raise BoxError(f"R2 carries {ladder:.4g} times the current of R1 at {at}, not the running reference")
        if max(voltages) >= vdd:
            raise BoxError(f"a tap reaches vdd at {at}, not the running reference")
        if voltages[0] <= n3:
            raise BoxError(f"tap 0 is not above n3 at {at}, not the running reference")
        for code in range(1, taps):
            if voltages[code] < voltages[code - 1]:
                raise BoxError(f"tap {code} is below tap {code - 1} at {at}, not the running reference")


# BOX
def tap_extremes(sweeps, code):
    values = [value for columns in sweeps.values() for value in columns[tap(code)]]
    return min(values), max(values)


def typical(sweeps, code):
    for (supply, _), columns in sweeps.items():
        if supply != TYPICAL_SUPPLY:
            continue
        for temperature, value in zip(columns["temperature"], columns[tap(code)]):
            if abs(temperature - TYPICAL_TEMP) <= TEMP_TOLERANCE:
                return value
    raise BoxError(f"no point at {TYPICAL_TEMP:g} C and {TYPICAL_SUPPLY:g} V")


def box_percent(low, high, middle):
    return (high - low) / middle * 100


def boxes(sweeps, taps):
    result = []
    for code in range(taps):
        low, high = tap_extremes(sweeps, code)
        result.append(box_percent(low, high, typical(sweeps, code)))
    return result


def best_code(values):
    return min(range(len(values)), key=lambda code: (values[code], code))


def mux_error(confirms, code):
    return max(
        abs(vref - value)
        for columns in confirms.values()
        for vref, value in zip(columns["v(vref)"], columns[tap(code)])
    )


def check_mux(confirms, code):
    error = mux_error(confirms, code)
    if error > MUX_LIMIT_V:
        raise BoxError(f"vref is {error * 1000:.4g} mV from tap {code} through the mux, more than {MUX_LIMIT_V * 1000:g} mV")
    return error


# BENCH
def environment():
    return bench_common.environment(("SIGNOFF_CORNER", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"))


def deck_fields(settings, code, taps):
    return {
        "HEADER": Path(settings["SIGNOFF_HEADER"]).resolve(),
        "NETLIST": Path(settings["SIGNOFF_NETLIST"]).resolve(),
        "RUNNING_STATE": RUNNING_STATE,
        "VECTORS": " ".join(vectors(taps)),
        **trim_sources(code),
    }


def measure(trim_table, column="simulated"):
    settings = environment()
    folder = Path(settings["SIGNOFF_DIR"])
    corner = settings["SIGNOFF_CORNER"]

    table = read_trim_table(trim_table, corner, column)
    check_netlist(netlist_units(settings["SIGNOFF_NETLIST"]), table)
    taps = table["taps"]
    names = vectors(taps)
    predicted = predicted_code(table["ratio"], table)

    # Files left from an earlier run in the folder must not stand in for this one
    for supply in SUPPLIES:
        for direction in SWEEPS:
            (folder / sweep_file(supply, direction)).unlink(missing_ok=True)
    for supply in CONFIRM_SUPPLIES:
        for direction in CONFIRMS:
            (folder / confirm_file(supply, direction)).unlink(missing_ok=True)

    # SWEEP OF EVERY TAP
    write_deck(SWEEP_DECK, folder / "sweep.sp", deck_fields(settings, predicted, taps))
    run_ngspice(folder, "sweep.sp", "sweep")
    sweeps = {}
    for supply in SUPPLIES:
        for direction, temperatures in SWEEPS.items():
            columns = read_wrdata(folder / sweep_file(supply, direction), names, temperatures)
            check_running(columns, table, f"{supply:g} V")
            sweeps[supply, direction] = columns
    per_code = boxes(sweeps, taps)
    best = best_code(per_code)

    # MUX AT THE BEST CODE
    write_deck(CONFIRM_DECK, folder / "confirm.sp", deck_fields(settings, best, taps))
    run_ngspice(folder, "confirm.sp", "confirm")
    confirms = {}
    for supply in CONFIRM_SUPPLIES:
        for direction, temperatures in CONFIRMS.items():
            columns = read_wrdata(folder / confirm_file(supply, direction), ["v(vref)"] + names, temperatures)
            check_running(columns, table, f"{supply:g} V, best code {best}")
            confirms[supply, direction] = columns
    error = check_mux(confirms, best)

    return {
        "box_pct": per_code[best],
        "best_code": best,
        "ratio_error_steps": ratio_error_steps(table["ratio"], best, table),
        "vref_typ_v": typical(sweeps, best),
        "predicted_code": predicted,
        "mux_error_mv": error * 1000,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="box.py")
    parser.add_argument("--trim-table", type=Path, default=TRIM_TABLE)
    parser.add_argument("--column", choices=("simulated", "silicon"), default="simulated",
                        help="the trim table's column of the predicted ratio (silicon for the drift study)")
    arguments = parser.parse_args(argv)
    try:
        figures = measure(arguments.trim_table, arguments.column)
    except BoxError as error:
        print(f"box: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
