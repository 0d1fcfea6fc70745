#!/usr/bin/env python3
"""Layouts of p_corner_detector and n_corner_detector, drawn from their SPICE netlists."""

import argparse
import fnmatch
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["p_corner_detector", "n_corner_detector"]
NETLISTS = ["spice/p_corner_detector.sp", "spice/n_corner_detector.sp", "spice/clocked_comparator.sp"]

# Floorplan. Devices are taken in this order (by name), then in netlist order. The skew stacks come
# first, then each comparator in one piece (tap mux, latch, output buffers, SR latch) so that its
# latch nets stay short, with the strobe driver between the two.
COMPARATOR = ["XMT*", "XMIN*", "XMSP", "XMRP", "XMQP1", "XMBP1", "*"]
ORDER = (["XMB*", "XMK*", "XMPRE", "XMRST"] + [f"XFAST.{name}" for name in COMPARATOR] + ["XMS*"]
         + [f"XSLOW.{name}" for name in COMPARATOR])
PAIRS = [("XMIN1", "XMIN2")]  # interdigitated, with a shorted dummy at each end
TAP_EVERY = 8000  # nm of row between taps, well inside the 15 um latch-up distance
SUPPLIES = {"VDD", "VSS", "VREF"}

# GDS layers
NWELL, DIFF, TAP, POLY, NPC = (64, 20), (65, 20), (65, 44), (66, 20), (95, 20)
LICON, LI, MCON, MET1, VIA1, MET2 = (66, 44), (67, 20), (67, 44), (68, 20), (68, 44), (69, 20)
VIA2, MET3, VIA3, MET4, CAPM = (69, 44), (70, 20), (70, 44), (71, 20), (89, 44)
NSDM, PSDM, LVTN, RPM, POLY_RESISTOR = (93, 44), (94, 20), (125, 44), (86, 20), (66, 13)
MET2_LABEL = (69, 5)

# Rules and pitches, in nm
SD = 290  # source or drain stripe, a licon and its spacing to the gate on each side
MARGIN = 200  # slot edge to diffusion, enough for the implant, well and lvtn enclosures
DIFF_SPACE = 280
GATE_COLUMN = 460  # met1 column pitch right of a strip
LEVEL = 500  # pitch of the gate contact rows below a strip
TRACK = 420  # met2 tracks
GRID = 700  # met3 links and met4 straps
STRAP_DROP = 2000  # VSS track to the via2 row on the MIM bottom plate


# Netlists

@dataclass
class Device:
    name: str
    model: str
    drain: str
    gate: str
    source: str
    body: str
    width: int
    length: int
    fingers: int


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    width: int
    length: int


def nm(text):
    value = float(re.sub(r"u$", "", text.strip("{}'\"").lower()))
    return round(value * 1000)


def read_netlists(paths):
    """{subcircuit: (ports, [(name, nodes, model, parameters)], defaults)}, with nets in upper case."""
    found, current = {}, None
    for path in paths:
        text = re.sub(r"\n\+", " ", (ROOT / path).read_text())
        for line in text.splitlines():
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                current = words[1].lower()
                defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
                found[current] = ([word.upper() for word in words[2:] if "=" not in word], [], defaults)
            elif words[0].lower() == ".ends":
                current = None
            elif current and words[0][0] in "Xx":
                values = dict(word.lower().split("=", 1) for word in words if "=" in word)
                nodes = [word for word in words[1:] if "=" not in word]
                found[current][1].append((words[0], [node.upper() for node in nodes[:-1]], nodes[-1].lower(), values))
            elif current and words[0][0] not in "Cc":
                raise SystemExit(f"{path}: {words[0]} is neither a device nor a wire load")
    return found


def evaluate(text, params):
    """A parameter value: a number, or an expression in braces over the subcircuit's parameters."""
    text = text.strip("'\"")
    if not text.startswith("{"):
        return text
    value = eval(text.strip("{}"), {"__builtins__": {}}, params)
    return f"{value:.6g}"


def flatten(netlists, cell, prefix="", outer=None, params=None):
    """The cell's devices and MIM capacitors in netlist order, with nets named through the hierarchy."""
    ports, elements, defaults = netlists[cell]
    outer = outer or {port: port for port in ports}
    params = {**{key: float(value) for key, value in defaults.items()}, **(params or {})}
    devices, capacitors = [], []
    for name, nodes, model, values in elements:
        nets = [outer.get(node, prefix + node) for node in nodes]
        values = {key: evaluate(value, params) for key, value in values.items()}
        if model.startswith("sky130_fd_pr__cap_mim"):
            capacitors.append(Capacitor(prefix + name, *nets, nm(values["w"]), nm(values["l"])))
        elif model.startswith("sky130_fd_pr__res_"):
            ends, body = nets[:2], (nets[2:] or ["VSS"])[0]
            devices.append(Device(prefix + name, model, ends[0], "", ends[1], body, nm(values["w"]), nm(values["l"]), 1))
        elif model.startswith("sky130_fd_pr__"):
            devices.append(Device(prefix + name, model, *nets, nm(values["w"]), nm(values["l"]), int(float(values.get("nf", 1)))))
        elif model in netlists:
            inner = dict(zip(netlists[model][0], nets))
            more = flatten(netlists, model, f"{prefix}{name}.", inner, {key: float(value) for key, value in values.items()})
            devices += more[0]
            capacitors += more[1]
        else:
            raise SystemExit(f"{cell}: {name} uses {model}, which no netlist defines")
    return devices, capacitors


# Shapes

class Canvas:
    def __init__(self):
        self.boxes = defaultdict(list)
        self.labels = []

    def box(self, layer, x0, y0, x1, y1):
        self.boxes[layer].append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size // 2, y - size // 2, x + size // 2, y + size // 2)

    def place(self, other, dx, dy, flip=False):
        sign = -1 if flip else 1
        for layer, boxes in other.boxes.items():
            for x0, y0, x1, y1 in boxes:
                self.box(layer, x0 + dx, dy + sign * y0, x1 + dx, dy + sign * y1)

    def extent(self):
        boxes = [box for boxes in self.boxes.values() for box in boxes]
        return min(box[1] for box in boxes), max(box[3] for box in boxes)


def snap(value):
    return 5 * round(value / 5)


def cuts(low, high, size, pitch):
    """Centres of as many cuts as fit between low and high, centred."""
    count = max(1, (high - low - size) // pitch + 1)
    first = snap((low + high) / 2 - (count - 1) * pitch / 2)
    return [first + step * pitch for step in range(count)]


@dataclass
class Column:
    """A met1 column from a terminal at (x, y) towards the row's channel, over its mcons up to reach."""
    x: int
    y: int
    net: str
    reach: int = 0


@dataclass
class Slot:
    canvas: Canvas
    width: int
    height: int
    columns: list
    kind: str = "device"
    model: str = ""
    body: str = ""


@dataclass
class Strip:
    model: str
    width: int
    length: int
    nets: list  # diffusion stripes, left to right
    gates: list  # gate net of each finger
    body: str = ""
    dummy: str = ""  # net of a shorted dummy at each end
    inner: set = field(default_factory=set)  # nets between two fingers of a series chain, left without a column
    chain: bool = False


def source_drain(canvas, x, height, net, reach=None, landed=True):
    """Licons, li1 and mcons on one stripe. reach stretches the li1 towards the channel."""
    rows = cuts(60, height - 60, 170, 340)
    for y in rows:
        canvas.square(LICON, x, y, 170)
    bottom, top = rows[0] - 165, max(rows[-1] + 165, rows[0] + 235)
    canvas.box(LI, x - 85, bottom, x + 85, reach or top)
    landings = cuts(rows[0] - 85, rows[-1] + 85, 170, 360)
    for y in landings if landed else []:
        canvas.square(MCON, x, y, 170)
    return Column(x, landings[0] - 145, net, landings[-1] + 145)


def dummy(canvas, x, strip):
    """One shorted finger, contacted on the channel side so that the gate rows pass under it."""
    height, length = strip.width, strip.length
    gate = x + SD
    canvas.box(DIFF, x, 0, gate + length + SD, height)
    centre = gate + length // 2
    canvas.box(POLY, gate, -130, gate + length, height + 520)
    pad = max(135, length // 2)
    canvas.box(POLY, centre - pad, height + 190, centre + pad, height + 520)
    canvas.square(LICON, centre, height + 355, 170)
    canvas.box(NPC, centre - 185, height + 170, centre + 185, height + 540)
    left, right = x + SD // 2, gate + length + SD // 2
    canvas.box(LI, left - 85, height + 190, right + 85, height + 520)
    column = source_drain(canvas, left, height, strip.dummy, height + 520)
    source_drain(canvas, right, height, strip.dummy, height + 520, landed=False)
    return gate + length + SD, column


def draw_strip(strip):
    canvas, columns = Canvas(), []
    x = MARGIN
    if strip.dummy:
        x, column = dummy(canvas, x, strip)
        columns.append(column)
        x += DIFF_SPACE
    left, centres, fingers = x, [], []
    for index, net in enumerate(strip.nets):
        centres.append(x + SD // 2)
        x += SD
        if index < len(strip.gates):
            fingers.append((x, strip.gates[index]))
            x += strip.length
    canvas.box(DIFF, left, 0, x, strip.width)
    for centre, net in zip(centres, strip.nets):
        column = source_drain(canvas, centre, strip.width, net, landed=net not in strip.inner)
        columns += [] if net in strip.inner else [column]
    if strip.dummy:
        x, column = dummy(canvas, x + DIFF_SPACE, strip)
        columns.append(column)
    last = x - SD // 2

    # gate contacts, one row below the strip for each gate net
    levels = list(dict.fromkeys(strip.gates))
    pad = max(135, strip.length // 2)
    previous = None
    for gate, net in fingers:
        level = levels.index(net)
        centre, y = gate + strip.length // 2, -355 - LEVEL * level
        canvas.box(POLY, gate, y + 165, gate + strip.length, strip.width + 130)
        canvas.box(POLY, centre - pad, y - 165, centre + pad, y + 165)
        if previous and previous[1] == level:
            canvas.box(POLY, previous[0], y - 165, centre, y + 165)
        canvas.square(LICON, centre, y, 170)
        previous = (centre, level)
    lowest = -355 - LEVEL * (len(levels) - 1)
    canvas.box(NPC, fingers[0][0] + strip.length // 2 - 185, lowest - 185, fingers[-1][0] + strip.length // 2 + 185, -170)
    for level, net in enumerate(levels):
        y, x = -355 - LEVEL * level, last + GATE_COLUMN * (level + 1)
        first = min(gate for gate, other in fingers if other == net) + strip.length // 2
        canvas.box(LI, first - 165, y - 165, x + 85, y + 165)
        canvas.square(MCON, x, y, 170)
        columns.append(Column(x, y - 145, net, y + 145))
    return Slot(canvas, max(last + SD // 2 + MARGIN, x + 200), strip.width, columns, model=strip.model, body=strip.body)


def draw_resistor(device):
    """High-resistance poly, lying along the row, with the contact heads of the kit's generator."""
    canvas, width, length, margin = Canvas(), device.width, device.length, 800
    right = margin + length + 4160
    canvas.box(POLY, margin, 0, right, width)
    canvas.box(POLY_RESISTOR, margin + 2080, 0, right - 2080, width)
    canvas.box(PSDM, margin - 110, -110, right + 110, width + 110)
    canvas.box(NPC, margin - 95, -95, right + 95, width + 95)
    across = max(200, (1270 - width) // 2)
    canvas.box(RPM, margin - 200, -across, right + 200, width + across)
    columns = []
    for start in (margin, right - 2160):
        canvas.box(LI, start, 0, start + 2160, width)
        for y in cuts(0, width, 190, 710):
            canvas.box(LICON, start + 80, y - 95, start + 2080, y + 95)
        for x in cuts(start + 30, start + 2130, 170, 360):
            for y in cuts(0, width, 170, 360):
                canvas.square(MCON, x, y, 170)
        canvas.box(MET1, start + 30, 50, start + 2135, width - 50)
        columns.append(Column(start + 1080, 50, device.drain if start == margin else device.source, width - 50))
    return Slot(canvas, right + margin, width, columns, kind="resistor", body=device.body)


def draw_tap(net):
    canvas = Canvas()
    centre = MARGIN + 205
    canvas.box(TAP, MARGIN, 0, MARGIN + 410, 570)
    canvas.square(LICON, centre, 285, 170)
    canvas.box(LI, centre - 85, 35, centre + 85, 535)
    canvas.square(MCON, centre, 285, 170)
    return Slot(canvas, 2 * MARGIN + 410, 570, [Column(centre, 140, net, 430)], kind="tap")


def single(device):
    """Sources at both ends for an even finger count, so the drains are shared."""
    nets = [device.source if index % 2 == 0 else device.drain for index in range(device.fingers + 1)]
    return Strip(device.model, snap(device.width / device.fingers), device.length, nets, [device.gate] * device.fingers,
                 device.body, chain=device.fingers == 1)


def chained(strip, device, private):
    """The strip with the device added on the far side of a net that only the two of them use, or None."""
    if not strip.chain or device.fingers != 1 or (strip.model, strip.width, strip.length, strip.body) != (
            device.model, snap(device.width), device.length, device.body):
        return None
    for nets, gates in ((strip.nets, strip.gates), (strip.nets[::-1], strip.gates[::-1])):
        if nets[-1] in private and nets[-1] in (device.drain, device.source):
            other = device.source if nets[-1] == device.drain else device.drain
            return Strip(strip.model, strip.width, strip.length, nets + [other], gates + [device.gate], strip.body,
                         inner=strip.inner | {nets[-1]}, chain=True)
    return None


def pair(first, second):
    """Fingers in ABBA order on one diffusion, on the pair's common source."""
    if (first.model, first.width, first.length, first.fingers) != (second.model, second.width, second.length, second.fingers):
        raise SystemExit(f"{first.name} and {second.name} differ, so they cannot be interdigitated")
    if first.source != second.source:
        raise SystemExit(f"{first.name} and {second.name} share no source")
    nets, gates = [first.drain], []
    for letter in ("ABBA" * first.fingers)[:2 * first.fingers]:
        device = first if letter == "A" else second
        ends = {device.drain: device.source, device.source: device.drain}
        nets.append(ends[nets[-1]])
        gates.append(device.gate)
    return Strip(first.model, snap(first.width / first.fingers), first.length, nets, gates, first.body, dummy=first.body)


def strips(devices, private):
    """Devices in row order as strips, with input pairs interdigitated and series chains on one diffusion."""
    named, taken, current = {device.name: device for device in devices}, set(), None
    for device in devices:
        if device.name in taken:
            continue
        if "res_" in device.model:
            if current:
                yield current
            yield device
            current = None
            continue
        prefix, _, own = device.name.rpartition(".")
        partners = [named.get(f"{prefix}.{b}" if prefix else b) for a, b in PAIRS if own == a]
        if partners and partners[0]:
            taken.add(partners[0].name)
            following = pair(device, partners[0])
        elif current and (longer := chained(current, device, private)):
            current = longer
            continue
        else:
            following = single(device)
        if current:
            yield current
        current = following
    if current:
        yield current


def in_order(devices, patterns):
    rank = {device.name: next((index for index, pattern in enumerate(patterns) if fnmatch.fnmatchcase(device.name, pattern)),
                              len(patterns)) for device in devices}
    return sorted(devices, key=lambda device: rank[device.name])


def cmos_gates(devices):
    """Devices joined through their sources and drains (supplies aside), one CMOS gate each, in floorplan order."""
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for device in devices:
        ends = [root(net) for net in (device.drain, device.source) if net not in SUPPLIES]
        for net in ends[1:]:
            parent[net] = ends[0]
    found = defaultdict(list)
    for device in in_order(devices, ORDER):
        ends = [net for net in (device.drain, device.source) if net not in SUPPLIES]
        found[root(ends[0]) if ends else device.name].append(device)
    return list(found.values())


class Row:
    """Slots laid from x = 0, with diffusion from y = 0 up, gate contacts below it and the channel above."""

    def __init__(self, kind):
        self.kind, self.slots, self.cursor, self.body, self.tapped = kind, [], 0, None, 0

    def due(self, x, width):
        """Whether a tap must come before width more of row from x."""
        return max(self.cursor, x) + width - self.tapped > TAP_EVERY

    def add(self, slot):
        if slot.body != self.body:
            self.cursor += 1400 if self.body else 0  # well spacing
            self.body = slot.body
            self.put(draw_tap(slot.body))
        elif self.due(self.cursor, slot.width):
            self.put(draw_tap(slot.body))
        self.put(slot)

    def put(self, slot):
        slot.body = self.body
        if slot.kind == "tap":
            self.tapped = self.cursor
        self.slots.append((slot, self.cursor))
        self.cursor += slot.width

    def draw(self):
        canvas, columns = Canvas(), []
        implant, tap_implant = (PSDM, NSDM) if self.kind == "p" else (NSDM, PSDM)
        wells = []
        for index, (slot, x) in enumerate(self.slots):
            canvas.place(slot.canvas, x, 0)
            columns += [Column(column.x + x, column.y, column.net, column.reach) for column in slot.columns]

            # A gap under the implant or lvtn spacing is filled from the left.
            following = self.slots[index + 1] if index + 1 < len(self.slots) else None
            right = x + slot.width
            if following and following[1] - right < 400:
                right = following[1]
            if slot.kind != "resistor":
                canvas.box(tap_implant if slot.kind == "tap" else implant, x, -125, right, slot.height + 125)
            if "lvt" in slot.model:
                lvt_right = right if following and "lvt" in following[0].model else x + slot.width
                canvas.box(LVTN, x, -180, lvt_right, slot.height + 180)
            if wells and wells[-1][0] == slot.body:
                wells[-1][2], wells[-1][3] = x + slot.width, max(wells[-1][3], slot.height)
            else:
                wells.append([slot.body, x, x + slot.width, slot.height])
        for _, left, right, height in wells if self.kind == "p" else ():
            canvas.box(NWELL, left, -180, right, height + 180)
        return canvas, columns


def polarity(device):
    """The row of a device. Poly resistors lie over the substrate in the nFET row."""
    if "pfet" in device.model:
        return "p"
    if "nfet" in device.model or "res_high_po" in device.model:
        return "n"
    raise SystemExit(f"{device.name}: no row takes a {device.model}")


def lay_rows(devices, private):
    """Both rows, each CMOS gate starting at the same x in both so that its nets stay short."""
    rows = {"p": Row("p"), "n": Row("n")}
    for members in cmos_gates(devices):
        planned = {kind: [draw_resistor(strip) if isinstance(strip, Device) else draw_strip(strip)
                          for strip in strips([device for device in members if polarity(device) == kind], private)]
                   for kind in rows}
        x = max(row.cursor for row in rows.values())

        # Taps go into both rows at once, and a new well starts with its own, so the rows stay level.
        if any(slots and slots[0].body == rows[kind].body and rows[kind].due(x, sum(slot.width for slot in slots))
               for kind, slots in planned.items()):
            for row in rows.values():
                if row.body:
                    row.cursor = x
                    row.put(draw_tap(row.body))
        for kind, slots in planned.items():
            row = rows[kind]
            if slots and slots[0].body != row.body:
                row.cursor = max(row.cursor + (1400 if row.body else 0), x)
                row.body = slots[0].body
                row.put(draw_tap(row.body))
        x = max(row.cursor for row in rows.values())
        for kind, slots in planned.items():
            rows[kind].cursor = x if slots else rows[kind].cursor
            for slot in slots:
                rows[kind].add(slot)
    if {slot.body for slot, _ in rows["n"].slots} - {"VSS"}:
        raise SystemExit("nFET bodies must be on VSS")
    return rows["p"], rows["n"]


# Channels

def spans(columns, more=()):
    found = defaultdict(list)
    for x, net in [(column.x, column.net) for column in columns] + list(more):
        found[net].append(x)
    return {net: (min(xs) - 200, max(xs) + 200) for net, xs in found.items()}


def pack(intervals, quiet):
    """Left-edge channel assignment {net: track}, in which nets whose spans do not overlap share a track.

    The quiet nets come first, each on a track of its own with an empty one beside it.
    """
    ends, tracks = [], {}
    for net in sorted(quiet & intervals.keys()):
        tracks[net] = len(ends)
        ends += [float("inf")] * 2
    intervals = {net: span for net, span in intervals.items() if net not in tracks}
    for net, (low, high) in sorted(intervals.items(), key=lambda item: (item[1], item[0])):
        track = next((index for index, end in enumerate(ends) if end + 300 <= low), len(ends))
        ends[track:track + 1] = [high]
        tracks[net] = track
    return tracks


def nearest_free(taken, x, width):
    slots = [GRID * step for step in range(1, width // GRID)]
    return min((slot for slot in slots if slot not in taken), key=lambda slot: (abs(slot - x), slot))


def draw_cell(name, devices, capacitors, ports):
    """The pFETs sit in one row with a well for each body net, and the nFETs in a mirrored row below.

    Every source, drain and gate has a met1 column of its own out to a met2 track of its net in the
    row's channel, so a new size moves nothing by hand. Nets of both rows are joined by met3 links
    over the rows, and the MIM capacitors sit in a field below the nFET channel.
    """
    canvas = Canvas()
    uses = defaultdict(int)
    for device in devices:
        for net, weight in ((device.drain, 1), (device.source, 1), (device.gate, 3), (device.body, 3)):
            uses[net] += weight if net else 0
    for capacitor in capacitors:
        uses[capacitor.top] += 3
    private = {net for net, count in uses.items() if count == 2 and net not in ports}
    prow, nrow = lay_rows(devices, private)
    p_shapes, p_columns = prow.draw()
    n_shapes, n_columns = nrow.draw()

    # rows: pFETs up from y = 0, nFETs mirrored below
    p_low, p_high = p_shapes.extent()
    n_low, n_high = n_shapes.extent()
    gap = -p_low + 400 - n_low
    canvas.place(p_shapes, 0, 0)
    canvas.place(n_shapes, 0, -gap, flip=True)
    p_base, n_base = p_high + 700, -gap - n_high - 700

    # A net whose nFET terminals each lie under a pFET terminal of the same net is joined by met1 across
    # the rows, and needs neither a track in the nFET channel nor a link.
    above = {(column.x, column.net): column for column in p_columns}
    below = defaultdict(list)
    for column in n_columns:
        below[column.net].append(column)
    for net, columns in below.items():
        if all((column.x, net) in above for column in columns):
            for column in columns:
                canvas.box(MET1, column.x - 130, -gap - column.reach, column.x + 130, above[column.x, net].y)
            n_columns = [column for column in n_columns if column.net != net]

    # MIM field, each capacitor as near as it can be to the columns of its top plate
    wanted = defaultdict(list)
    for column in p_columns + n_columns:
        wanted[column.net].append(column.x)
    field_x, mims = 1000, []
    for capacitor in sorted(capacitors, key=lambda capacitor: sum(wanted[capacitor.top]) / len(wanted[capacitor.top])):
        goal = snap(sum(wanted[capacitor.top]) / len(wanted[capacitor.top]) - capacitor.width / 2)
        mims.append((capacitor, max(field_x, goal)))
        field_x = max(field_x, goal) + capacitor.width + 2500  # bottom plates 1.5 um apart
    width = max(prow.cursor, nrow.cursor, field_x - 1000)

    # met4 straps from the top plates, then met3 links between the channels
    # The capacitors' top plates are the ramps and the comparator thresholds, so their wiring keeps a space
    # on both sides free of switching nets.
    quiet = {capacitor.top for capacitor in capacitors}
    taken = {}
    for capacitor, x in mims:
        taken[nearest_free(taken, x + capacitor.width // 2, width)] = ("strap", capacitor)
    p_nets = {column.net for column in p_columns}
    n_nets = {column.net for column in n_columns} | {capacitor.top for capacitor in capacitors}
    for net in sorted(p_nets & n_nets, key=lambda net: (net not in quiet, net)):
        xs = [column.x for column in p_columns + n_columns if column.net == net]
        x = nearest_free(taken, sum(xs) // len(xs), width)
        taken[x] = ("link", net)
        for side in (x - GRID, x + GRID) if net in quiet else ():
            taken.setdefault(side, ("guard", net))
    links = [(x, net) for x, (kind, net) in sorted(taken.items()) if kind == "link"]
    straps = [(x, capacitor) for x, (kind, capacitor) in sorted(taken.items()) if kind == "strap"]

    # met2 tracks, with VSS on the nFET channel's last one next to the MIM field
    p_spans = spans(p_columns, links)
    n_spans = spans(n_columns, links + [(x, capacitor.top) for x, capacitor in straps])
    n_spans.pop("VSS", None)
    p_tracks, n_tracks = pack(p_spans, quiet), pack(n_spans, quiet)
    n_tracks["VSS"] = max(n_tracks.values(), default=-1) + 1
    n_spans["VSS"] = (0, width)
    p_y = {net: p_base + TRACK * track for net, track in p_tracks.items()}
    n_y = {net: n_base - TRACK * track for net, track in n_tracks.items()}
    for tracks, intervals in ((p_y, p_spans), (n_y, n_spans)):
        for net, y in tracks.items():
            canvas.box(MET2, intervals[net][0], y - 140, intervals[net][1], y + 140)

    # met1 columns
    for column in p_columns:
        y = p_y[column.net]
        canvas.box(MET1, column.x - 130, column.y, column.x + 130, y + 160)
        canvas.square(VIA1, column.x, y, 150)
    for column in n_columns:
        y, bottom = n_y[column.net], -gap - column.y
        canvas.box(MET1, column.x - 130, y - 160, column.x + 130, bottom)
        canvas.square(VIA1, column.x, y, 150)

    # met3 links
    for x, net in links:
        top, bottom = p_y[net], n_y[net]
        canvas.box(MET3, x - 170, bottom - 185, x + 170, top + 185)
        canvas.square(VIA2, x, top, 200)
        canvas.square(VIA2, x, bottom, 200)

    # MIM capacitors: bottom plates on VSS, top plates strapped up on met4
    vss = n_y["VSS"]
    row_y, cap_top = vss - STRAP_DROP, vss - STRAP_DROP - 600
    for capacitor, x in mims:
        x1, y0 = x + capacitor.width, cap_top - capacitor.length
        canvas.box(CAPM, x, y0, x1, cap_top)
        canvas.box(MET3, x - 500, y0 - 500, x1 + 500, row_y + 400)

        # Only a strip along the top edge is contacted. Magic counts met4 over the plate as load on the ramp.
        for cx in cuts(x + 300, x1 - 300, 200, 800):
            canvas.square(VIA3, cx, cap_top - 400, 200)
        canvas.box(MET4, x + 100, cap_top - 700, x1 - 100, cap_top - 100)
        landings = cuts(x + 500, x1 - 500, 200, 1000)
        for cx in landings:
            canvas.square(VIA2, cx, row_y, 200)
        canvas.box(MET2, landings[0] - 200, row_y - 200, landings[-1] + 200, vss)
    for x, capacitor in straps:
        y = n_y[capacitor.top]
        canvas.box(MET4, x - 200, cap_top - 700, x + 200, y + 200)
        canvas.square(VIA3, x, y, 200)
        canvas.box(MET3, x - 220, y - 300, x + 220, y + 300)
        canvas.square(VIA2, x, y, 200)

    # port labels on their tracks
    for port in ports:
        tracks, intervals = (p_y, p_spans) if port in p_y else (n_y, n_spans)
        if port not in tracks:
            raise SystemExit(f"{name}: the port {port} reaches no device")
        canvas.labels.append((port, intervals[port][0] + 100, tracks[port]))
    return canvas


def write_gds(name, canvas, path):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(name)
    for (layer, datatype), boxes in sorted(canvas.boxes.items()):
        for x0, y0, x1, y1 in boxes:
            cell.add(gdstk.rectangle((x0 / 1000, y0 / 1000), (x1 / 1000, y1 / 1000), layer=layer, datatype=datatype))
    for text, x, y in canvas.labels:
        cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/gds", help="where the GDS files go")
    args = parser.parse_args()
    netlists = read_netlists(NETLISTS)
    for name in CELLS:
        devices, capacitors = flatten(netlists, name)
        canvas = draw_cell(name, devices, capacitors, netlists[name][0])
        write_gds(name, canvas, Path(args.folder) / f"{name}.gds")
        print(f"wrote {Path(args.folder) / name}.gds")


if __name__ == "__main__":
    main()
