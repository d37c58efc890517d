"""Layout of the tap's cells."""

import sys
from pathlib import Path

from dibtap.layout.cells import PLANS
from dibtap.layout.draw import cell_script
from dibtap.layout.floorplan import kinds_of, place
from dibtap.layout.magic import LayoutError, run_magic
from dibtap.layout.prototype import draw_prototypes
from dibtap.sizing_file import SizingError, load_sizing


def drawn_extent(gds_path, cell):
    """Width and height in um of the bounding box of a written cell, as signoff measures its area."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise LayoutError(f"{gds_path}: unreadable GDS: {error}") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise LayoutError(f"{gds_path}: the top cells are {', '.join(tops) or 'none'}, not {cell}")
    box = layout.top_cells()[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise LayoutError(f"{gds_path}: {cell} is empty")
    return box.width(), box.height()


def build(sizing_path, build_folder, cells=None):
    sizing = load_sizing(sizing_path)
    build_folder = Path(build_folder).resolve()
    work = build_folder / "layout"
    gds_folder = build_folder / "gds"
    for folder in (work, gds_folder):
        folder.mkdir(parents=True, exist_ok=True)

    # Plan every cell and draw its device prototypes
    plans = [PLANS[name](sizing) for name in (cells or PLANS)]
    kinds = []
    for plan in plans:
        kinds += [kind for kind in kinds_of(plan) if kind not in kinds]
    print(f"layout: drawing {len(kinds)} device prototypes")
    prototypes = draw_prototypes(kinds, work / "prototypes")

    # Place, route and draw each cell
    written = []
    for plan in plans:
        place(plan, prototypes)
        gds_path = gds_folder / f"{plan.name}.gds"
        gds_path.unlink(missing_ok=True)
        run_magic(cell_script(plan, gds_path), work, plan.name)
        if not gds_path.is_file():
            raise LayoutError(f"{plan.name}: Magic wrote no GDS")
        width, height = drawn_extent(gds_path, plan.name)
        print(f"layout: {plan.name} {width:.3f} um x {height:.3f} um ({width * height:.2f} um2), wrote {gds_path}")
        written.append(gds_path)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    sizing_path = argv[0] if argv else "build/sizing/tap.json"
    build_folder = argv[1] if len(argv) > 1 else "build"
    try:
        build(sizing_path, build_folder)
    except (LayoutError, SizingError) as error:
        print(f"layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
