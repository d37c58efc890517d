"""Cell plans from the sizing."""

from dibtap.layout.floorplan import CellPlan, Device, Row


def device(name, role, sizing, left, gate, right, units=1):
    entry = sizing["devices"][role]
    return Device(name, entry["model"], round(entry["w_um"] * units, 3), entry["l_um"], left, gate, right)


def group_plan(sizing):
    """Memory group: N row with the drain switches, P row in its own well."""
    n_row = Row(
        [
            device("XMN", "memory_n", sizing, "vss", "gn", "memn"),
            device("XMNC", "cascode_n", sizing, "memn", "vcn", "drain"),
            device("XSIN", "switch_drain", sizing, "drain", "to_in", "in"),
            device("XSOUT", "switch_drain", sizing, "drain", "to_out", "out"),
            device("XSDUMP", "switch_drain", sizing, "drain", "to_dump", "dump"),
        ],
        ring="psub",
        ring_net="vss",
        terminal_side="up",
    )
    p_row = Row(
        [
            device("XMPC", "cascode_p", sizing, "drain", "vcp", "memp"),
            device("XMP", "memory_p", sizing, "memp", "gp", "vmem"),
        ],
        ring="nwell",
        ring_net="vmem",
        terminal_side="down",
    )
    ports = ["in", "out", "dump", "gn", "gp", "vcn", "vcp", "to_in", "to_out", "to_dump", "vmem", "vss"]
    return CellPlan(
        "sitap_group", [n_row, p_row], ports, clock_nets=("to_in", "to_out", "to_dump"), shield_net="vss",
        gate_nets=("gn", "gp"),
    )


def gate_switch_plan(sizing):
    """Gate switch with its half-size dummy in one substrate ring."""
    row = Row(
        [
            device("XSW", "switch_gate", sizing, "in", "phase", "gate"),
            device("XDUMMY", "switch_dummy", sizing, "gate", "phase_b", "gate"),
        ],
        ring="psub",
        ring_net="vss",
        terminal_side="up",
    )
    ports = ["in", "gate", "phase", "phase_b", "vss"]
    return CellPlan("sitap_gsw", [row], ports, clock_nets=("phase", "phase_b"), shield_net="vss")


PLANS = {"sitap_group": group_plan, "sitap_gsw": gate_switch_plan}
