# ------------------------------------------------------------------------------
# core.py -- drawn core, G1 and G2 arrays with cmfb
# ------------------------------------------------------------------------------
import atexit
import os
import shutil
import sys
import tempfile

KLAYOUT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes each device module to <temp>/<module>_pre.py on
# import and deletes it after loading, so two builds sharing a temp folder take
# each other's files. Every run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="core-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # registers SG13_dev

OUTPUT = "build/layout/core.gds"

# ------------------------------------------------------------------------------
# Device sizes (um)
# ------------------------------------------------------------------------------
#   name     kind    w       l      ng
UNIT_DEVICES = {
    "MEN":  ("nmos", 2.0,   0.13,  1),
    "MEP":  ("pmos", 4.0,   0.13,  1),
    "MEN2": ("nmos", 0.5,   0.13,  1),
    "MEP2": ("pmos", 1.0,   0.13,  1),
    "MT1":  ("nmos", 18.0,  1.0,   4),
    "MT2":  ("nmos", 18.0,  1.0,   4),
    "RD":   ("rppd", 2.0,   16.0,  1),
    "M1":   ("nmos", 6.0,   0.13,  2),
    "M2":   ("nmos", 6.0,   0.13,  2),
    "M3":   ("nmos", 16.0,  1.0,   4),
    "M4":   ("nmos", 16.0,  1.0,   4),
    "M9":   ("pmos", 6.0,   2.0,   2),
    "M10":  ("pmos", 6.0,   2.0,   2),
    "M5":   ("pmos", 22.0,  2.0,   4),
    "M6":   ("pmos", 22.0,  2.0,   4),
    "M7":   ("pmos", 2.0,   3.0,   1),
    "M8":   ("pmos", 2.0,   3.0,   1),
    "MX1":  ("nmos", 0.18,  1.0,   1),
    "MX2":  ("nmos", 0.18,  1.0,   1),
    "MXT":  ("nmos", 0.41,  3.0,   1),
    "S9":   ("pmos", 6.0,   0.13,  2),
    "S10":  ("nmos", 2.0,   0.13,  1),
    "S11":  ("nmos", 1.0,   0.13,  1),
    "S12":  ("pmos", 6.0,   0.13,  2),
    "S13":  ("nmos", 2.0,   0.13,  1),
    "S14":  ("nmos", 1.0,   0.13,  1),
    "S17":  ("pmos", 0.5,   0.13,  1),
    "S18":  ("pmos", 0.5,   0.13,  1),
    "S1":   ("nmos", 1.0,   0.5,   1),
    "S2":   ("nmos", 1.0,   0.5,   1),
    "S3":   ("nmos", 1.0,   0.5,   1),
    "S4":   ("pmos", 1.0,   0.5,   1),
    "S5":   ("pmos", 1.0,   0.5,   1),
    "S6":   ("nmos", 1.0,   0.5,   1),
    "S7":   ("pmos", 1.0,   0.5,   1),
    "S8":   ("pmos", 1.0,   0.5,   1),
    "CT":   ("cmim", 7.0,   7.0,   1),
    "CL":   ("cmim", 12.8,  12.8,  1),
}

# Long poly resistors are drawn as equal straight segments in series.
#   name     kind    w       l      ng or segments
CMFB_DEVICES = {
    "MPI":  ("pmos", 0.5,   0.13,  1),
    "MNI":  ("nmos", 0.3,   0.13,  1),
    "MNP":  ("nmos", 1.0,   0.5,   1),
    "MND":  ("nmos", 0.3,   0.13,  1),
    "MT1":  ("nmos", 0.32,  1.0,   1),
    "MT2":  ("nmos", 0.32,  1.0,   1),
    "MT3":  ("nmos", 0.32,  1.0,   1),
    "MT4":  ("nmos", 0.32,  1.0,   1),
    "M1":   ("nmos", 2.0,   1.0,   1),
    "M2":   ("nmos", 2.0,   1.0,   1),
    "M3":   ("nmos", 2.0,   1.0,   1),
    "M4":   ("nmos", 2.0,   1.0,   1),
    "RA":   ("rppd", 0.5,   250.0, 10),
    "RB":   ("rppd", 0.5,   250.0, 10),
    "MP1":  ("pmos", 24.0,  2.0,   4),
    "MP2":  ("pmos", 24.0,  2.0,   4),
    "RZ":   ("rppd", 0.5,   70.0,  4),
    "MF":   ("nmos", 16.0,  0.5,   8),
    "MS":   ("nmos", 10.24, 1.0,   4),
    "MPC":  ("pmos", 0.5,   0.13,  1),
    "MPV":  ("pmos", 1.0,   0.13,  1),
}
CAP_SIDE = 50.0

# ------------------------------------------------------------------------------
# Connections (drain, gate, source; resistor ends; cap top and bottom plates)
# ------------------------------------------------------------------------------
UNIT_NETS = {
    "MEN": "enb en vss",    "MEP": "enb en vdd",
    "MEN2": "enbb enb vss", "MEP2": "enbb enb vdd",
    "MT1": "sp tg vss",     "MT2": "sn tg vss",     "RD": "sp sn",
    "M1":  "dn gp sp",      "M2":  "dp gn sn",
    "M3":  "outn vcas dn",  "M4":  "outp vcas dp",
    "M9":  "dp lg vdd",     "M10": "dn lg vdd",
    "M5":  "outp lg vdd",   "M6":  "outn lg vdd",
    "M7":  "outp cg vdd",   "M8":  "outn cg vdd",
    "MX1": "outp outn sx",  "MX2": "outn outp sx",  "MXT": "sx tg vss",
    "S9":  "gp enb inp",    "S10": "gp en inp",     "S11": "gp enb vss",
    "S12": "gn enb inn",    "S13": "gn en inn",     "S14": "gn enb vss",
    "S17": "sp en vdd",     "S18": "sx en vdd",
    "S1":  "tg enbb vbn",   "S2":  "tg enb vss",
    "S3":  "lg en vbp",     "S4":  "lg enb vbp",    "S5":  "lg en vdd",
    "S6":  "cg en vcp",     "S7":  "cg enb vcp",    "S8":  "cg en vdd",
    "CT":  "tg enbb",       "CL":  "lg enb",
}

# The cmfb output is the core's cmo pin, apart from the injector line vcp.
CMFB_NETS = {
    "MPI": "pdb pd vdd",    "MNI": "pdb pd vss",
    "MNP": "vbnl pdb vbn",  "MND": "vbnl pd vss",
    "MT1": "sa1 vbnl vss",  "MT2": "sa2 vbnl vss",
    "MT3": "sb1 vbnl vss",  "MT4": "sb2 vbnl vss",
    "M1":  "mir outp sa1",  "M2":  "ctl vocm sa2",
    "M3":  "mir outn sb1",  "M4":  "ctl vocm sb2",
    "RA":  "sa1 sa2",       "RB":  "sb1 sb2",       "RZ":  "ctl lag",
    "MP1": "mir mir vdd",   "MP2": "ctl mir vdd",
    "MF":  "vdd ctl cmo",   "MS":  "cmo vbnl vss",
    "MPC": "ctl pdb vdd",   "MPV": "cmo pdb vdd",
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Rows from the bottom, each "left | centre | right" as drawn. Both sides pack
# outward from the centre, and the right side is drawn mirrored.
UNIT_ROWS = [
    "| CL |",
    "| CT |",
    "ptap MT1         | MXT | MT2         ptap",
    "ptap S1 S2       | RD  | MEN MEN2    ptap",
    "ptap S3 S11 S10 M1 |   | M2 S13 S14 S6 ptap",
    "ntap S4 S5 S9    |     | S12 S8 S7 MEP MEP2 ntap",
    "ptap M3 MX2      |     | MX1 M4      ptap",
    "ntap M10 M8      |     | M7 M9       ntap",
    "ntap M6 S17      |     | S18 M5      ntap",
]
UNIT_PORTS = "vss outn inp en vbn vcas vbp vcp inn outp vdd"

CMFB_ROWS = [
    "RA RB RZ         |    |",
    "ptap MNI MND MNP | MS | MT1 MT2 MT3 MT4 ptap",
    "ntap MPI MPC MPV MP1 | | MP2 ntap",
    "ptap M1 M3       | MF | M2 M4 ptap",
]
CMFB_PORTS = "vss outp outn vocm vbn pd cmo vdd"

# Units from left to right: D dummy, A a G1 unit, B a G2 unit, digit its code bit
# weight. Each G1 group shares its centroid with the G2 group of the same weight.
ARRAY = "D B4 A4 A2 B2 A4 B4 A1 B1 B4 A4 B2 A2 A4 B4 D"

# Buses below the array, and buses that cross it from the lower end of the unit
# lane they serve, so that the output lanes are no longer than the unit needs.
# Each G2 input bus runs beside the output that bobpga joins it to, and a dot is
# an empty place, which keeps the two output nodes apart.
BUSES_BELOW = "vss vdd vbn vcp vcas vbp a0 a1 a2 b0 b1 b2 cmo vocm pd"
BUSES_ACROSS = {"outp": "fbn outp . . . . . . . . . . . . . . outn fbp", "inp": "inn . . . inp"}
CORE_PORTS = "outp outn inp inn fbp fbn vocm a0 a1 a2 b0 b1 b2 vbn vbp vcas cmo vcp pd vdd vss"

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------
GAP = 1.0               # between devices in a row
TRACK_PITCH = 0.5       # Metal2 tracks
TRACK_WIDTH = 0.2
LANE_PITCH = 0.6        # Metal3 lanes
LANE_WIDTH = 0.2
STUB_WIDTH = 0.16       # Metal1, as the kit's finger strips
BUS_PITCH = 1.2         # Metal4 buses
ACROSS_PITCH = 0.6
BUS_WIDTH = 0.2
RAIL_WIDTH = 0.6
SEGMENT_PITCH = 1.6     # resistor segments
OUTPUT_NETS = ["outp", "outn", "inp", "inn"]  # a G2 unit's inputs are joined to the outputs

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal4_pin": (50, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1"]
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42}
VIA_ENCLOSURE = {"via1": 0.05, "via2": 0.05, "via3": 0.05, "via4": 0.05, "topvia1": 0.42}

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer[name]).insert(db.DBox(left, bottom, right, top))


def via(cell, x, y, lower, upper):
    """Vias and landing pads from metal lower up to metal upper, centred on x, y."""
    for level in range(METALS.index(lower), METALS.index(upper)):
        cut = VIAS[level]
        half = VIA_SIZE[cut] / 2
        box(cell, cut, x - half, y - half, x + half, y + half)
        for metal in (METALS[level], METALS[level + 1]):
            pad = half + VIA_ENCLOSURE[cut]
            if metal in ("metal2", "metal4"):
                # as wide as a track or lane, so that pads leave no notch beside it
                box(cell, metal, x - 0.36, y - 0.1, x + 0.36, y + 0.1)
            elif metal == "metal3":
                box(cell, metal, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            else:
                long_side = max(pad, 0.26)   # Metal2 to Metal5 need 0.144 um2
                box(cell, metal, x - pad, y - long_side, x + pad, y + long_side)


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def um(value):
    return f"{value:.3f}u"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A placed device returns its stubs: for each terminal a net and the x and y where
# a Metal1 stub leaves the device upward to its track.

def finger_of(device):
    """Finger width as drawn: the kit widens a narrower finger to 0.3 um at its contacts."""
    kind, w, l, ng = device
    return max(w / ng, 0.3)


def mos_width(device):
    kind, w, l, ng = device
    return ng * (l + 0.38) + 0.3 + 0.5    # gate contact to the left


def resistor_width(device):
    kind, w, l, segments = device
    if segments == 1:
        return l + 0.86
    return (segments - 1) * SEGMENT_PITCH + w


def cap_width(device):
    return device[1] + 4.46     # plate, and a via stack on either side


def draw_cap(cell, device, nets, x, y):
    """MIM cap with a via stack down to Metal1 on either side: the bottom plate's
    on the left through a Metal5 tab, the top plate's on the right through a
    TopMetal1 strap, clear of the bottom plate."""
    kind, side, _, _ = device
    top, bottom = nets.split()
    device_cell = pcell("cmim", {"w": um(side), "l": um(side)})
    cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(x + 1.6, y + 0.6)))
    stub_y = y + side + 0.5
    bottom_x, top_x = x + 0.5, x + side + 3.83
    via(cell, bottom_x, stub_y, "metal1", "metal5")
    box(cell, "metal5", bottom_x - 0.2, stub_y - 0.26, x + 1.2, stub_y + 0.26)
    # the strap is flush with the plate's top edge, as TopMetal1 is 1.64 um wide at least
    strap_y = y + side - 0.39
    via(cell, top_x, strap_y, "metal1", "topmetal1")
    box(cell, "topmetal1", x + side, strap_y - 0.9, top_x + 0.63, strap_y + 0.9)
    return [(bottom, bottom_x, stub_y + 0.15), (top, top_x, strap_y + 0.15)]


def tap_width(kind):
    return 1.0 if kind == "ntap" else 0.78


def draw_mos(cell, device, nets, x, y, mirror):
    """The kit's device, with strips 0.3 um wide at a pitch of l + 0.38 um, and a
    poly bar over its fingers with the gate contact beside the first strip."""
    kind, w, l, ng = device
    finger = finger_of(device)
    pitch = l + 0.38
    active = ng * pitch + 0.3
    origin, sign = (x + active, -1) if mirror else (x + 0.5, 1)
    trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0, origin, y)

    def place(u):
        return origin + sign * u

    device_cell = pcell(kind, {"w": um(w), "l": um(l), "ng": ng})
    cell.insert(db.DCellInstArray(device_cell.cell_index(), trans))
    drain, gate, source = nets.split()

    # gate bar and contact
    bar = finger + 0.14
    ends = sorted([place(-0.5), place(0.34 + (ng - 1) * pitch + l)])
    box(cell, "poly", ends[0], y + bar, ends[1], y + bar + 0.3)
    if w / ng < finger:
        # the kit's gate stops short of the bar on a narrow finger
        for index in range(ng):
            span = sorted([place(0.37 + index * pitch), place(0.34 + index * pitch + l)])
            box(cell, "poly", span[0], y + w / ng, span[1], y + bar)
    gate_x = place(-0.35)
    box(cell, "cont", gate_x - 0.08, y + bar + 0.07, gate_x + 0.08, y + bar + 0.23)
    box(cell, "metal1", gate_x - 0.13, y + bar + 0.02, gate_x + 0.13, y + bar + 0.28)
    stubs = [(gate, gate_x, y + bar + 0.15)]

    # source and drain strips
    for strip in range(ng + 1):
        net = source if strip % 2 == 0 else drain
        stubs.append((net, place(0.15 + strip * pitch), y + finger - 0.2))
    return stubs


def draw_resistor(cell, device, nets, x, y):
    kind, w, l, segments = device
    first, last = nets.split()
    if segments == 1:
        # lying along x, contacts at both ends
        device_cell = pcell("rppd", {"w": um(w), "l": um(l), "b": 0})
        cell.insert(db.DCellInstArray(device_cell.cell_index(),
                                      db.DTrans(db.DTrans.R90, x + 0.43 + l, y)))
        return [(first, x + 0.15, y + w - 0.2), (last, x + 0.71 + l, y + w - 0.2)]

    # upright segments, joined alternately at the bottom and the top
    length = l / segments
    device_cell = pcell("rppd", {"w": um(w), "l": um(length), "b": 0})
    base = y + 0.43
    for index in range(segments):
        left = x + index * SEGMENT_PITCH
        cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(left, base)))
        if index + 1 < segments:
            strap = base - 0.43 if index % 2 == 0 else base + length + 0.13
            box(cell, "metal1", left + 0.02, strap, left + SEGMENT_PITCH + w - 0.02, strap + 0.3)
    top = base + length + 0.3
    return [(first, x + w / 2, top), (last, x + (segments - 1) * SEGMENT_PITCH + w / 2, top)]


def draw_tap(cell, kind, x, y):
    if kind == "ntap":
        device_cell = pcell("ntap1", {"w": "1u", "l": "0.78u"})
        net = "vdd"
    else:
        device_cell = pcell("ptap1", {"w": "0.78u", "l": "0.78u"})
        net = "vss"
    cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(x, y)))
    return [(net, x + tap_width(kind) / 2, y + 0.5)]


# ------------------------------------------------------------------------------
# Rows, tracks and lanes
# ------------------------------------------------------------------------------

def width_of(name, devices):
    if name in ("ptap", "ntap"):
        return tap_width(name)
    device = devices[name]
    if device[0] == "cmim":
        return cap_width(device)
    return resistor_width(device) if device[0] == "rppd" else mos_width(device)


def height_of(name, devices):
    if name in ("ptap", "ntap"):
        return 0.78
    kind, w, l, ng = devices[name]
    if kind == "cmim":
        return w + 1.2
    if kind == "rppd":
        return w if ng == 1 else l / ng + 0.86
    return finger_of(devices[name]) + 0.44


def draw_device(cell, name, devices, nets, x, y, mirror, dummy):
    if name in ("ptap", "ntap"):
        return draw_tap(cell, name, x, y)
    device = devices[name]
    if device[0] == "cmim":
        stubs = draw_cap(cell, device, nets[name], x, y)
    elif device[0] == "rppd":
        stubs = draw_resistor(cell, device, nets[name], x, y)
    else:
        stubs = draw_mos(cell, device, nets[name], x, y, mirror)
    if dummy:
        rail = "vdd" if device[0] == "pmos" else "vss"
        stubs = [(rail, stub_x, stub_y) for _, stub_x, stub_y in stubs]
    return stubs


def block_width(rows, devices):
    widest = 0
    for row in rows:
        left, centre, right = [sum(width_of(name, devices) + GAP for name in part.split())
                               for part in row.split("|")]
        widest = max(widest, 2 * max(left, right) + centre)
    return widest + 0.4


def track_places(stubs, lanes, base):
    """Track of each net in one channel. Output nets take the lowest tracks, so that
    their stubs are short and cross nothing. Two of them share a track where they
    keep 1 um apart, and two empty tracks keep them from any other net."""
    extents = {}
    for net, stub_x, _ in stubs:
        xs = [stub_x] + list(extents.get(net, ())) + ([lanes[net]] if net in lanes else [])
        extents[net] = (min(xs), max(xs))
    ranks = {}
    taken = {}
    for net in [net for net in extents if net in OUTPUT_NETS]:
        left, right = extents[net]
        rank = 0
        while any(left < other_right + 1.0 and other_left < right + 1.0
                  for other_left, other_right in taken.get(rank, [])):
            rank += 3
        taken.setdefault(rank, []).append((left, right))
        ranks[net] = rank
    rank = max(ranks.values()) + 3 if ranks else 0
    for net in extents:
        if net not in ranks:
            ranks[net] = rank
            rank += 1
    return {net: base + rank * TRACK_PITCH for net, rank in ranks.items()}


def row_height(names, devices):
    return max(height_of(name, devices) for name in names)


def place_row(cell, row, devices, nets, width, y, dummy):
    """Draws one row, each device flush with the top of the row so that its stubs
    are short, and returns the stubs."""
    left, centre, right = [part.split() for part in row.split("|")]
    height = row_height(left + centre + right, devices)
    centre_width = sum(width_of(name, devices) + GAP for name in centre)

    def place(name, x, mirror):
        top = y + height - height_of(name, devices)
        return draw_device(cell, name, devices, nets, x, top, mirror, dummy)

    stubs = []
    x = (width - centre_width) / 2 + GAP / 2
    for name in centre:
        stubs += place(name, x, False)
        x += width_of(name, devices) + GAP
    x = (width - centre_width) / 2
    for name in reversed(left):
        x -= width_of(name, devices) + GAP
        stubs += place(name, x + GAP / 2, False)
    x = (width + centre_width) / 2
    for name in right:
        stubs += place(name, x + GAP / 2, True)
        x += width_of(name, devices) + GAP
    return stubs


def lane_places(rows_stubs, width, ports, blocked):
    """Metal3 lanes, one for each port and each net that spans two channels, each
    on the free slot nearest the middle of its stubs. The outputs go first and keep
    a free slot on either side, since every femtofarad there costs bandwidth.
    No lane takes a blocked place, where a via stack rises to a cap."""
    spans = {}
    for index, stubs in enumerate(rows_stubs):
        for net in dict.fromkeys(net for net, _, _ in stubs):
            spans.setdefault(net, []).append(index)
    names = [net for net in OUTPUT_NETS if net in spans]
    names += [net for net in ports.split() + list(spans) if net in spans and net not in names
              and (net in ports.split() or len(spans[net]) > 1)]
    slots = int((width - 0.6) / LANE_PITCH)
    taken = {round((x - 0.6) / LANE_PITCH) + step for x in blocked for step in (-1, 0, 1)}
    lanes = {}
    for net in names:
        xs = [stub_x for stubs in rows_stubs for stub_net, stub_x, _ in stubs if stub_net == net]
        wanted = (sum(xs) / len(xs) - 0.6) / LANE_PITCH
        slot = min((slot for slot in range(slots) if slot not in taken),
                   key=lambda slot: abs(slot - wanted))
        taken |= {slot - 1, slot, slot + 1} if net in OUTPUT_NETS else {slot}
        lanes[net] = 0.6 + slot * LANE_PITCH
    return lanes, spans


def draw_block(cell, rows, devices, nets, width, ports, dummy=False):
    """Rows of devices, each with a channel of Metal2 tracks above it, joined by
    Metal3 lanes. Returns the port lanes and the channels. A dummy keeps the
    tracks of the real block, so its devices sit at the same places."""
    # The rows are drawn once in a scratch cell to learn where the stubs fall, as
    # the lanes, and through them the tracks, depend on it.
    scratch = layout.create_cell("scratch")
    trial = [place_row(scratch, row, devices, nets, width, 0, False) for row in rows]
    layout.delete_cell(scratch.cell_index())
    blocked = [stub_x for row, stubs in zip(rows, trial) if any(
        devices.get(name, ("",))[0] == "cmim" for name in row.split()) for _, stub_x, _ in stubs]
    lanes, _ = lane_places(trial, width, ports, blocked)

    # rows, each with its channel above
    channels = []
    wells = []
    y = 0.6
    for row, trial_stubs in zip(rows, trial):
        height = row_height(row.replace("|", " ").split(), devices)
        stubs = place_row(cell, row, devices, nets, width, y, dummy)
        if "ntap" in row:
            if wells and wells[-1][2] == len(channels) - 1:
                wells[-1][1:] = [y + height + 0.3, len(channels)]
            else:
                wells.append([y - 0.5, y + height + 0.3, len(channels)])
        tracks = track_places(trial_stubs, lanes, y + height + 0.5)
        if dummy:
            # a row with no tap, such as a cap's, has no rail track of its own
            for rail in ("vss", "vdd"):
                tracks.setdefault(rail, min(tracks.values()))
        for net, stub_x, stub_y in stubs:
            box(cell, "metal1", stub_x - STUB_WIDTH / 2, stub_y, stub_x + STUB_WIDTH / 2, tracks[net])
            via(cell, stub_x, tracks[net], "metal1", "metal2")
        channels.append((tracks, stubs))
        y = max(tracks.values()) + TRACK_PITCH + 0.4

    # Wells reach past the taps by 1.3 um, or the kit's generated buried layer
    # leaves slivers of the taps' own nBuLay under 1 um wide (NBL.a).
    for bottom, top, _ in wells:
        box(cell, "nwell", -1.0, bottom, width + 1.0, top + 1.0)

    # tracks and lanes of the nets drawn
    lanes, spans = lane_places([stubs for _, stubs in channels], width, ports, blocked)
    for tracks, stubs in channels:
        for net in dict.fromkeys(net for net, _, _ in stubs):
            xs = [stub_x for stub_net, stub_x, _ in stubs if stub_net == net]
            if net in lanes:
                xs.append(lanes[net])
                via(cell, lanes[net], tracks[net], "metal2", "metal3")
            box(cell, "metal2", min(xs) - 0.3, tracks[net] - TRACK_WIDTH / 2,
                max(xs) + 0.3, tracks[net] + TRACK_WIDTH / 2)
    port_lanes = {}
    for net, lane_x in lanes.items():
        ys = [channels[index][0][net] for index in spans[net]]
        box(cell, "metal3", lane_x - LANE_WIDTH / 2, min(ys) - 0.25, lane_x + LANE_WIDTH / 2, max(ys) + 0.25)
        if net in ports.split():
            port_lanes[net] = (lane_x, min(ys), max(ys))
    return port_lanes, channels


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def draw_lag_cap(cell, channels, x, y):
    """MIM cap with its top plate on lag and its bottom plate left to the caller."""
    device_cell = pcell("cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)})
    cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(x, y)))
    for tracks, stubs in channels:
        if "lag" in tracks:
            lag_y = tracks["lag"]
            start = max(stub_x for net, stub_x, _ in stubs if net == "lag")
    box(cell, "metal2", start, lag_y - TRACK_WIDTH / 2, x - 3.0, lag_y + TRACK_WIDTH / 2)
    via(cell, x - 3.0, lag_y, "metal2", "topmetal1")
    box(cell, "topmetal1", x - 4.0, lag_y - 1.0, x + 1.0, lag_y + 1.0)
    box(cell, "topmetal1", x + 0.39, lag_y - 1.0, x + 1.0, y + 1.0)


def bus_places(unit_lanes):
    places = {net: -(index + 1) * BUS_PITCH for index, net in enumerate(BUSES_BELOW.split())}
    for lane, buses in BUSES_ACROSS.items():
        _, bottom, _ = unit_lanes[lane]
        for index, net in enumerate(buses.split()):
            places[net] = bottom + index * ACROSS_PITCH
    places.pop(".")
    return places


def unit_pins(name):
    """The bus of each port lane of one slot of the array."""
    if name == "D":
        return {"vss": "vss", "vdd": "vdd"}
    array, weight = name
    pins = {net: net for net in UNIT_PORTS.split()}
    pins["en"] = ("a" if array == "A" else "b") + {"1": "0", "2": "1", "4": "2"}[weight]
    if array == "B":
        pins["inp"], pins["inn"] = "fbp", "fbn"
    return pins


def main():
    unit_width = block_width(UNIT_ROWS, UNIT_DEVICES)
    cmfb_width = block_width(CMFB_ROWS, CMFB_DEVICES)
    slots = ARRAY.split()

    # cells
    unit = layout.create_cell("gm_unit")
    unit_lanes, _ = draw_block(unit, UNIT_ROWS, UNIT_DEVICES, UNIT_NETS, unit_width, UNIT_PORTS)
    dummy = layout.create_cell("gm_dummy")
    dummy_lanes, _ = draw_block(dummy, UNIT_ROWS, UNIT_DEVICES, UNIT_NETS, unit_width,
                                "vss vdd", dummy=True)
    places = bus_places(unit_lanes)
    cmfb = layout.create_cell("cmfb")
    cmfb_pins = {net: net for net in CMFB_PORTS.split()}
    cmfb_lanes, cmfb_channels = draw_block(cmfb, CMFB_ROWS, CMFB_DEVICES, CMFB_NETS, cmfb_width,
                                           CMFB_PORTS)
    cap_x = cmfb_width + 4.0
    draw_lag_cap(cmfb, cmfb_channels, cap_x, 0.6)

    # array and cmfb
    core = layout.create_cell("core")
    taps = []
    for slot, name in enumerate(slots):
        x = slot * unit_width
        cell = dummy if name == "D" else unit
        core.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, 0)))
        taps.append((x, dummy_lanes if name == "D" else unit_lanes, unit_pins(name)))
    cmfb_x = len(slots) * unit_width + 4.0
    core.insert(db.DCellInstArray(cmfb.cell_index(), db.DTrans(cmfb_x, 0)))
    taps.append((cmfb_x, cmfb_lanes, cmfb_pins))

    # cap bottom plate from the vdd bus, past the end of the vss bus
    plate_x = cmfb_x + cap_x + CAP_SIDE / 2
    box(core, "metal4", plate_x - 2.0, places["vdd"] - RAIL_WIDTH / 2, plate_x + 2.0, 2.0)
    for column in range(4):
        via(core, plate_x - 1.5 + column, 1.2, "metal4", "metal5")

    # buses, each from its first via, where the pin is, to its last
    starts = {}
    ends = {"vdd": plate_x + 2.0}
    for instance_x, lanes, pins in taps:
        for net, (lane_x, bottom, top) in lanes.items():
            x, y = instance_x + lane_x, places[pins[net]]
            via(core, x, y, "metal3", "metal4")
            if not bottom <= y <= top:
                box(core, "metal3", x - LANE_WIDTH / 2, min(y, bottom) - 0.25,
                    x + LANE_WIDTH / 2, max(y, top) + 0.25)
            starts[pins[net]] = min(starts.get(pins[net], x - 0.5), x - 0.5)
            ends[pins[net]] = max(ends.get(pins[net], x + 0.5), x + 0.5)
    if set(places) != set(CORE_PORTS.split()):
        raise SystemExit(f"buses {sorted(places)} differ from the core ports")
    for net, y in places.items():
        half = (RAIL_WIDTH if net in ("vdd", "vss") else BUS_WIDTH) / 2
        box(core, "metal4", starts[net], y - half, ends[net], y + half)
        box(core, "metal4_pin", starts[net], y - half, starts[net] + 1.0, y + half)
        core.shapes(layer["metal4_pin"]).insert(db.DText(net, db.DTrans(starts[net] + 0.5, y)))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    core.write(OUTPUT, options)


main()
