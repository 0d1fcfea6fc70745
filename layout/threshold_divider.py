#!/usr/bin/env python3
"""Layout of threshold_divider, drawn from its SPICE netlist."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from corner_detectors import (LI, LICON, MCON, MET1, MET2, MET3, NPC, POLY, POLY_RESISTOR, PSDM, RPM, VIA1, VIA2,
                              cuts, draw_cell, flatten, read_netlists, write_gds)

NAME = "threshold_divider"
NETLIST = "spice/threshold_divider.sp"

# Rules and pitches, in nm
HEAD = 2080  # contact head at each end of a segment, as in the kit's generator
MARGIN = 800  # segment slot edge to its poly
ROW_PITCH = 3000  # string rows, with room for a met2 return between them
RISER = 1000  # met2 riser that brings the top of the string down, right of the block
STRING_GAP = 2500  # lowest shape of the switch and MIM block to the first string row


def draw_segment(canvas, device, x, y):
    """One res_high_po segment along its row from (x, y), and the centres of its two heads."""
    width, right = device.width, x + MARGIN + device.length + 2 * HEAD
    left = x + MARGIN
    canvas.box(POLY, left, y, right, y + width)
    canvas.box(POLY_RESISTOR, left + HEAD, y, right - HEAD, y + width)
    canvas.box(PSDM, left - 110, y - 110, right + 110, y + width + 110)
    canvas.box(NPC, left - 95, y - 95, right + 95, y + width + 95)
    across = max(200, (1270 - width) // 2)
    canvas.box(RPM, left - 200, y - across, right + 200, y + width + across)

    # Heads as drawn for the corner detectors, but with the mcon rows kept 60 nm inside the met1 on a wide segment.
    heads = []
    for start in (left, right - HEAD - 80):
        canvas.box(LI, start, y, start + HEAD + 80, y + width)
        for centre in cuts(0, width, 190, 710):
            canvas.box(LICON, start + 80, y + centre - 95, start + HEAD, y + centre + 95)
        for cx in cuts(start + 30, start + HEAD + 50, 170, 360):
            for cy in cuts(130, width - 130, 170, 360):
                canvas.square(MCON, cx, y + cy, 170)
        canvas.box(MET1, start + 30, y + 50, start + HEAD + 50, y + width - 50)
        heads.append((start + (HEAD + 80) // 2, y + width // 2))
    return heads


def chain(resistors, start, end):
    """The segments in order along the string from start to end."""
    found, net, left = [], start, list(resistors)
    while net != end:
        following = [device for device in left if net in (device.drain, device.source)]
        if len(following) != 1:
            raise SystemExit(f"{NAME}: the string is not one chain at {net}")
        device = following[0]
        left.remove(device)
        if device.source == net:
            device.drain, device.source = device.source, device.drain
        found.append(device)
        net = device.source
    if left:
        raise SystemExit(f"{NAME}: {', '.join(device.name for device in left)} lie off the string")
    return found


def crosses(box, other, space=140):
    return box[0] < other[2] + space and other[0] < box[2] + space and box[1] < other[3] + space and other[1] < box[3] + space


def via_stack(canvas, x, y, top):
    """Vias from met1 up to met2 or met3 at (x, y), with their landings."""
    canvas.square(VIA1, x, y, 150)
    canvas.square(MET2, x, y, 400)
    if top == MET3:
        canvas.square(VIA2, x, y, 200)
        canvas.square(MET3, x, y, 500)


def draw_divider(devices, capacitors, ports):
    """The switch and the VREF MIM as the corner detectors are drawn, with the string in rows below them.

    The segments lie along rows no wider than the block or the longest segment, each row left to right, and a
    met2 return in the gap takes the string from the end of one row to the start of the next. The top of the string
    comes down a met2 riser on the right, and its foot rises to the MIM bottom plate, which is on the same net.
    """
    switch = [device for device in devices if "res_" not in device.model]
    resistors = [device for device in devices if "res_" in device.model]
    switch_nets = {net for device in switch for net in (device.drain, device.gate, device.source, device.body)}
    switch_nets |= {net for capacitor in capacitors for net in (capacitor.top, capacitor.bottom)}
    foot = {capacitor.bottom for capacitor in capacitors}
    top = {net for device in resistors for net in (device.drain, device.source)} & switch_nets - foot
    if len(foot) != 1 or len(top) != 1:
        raise SystemExit(f"{NAME}: the string must run from one switch net to the MIM bottom plate")
    (foot,), (top,) = foot, top
    outer = [port for port in ports if port in switch_nets]

    # switch and MIM, with their nets labelled so that the string can find their tracks
    canvas = draw_cell(NAME, switch, capacitors, outer + [top])
    reached = {net: (x, y) for net, x, y in canvas.labels}
    canvas.labels = []
    plates = [box for box in canvas.boxes[MET3] if box[2] - box[0] > 20000 and box[3] - box[1] > 20000]
    if len(plates) != 1:
        raise SystemExit(f"{NAME}: expected one MIM bottom plate, found {len(plates)}")
    plate = plates[0]
    low, _ = canvas.extent()
    block_width = max(box[2] for boxes in canvas.boxes.values() for box in boxes)

    # rows, filled in string order
    string = chain(resistors, top, foot)
    slot_widths = [2 * MARGIN + device.length + 2 * HEAD for device in string]
    width = max(block_width, *slot_widths)
    rows, cursor = [[]], 0
    for device, slot in zip(string, slot_widths):
        if cursor + slot > width and rows[-1]:
            rows.append([])
            cursor = 0
        rows[-1].append((device, cursor))
        cursor += slot
    top_y = low - STRING_GAP - string[0].width

    # segments, joined head to head by met1 within a row
    ends, starts = [], set()
    for index, row in enumerate(rows):
        y = top_y - ROW_PITCH * index
        previous = None
        starts.add(row[0][0].name)
        for device, x in row:
            heads = draw_segment(canvas, device, x, y)
            if previous:
                (x0, cy), (x1, _) = previous, heads[0]
                canvas.box(MET1, x0, cy - 200, x1, cy + 200)
                via_stack(canvas, (x0 + x1) // 2, cy, MET2)
                canvas.labels.append((device.drain, (x0 + x1) // 2, cy))
            previous = heads[1]
            ends.append((device, heads))

    # met2 returns between rows
    for (device, heads), (following, following_heads) in zip(ends, ends[1:]):
        if following.name not in starts:
            continue
        (x0, y0), (x1, y1) = heads[1], following_heads[0]
        gap = y1 + following.width // 2 + (ROW_PITCH - following.width) // 2
        via_stack(canvas, x0, y0, MET2)
        via_stack(canvas, x1, y1, MET2)
        canvas.box(MET2, x0 - 140, gap - 140, x0 + 140, y0)
        canvas.box(MET2, x1 - 140, y1, x1 + 140, gap + 140)
        canvas.box(MET2, x1 - 140, gap - 140, x0 + 140, gap + 140)
        canvas.labels.append((device.source, x0, y0))

    # top of the string along its track to a riser right of the block, then over the first row to its first head
    top_x, top_track = reached[top]
    riser = block_width + RISER
    x1, y1 = ends[0][1][0]
    over = top_y + string[0].width + STRING_GAP // 2
    track = next(box for box in canvas.boxes[MET2] if box[0] == top_x - 100 and box[1] == top_track - 140)
    run = (track[2], top_track - 140, riser + 140, top_track + 140)
    drop = (riser - 140, over - 140, riser + 140, top_track + 140)
    if any(crosses(box, run) or crosses(box, drop) for box in canvas.boxes[MET2] if box != track):
        raise SystemExit(f"{NAME}: the riser of {top} would cross another net's met2")
    for box in (run, drop, (x1 - 140, over - 140, riser + 140, over + 140), (x1 - 140, y1, x1 + 140, over + 140)):
        canvas.box(MET2, *box)
    via_stack(canvas, x1, y1, MET2)

    # foot of the string up to the MIM bottom plate
    x0, y0 = ends[-1][1][1]
    bar = min(max(x0, plate[0] + 500), plate[2] - 500)
    via_stack(canvas, x0, y0, MET3)
    canvas.box(MET3, min(x0, bar) - 250, y0 - 250, max(x0, bar) + 250, y0 + 250)
    canvas.box(MET3, bar - 250, y0 - 250, bar + 250, plate[1] + 250)

    # port labels
    canvas.labels += [(port, *reached[port]) for port in outer]
    missing = set(ports) - {label[0] for label in canvas.labels}
    if missing:
        raise SystemExit(f"{NAME}: the ports {', '.join(sorted(missing))} have no label")
    return canvas


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/gds", help="where the GDS file goes")
    args = parser.parse_args()
    netlists = read_netlists([NETLIST])
    devices, capacitors = flatten(netlists, NAME)
    canvas = draw_divider(devices, capacitors, netlists[NAME][0])
    path = Path(args.folder) / f"{NAME}.gds"
    write_gds(NAME, canvas, path)
    print(f"wrote {path}")


if __name__ == "__main__":
    main()
