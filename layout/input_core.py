#!/usr/bin/env python3
"""Draws the kelrail input core (cell input_core) for SKY130 and writes its GDS.

Every device is drawn as single-gate fingers in rows. Each row has a tap strip
under it, its source and drain straps drop on metal1 to met2 tracks in the
channel below, and its gates rise to met2 tracks in the channel above. The
tracks run right to one met3 trunk a net beside each column of well groups, a
met2 bus on top joins the columns, and the port trunks end in labelled pads.
"""

import argparse
import datetime
from pathlib import Path

import gdstk

# Devices: model, W and L of one schematic device in um, count, drawn fingers
# a device, and drain, gate, source. The body is VDD for pfets and VSS for nfets.
DEVICES = {
    "pbias":   ("pfet_01v8",      20, 4,    4, 1, "VPT", "VPT", "VDD"),
    "ptail":   ("pfet_01v8",      20, 4,   20, 1, "PCS", "VPT", "VDD"),
    "prept":   ("pfet_01v8",      20, 4,   10, 1, "RCS", "VPT", "VDD"),
    "pcsb":    ("pfet_01v8",      20, 4,    2, 1, "VCS", "VPT", "VDD"),
    "pnl":     ("pfet_01v8",      20, 4,    2, 1, "VNL", "VPT", "VDD"),
    "pla":     ("pfet_01v8",      20, 4,    4, 1, "LG1", "VPT", "VDD"),
    "plb":     ("pfet_01v8",      20, 4,    2, 1, "LG2", "VPT", "VDD"),
    "psw":     ("pfet_01v8_lvt",  12, 0.5, 10, 1, "SWD", "VREF", "PCS"),
    "prepsw":  ("pfet_01v8_lvt",  12, 0.5,  5, 1, "RSD", "VREF", "RCS"),
    "pq":      ("pfet_01v8_lvt",   4, 2,    1, 1, "LQ", "LQ", "VDD"),
    "pqz":     ("pfet_01v8_lvt",   4, 2,    1, 1, "NZ", "LQ", "VDD"),
    "pqw":     ("pfet_01v8_lvt",   4, 2,    1, 1, "NW", "LQ", "VDD"),
    "pinp":    ("pfet_01v8_lvt",  30, 0.5,  8, 2, "PDN", "INP", "PCS"),
    "pinn":    ("pfet_01v8_lvt",  30, 0.5,  8, 2, "PDP", "INN", "PCS"),
    "ninp":    ("nfet_01v8_lvt",   5, 1.5,  4, 1, "NDN", "INP", "NCS"),
    "ninn":    ("nfet_01v8_lvt",   5, 1.5,  4, 1, "NDP", "INN", "NCS"),
    "ntd":     ("nfet_01v8",       5, 1,    1, 1, "NZ", "NZ", "VSS"),
    "ntail":   ("nfet_01v8",       5, 1,    5, 1, "NCS", "NZ", "VSS"),
    "nipd":    ("nfet_01v8",       2, 2,    5, 1, "RSD", "RSD", "VSS"),
    "nips":    ("nfet_01v8",       2, 2,    2, 1, "LS", "RSD", "VSS"),
    "nswci":   ("nfet_01v8",      16, 1,    4, 1, "SWD", "VCS", "SWX"),
    "nswco":   ("nfet_01v8",      16, 1,    2, 1, "RSD", "VCS", "SWY"),
    "nswi":    ("nfet_01v8",       8, 2,    4, 1, "SWX", "SWD", "VSS"),
    "nswo":    ("nfet_01v8",       8, 2,    2, 1, "SWY", "SWD", "VSS"),
    "nlb":     ("nfet_01v8_lvt",  64, 4,    1, 4, "LG2", "LG2", "LS"),
    "nlc":     ("nfet_01v8_lvt",   2, 4,    1, 1, "VDD", "LG1", "LS"),
    "nld":     ("nfet_01v8",       2, 4,    1, 1, "LQ", "LG2", "VSS"),
    "nla":     ("nfet_01v8",       1, 8,    1, 1, "LG1", "LG1", "VSS"),
    "nlsa":    ("nfet_01v8",       8, 2,    1, 1, "LS", "VNL", "VSS"),
    "nlsb":    ("nfet_01v8",       8, 2,    1, 1, "LS", "VNL", "VSS"),
    "nnl":     ("nfet_01v8",       8, 2,    1, 1, "VNL", "VNL", "VSS"),
    "nza":     ("nfet_01v8",       8, 2,    1, 1, "NZ", "VNL", "VSS"),
    "nwa":     ("nfet_01v8",       8, 2,    1, 1, "NW", "VNL", "VSS"),
    "nbias":   ("nfet_01v8",       6, 2,    1, 1, "VPT", "VBN", "VSS"),
    "nwm":     ("nfet_01v8",       6, 2,    1, 1, "NW", "VBN", "VSS"),
    "nex":     ("nfet_01v8",       2, 2,    1, 1, "NW", "NW", "VSS"),
    "nclamp":  ("nfet_01v8",       2, 2,    1, 1, "NZ", "NW", "VSS"),
    "ncsb":    ("nfet_01v8",     2.4, 8,    1, 1, "VCS", "VCS", "VSS"),
    "nzd":     ("nfet_01v8",       1, 8,    1, 1, "NZ", "VBN", "VSS"),
    "nwd":     ("nfet_01v8",       1, 8,    1, 1, "NW", "VBN", "VSS"),
}

# The well of the P pair has its own tap and its own tie.
PAIR_WELL = "VDD"

# The GDS carries this stamp instead of the time of writing, so the same drawing always gives the same bytes.
STAMP = datetime.datetime(1970, 1, 1)

PORTS = ["INP", "INN", "VDD", "VSS", "VBP", "VBN", "VREF", "NDP", "NDN", "PDP", "PDN"]

# GDS layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
MET1_LABEL = (68, 5)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)

# Rule values in um
CONTACT = 0.17
LICON_PITCH = 0.34
MCON_PITCH = 0.36
SOURCE_DRAIN = 0.29
DIFF_GAP = 0.27
FLAVOUR_GAP = 0.8
TAP_WIDTH = 0.41
TAP_GAP = 0.4
TRACK_PITCH = 0.6
TRACK_WIDTH = 0.32
TRUNK_PITCH = 0.8
TRUNK_WIDTH = 0.4
RING_INSET = 0.6
GROUP_GAP = 3.0


def snap(value):
    return round(value / 0.005) * 0.005


class Canvas:
    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, text, x, y):
        self.cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=MET1_LABEL[0], texttype=MET1_LABEL[1]))


def spread(length, pitch, size=CONTACT, margin=0.0):
    """Centres of as many cuts of `size` at `pitch` as fit in `length` less `margin` each end."""
    usable = length - 2 * margin
    number = max(1, int((usable - size) / pitch + 1e-9) + 1)
    span = size + (number - 1) * pitch
    start = (length - span) / 2 + size / 2
    return [start + i * pitch for i in range(number)]


# Placement patterns

def units(group):
    model, width, length, count, fingers, *_ = DEVICES[group]
    return [group] * (count * fingers)


def centroid(groups, rows):
    """Grid of drawn fingers where each group is point-symmetric about the centre.

    A group with an odd number of fingers takes the centre cell where the grid
    has one, otherwise its last finger faces a dummy ("~group").
    """
    counts = {group: len(units(group)) for group in groups}
    singles = [group for group in groups if counts[group] % 2]
    columns = -(-sum(counts.values()) // rows)
    if rows % 2 and singles and columns % 2 == 0:
        columns += 1
    grid = [[None] * columns for _ in range(rows)]
    cells = [(r, c) for r in range(rows) for c in range(columns)]
    half = [(r, c) for r, c in cells if (r, c) < (rows - 1 - r, columns - 1 - c)]
    centre = [(r, c) for r, c in cells if (r, c) == (rows - 1 - r, columns - 1 - c)]

    if centre and singles:
        r, c = centre.pop()
        grid[r][c] = singles.pop(0)
    pairs = {group: counts[group] // 2 for group in groups}
    for group in singles:
        pairs[group] += 1
    total = sum(pairs.values())
    if total > len(half):
        raise SystemExit(f"centroid: {groups} do not fit in {rows} rows")

    # spread each group evenly over the half grid, then mirror it
    placed = {group: 0 for group in groups}
    for index, (r, c) in enumerate(half[:total]):
        group = max(groups, key=lambda g: pairs[g] * (index + 1) / total - placed[g])
        placed[group] += 1
        grid[r][c] = group
        mirror = group
        if group in singles and placed[group] == pairs[group]:
            mirror = "~" + group
        grid[rows - 1 - r][columns - 1 - c] = mirror
    for r, c in cells:
        if grid[r][c] is None:
            grid[r][c] = "~" + groups[0]
    return grid


def line(groups):
    return [unit for group in groups for unit in units(group)]


# Floorplan: columns from the left, well groups from the bottom, rows from the bottom
def floorplan():
    pair_n = centroid(["ninp", "ninn"], 2)
    pair_p = centroid(["pinp", "pinn"], 2)
    loop_p = centroid(["ptail", "prept", "pbias", "pcsb", "pnl", "pla", "plb"], 4)
    switch = centroid(["psw", "prepsw"], 1)[0]
    ntail = centroid(["ntail", "ntd"], 1)[0]
    ncopy = centroid(["nipd", "nips"], 1)[0]
    cascode = centroid(["nswci", "nswco"], 1)[0]
    mirror = centroid(["nswi", "nswo"], 1)[0]
    return [[
        ("VSS", "n", [
            pair_n[0],
            pair_n[1],
            ntail + [None] + ncopy,
            cascode + [None] + mirror,
            line(["nlb"]) + line(["nlc", "nld"]) + [None] + line(["nlsa", "nlsb", "nnl", "nza", "nwa"]),
            line(["nbias", "nwm", "nex", "nclamp"]) + [None] + line(["nla", "ncsb", "nzd", "nwd"]),
        ]),
        (PAIR_WELL, "p", [pair_p[0], pair_p[1]]),
    ], [
        ("VDD", "p", [
            switch + [None] + line(["pq", "pqz", "pqw"]),
            *loop_p,
        ]),
    ]]


# Drawing

class Finger:
    def __init__(self, group, dummy_of=None):
        source = dummy_of or group
        model, width, length, count, fingers, drain, gate, src = DEVICES[source]
        self.model = model
        self.width = width / fingers
        self.length = length
        self.lvt = model.endswith("_lvt")
        self.kind = model[0]
        rail = "VDD" if self.kind == "p" else "VSS"
        self.nets = (rail, rail, rail) if dummy_of else (drain, gate, src)
        self.span = 2 * SOURCE_DRAIN + length


def build_rows(rows):
    """Each row gets a dummy at both ends; None marks a wider break between blocks."""
    built = []
    for row in rows:
        real = [unit.lstrip("~") for unit in row if unit is not None]
        fingers = [Finger(None, dummy_of=real[0])]
        for unit in row:
            if unit is None:
                fingers.append(None)
            elif unit.startswith("~"):
                fingers.append(Finger(None, dummy_of=unit[1:]))
            else:
                fingers.append(Finger(unit))
        fingers.append(Finger(None, dummy_of=real[-1]))
        built.append(fingers)
    return built


def place_row(fingers, x0):
    """x of each finger's diffusion, and the row's right edge."""
    placed = []
    x = x0
    previous = None
    gap_next = 0.0
    for finger in fingers:
        if finger is None:
            gap_next = 1.5
            continue
        if previous is not None:
            gap = DIFF_GAP if (finger.model == previous.model) else FLAVOUR_GAP
            x += max(gap, gap_next)
        placed.append((finger, snap(x)))
        x = snap(x + finger.span)
        previous = finger
        gap_next = 0.0
    return placed, x


def draw_finger(canvas, finger, x, y, track_y, gate_track_y, stubs):
    """One gate with its diffusion, contacts and the metal1 stubs to its tracks."""
    width, length = finger.width, finger.length
    drain, gate, source = finger.nets
    canvas.box(DIFF, x, y, x + finger.span, y + width)
    canvas.box(POLY, x + SOURCE_DRAIN, y - 0.13, x + SOURCE_DRAIN + length, y + width + 0.5)

    # source and drain straps
    for offset, net in ((0.06, source), (SOURCE_DRAIN + length + 0.055, drain)):
        cx = x + offset + CONTACT / 2
        licons = spread(width, LICON_PITCH, margin=0.06)
        for cy in licons:
            canvas.square(LICON, cx, y + cy, CONTACT)
        li_bottom = y + licons[0] - CONTACT / 2 - 0.08
        li_top = y + licons[-1] + CONTACT / 2 + 0.08
        canvas.box(LI, cx - CONTACT / 2, li_bottom, cx + CONTACT / 2, li_top)
        mcons = spread(li_top - li_bottom, MCON_PITCH)
        for cy in mcons:
            canvas.square(MCON, cx, li_bottom + cy, CONTACT)
        top = li_bottom + mcons[-1] + CONTACT / 2 + 0.06
        canvas.box(MET1, cx - 0.115, track_y[net] - TRACK_WIDTH / 2, cx + 0.115, top)
        stubs.append((cx, track_y[net]))

    # gate head
    cx = x + SOURCE_DRAIN + length / 2
    heads = spread(length, LICON_PITCH, margin=0.05)
    y_licon = y + width + 0.25
    for hx in heads:
        canvas.box(LICON, x + SOURCE_DRAIN + hx - CONTACT / 2, y_licon, x + SOURCE_DRAIN + hx + CONTACT / 2, y_licon + CONTACT)
    left = x + SOURCE_DRAIN + heads[0] - CONTACT / 2
    right = x + SOURCE_DRAIN + heads[-1] + CONTACT / 2
    canvas.box(NPC, left - 0.1, y_licon - 0.1, right + 0.1, y_licon + CONTACT + 0.1)
    canvas.box(LI, left - 0.08, y_licon, right + 0.08, y_licon + CONTACT)
    canvas.box(MCON, cx - CONTACT / 2, y_licon, cx + CONTACT / 2, y_licon + CONTACT)
    canvas.box(MET1, cx - 0.145, y_licon - 0.03, cx + 0.145, y_licon + CONTACT + 0.03)
    canvas.box(MET1, cx - 0.115, y_licon, cx + 0.115, gate_track_y[gate] + TRACK_WIDTH / 2)
    stubs.append((cx, gate_track_y[gate]))


def draw_tap_strip(canvas, x0, x1, y):
    """A strip from ring side to ring side; its contacts keep clear of the sides' own."""
    canvas.box(TAP, x0, y, x1, y + TAP_WIDTH)
    canvas.box(LI, x0, y, x1, y + TAP_WIDTH)
    inner = x0 + TAP_WIDTH + 0.2
    for cx in spread(x1 - TAP_WIDTH - 0.2 - inner, 0.5):
        canvas.square(LICON, inner + cx, y + TAP_WIDTH / 2, CONTACT)


def draw_group(canvas, ring_net, kind, rows, y0, x0, tracks):
    """A well group: ring, rows, tap strips and channel tracks. Returns its top, right edge and via sites."""
    rows = build_rows(rows)
    tap_implant = NSDM if kind == "p" else PSDM
    device_implant = PSDM if kind == "p" else NSDM
    placed = [place_row(row, x0 + TAP_WIDTH + RING_INSET) for row in rows]
    x_right = max(edge for _, edge in placed) + RING_INSET + TAP_WIDTH

    def nets_of(row, roles):
        found = []
        for finger, _ in row:
            drain, gate, source = finger.nets
            for role, net in (("s", source), ("g", gate), ("d", drain)):
                if role in roles and net not in found:
                    found.append(net)
        return found

    y = y0 + TAP_WIDTH + 0.6
    row_tracks = []
    for index, (row, _) in enumerate(placed):
        sd_nets = nets_of(row, "sd")
        if index == 0 and ring_net not in sd_nets:
            sd_nets.append(ring_net)
        sd_y = {}
        for net in sd_nets:
            sd_y[net] = y
            tracks.append((net, y))
            y += TRACK_PITCH
        y_tap = y - TRACK_PITCH + TRACK_WIDTH / 2 + 0.5
        y_diff = y_tap + TAP_WIDTH + TAP_GAP
        height = max(finger.width for finger, _ in row)
        y = y_diff + height + 0.5 + 0.4 + TRACK_WIDTH / 2
        gate_y = {}
        for net in nets_of(row, "g"):
            gate_y[net] = y
            tracks.append((net, y))
            y += TRACK_PITCH
        row_tracks.append((sd_y, gate_y, y_tap, y_diff, height))
        if index == 0:
            ring_track = sd_y[ring_net]
    y_top_tap = y - TRACK_PITCH + TRACK_WIDTH / 2 + 0.5
    y_top = y_top_tap + TAP_WIDTH

    # ring, its tie on the left side, and the strip under every row
    draw_tap_strip(canvas, x0, x_right, y0)
    draw_tap_strip(canvas, x0, x_right, y_top_tap)
    for x in (x0, x_right - TAP_WIDTH):
        canvas.box(TAP, x, y0, x + TAP_WIDTH, y_top)
        canvas.box(LI, x, y0, x + TAP_WIDTH, y_top)
        for cy in spread(y_top - y0, 0.5, margin=0.12):
            canvas.square(LICON, x + TAP_WIDTH / 2, y0 + cy, CONTACT)
    for cy in spread(y_top - y0, MCON_PITCH + 0.14, margin=0.1):
        canvas.square(MCON, x0 + TAP_WIDTH / 2, y0 + cy, CONTACT)
    canvas.box(MET1, x0, y0, x0 + TAP_WIDTH, y_top)
    canvas.box(tap_implant, x0 - 0.125, y0 - 0.125, x_right + 0.125, y0 + TAP_WIDTH + 0.125)
    canvas.box(tap_implant, x0 - 0.125, y_top_tap - 0.125, x_right + 0.125, y_top + 0.125)
    canvas.box(tap_implant, x0 - 0.125, y0, x0 + TAP_WIDTH + 0.125, y_top)
    canvas.box(tap_implant, x_right - TAP_WIDTH - 0.125, y0, x_right + 0.125, y_top)

    stubs = [(x0 + TAP_WIDTH / 2, ring_track)]
    for (row, right), (sd_y, gate_y, y_tap, y_diff, height) in zip(placed, row_tracks):
        draw_tap_strip(canvas, x0, x_right, y_tap)
        canvas.box(tap_implant, x0, y_tap - 0.125, x_right, y_tap + TAP_WIDTH + TAP_GAP / 2)
        x_first = row[0][1]
        canvas.box(device_implant, x_first - 0.125, y_diff - TAP_GAP / 2, right + 0.125, y_diff + height + 0.125)

        # lvtn over each run of lvt fingers
        run = []
        for finger, x in row + [(None, None)]:
            if finger is not None and finger.lvt:
                run.append((finger, x))
                continue
            if run:
                top = max(f.width for f, _ in run)
                canvas.box(LVTN, run[0][1] - 0.18, y_diff - 0.18, run[-1][1] + run[-1][0].span + 0.18, y_diff + top + 0.18)
                run = []

        for finger, x in row:
            draw_finger(canvas, finger, x, y_diff, sd_y, gate_y, stubs)

    for cx, cy in stubs:
        canvas.square(VIA1, cx, cy, 0.15)
        canvas.square(MET1, cx, cy, TRACK_WIDTH)

    if kind == "p":
        canvas.box(NWELL, x0 - 0.2, y0 - 0.2, x_right + 0.2, y_top + 0.2)
    return y_top, x_right, stubs


def build(name="input_core"):
    canvas = Canvas(name)
    x0 = 0.0
    top = 0.0
    trunks = {}
    for column in floorplan():
        tracks = []
        stubs = []
        x_right = x0
        y = 0.0
        for ring_net, kind, rows in column:
            y_top, right, group_stubs = draw_group(canvas, ring_net, kind, rows, y, x0, tracks)
            stubs += group_stubs
            x_right = max(x_right, right)
            y = y_top + GROUP_GAP
        top = max(top, y)

        # the column's own met3 trunks, one a net, right of its groups
        nets = []
        for net, _ in tracks:
            if net not in nets:
                nets.append(net)
        x_trunk = {net: x_right + 2.0 + i * TRUNK_PITCH for i, net in enumerate(nets)}
        for net, track_y in tracks:
            x_start = min(cx for cx, cy in stubs if abs(cy - track_y) < 1e-6) - 0.2
            canvas.box(MET2, x_start, track_y - TRACK_WIDTH / 2, x_trunk[net] + 0.2, track_y + TRACK_WIDTH / 2)
            canvas.square(VIA2, x_trunk[net], track_y, 0.2)
        for net in nets:
            ys = [track_y for n, track_y in tracks if n == net]
            trunks.setdefault(net, []).append((x_trunk[net], min(ys), max(ys)))
        x0 = x_right + 2.0 + len(nets) * TRUNK_PITCH + GROUP_GAP

    for port in PORTS:
        if port not in trunks and port != "VBP":
            raise SystemExit(f"port {port} has no track")

    # a met2 bus over the columns joins the trunks of a net
    y_bus = top
    bus = {}
    for net, pieces in trunks.items():
        if len(pieces) > 1:
            bus[net] = y_bus
            xs = [x for x, _, _ in pieces]
            canvas.box(MET2, min(xs) - 0.2, y_bus - TRACK_WIDTH / 2, max(xs) + 0.2, y_bus + TRACK_WIDTH / 2)
            for x in xs:
                canvas.square(VIA2, x, y_bus, 0.2)
            y_bus += TRACK_PITCH
    y_pads = y_bus + 1.0

    for net, pieces in trunks.items():
        for index, (x, low, high) in enumerate(pieces):
            if net in PORTS and index == len(pieces) - 1:
                high = y_pads
            elif net in bus:
                high = bus[net]
            high = max(high, low + 0.4)
            canvas.box(MET3, x - TRUNK_WIDTH / 2, low - 0.2, x + TRUNK_WIDTH / 2, high + 0.2)

    # port pads on the last trunk of each net; VBP only passes through this block, so its pad stands alone
    for port in PORTS:
        if port in trunks:
            x = trunks[port][-1][0]
            canvas.square(VIA2, x, y_pads, 0.2)
        else:
            x = x0
        canvas.square(MET2, x, y_pads, 0.4)
        canvas.square(VIA1, x, y_pads, 0.15)
        canvas.square(MET1, x, y_pads, 0.4)
        canvas.label(port, x, y_pads)
    return canvas.cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("-o", "--output", default="build/layout/input_core.gds")
    args = parser.parse_args()
    cell = build()
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    library.add(cell)
    Path(args.output).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(args.output, timestamp=STAMP)
    x0, y0 = cell.bounding_box()[0]
    x1, y1 = cell.bounding_box()[1]
    print(f"{args.output}: {x1 - x0:.2f} um x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
