"""Device prototypes from the kit's generators."""

from dataclasses import dataclass
from pathlib import Path

from dibtap.layout.magic import LayoutError, run_magic

DIFFUSION = (65, 20)
POLY = (66, 20)
LOCAL = (67, 20)
METAL1 = (68, 20)


@dataclass(frozen=True)
class DeviceKind:
    """One distinct device as the generator draws it."""

    model: str
    width: float
    length: float
    gate_side: str

    @property
    def short_model(self):
        return self.model.replace("sky130_fd_pr__", "")

    @property
    def cell(self):
        def text(value):
            return f"{value:g}".replace(".", "p")

        return f"proto_{self.short_model}_w{text(self.width)}_l{text(self.length)}_{self.gate_side}"

    def draw_lines(self):
        """Magic commands that draw this kind into a cell of its own at the origin."""
        return [f"cellname create {self.cell}", f"load {self.cell}", "box 0 0 0 0", self.draw_command()]

    def draw_command(self):
        top, bottom = (1, 0) if self.gate_side == "top" else (0, 1)
        parameters = f"w {self.width:g} l {self.length:g} nf 1 guard 0 topc {top} botc {bottom}"
        return (
            f"sky130::{self.model}_draw "
            f"[dict merge [sky130::{self.model}_defaults] {{{parameters}}}]"
        )


@dataclass
class Box:
    left: float
    bottom: float
    right: float
    top: float

    @property
    def centre_x(self):
        return (self.left + self.right) / 2

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)


@dataclass
class Prototype:
    """Geometry of a device drawn at the origin."""

    kind: DeviceKind
    core: Box
    outline: Box
    stripes: list
    gate: Box


def draw_prototypes(kinds, folder):
    """Draw every kind into its own cell and write one GDS each."""
    folder = Path(folder)
    lines = []
    for kind in kinds:
        lines += kind.draw_lines() + [f"gds write {kind.cell}.gds"]
    run_magic("\n".join(lines), folder, "prototypes")
    return {kind: read_prototype(kind, folder / f"{kind.cell}.gds") for kind in kinds}


def read_prototype(kind, path):
    import klayout.db as db

    if not Path(path).is_file():
        raise LayoutError(f"{path}: Magic wrote no prototype")
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(kind.cell)
    if cell is None:
        raise LayoutError(f"{path}: no cell {kind.cell}")

    def boxes(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return []
        region = db.Region(cell.begin_shapes_rec(index)).merged()
        return [
            Box(*(round(value * layout.dbu, 3) for value in (b.left, b.bottom, b.right, b.top)))
            for b in (polygon.bbox() for polygon in region.each())
        ]

    diffusion = boxes(DIFFUSION)
    if len(diffusion) != 1:
        raise LayoutError(f"{path}: expected one diffusion, found {len(diffusion)}")
    diffusion = diffusion[0]

    # Sort the first metal into source/drain stripes and the gate strap
    stripes, gates = [], []
    for box in boxes(METAL1):
        overlaps = box.bottom < diffusion.top and box.top > diffusion.bottom
        (stripes if overlaps else gates).append(box)
    if len(stripes) != 2 or len(gates) != 1:
        raise LayoutError(f"{path}: expected two stripes and one gate strap, found {len(stripes)} and {len(gates)}")
    stripes.sort(key=lambda box: box.left)

    core_boxes = [diffusion] + boxes(POLY) + boxes(LOCAL) + stripes + gates
    core = Box(
        min(b.left for b in core_boxes),
        min(b.bottom for b in core_boxes),
        max(b.right for b in core_boxes),
        max(b.top for b in core_boxes),
    )
    bbox = cell.dbbox()
    outline = Box(round(bbox.left, 3), round(bbox.bottom, 3), round(bbox.right, 3), round(bbox.top, 3))
    return Prototype(kind, core, outline, stripes, gates[0])
