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
# A second shield track in one channel is a track of its own, named after the shield net
EXTRA_SHIELD = "#2"
# Shortest first-metal piece laid on a shield track, which must hold its via
SHIELD_PIECE = 1.0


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
    gate_nets: tuple = ()


def net_of(track):
    """The net that a track carries."""
    return track.split("#")[0]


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


def shield_gates(plan, order, row_below, row_above):
    """Put shield tracks on both sides of each memory gate track, and between the other tracks and a row of memory gates.

    Below the lowest row the gate tracks lie next to that row, whose ring
    must be on the shield net, and the other tracks and the clocks lie
    further out. Above the top row they lie at the outer edge between two
    shields. Between rows, a shield track lies next to each row that holds a
    memory gate, so the poly of those gates never sees a drain or bus track.
    """
    if not plan.gate_nets:
        return order
    shield, extra = plan.shield_net, plan.shield_net + EXTRA_SHIELD
    gates = [net for net in order if net in plan.gate_nets]
    rest = [net for net in order if net not in plan.gate_nets and net != shield]
    if gates and row_below is None:
        if row_above.ring_net != shield:
            raise LayoutError(f"{plan.name}: gate tracks {', '.join(gates)} lie next to a ring that is not on {shield}")
        clocks = [net for net in rest if net in plan.clock_nets]
        others = [net for net in rest if net not in plan.clock_nets]
        return clocks + [shield] + (others + [extra] if others else []) + gates
    if gates and row_above is None:
        if any(net in plan.clock_nets for net in rest):
            raise LayoutError(f"{plan.name}: gate tracks {', '.join(gates)} share the top channel with clock tracks")
        return rest + [shield] + gates + [extra]
    if gates:
        raise LayoutError(f"{plan.name}: gate tracks {', '.join(gates)} lie between two rows")

    def holds_gates(row):
        return row is not None and any(device.gate in plan.gate_nets for device in row.devices)

    lower = [shield] if holds_gates(row_below) or shield in order else []
    upper = [extra if lower else shield] if holds_gates(row_above) else []
    return lower + rest + upper


def strap_stubs(plan, channels, ring):
    """Tie every shield track above the first row to that row's ring with one strap at its right end."""
    if not plan.gate_nets:
        return []
    if plan.rows[0].ring_net != plan.shield_net:
        raise LayoutError(f"{plan.name}: the first row's ring is not on {plan.shield_net}, so no strap can tie the shields")
    x = snap(ring.right - RING_TIE_OFFSET)
    return [Stub(net, index, x, 0.0, True, 0, tie=True) for index, nets in enumerate(channels) if index > 0
            for net in nets if net_of(net) == plan.shield_net]


def check_gate_tracks(plan, stubs, track_y, extents):
    """Fail when a memory gate track has a neighbour or a crossing that is not the shield net or its own."""
    for index, nets in enumerate(channels_of(track_y)):
        for position, net in enumerate(nets):
            if net not in plan.gate_nets:
                continue
            for neighbour in nets[max(0, position - 1):position + 2]:
                if neighbour != net and net_of(neighbour) != plan.shield_net:
                    raise LayoutError(f"{plan.name}: gate track {net} lies beside {neighbour}")
            low, high = extents[index, net]
            for stub in stubs:
                span = sorted((stub.start, stub.track_y))
                crosses = low - VIA_PAD <= stub.x <= high + VIA_PAD and span[0] < track_y[index, net] < span[1]
                if crosses and stub.net != net and net_of(stub.net) != plan.shield_net:
                    raise LayoutError(f"{plan.name}: the stub of {stub.net} crosses gate track {net}")


def shield_pieces(plan, stubs, track_y, extents):
    """First metal laid on every shield track between the stubs of other nets, each piece with a via to its track.

    Second metal alone leaves the fringe from a clock or drain track to a
    memory gate's poly nearly unshielded in the extraction, and first metal
    on the same track removes it.
    """
    if not plan.gate_nets:
        return []
    shapes = []
    reach = TRACK_WIDTH / 2 + CLEARANCE
    for (channel, net), y in track_y.items():
        if net_of(net) != plan.shield_net:
            continue
        blocked = []
        for stub in stubs:
            low, high = sorted((stub.start, stub.track_y))
            if net_of(stub.net) != plan.shield_net and low - VIA_PAD / 2 < y + reach and high + VIA_PAD / 2 > y - reach:
                half = max(stub.width, VIA_PAD) / 2 + CLEARANCE
                blocked.append((stub.x - half, stub.x + half))
        start, end = extents[channel, net]
        for left, right in sorted(blocked) + [(end, end)]:
            if right <= start:
                continue
            if min(left, end) - start >= SHIELD_PIECE:
                piece = Box(snap(start), snap(y - TRACK_WIDTH / 2), snap(min(left, end)), snap(y + TRACK_WIDTH / 2))
                middle, via = snap(piece.centre_x), VIA_SIZE / 2
                shapes.append(("metal1", piece))
                shapes.append(("via1", Box(middle - via, y - via, middle + via, y + via)))
            start = max(start, right)
    return shapes


def channels_of(track_y):
    """Tracks of each channel from the bottom."""
    channels = defaultdict(list)
    for (index, net), y in sorted(track_y.items(), key=lambda item: (item[0][0], item[1])):
        channels[index].append(net)
    return [channels[index] for index in range(max(channels) + 1)] if channels else []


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
        order = shield_clocks(plan, order_tracks(nets, members), members)
        below = rows[index - 1] if index > 0 else None
        above = rows[index] if index < len(rows) else None
        channels.append(shield_gates(plan, order, below, above))

    # Tie the added shields: below the first row from its ring, above it through one strap
    for index, nets in enumerate(channels):
        if index == 0 and plan.shield_net + EXTRA_SHIELD in nets:
            stubs.append(Stub(plan.shield_net + EXTRA_SHIELD, 0, RING_TIE_OFFSET, 0.0, False, 0, tie=True))
    straps = strap_stubs(plan, channels, ring_boxes[0])
    stubs += straps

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

    shielded = {index for index, nets in enumerate(channels) if set(nets) & set(plan.clock_nets) or plan.gate_nets}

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
    extents = {}
    for (channel, net), y_track in track_y.items():
        xs = [stub.x for stub in stubs if stub.channel == channel and stub.net == net]
        start, end = min(xs) - VIA_PAD / 2, max(xs) + VIA_PAD / 2
        if net in plan.ports:
            start = left
        if net_of(net) == plan.shield_net and channel in shielded:
            start, end = left, width
        extents[channel, net] = (start, end)
        half = TRACK_WIDTH / 2
        track = Box(snap(start), snap(y_track - half), snap(end), snap(y_track + half))
        shapes.append(("metal2", track))
        if net in plan.ports and not any(label[0] == net for label in plan.labels):
            plan.labels.append((net, Box(track.left, track.bottom, snap(track.left + TRACK_WIDTH), track.top)))

    # The strap runs on first metal past every row above the first, so no other net's stub may come near it
    for strap in straps:
        for stub in stubs:
            reach = max(stub.width, VIA_PAD) / 2 + VIA_PAD / 2 + CLEARANCE
            if net_of(stub.net) != plan.shield_net and abs(stub.x - strap.x) < reach:
                raise LayoutError(f"{plan.name}: the stub of {stub.net} at x = {stub.x} um meets the shield strap")
        for row, ring in plan.rings[1:]:
            if ring.right + CLEARANCE + STUB_WIDTH / 2 > stub.x:
                raise LayoutError(f"{plan.name}: a ring reaches the shield strap at x = {stub.x} um")
    check_gate_tracks(plan, stubs, track_y, extents)
    shapes += shield_pieces(plan, stubs, track_y, extents)

    missing = [port for port in plan.ports if not any(label[0] == port for label in plan.labels)]
    if missing:
        raise LayoutError(f"{plan.name}: ports with no wire: {', '.join(missing)}")
    return plan

