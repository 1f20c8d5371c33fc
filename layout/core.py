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
# Devices, from the block netlists
# ------------------------------------------------------------------------------
# Each device comes as (kind, w, l, fingers) with its nets: drain, gate and source
# of a MOS, the two ends of a resistor, top and bottom plate of a cap.
MOS_MODELS = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}


def read_subckt(path, rename=None):
    rename = rename or {}
    devices, nets = {}, {}
    inside = False
    for line in open(path):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = True
            continue
        if words[0].lower() == ".ends":
            break
        if not inside or not words[0].upper().startswith("X"):
            continue
        name = words[0][1:].upper()
        params = dict(word.split("=") for word in words[1:] if "=" in word)
        plain = [word for word in words[1:] if "=" not in word]
        model = plain[-1]
        terminals = [rename.get(net, net) for net in plain[:-1]]

        def size(key):
            return float(params[key].rstrip("u"))

        if model in MOS_MODELS:
            devices[name] = (MOS_MODELS[model], size("w"), size("l"), int(params.get("ng", 1)))
            nets[name] = " ".join(terminals[:3])
        elif model in ("rppd", "cap_cmim"):
            devices[name] = ("rppd" if model == "rppd" else "cmim", size("w"), size("l"), 1)
            nets[name] = " ".join(terminals[:2])
        else:
            raise SystemExit(f"{path}: {name} is a {model}, which this script does not draw")
    if not devices:
        raise SystemExit(f"{path}: no devices read")
    return devices, nets


UNIT_DEVICES, UNIT_NETS = read_subckt("netlist/gm_unit.sp")

# The cmfb output is the core's cmo pin, apart from the injector line vcp.
CMFB_DEVICES, CMFB_NETS = read_subckt("netlist/cmfb.sp", {"vcp": "cmo"})

# Long poly resistors are drawn as equal straight segments in series, and the lag
# cap beside the block.
SEGMENTS = {"RA": 10, "RB": 10, "RZ": 4}
for name, count in SEGMENTS.items():
    CMFB_DEVICES[name] = CMFB_DEVICES[name][:3] + (count,)
CAP_SIDE = CMFB_DEVICES.pop("CC")[1]
CMFB_NETS.pop("CC")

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

# Channels whose rail tracks rise to the straps on TopMetal1: those above the tails
# and above the loads and bleeders, which carry nearly all of a unit's current.
UNIT_STRAPS = {"vss": ["MT1"], "vdd": ["M5", "M10"]}

# Units as placed, the upper row first: D dummy, A a G1 unit, B a G2 unit, digit its
# code bit weight. The upper row is drawn mirrored, so both rows turn their loads to
# the bus channel between them. Every G1 group shares its centroid with the G2 group
# of the same weight in both directions, except the two code-1 units, which take the
# centre column.
ARRAY = [
    "D A4 B4 A2 A1 B2 B4 A4 D",
    "D B4 A4 B2 B1 A2 A4 B4 D",
]

# Metal4 buses in the channel, from the lower row up. Outputs sit in the middle, so
# that the output lanes of both rows are equally short, and each G2 input bus runs
# beside the output that bobpga joins it to. A dot is an empty place. The upper row
# is set two lane pitches to the right, so that no lane of one row meets a lane of
# the other in the channel, except vcas above vbn.
UPPER_SHIFT = 1.2

# The G1 inputs stay out of the channel, where their lanes would run beside the
# outputs. Each row has its own input buses across its units at the upper end of the
# input lanes, and the two rows' buses are joined left of the array.
INPUT_ACROSS = {"inp": 0, "inn": -1}    # in bus pitches below that end
INPUT_LINKS = {"inp": 1.6, "inn": 2.2}   # left of the array
CHANNEL = "vss . . . vdd . . . vbn . vcas a0 a1 a2 . . . fbn outp . . . . . . outn fbp . . . b0 b1 b2 vbp vcp cmo vocm pd"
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
BUS_PITCH = 0.6         # Metal4 buses
BUS_WIDTH = 0.2
RAIL_WIDTH = 0.6        # the cmfb's own rails
CHANNEL_MARGIN = 1.5    # between the rows' edges and the first and last bus
STRAP_WIDTH = 4.0       # TopMetal1, two rows of TopVia2 where a strap meets its spine
SPINE_WIDTH = 6.0       # TopMetal2
SPINE_GAP = 3.0         # from the array, which has no TopMetal2
SPINE_SPACE = 5.0       # between the vdd and vss spines: over 5 um wide and over 50 um of run (TM2.bR)
STACKS_PER_TRACK = 8    # Metal2 to TopMetal1 under a strap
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
    "topvia2": (133, 0), "topmetal2": (134, 0),
    "metal4_pin": (50, 2), "topmetal2_pin": (134, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
VIAS = ["via1", "via2", "via3", "via4", "topvia1", "topvia2"]
VIA_SIZE = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "topvia1": 0.42,
            "topvia2": 0.9}
VIA_SPACE = {"via4": 0.22, "topvia1": 0.42, "topvia2": 1.06}
VIA_ENCLOSURE = {"via1": 0.05, "via2": 0.05, "via3": 0.05, "via4": 0.05, "topvia1": 0.42,
                 "topvia2": 0.5}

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


def draw_block(cell, rows, devices, nets, width, ports, dummy=False, straps=None):
    """Rows of devices, each with a channel of Metal2 tracks above it, joined by
    Metal3 lanes. Returns the port lanes, the channels and the heights of the rail
    tracks that rise to TopMetal1 straps. A dummy keeps the tracks of the real block,
    so its devices sit at the same places."""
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

    # via stacks from the rail tracks up to the straps, on free lane slots
    strap_places = []
    for row, (tracks, stubs) in zip(rows, channels):
        for net, owners in (straps or {}).items():
            if not set(owners) & set(row.split()):
                continue
            taken = {round((x - 0.6) / LANE_PITCH) for x in lanes.values()}
            taken |= {round((lanes[output] - 0.6) / LANE_PITCH) + step
                      for output in OUTPUT_NETS if output in lanes for step in (-1, 1)}
            xs = [stub_x for stub_net, stub_x, _ in stubs if stub_net == net]
            free = [0.6 + slot * LANE_PITCH for slot in range(int((width - 0.6) / LANE_PITCH))
                    if slot not in taken]
            free = [x for x in free if min(xs) <= x <= max(xs)
                    and all(abs(x - stub_x) > 0.45 for _, stub_x, _ in stubs)]
            spaced = []
            for x in free:
                if not spaced or x - spaced[-1] > 2 * LANE_PITCH - 0.01:
                    spaced.append(x)
            step = max(1, len(spaced) // STACKS_PER_TRACK)
            chosen = spaced[step // 2::step][:STACKS_PER_TRACK]
            if len(chosen) < 2:
                raise SystemExit(f"{cell.name}: room for {len(chosen)} rail stacks on {net}")
            for x in chosen:
                via(cell, x, tracks[net], "metal2", "topmetal1")
            strap_places.append((net, tracks[net]))
    return port_lanes, channels, strap_places


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def draw_lag_cap(cell, channels, stack_x, y):
    """MIM cap above the block, its top plate on lag through a stack right of the
    lanes and its bottom plate left to the caller. Returns the cap's left edge."""
    x = stack_x + 2.0 - CAP_SIDE
    device_cell = pcell("cmim", {"w": um(CAP_SIDE), "l": um(CAP_SIDE)})
    cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(x, y)))
    for tracks, stubs in channels:
        if "lag" in tracks:
            lag_y = tracks["lag"]
            start = max(stub_x for net, stub_x, _ in stubs if net == "lag")
    box(cell, "metal2", start, lag_y - TRACK_WIDTH / 2, stack_x, lag_y + TRACK_WIDTH / 2)
    via(cell, stack_x, lag_y, "metal2", "topmetal1")
    box(cell, "topmetal1", stack_x - 1.0, lag_y - 1.0, stack_x + 1.0, y + 1.0)
    return x


def via_array(cell, left, bottom, right, top, cut, lower, upper):
    """As many cuts as fit in a box, with the box drawn on both metals."""
    size, space = VIA_SIZE[cut], VIA_SPACE[cut]
    inset = VIA_ENCLOSURE[cut]
    columns = int((right - left - 2 * inset + space) / (size + space))
    rows = int((top - bottom - 2 * inset + space) / (size + space))
    if cut == "via4":
        columns, rows = min(columns, 3), min(rows, 3)
    if columns < 1 or rows < 1:
        raise SystemExit(f"no room for {cut} in {right - left:.2f} x {top - bottom:.2f} um")
    x0 = (left + right - columns * size - (columns - 1) * space) / 2
    y0 = (bottom + top - rows * size - (rows - 1) * space) / 2
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            box(cell, cut, x, y, x + size, y + size)
    box(cell, lower, left, bottom, right, top)
    box(cell, upper, left, bottom, right, top)


def unit_pins(name, row):
    """The bus of each port lane of one slot of the array. The rails reach the
    straps through their own stacks."""
    if name == "D":
        return {}
    array, weight = name
    pins = {net: net for net in UNIT_PORTS.split() if net not in ("vss", "vdd")}
    pins["en"] = ("a" if array == "A" else "b") + {"1": "0", "2": "1", "4": "2"}[weight]
    if array == "B":
        pins["inp"], pins["inn"] = "fbp", "fbn"
    else:
        pins["inp"], pins["inn"] = f"inp {row}", f"inn {row}"
    return pins


def main():
    unit_width = block_width(UNIT_ROWS, UNIT_DEVICES)
    cmfb_width = block_width(CMFB_ROWS, CMFB_DEVICES)

    # cells
    unit = layout.create_cell("gm_unit")
    unit_lanes, _, straps = draw_block(unit, UNIT_ROWS, UNIT_DEVICES, UNIT_NETS, unit_width,
                                       UNIT_PORTS, straps=UNIT_STRAPS)
    dummy = layout.create_cell("gm_dummy")
    _, _, dummy_straps = draw_block(dummy, UNIT_ROWS, UNIT_DEVICES, UNIT_NETS, unit_width,
                                    "vss vdd", dummy=True, straps=UNIT_STRAPS)
    if dummy_straps != straps:
        raise SystemExit("the dummy's straps differ from the unit's")
    cmfb = layout.create_cell("cmfb")
    cmfb_pins = {net: net for net in CMFB_PORTS.split()}
    cmfb_lanes, cmfb_channels, _ = draw_block(cmfb, CMFB_ROWS, CMFB_DEVICES, CMFB_NETS,
                                              cmfb_width, CMFB_PORTS)
    stack_x = cmfb_width + 1.0
    cap_y = cmfb.dbbox().top + 3.0
    draw_lag_cap(cmfb, cmfb_channels, stack_x, cap_y)

    # rows and the bus channel between them
    unit_box = unit.dbbox()
    lower_top = unit_box.top
    buses = CHANNEL.split()
    places = {net: lower_top + CHANNEL_MARGIN + index * BUS_PITCH
              for index, net in enumerate(buses) if net != "."}
    if set(places) | set(INPUT_ACROSS) != set(CORE_PORTS.split()):
        raise SystemExit(f"buses {sorted(places)} differ from the core ports")
    channel_top = lower_top + 2 * CHANNEL_MARGIN + (len(buses) - 1) * BUS_PITCH
    upper_base = channel_top + lower_top

    # array
    core = layout.create_cell("core")
    taps = []
    strap_ys = []
    for row, names in enumerate(ARRAY):
        upper = row == 0
        for slot, name in enumerate(names.split()):
            x = slot * unit_width + (UPPER_SHIFT if upper else 0.0)
            cell = dummy if name == "D" else unit
            trans = db.DTrans(db.DTrans.M0, x, upper_base) if upper else db.DTrans(x, 0)
            core.insert(db.DCellInstArray(cell.cell_index(), trans))
            lanes = {net: (lane_x, upper_base - top, upper_base - bottom) if upper
                     else (lane_x, bottom, top) for net, (lane_x, bottom, top) in unit_lanes.items()}
            taps.append((x, lanes, unit_pins(name, row)))
        for net, offset in INPUT_ACROSS.items():
            y = unit_lanes[net][2] + offset * BUS_PITCH
            places[f"{net} {row}"] = upper_base - y if upper else y
        strap_ys += [(net, upper_base - y if upper else y) for net, y in straps]
    array_left = unit_box.left
    array_right = (len(ARRAY[0].split()) - 1) * unit_width + unit_box.right + UPPER_SHIFT

    # rails: TopMetal1 straps over the rows, TopMetal2 spines at both ends, vdd inside,
    # each spine with a pin so that the supply is fed from both ends
    spines = {}
    for side, edge, sign in (("left", array_left, -1), ("right", array_right, 1)):
        for order, net in enumerate(("vdd", "vss")):
            near = edge + sign * (SPINE_GAP + order * (SPINE_WIDTH + SPINE_SPACE))
            far = near + sign * SPINE_WIDTH
            spines[side, net] = (min(near, far), max(near, far))
    for net, y in strap_ys:
        left, right = spines["left", net][0], spines["right", net][1]
        box(core, "topmetal1", left, y - STRAP_WIDTH / 2, right, y + STRAP_WIDTH / 2)
        for side in ("left", "right"):
            spine_left, spine_right = spines[side, net]
            via_array(core, spine_left, y - STRAP_WIDTH / 2, spine_right, y + STRAP_WIDTH / 2,
                      "topvia2", "topmetal1", "topmetal2")
    for (side, net), (left, right) in spines.items():
        ys = [y for strap_net, y in strap_ys if strap_net == net]
        box(core, "topmetal2", left, min(ys) - STRAP_WIDTH / 2, right, max(ys) + STRAP_WIDTH / 2)
        middle = (min(ys) + max(ys)) / 2
        box(core, "topmetal2_pin", left, middle - 1.0, right, middle + 1.0)
        core.shapes(layer["topmetal2_pin"]).insert(db.DText(net, db.DTrans((left + right) / 2, middle)))

    # cmfb beside the right spines, centred on the channel but with the vdd bus clear
    # of the lag cap's stack, and its rails from the spines
    cmfb_box = cmfb.dbbox()
    cmfb_x = spines["right", "vss"][1] + 4.0 - cmfb_box.left
    lag_y = [tracks["lag"] for tracks, _ in cmfb_channels if "lag" in tracks][0]
    centred = (lower_top + channel_top) / 2 - (cap_y - 3.0 + cmfb_box.bottom) / 2
    cmfb_y = min((centred + step * 0.5 for step in range(-10, 11)
                  if abs(centred + step * 0.5 + lag_y - places["vdd"]) > 1.5),
                 key=lambda y: abs(y - centred))
    core.insert(db.DCellInstArray(cmfb.cell_index(), db.DTrans(cmfb_x, cmfb_y)))
    taps.append((cmfb_x, {net: (lane_x, cmfb_y + bottom, cmfb_y + top)
                          for net, (lane_x, bottom, top) in cmfb_lanes.items()}, cmfb_pins))
    starts = {}
    for net in ("vss", "vdd"):
        left, right = spines["right", net]
        y = places[net]
        via_array(core, left + 1.0, y - 1.0, right - 1.0, y + 1.0, "via4", "metal4", "metal5")
        via_array(core, left + 1.0, y - 1.0, right - 1.0, y + 1.0, "topvia1", "metal5", "topmetal1")
        via_array(core, left, y - 1.0, right, y + 1.0, "topvia2", "topmetal1", "topmetal2")
        starts[net] = left + 1.0

    # lag cap bottom plate from the vdd bus
    plate_x = cmfb_x + stack_x + 1.5
    box(core, "metal4", plate_x - 0.5, places["vdd"] - RAIL_WIDTH / 2, plate_x + 0.5,
        cmfb_y + cap_y + 4.0)
    for row in range(4):
        via(core, plate_x, cmfb_y + cap_y + 0.6 + row, "metal4", "metal5")

    # buses, each from its first via, where the pin is, to its last
    ends = {"vdd": plate_x + 0.5}
    extensions = []
    for instance_x, lanes, pins in taps:
        for net, (lane_x, bottom, top) in lanes.items():
            if net not in pins:
                continue
            x, y = instance_x + lane_x, places[pins[net]]
            via(core, x, y, "metal3", "metal4")
            if not bottom <= y <= top:
                box(core, "metal3", x - LANE_WIDTH / 2, min(y, bottom) - 0.25,
                    x + LANE_WIDTH / 2, max(y, top) + 0.25)
                extensions.append((pins[net], x, min(y, bottom) - 0.36, max(y, top) + 0.36))
            starts[pins[net]] = min(starts.get(pins[net], x - 0.5), x - 0.5)
            ends[pins[net]] = max(ends.get(pins[net], x + 0.5), x + 0.5)
    for index, (net, x, bottom, top) in enumerate(extensions):
        for other, other_x, other_bottom, other_top in extensions[index + 1:]:
            if (other != net and abs(other_x - x) < LANE_WIDTH + 0.21
                    and bottom < other_top + 0.21 and other_bottom < top + 0.21):
                raise SystemExit(f"lanes of {net} and {other} meet at x = {x:.2f}")

    # input buses of both rows joined left of the array, the pin on the upper one
    for net in INPUT_ACROSS:
        x = array_left - INPUT_LINKS[net]
        ys = [places.pop(f"{net} {row}") for row in range(len(ARRAY))]
        for row, y in enumerate(ys):
            via(core, x, y, "metal3", "metal4")
            box(core, "metal4", x - 0.5, y - BUS_WIDTH / 2, ends[f"{net} {row}"], y + BUS_WIDTH / 2)
        box(core, "metal3", x - LANE_WIDTH / 2, min(ys) - 0.25, x + LANE_WIDTH / 2, max(ys) + 0.25)
        places[net] = max(ys)
        starts[net] = x - 0.5
    for net, y in places.items():
        half = (RAIL_WIDTH if net in ("vdd", "vss") else BUS_WIDTH) / 2
        if net not in INPUT_ACROSS:
            box(core, "metal4", starts[net], y - half, ends[net], y + half)
        if net not in ("vdd", "vss"):
            box(core, "metal4_pin", starts[net], y - half, starts[net] + 1.0, y + half)
            core.shapes(layer["metal4_pin"]).insert(db.DText(net, db.DTrans(starts[net] + 0.5, y)))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    core.write(OUTPUT, options)


main()
