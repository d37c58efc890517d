"""Netlist rendering from Jinja2 templates."""

import sys
from pathlib import Path

import jinja2

from dibtap.sizing_file import SizingError, load_sizing

ROOT = Path(__file__).resolve().parent.parent
TEMPLATES = ROOT / "templates"
CELLS = ("sitap_group", "sitap_gsw")
CORE_CELLS = ("sitap_half", "sitap_dump", "sitap_cross", "sitap_keep", "sitap_bias", "sitap_core", "sitap_clk",
              "sitap_logic", "sitap")


def environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def control_ports(groups):
    """Phase and bit lines of a half: gate switches, input switches, then each group's output and dump switches."""
    bits = range(len(groups))
    return ["gate", "gate_b", "to_in"] + [f"to_out{bit}" for bit in bits] + [f"to_dump{bit}" for bit in bits]


def stack_devices(devices, kind):
    """Unit devices of one cascode gate stack, each an instance of its own."""
    stack = {}
    for part in ("bottom", "top"):
        device = devices.get(f"bias_{kind}_{part}")
        stack[part] = [device] * device["units"] if device else []
    return stack


def bias_values(sizing):
    """Template values of sitap_bias."""
    cell, devices = sizing["bias_cell"], sizing["devices"]
    return {"bias": {role: devices[role] for role in cell["roles"]}, "stack_n": stack_devices(devices, "n"),
            "stack_p": stack_devices(devices, "p"), "n_outputs": cell["n_outputs"], "p_outputs": cell["p_outputs"],
            "replica_units": cell["replica_units"]}


def render_cell(cell, sizing, sizing_path, units=1):
    """Render one cell. The unit cells take units as a width multiple, the others the half's unit count."""
    template = environment().get_template(f"cells/{cell}.spice.j2")
    if cell == "sitap_clk":
        return template.render(**sizing["clock"])
    if cell == "sitap_logic":
        sizes = sizing["logic"]
        return template.render(sizes=sizes, bits=sizes["bits"], gates=sizes["gates"], drivers=sizes["drivers"])
    values = dict(sizing=sizing, devices=sizing["devices"], units=units, sizing_path=sizing_path)
    if cell in CORE_CELLS:
        values.update(units=sizing["units"], groups=sizing["groups"], control_ports=control_ports(sizing["groups"]),
                      bits=list(range(len(sizing["groups"]))),
                      taps=sizing["bus_taps"], dump_units=sizing["dump_units"],
                      keeper_units=sizing["keeper_units"])
    if cell == "sitap_bias":
        values.update(bias_values(sizing))
    return template.render(**values)


def render_cells(sizing_path, output_folder):
    sizing = load_sizing(sizing_path)
    output_folder = Path(output_folder)
    output_folder.mkdir(parents=True, exist_ok=True)
    written = []
    for cell in CELLS + CORE_CELLS:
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
