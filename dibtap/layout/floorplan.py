"""Rows, guard rings and channel routing."""

from collections import defaultdict
from dataclasses import dataclass, field

from dibtap.layout.magic import LayoutError
from dibtap.layout.prototype import Box, DeviceKind

GRID = 0.005
DEVICE_GAP = 0.8
RING_MARGIN = 1.0
RING_TIE_OFFSET = 0.35
CHANNEL_MARGIN = 1.2
EDGE_MARGIN = 0.5
TRACK_PITCH = 0.7
TRACK_WIDTH = 0.32
STUB_WIDTH = 0.23
VIA_SIZE = 0.26
VIA_PAD = 0.32
CONTACT_SIZE = 0.17
CONTACT_PAD = 0.29
CLEARANCE = 0.14


def snap(value):
    return round(round(value / GRID) * GRID, 3)


@dataclass
class Device:
    """One transistor with its nets on the left stripe, the gate and the right stripe."""

    name: str
    model: str
    width: float
    length: float
    left: str
    gate: str
    right: str
    kind: DeviceKind = None
    x: float = 0.0
    y: float = 0.0


@dataclass
class Row:
    """Devices in one guard ring. Stripes leave on the terminal side, gates on the other."""

    devices: list
    ring: str
    ring_net: str
    terminal_side: str

    @property
    def gate_side(self):
        return "bottom" if self.terminal_side == "up" else "top"


@dataclass
class Stub:
    net: str
    channel: int
    x: float
    start: float
    from_below: bool
    row: int
    tie: bool = False
    width: float = STUB_WIDTH
    track_y: float = 0.0


@dataclass
class CellPlan:
    name: str
    rows: list
    ports: list
    shapes: list = field(default_factory=list)
    rings: list = field(default_factory=list)
    labels: list = field(default_factory=list)
    outline: Box = None
    clock_nets: tuple = ()
    shield_net: str = None


def kinds_of(plan):
    kinds = []
    for row in plan.rows:
        for device in row.devices:
            device.kind = DeviceKind(device.model, device.width, device.length, row.gate_side)
            if device.kind not in kinds:
                kinds.append(device.kind)
    return kinds


def order_tracks(nets, stubs):
    """Order a channel's tracks from the bottom so that no two stubs of different nets cross."""
    below = [stub for stub in stubs if stub.from_below]
    above = [stub for stub in stubs if not stub.from_below]
    reach = VIA_PAD / 2 + CLEARANCE
    after = defaultdict(set)
    for low in below:
        for high in above:
            if low.net != high.net and abs(low.x - high.x) < 2 * reach:
                after[low.net].add(high.net)

    # Place the lowest free net first
    order, waiting = [], list(nets)
    while waiting:
        free = [net for net in waiting if not any(net in after[other] for other in waiting)]
        if not free:
            raise LayoutError(f"stubs cross in a cycle among {', '.join(waiting)}")
        order.append(free[0])
        waiting.remove(free[0])
    return order


def shield_clocks(plan, order, stubs):
    """Move clock tracks to the side of the channel away from its rows, behind the shield.

    Analog tracks then lie between the rows and the shield, and only the gate
    stubs of the clocked devices cross it.
    """
    clocks = [net for net in order if net in plan.clock_nets]
    if not clocks:
        return order
    sides = {stub.from_below for stub in stubs}
    if len(sides) != 1:
        raise LayoutError(f"{plan.name}: clock nets {', '.join(clocks)} share a channel with stubs from both sides")
    rest = [net for net in order if net not in plan.clock_nets and net != plan.shield_net]
    shield = [plan.shield_net] if plan.shield_net in order else []
    if rest and not shield:
        raise LayoutError(f"{plan.name}: clock nets {', '.join(clocks)} share a channel with no shield")
    return clocks + shield + rest if sides == {False} else rest + shield + clocks


def place(plan, prototypes):
    """Place devices and rings, route every net on first and second metal."""
    rows = plan.rows

    # Place devices along each row
    ring_boxes = []
    for row in rows:
        cursor = RING_MARGIN
        for device in row.devices:
            prototype = prototypes[device.kind]
            device.x = snap(cursor - prototype.outline.left)
            cursor = device.x + prototype.outline.right + DEVICE_GAP
        cores = [prototypes[d.kind].core.moved(d.x, 0) for d in row.devices]
        ring_boxes.append(Box(0.0, min(c.bottom for c in cores) - RING_MARGIN,
                              snap(max(c.right for c in cores) + RING_MARGIN),
                              max(c.top for c in cores) + RING_MARGIN))

    # Collect stubs by channel: channel k lies below row k
    stubs = []
    for index, row in enumerate(rows):
        up = row.terminal_side == "up"
        terminal_channel = index + 1 if up else index
        gate_channel = index if up else index + 1
        for device in row.devices:
            prototype = prototypes[device.kind]
            for net, stripe in zip((device.left, device.right), prototype.stripes):
                stubs.append(Stub(net, terminal_channel, snap(device.x + stripe.centre_x),
                                  stripe.top if up else stripe.bottom, up, index,
                                  width=snap(stripe.right - stripe.left)))
            gate = prototype.gate
            stubs.append(Stub(device.gate, gate_channel, snap(device.x + gate.centre_x),
                              gate.bottom if up else gate.top, not up, index))
        stubs.append(Stub(row.ring_net, terminal_channel, RING_TIE_OFFSET, 0.0, up, index, tie=True))

        # Tie a shield track to the ring where clock and analog gates share a channel
        gate_nets = {device.gate for device in row.devices}
        if gate_nets & set(plan.clock_nets) and gate_nets - set(plan.clock_nets):
            if row.ring_net != plan.shield_net:
                raise LayoutError(f"{plan.name}: row {index} needs a shield but its ring is not on {plan.shield_net}")
            stubs.append(Stub(plan.shield_net, gate_channel, RING_TIE_OFFSET, 0.0, not up, index, tie=True))

    # Order the tracks of each channel
    channels = []
    for index in range(len(rows) + 1):
        members = [stub for stub in stubs if stub.channel == index]
        nets = list(dict.fromkeys(stub.net for stub in members))
        channels.append(shield_clocks(plan, order_tracks(nets, members), members))

    # Stack channels and rows from the bottom
    y = 0.0
    track_y = {}
    row_offsets = []
    for index in range(len(rows) + 1):
        margin_below = EDGE_MARGIN if index == 0 else CHANNEL_MARGIN
        margin_above = EDGE_MARGIN if index == len(rows) else CHANNEL_MARGIN
        y += margin_below
        for position, net in enumerate(channels[index]):
            track_y[index, net] = snap(y + TRACK_PITCH * (position + 0.5))
        y += TRACK_PITCH * len(channels[index]) + margin_above
        if index < len(rows):
            offset = snap(y - ring_boxes[index].bottom)
            row_offsets.append(offset)
            y = ring_boxes[index].top + offset
    height = snap(y)
    width = snap(max(box.right for box in ring_boxes) + EDGE_MARGIN)
    left = -EDGE_MARGIN
    plan.outline = Box(left, 0.0, width, height)

    # Move rows into place
    for index, row in enumerate(rows):
        for device in row.devices:
            device.y = row_offsets[index]
        box = ring_boxes[index].moved(0, row_offsets[index])
        plan.rings.append((row, Box(*(snap(v) for v in (box.left, box.bottom, box.right, box.top)))))

    shielded = {index for index, nets in enumerate(channels) if set(nets) & set(plan.clock_nets)}

    # Draw stubs, ring ties and vias
    shapes = plan.shapes
    for stub in stubs:
        stub.track_y = track_y[stub.channel, stub.net]
        if stub.tie:
            ring = plan.rings[stub.row][1]
            stub.start = ring.top if stub.from_below else ring.bottom
            half, pad = CONTACT_SIZE / 2, CONTACT_PAD / 2
            shapes.append(("mcon", Box(stub.x - half, stub.start - half, stub.x + half, stub.start + half)))
            shapes.append(("metal1", Box(stub.x - pad, stub.start - pad, stub.x + pad, stub.start + pad)))
        else:
            stub.start = snap(stub.start + row_offsets[stub.row])
        low, high = sorted((stub.start, stub.track_y))
        half = stub.width / 2
        shapes.append(("metal1", Box(snap(stub.x - half), low, snap(stub.x + half), high)))
        pad, via = VIA_PAD / 2, VIA_SIZE / 2
        shapes.append(("metal1", Box(stub.x - pad, stub.track_y - pad, stub.x + pad, stub.track_y + pad)))
        shapes.append(("via1", Box(stub.x - via, stub.track_y - via, stub.x + via, stub.track_y + via)))

    # Draw tracks and port labels, ports from the left edge and shields across the cell
    for (channel, net), y_track in track_y.items():
        xs = [stub.x for stub in stubs if stub.channel == channel and stub.net == net]
        start, end = min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2
        if net in plan.ports:
            start = left
        if net == plan.shield_net and channel in shielded:
            start, end = left, width
        half = TRACK_WIDTH / 2
        track = Box(snap(start), snap(y_track - half), snap(end), snap(y_track + half))
        shapes.append(("metal2", track))
        if net in plan.ports and not any(label[0] == net for label in plan.labels):
            plan.labels.append((net, Box(track.left, track.bottom, snap(track.left + TRACK_WIDTH), track.top)))

    missing = [port for port in plan.ports if not any(label[0] == port for label in plan.labels)]
    if missing:
        raise LayoutError(f"{plan.name}: ports with no wire: {', '.join(missing)}")
    return plan

