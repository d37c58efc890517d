"""Area estimate."""

import copy
import math

import jinja2

from dibtap.render import CELLS, CORE_CELLS, render_cell
from dibtap.sizing.tables import DesignError

# Outline of a drawn device beyond its gate, from the kit generator's prototypes
OUTLINE_LENGTH_UM = 0.95
OUTLINE_WIDTH_UM = 0.7
TAP = "sitap"
KEEPER = "sitap_keep"
# Cells that the estimate lists on their own; devices of the cells above them count under those cells
PARTS = ("sitap_half", "sitap_dump", "sitap_bias", "sitap_cross", "sitap_clk", "sitap_gdrv", "sitap_logic", KEEPER)
MEMORY_ROLES = ("memory_n", "memory_p")


def outline_um2(width_um, length_um):
    return (length_um + OUTLINE_LENGTH_UM) * (width_um + OUTLINE_WIDTH_UM)


def device_entry(words, where):
    """Model, width and length of a device line, or None for a subcircuit instance."""
    models = [index for index, word in enumerate(words) if word.startswith("sky130_fd_pr__")]
    if not models:
        if "=" in words[-1] or len(words) < 2:
            raise DesignError(f"{where}: neither a device nor a subcircuit instance: {' '.join(words)}")
        return None
    parameters = {}
    for word in words[models[0] + 1:]:
        name, _, value = word.partition("=")
        try:
            parameters[name.lower()] = float(value)
        except ValueError:
            raise DesignError(f"{where}: unreadable parameter {word} in {words[0]}") from None
    width, length = parameters.get("w"), parameters.get("l")
    if width is None or length is None or not (math.isfinite(width) and math.isfinite(length)) or width <= 0 or length <= 0:
        raise DesignError(f"{where}: {words[0]} has no positive w and l")
    return words[models[0]], width, length


def read_cells(text, library=None):
    """Add every subcircuit of a netlist to library as its devices and the cells it places."""
    library = {} if library is None else library
    cell = None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            cell = library.setdefault(words[1], {"devices": [], "instances": []})
            name = words[1]
        elif keyword == ".ends":
            cell = None
        elif cell is not None and keyword.startswith("x"):
            entry = device_entry(words, f"{name} line {number}")
            if entry:
                cell["devices"].append(entry)
            else:
                cell["instances"].append(words[-1])
        elif cell is not None:
            raise DesignError(f"{name} line {number}: an element the estimate cannot size: {line.strip()}")
    return library


def flat_outline_um2(library, name, above=()):
    """Summed device outlines of a cell and every cell below it."""
    if name in above:
        raise DesignError(f"{name} places itself through {' > '.join(above)}")
    if name not in library:
        raise DesignError(f"no subcircuit {name}" + (f", which {above[-1]} places" if above else ""))
    cell = library[name]
    own = sum(outline_um2(width, length) for _, width, length in cell["devices"])
    return own + sum(flat_outline_um2(library, child, above + (name,)) for child in cell["instances"])


def part_outlines_um2(library):
    """Outline of every part of one tap and of its bus keeper, each part once for every time the tap places it.

    The keeper serves a whole input bus, and the tap that hosts it carries
    its area. It is added on its own while the tap does not place it.
    """
    parts = {}

    def walk(name, above):
        if name not in library:
            raise DesignError(f"no subcircuit {name}" + (f", which {above[-1]} places" if above else ""))
        if name in PARTS:
            parts[name] = parts.get(name, 0.0) + flat_outline_um2(library, name, above)
            return
        cell = library[name]
        if cell["devices"]:
            parts[name] = parts.get(name, 0.0) + sum(outline_um2(width, length) for _, width, length in cell["devices"])
        for child in cell["instances"]:
            walk(child, above + (name,))

    walk(TAP, ())
    if KEEPER not in parts:
        walk(KEEPER, ())
    missing = [part for part in PARTS if part not in parts]
    if missing:
        raise DesignError(f"the tap places no {', '.join(missing)}")
    return parts


def scaled(sizing, scale):
    """A copy of the sizing with the memory units, and the stack units made of them, scaled in W and L."""
    changed = copy.deepcopy(sizing)
    devices = changed["devices"]
    memory = [(devices[role]["model"], devices[role]["w_um"], devices[role]["l_um"]) for role in MEMORY_ROLES]
    for device in devices.values():
        if (device["model"], device["w_um"], device["l_um"]) in memory:
            device["w_um"] *= scale
            device["l_um"] *= scale
    return changed


def cell_areas_um2(sizing, packing_factor, scale=1.0):
    """Area of every part of the tap: its summed device outlines times the packing factor, with the memory scaled."""
    library = {}
    source = scaled(sizing, scale) if scale != 1.0 else sizing
    for cell in CELLS + CORE_CELLS:
        try:
            text = render_cell(cell, source, "area")
        except (KeyError, jinja2.TemplateError) as error:
            raise DesignError(f"{cell} does not render from the sizing: {error!r}") from None
        read_cells(text, library)
    return {name: packing_factor * outline for name, outline in part_outlines_um2(library).items()}
