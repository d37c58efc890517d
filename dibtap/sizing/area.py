"""Area estimate."""

# Outline of a drawn device beyond its gate, from the kit generator's prototypes
OUTLINE_LENGTH_UM = 0.95
OUTLINE_WIDTH_UM = 0.7


def outline_area_um2(devices, spec, scale=1.0):
    """Summed outlines of every device of the tap, with the memory W and L scaled together."""
    units = 2 * spec["array"]["units"] + spec["array"]["replica_units"]

    def outline(device, factor=1.0):
        return (device["l_um"] * factor + OUTLINE_LENGTH_UM) * (device["w_um"] * factor + OUTLINE_WIDTH_UM)

    group = outline(devices["memory_n"], scale) + outline(devices["memory_p"], scale) + outline(devices["cascode_n"]) \
        + outline(devices["cascode_p"]) + 3 * outline(devices["switch_drain"])
    return units * group + 4 * (outline(devices["switch_gate"]) + outline(devices["switch_dummy"]))
