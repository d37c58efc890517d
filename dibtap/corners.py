"""Process corners."""

import tomllib
from dataclasses import dataclass
from pathlib import Path

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = {"nom": "typical", "high": "high", "low": "low"}
MODEL_FILES = (
    "models_global.spice",
    "models_fet.spice",
    "models_bjt.spice",
    "models_diodes.spice",
    "models_resistors.spice",
    "models_capacitors.spice",
)


class CornerError(Exception):
    """A corner table that is missing, unreadable or incomplete."""


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temperature_c: float
    supply_v: float
    res: str = "nom"
    cap: str = "nom"
    crossing: bool = False

    def describe(self):
        return f"{self.name} ({self.process}, {self.temperature_c:g} C, res {self.res}, cap {self.cap})"


def _corner(entry, where):
    if not isinstance(entry, dict):
        raise CornerError(f"{where} is not a table")
    for key in ("name", "process", "temp", "vdd"):
        if key not in entry:
            raise CornerError(f"{where} has no {key}")
    name, process = entry["name"], entry["process"]
    if not isinstance(name, str) or not name:
        raise CornerError(f"{where} has no usable name")
    if process not in PROCESSES:
        raise CornerError(f"{where} ({name}) has process {process!r}, not one of {', '.join(PROCESSES)}")
    numbers = {}
    for key in ("temp", "vdd"):
        value = entry[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise CornerError(f"{where} ({name}) {key} = {value!r} is not a number")
        numbers[key] = float(value)
    passives = {}
    for key in ("res", "cap"):
        value = entry.get(key, "nom")
        if value not in PASSIVE_CORNERS:
            raise CornerError(f"{where} ({name}) {key} = {value!r} is not nom, high or low")
        passives[key] = value
    return Corner(name, process, numbers["temp"], numbers["vdd"], passives["res"], passives["cap"])


def load_corners(path):
    """Read the [[corner]] tables of a limits file, in their order."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path}: no corner table")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        message = " ".join(str(error).split())
        raise CornerError(f"{path}: not valid TOML: {message}") from None
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise CornerError(f"{path}: no [[corner]] tables")
    corners = [_corner(entry, f"{path}: corner {index + 1}") for index, entry in enumerate(entries)]
    names = [corner.name for corner in corners]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise CornerError(f"{path}: corner {', '.join(repeated)} is named twice")
    return corners


def crossing_corners(processes, temperatures_c, supply_v):
    """Corners outside the specification where N and P lie on opposite sides."""
    corners = []
    for process in processes:
        for temperature in temperatures_c:
            label = "cold" if temperature < 27 else "hot"
            corners.append(Corner(f"{process}_{label}", process, float(temperature), supply_v, crossing=True))
    return corners


def model_header(corner, models_file, seed=None):
    """Model lines for one corner, from the combined library's own files, with mismatch drawn from seed if one is given.

    The combined library's sections fix the resistor and capacitor corner to
    the transistors' one, so the files are included one by one, as signoff
    does, to set them apart.
    """
    root = Path(models_file).parent
    continuous = root / "continuous"
    lines = [
        f".param MC_MM_SWITCH={0 if seed is None else 1}",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {continuous / f'parameters_fet_{corner.process}.spice'}",
        f".include {continuous / f'parameters_res_{corner.res}.spice'}",
        f".include {continuous / f'parameters_cap_{corner.cap}.spice'}",
    ]
    lines += [f".include {continuous / name}" for name in MODEL_FILES]
    rescap = f"res_{PASSIVE_CORNERS[corner.res]}__cap_{PASSIVE_CORNERS[corner.cap]}"
    lines += [
        f".include {root / 'corners' / f'{corner.process}.spice'}",
        f".include {root / 'corners' / corner.process / 'specialized_cells.spice'}",
        f".include {root / 'rescap' / f'{rescap}.spice'}",
        f".include {root / 'rescap' / f'{rescap}__lin.spice'}",
        f".temp {corner.temperature_c:g}",
    ]
    if seed is not None:
        lines.append(f".option seed={int(seed)}")
    missing = [line.split(None, 1)[1] for line in lines if line.startswith(".include") and not Path(line.split(None, 1)[1]).is_file()]
    if missing:
        raise CornerError(f"no model file {missing[0]}")
    return lines
