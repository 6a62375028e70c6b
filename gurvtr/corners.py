import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from gurvtr.kit import Kit

LIMITS = Path("signoff/vtref.limits.toml")
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
LEVELS = ("nom", "high", "low")
KEYS = ("name", "process", "vdd", "temp", "res", "cap")

# The rescap files of the kit name the nominal level "typical".
RESCAP_LEVEL = {"nom": "typical", "high": "high", "low": "low"}

MODEL_FILES = (
    "models_global",
    "models_fet",
    "models_bjt",
    "models_diodes",
    "models_resistors",
    "models_capacitors",
)


class CornerError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"


def read(path: Path = LIMITS) -> list[Corner]:
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} is missing; the corners are read from it.")
    try:
        tables = tomllib.loads(path.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise CornerError(f"{path} is not valid TOML: {error}") from None
    if not tables:
        raise CornerError(f"{path} has no [[corner]] table.")

    corners = []
    for table in tables:
        if not isinstance(table, dict):
            raise CornerError(f"{path} has a corner entry that is not a table.")
        name = table.get("name", "?")

        # A misspelt key would otherwise leave its level at nom without a word.
        unknown = [key for key in table if key not in KEYS]
        if unknown:
            raise CornerError(f"corner {name} in {path} has the unknown key {', '.join(unknown)}; a corner takes {', '.join(KEYS)}.")
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in table]
        if missing:
            raise CornerError(f"corner {name} in {path} lacks {', '.join(missing)}.")
        for key in ("vdd", "temp"):
            value = table[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise CornerError(f"corner {name} in {path} has {key} = {value!r}, which is not a finite number.")

        corner = Corner(
            name=str(table["name"]),
            process=str(table["process"]),
            vdd=float(table["vdd"]),
            temp=float(table["temp"]),
            res=str(table.get("res", "nom")),
            cap=str(table.get("cap", "nom")),
        )
        if corner.process not in PROCESSES:
            raise CornerError(f"corner {name} in {path} names process {corner.process}; the kit has {', '.join(PROCESSES)}.")
        for key in ("res", "cap"):
            if getattr(corner, key) not in LEVELS:
                raise CornerError(f"corner {name} in {path} has {key} = {getattr(corner, key)}; expected one of {', '.join(LEVELS)}.")
        if any(other.name == corner.name for other in corners):
            raise CornerError(f"corner {corner.name} appears more than once in {path}.")
        corners.append(corner)
    return corners


def choose(names=None, path: Path = LIMITS) -> list[Corner]:
    corners = read(path)
    if not names:
        return corners
    known = {corner.name: corner for corner in corners}
    unknown = [name for name in names if name not in known]
    if unknown:
        raise CornerError(f"unknown corner {', '.join(unknown)}; {path} has {', '.join(known)}.")
    repeated = [name for name in known if list(names).count(name) > 1]
    if repeated:
        raise CornerError(f"corner {', '.join(repeated)} is named more than once.")
    return [known[name] for name in names]


def model_header(kit: Kit, corner: Corner, mismatch: bool = False) -> str:
    combined = kit.folder / "libs.tech" / "combined"
    resistor = RESCAP_LEVEL[corner.res]
    capacitor = RESCAP_LEVEL[corner.cap]
    files = [
        f"continuous/parameters_fet_{corner.process}.spice",
        f"continuous/parameters_res_{corner.res}.spice",
        f"continuous/parameters_cap_{corner.cap}.spice",
        *(f"continuous/{name}.spice" for name in MODEL_FILES),
        f"corners/{corner.process}.spice",
        f"corners/{corner.process}/specialized_cells.spice",
        f"rescap/res_{resistor}__cap_{capacitor}.spice",
        f"rescap/res_{resistor}__cap_{capacitor}__lin.spice",
    ]
    absent = [name for name in files if not (combined / name).is_file()]
    if absent:
        raise CornerError(f"corner {corner.name} needs {', '.join(absent)}, which the kit lacks under {combined}.")

    # Mismatch is switched on exactly as the kit's tt_mm section does it.
    lines = [
        f".param MC_MM_SWITCH={1 if mismatch else 0}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        *(f".include {combined / name}" for name in files),
    ]
    return "\n".join(lines)
