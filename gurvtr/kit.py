import os
from dataclasses import dataclass
from pathlib import Path

SUPPORTED_PDK = "sky130A"
MODEL_LIBRARY = Path("libs.tech/combined/sky130.lib.spice")


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Kit:
    root: Path
    name: str

    @property
    def folder(self) -> Path:
        return self.root / self.name

    @property
    def model_library(self) -> Path:
        return self.folder / MODEL_LIBRARY


def find_kit(environ=None) -> Kit:
    environ = os.environ if environ is None else environ

    root = environ.get("PDK_ROOT", "")
    if not root:
        raise KitError(f"PDK_ROOT is not set. It must name the folder that holds {SUPPORTED_PDK}.")

    name = environ.get("PDK") or SUPPORTED_PDK
    if name != SUPPORTED_PDK:
        raise KitError(f"PDK is {name}, but gurvtr supports only {SUPPORTED_PDK}.")

    kit = Kit(Path(root), name)
    if not kit.root.is_dir():
        raise KitError(f"PDK_ROOT ({root}) is not a folder.")
    if not kit.folder.is_dir():
        raise KitError(f"{name} is missing from PDK_ROOT ({root}).")
    if not kit.model_library.is_file():
        raise KitError(f"The model library $PDK_ROOT/{name}/{MODEL_LIBRARY} is missing (PDK_ROOT={root}).")
    return kit
