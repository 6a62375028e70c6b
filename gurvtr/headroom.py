import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from gurvtr import fits, ngspice
from gurvtr.kit import find_kit

DC_BENCH = Path("benches/dc.sp")
SCHEMATIC = Path("netlist/schematic/vtref.spice")
MARGINS = ("n2_margin_mv", "n4_margin_mv")
FIGURES = ("idd_ua", "vref_v", "vr1_v", "n2_vds_v", "n4_vds_v") + MARGINS

# Cold ends at low supply, where node a is lowest, and the hot ends at high supply.
# The kit's sections carry nominal resistors, which move V(R1) and both drains
# together, so the margins hardly depend on the resistor corner.
POINTS = (
    ("sf", -40, 1.2),
    ("ss", -40, 1.2),
    ("ss", 27, 1.2),
    ("ff", 125, 1.6),
    ("fs", 125, 1.6),
)


class HeadroomError(RuntimeError):
    pass


@dataclass(frozen=True)
class Point:
    process: str
    temp: float
    vdd: float

    def __str__(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


def saturation_edge_v(temp_c: float) -> float:
    return 4 * fits.thermal_voltage(temp_c)


def dc_deck(point: Point, model_library: Path, schematic: Path = SCHEMATIC, bench: Path = DC_BENCH) -> str:
    lines = bench.read_text().splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith(".param vdd")]
    return "\n".join(
        [
            f"* dc bench at {point}",
            f".lib {model_library} {point.process}",
            f".include {schematic.resolve()}",
            f".temp {point.temp:g}",
            f".param vdd={point.vdd:g}",
            *body,
            "",
        ]
    )


def least_margin(results: dict) -> tuple:
    worst = None
    for point, values in results.items():
        for name in MARGINS:
            if name not in values:
                raise HeadroomError(f"{name} is missing at {point}.")
            value = values[name]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise HeadroomError(f"{name} is not a number at {point}: {value!r}.")
            if worst is None or value < worst[2]:
                worst = (point, name, value)
    if worst is None:
        raise HeadroomError("no operating point to judge.")
    return worst


def check(results: dict) -> tuple:
    point, name, value = least_margin(results)
    if value < 0:
        raise HeadroomError(f"{name} is {value:.2f} mV at {point}, below the 4 kT/q edge.")
    return point, name, value


def simulate(points=POINTS, build: Path = Path("build")) -> dict:
    kit = find_kit()
    chosen = [Point(*point) for point in points]

    def one(point):
        deck = dc_deck(point, kit.model_library)
        label = f"dc-{point.process}-{point.temp:g}-{point.vdd:g}"
        return point, ngspice.run(deck, FIGURES, label=label, build=build)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(pool.map(one, chosen))
