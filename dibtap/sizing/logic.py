"""Code logic: the registers, the decode and the line drivers."""

import numpy as np

N_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
P_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
MIN_WIDTH_UM = 0.42

# Gate widths in um, N then P, at the switch length
GATES = {
    "inverter": (0.42, 0.84),
    "pass": (0.42, 0.84),
    "nand2": (0.84, 0.84),
    "nand3": (1.26, 0.84),
    "nor2": (0.42, 1.68),
}

# Drivers: load per um of driver N width, and P over N
FANOUT = 20.0
P_OVER_N = 2.0

# Keeper input on samp, the wiring of a line across both halves, and the switch gate capacitance with overlap
KEEPER_INPUT_UM = (0.42, 0.84)
WIRE_FF = 50.0
GATE_FF_PER_UM = 3.0


def round_width_um(width_um):
    return float(max(MIN_WIDTH_UM, np.ceil(width_um * 100.0 - 1e-6) / 100.0))


def line_loads(groups, drain_width_um, length_um):
    """Gate loads of every output line, as (model, width, length, count) devices."""
    drain = (N_MODEL, drain_width_um, length_um)
    cross = (N_MODEL, round_width_um(drain_width_um * max(groups)), length_um)
    loads = {"samp": [(N_MODEL, KEEPER_INPUT_UM[0], length_um, 1), (P_MODEL, KEEPER_INPUT_UM[1], length_um, 1)],
             "to_in": [drain + (2 * sum(groups),)]}
    for bit, units in enumerate(groups):
        loads[f"to_out{bit}"] = [drain + (2 * units,)]
        loads[f"to_dump{bit}"] = [drain + (2 * units,)]
    loads["direct"] = [cross + (2,)]
    loads["swap"] = [cross + (2,)]
    return loads


def size_logic(groups=(1, 2, 4, 8, 16), drain_width_um=0.42, length_um=0.5):
    """Device widths of sitap_logic: fixed gates and a driver per output line scaled to its load."""
    drivers = {}
    for name, devices in line_loads(groups, drain_width_um, length_um).items():
        load_um = sum(width * count for _, width, _, count in devices) + WIRE_FF / GATE_FF_PER_UM
        n_um = round_width_um(load_um / FANOUT)
        p_um = round_width_um(P_OVER_N * n_um)

        # Double the P devices of the NOR drivers, which are in series
        if name in ("direct", "swap"):
            p_um = round_width_um(2 * p_um)
        drivers[name] = {"n": n_um, "p": p_um, "load_um": round(load_um, 4)}
    return {
        "n_model": N_MODEL,
        "p_model": P_MODEL,
        "length_um": length_um,
        "bits": len(groups),
        "gates": {name: {"n": n, "p": p} for name, (n, p) in GATES.items()},
        "drivers": drivers,
    }
