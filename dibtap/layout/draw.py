"""Magic script for a placed cell."""

INTERNAL_UNIT = 0.005
HINT_MARGIN = 0.4
RING_COMMANDS = {"psub": "sky130::mvsubconn_guard_draw", "nwell": "sky130::mvnwell_draw"}


def box_command(box):
    return f"box {box.left:.3f}um {box.bottom:.3f}um {box.right:.3f}um {box.top:.3f}um"


def cell_script(plan, gds_path):
    lines = []

    # Draw one prototype per device kind again, so that the cell's GDS holds them
    kinds = list(dict.fromkeys(device.kind for row in plan.rows for device in row.devices))
    for kind in kinds:
        lines += kind.draw_lines()

    # Place the devices by their origin, because the generators always draw at the origin
    lines += [f"cellname create {plan.name}", f"load {plan.name}", "snap internal"]
    for row in plan.rows:
        for device in row.devices:
            lines.append(f"getcell {device.kind.cell} child 0 0 parent {device.x:.3f}um {device.y:.3f}um")

    # Draw the guard rings
    hints = []
    for row, ring in plan.rings:
        lines.append(box_command(ring))
        lines.append(RING_COMMANDS[row.ring])
        hints += [round((value + sign * HINT_MARGIN) / INTERNAL_UNIT) for value, sign in
                  ((ring.left, -1), (ring.bottom, -1), (ring.right, 1), (ring.top, 1))]

    # Cover each row with one thick-oxide area, because the devices' own areas leave slivers beside the ring
    lines.append(f"property MASKHINTS_HVI \"{' '.join(str(value) for value in hints)}\"")

    # Paint the wiring
    for layer, box in plan.shapes:
        lines.append(box_command(box))
        lines.append(f"paint {layer}")

    # Label the ports
    for index, (net, box) in enumerate(plan.labels, start=1):
        lines.append(box_command(box))
        lines.append(f"label {net} c metal2")
        lines.append(f"port make {index}")

    lines.append(f"gds write {gds_path}")
    return "\n".join(lines)
