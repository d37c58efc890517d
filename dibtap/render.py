"""Netlist rendering from Jinja2 templates."""

import sys
from pathlib import Path

import jinja2

from dibtap.sizing_file import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
CELLS = ("sitap_group", "sitap_gsw")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def render_cell(cell, sizing, sizing_path, units=1):
    template = environment().get_template(f"cells/{cell}.spice.j2")
    return template.render(sizing=sizing, devices=sizing["devices"], units=units, sizing_path=sizing_path)


def render_cells(sizing_path, output_folder):
    sizing = load_sizing(sizing_path)
    output_folder = Path(output_folder)
    output_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS:
        target = output_folder / f"{cell}.spice"
        target.write_text(render_cell(cell, sizing, Path(sizing_path).as_posix()))
        print(f"render: wrote {target}")
        written.append(target)
    return written


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    sizing_path = argv[0] if argv else "build/sizing/tap.json"
    output_folder = argv[1] if len(argv) > 1 else "build/netlist"
    try:
        render_cells(sizing_path, output_folder)
    except SizingError as error:
        print(f"render: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
