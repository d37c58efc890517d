"""Bias cell: the ibias mirrors, the vmem regulator and the power-down switches."""

from dibtap.sizing.tables import DesignError

N_MODEL = "sky130_fd_pr__nfet_g5v0d10v5"
P_MODEL = "sky130_fd_pr__pfet_g5v0d10v5"
MAX_INPUT_UNITS = 64
RATIO_TOLERANCE = 0.005
P_INPUT_CURRENT_UA = 1.3
FOLLOWER_UNIT_CURRENT_UA = 0.3

# Unit devices. The P mirror unit is long because the replica feed works at a
# different Vsd from the P input diode, and because the ff models give the
# 1 um by 4 um bin a drain-to-well current of 1.5 % at 1.3 V.
MIRROR_N = {"w_um": 1.0, "l_um": 4.0}
MIRROR_P = {"w_um": 1.0, "l_um": 12.0}
MIRROR_CASCODE = {"w_um": 2.0, "l_um": 1.0}
FEED_CASCODE = {"w_um": 4.0, "l_um": 1.0}
# Sixteen follower units at the follower's unit current each put the regulator's loop near 20 MHz, so vmem
# recovers from the kick of each sampling phase 1 within the settling budget
FOLLOWER = {"w_um": 4.0, "l_um": 2.0, "shift_units": 1, "follow_units": 16}
PASS = {"w_um": 6.0, "l_um": 2.0, "units": 1}
COMPENSATION = {"w_um": 8.0, "l_um": 4.0, "units": 1}
# Units of the follower on its gate, so that each carries the follower's unit current. They damp
# the regulator when nothing else loads vmem with a conductance, as in the bias check.
SHUNT_UNITS = 32
# Holds shift against the gate capacitance of the followers and the shunt, which would otherwise
# carry each kick on vmem into the reference for about 100 ns
SHIFT_DECOUPLING = {"w_um": 8.0, "l_um": 8.0, "units": 4}
# About 0.3 pF. More moves the regulator's output pole below its loop bandwidth, and none lets the
# gate switch edges move the twocell error by 0.3 %.
DECOUPLING = {"w_um": 10.0, "l_um": 5.0, "units": 2}
SWITCH_N = {"w_um": 0.42, "l_um": 0.5}
SWITCH_P = {"w_um": 0.42, "l_um": 0.5}
INVERTER_N = {"w_um": 0.42, "l_um": 0.5}
INVERTER_P = {"w_um": 0.84, "l_um": 0.5}
ROLES = ("bias_mirror_n", "bias_mirror_p", "bias_mirror_cascode", "bias_feed_cascode", "bias_follower", "bias_pass",
         "bias_compensation", "bias_shunt", "bias_shift_decoupling", "bias_decoupling", "bias_switch_n", "bias_switch_p", "bias_inverter_n", "bias_inverter_p")
N_OUTPUTS = (("mirror_p", "pgate_low"), ("vcp", "vcp"), ("shift", "shift"), ("follower", "drive"))
P_OUTPUTS = (("vcn", "vcn_feed"), ("replica", "replica"))


def mirror_split(ibias_ua, currents_ua, max_units=MAX_INPUT_UNITS, tolerance=RATIO_TOLERANCE):
    """Fewest input units whose unit current divides every current into whole units.

    Returns the input unit count and the unit count of each current.
    """
    for units in range(1, max_units + 1):
        unit = ibias_ua / units
        counts = {name: round(value / unit) for name, value in currents_ua.items()}
        if all(counts[name] >= 1 and abs(counts[name] * unit / value - 1) <= tolerance
               for name, value in currents_ua.items()):
            return units, counts
    raise DesignError(f"no split of {ibias_ua:g} uA into at most {max_units} units gives "
                      + ", ".join(f"{name} {value:.4f} uA" for name, value in currents_ua.items()))


def bias_devices(sizing, spec):
    """Devices of the bias cell by role, with the unit count of every mirror branch."""
    table = sizing["bias"]
    ibias = spec["bias"]["ibias_ua"]
    stacks = {"vcn": table["vcn_stack_current_ua"], "vcp": table["vcp_stack_current_ua"],
              "replica": table["vmem_replica_current_ua"]}
    input_units, counts = mirror_split(ibias, stacks)
    unit = ibias / input_units

    # Round the follower and P mirror currents to whole units
    follower_units = max(1, round(FOLLOWER_UNIT_CURRENT_UA / unit))
    shift_units = follower_units * FOLLOWER["shift_units"]
    p_input_units = max(1, round(P_INPUT_CURRENT_UA / unit))

    return {
        "bias_mirror_n": {"model": N_MODEL, **MIRROR_N, "unit_current_ua": round(unit, 6),
                          "branches": {"input": input_units, "mirror_p": p_input_units, "vcp": counts["vcp"],
                                       "shift": shift_units,
                                       "follower": follower_units * FOLLOWER["follow_units"]}},
        "bias_mirror_p": {"model": P_MODEL, **MIRROR_P, "unit_current_ua": round(unit, 6),
                          "branches": {"input": p_input_units, "vcn": counts["vcn"],
                                       "replica": counts["replica"] + shift_units}},
        "bias_mirror_cascode": {"model": N_MODEL, **MIRROR_CASCODE,
                                "input_units": max(1, round(input_units / p_input_units)), "output_units": 1},
        "bias_feed_cascode": {"model": P_MODEL, **FEED_CASCODE},
        "bias_follower": {"model": P_MODEL, **FOLLOWER},
        "bias_pass": {"model": P_MODEL, **PASS},
        "bias_compensation": {"model": P_MODEL, **COMPENSATION},
        "bias_shunt": {"model": P_MODEL, "w_um": FOLLOWER["w_um"], "l_um": FOLLOWER["l_um"], "units": SHUNT_UNITS},
        "bias_shift_decoupling": {"model": P_MODEL, **SHIFT_DECOUPLING},
        "bias_decoupling": {"model": N_MODEL, **DECOUPLING},
        "bias_switch_n": {"model": N_MODEL, **SWITCH_N},
        "bias_switch_p": {"model": P_MODEL, **SWITCH_P},
        "bias_inverter_n": {"model": N_MODEL, **INVERTER_N},
        "bias_inverter_p": {"model": P_MODEL, **INVERTER_P},
    }


def replica_units(sizing):
    """Sampling groups of the vmem replica, from the sizing's replica and unit currents."""
    table = sizing["bias"]
    return max(1, round(table["vmem_replica_current_ua"] / table["unit_current_ua"]))


def bias_cell(sizing):
    """Structure of sitap_bias that its template takes beside the devices: roles, replica groups and mirror outputs."""
    return {"roles": list(ROLES), "replica_units": replica_units(sizing),
            "n_outputs": [list(output) for output in N_OUTPUTS], "p_outputs": [list(output) for output in P_OUTPUTS]}
