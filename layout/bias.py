# ------------------------------------------------------------------------------
# bias.py -- drawn bias, reference, line drivers and decoupling
# ------------------------------------------------------------------------------
import atexit
import os
import re
import shutil
import sys
import tempfile

KLAYOUT_PYTHON = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path += [KLAYOUT_PYTHON, KLAYOUT_PYTHON + "/pycell4klayout-api/source/python"]

# The kit's PCell library writes each device module to <temp>/<module>_pre.py on
# import and deletes it after loading, so two builds sharing a temp folder take
# each other's files. Every run gets a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="bias-layout-")
atexit.register(shutil.rmtree, tempfile.tempdir, True)

import klayout.db as db
import sg13g2_pycell_lib  # registers SG13_dev

NETLIST = "netlist/bias.sp"
OUTPUT = "build/layout/bias.gds"

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Devices drawn as parallel pieces, each with its share of the fingers
SPLITS = {"XMPTAT": 4, "XMPN": 2, "XCP": 5, "XCN": 2, "XMLOAD": 2}

# Rows from the bottom, drawn left to right. DN and DP are dummy fingers as long
# and wide as those of the reference pair and the mirrors. RES is the resistor
# array, which hangs from the top of its row beside the two rows below. Taps are
# as tall as their row. No part of a PMOS lies more than 20 um from an ntap (LU.a),
# nor any part of an NMOS more than 20 um from a ptap (LU.b): the 80 um XMSREF
# takes the taps on both sides of XMREF in the row below for its middle, and
# those taps keep the 4:1 pair symmetric, each device with active 1 um away on
# both sides as before.
ROWS = [
    "ntap XCP.1 ntap XCP.2 ntap XCP.3 ntap",
    "ntap XCP.4 ntap XCP.5 ntap XMLOAD.1 ntap XMLOAD.2 ntap",
    "ptap XCN.1 ptap XCN.2 ptap XCC ptap XMTR XMCR XMPR ptap RES",
    "ptap DN XMPTAT.1 XMPTAT.2 ptap XMREF ptap XMPTAT.3 XMPTAT.4 DN ptap "
    "XMFOL XMN XMNC XMCD XMBSINK ptap XSWRD XSWBN XSWCS XMINVN ptap",
    "ptap XMSREF ptap",
    "ntap DP XMPC ntap XMPN.1 ntap XMPD XMPF ntap XMPN.2 ntap XMPS DP ntap "
    "XMSU XMBSENSE XMBOOST XSWPG XSWSE XSWBS XSWBP XMINVP ntap",
]

# Resistor chains side by side at one pitch, a dash being a dummy stripe of poly
RESISTORS = "- XRCTAT XRPTAT - XRDS -"

# Port lanes at the left edge, from the edge inward
PORTS = "vbn vbp vcas vocm pd"

# ------------------------------------------------------------------------------
# Drawing rules (um)
# ------------------------------------------------------------------------------
GAP = 1.0               # between devices in a row
TRACK_PITCH = 0.5       # Metal2 tracks
TRACK_WIDTH = 0.2
RAIL_PITCH = 1.2        # vss and vdd tracks, the first two of every channel
RAIL_TRACK = 0.8
LANE_PITCH = 0.6        # Metal3 lanes
LANE_WIDTH = 0.2
STUB_WIDTH = 0.16
SEGMENT_PITCH = 1.6     # resistor segments
ARRAY_GAP = 4.0         # from the rows beside the resistor array, wells included
STRAP_WIDTH = 2.0       # Metal3 rail straps
RAIL_WIDTH = 4.0        # Metal4 rails along the bottom (vss) and top (vdd) edges
EDGE = 0.6

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------
LAYERS = {
    "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0),
    "metal3_pin": (30, 2), "metal4_pin": (50, 2),
}
METALS = ["metal1", "metal2", "metal3", "metal4"]
VIAS = ["via1", "via2", "via3"]
VIA_SIZE = 0.19
VIA_ENCLOSURE = 0.05

layout = db.Layout()
layout.dbu = 0.001
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
pcells = {}


def box(cell, name, left, bottom, right, top):
    cell.shapes(layer[name]).insert(db.DBox(left, bottom, right, top))


def via(cell, x, y, lower, upper):
    """Vias and landing pads from metal lower up to metal upper, centred on x, y."""
    half = VIA_SIZE / 2
    for level in range(METALS.index(lower), METALS.index(upper)):
        box(cell, VIAS[level], x - half, y - half, x + half, y + half)
        for metal in (METALS[level], METALS[level + 1]):
            if metal == "metal2":
                # as wide as a track, so that pads leave no notch beside it
                box(cell, metal, x - 0.36, y - 0.1, x + 0.36, y + 0.1)
            elif metal == "metal3":
                box(cell, metal, x - 0.1, y - 0.36, x + 0.1, y + 0.36)
            else:
                pad = half + VIA_ENCLOSURE
                box(cell, metal, x - pad, y - 0.26, x + pad, y + 0.26)


def rail_via(cell, x, y):
    """Two via1 cuts one above the other, from a stub to a rail track."""
    half = VIA_SIZE / 2
    for cut_y in (y - 0.205, y + 0.205):
        box(cell, "via1", x - half, cut_y - half, x + half, cut_y + half)
    box(cell, "metal1", x - half - VIA_ENCLOSURE, y - 0.35, x + half + VIA_ENCLOSURE, y + 0.35)


def via_row(cell, cut, x, y, count):
    """A row of cuts along x at a pitch of 0.5 um, for the rail straps."""
    half = VIA_SIZE / 2
    for index in range(count):
        cut_x = x + (index - (count - 1) / 2) * 0.5
        box(cell, cut, cut_x - half, y - half, cut_x + half, y + half)


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, "SG13_dev", params)
    return pcells[key]


def um(value):
    return f"{value:.3f}u"


# ------------------------------------------------------------------------------
# Devices from the netlist
# ------------------------------------------------------------------------------

def size(text):
    return float(text[:-1]) if text.endswith("u") else float(text) * 1e6


def read_netlist(path):
    """MOS as (kind, w, l, ng) with nets "drain gate source", and rppd as
    (rppd, w, l, 1) with nets "first last". Every body must sit on its rail."""
    devices, nets = {}, {}
    inside = False
    for line in open(path):
        words = line.split(";")[0].split()
        if not words:
            continue
        inside = {".subckt": True, ".ends": False}.get(words[0].lower(), inside)
        if not inside or not words[0].upper().startswith("X"):
            continue
        name = words[0].upper()
        params = dict(word.split("=") for word in words if "=" in word)
        terminals = [word for word in words[1:] if "=" not in word]
        model = terminals.pop()
        if model == "rppd":
            if params.get("b", "0") != "0":
                raise SystemExit(f"{name}: a bent resistor is drawn as straight segments")
            devices[name] = ("rppd", size(params["w"]), size(params["l"]), 1)
            nets[name] = " ".join(terminals[:2])
            continue
        kind = {"sg13_lv_nmos": "nmos", "sg13_lv_pmos": "pmos"}[model]
        drain, gate, source, body = terminals
        if body != {"nmos": "vss", "pmos": "vdd"}[kind]:
            raise SystemExit(f"{name}: body on {body}, not on its rail")
        devices[name] = (kind, size(params["w"]), size(params["l"]), int(params.get("ng", 1)))
        nets[name] = f"{drain} {gate} {source}"
    return devices, nets


def split_devices(devices, nets):
    for name, pieces in SPLITS.items():
        kind, w, l, ng = devices.pop(name)
        if ng % pieces:
            raise SystemExit(f"{name}: {ng} fingers do not split into {pieces}")
        net = nets.pop(name)
        for index in range(1, pieces + 1):
            devices[f"{name}.{index}"] = (kind, w / pieces, l, ng // pieces)
            nets[f"{name}.{index}"] = net


def resistor_chains(devices, nets):
    """Segments of each chain in series order, each segment's last net being the
    next one's first."""
    chains = {}
    for name in devices:
        m = re.match(r"(XR[A-Z]+)(\d+)$", name)
        if m:
            chains.setdefault(m.group(1), []).append((int(m.group(2)), name))
    for chain, members in chains.items():
        members = [name for _, name in sorted(members)]
        for first, second in zip(members, members[1:]):
            if nets[first].split()[1] != nets[second].split()[0]:
                raise SystemExit(f"{chain}: {first} and {second} are not in series")
        if len(members) % 2:
            raise SystemExit(f"{chain}: an odd segment count leaves one end at the bottom")
        chains[chain] = members
    return chains


devices, nets = read_netlist(NETLIST)
split_devices(devices, nets)
chains = resistor_chains(devices, nets)
reference_finger = devices["XMREF"]
mirror_finger = devices["XMPD"]
devices["DN"] = ("nmos", reference_finger[1] / reference_finger[3], reference_finger[2], 1)
devices["DP"] = ("pmos", mirror_finger[1] / mirror_finger[3], mirror_finger[2], 1)
nets["DN"] = "vss vss vss"
nets["DP"] = "vdd vdd vdd"

# ------------------------------------------------------------------------------
# Device drawing
# ------------------------------------------------------------------------------
# A placed device returns its stubs: for each terminal a net and the x and y where
# a Metal1 stub leaves the device upward to its track.

def finger_of(device):
    """Finger width as drawn: the kit widens a narrower finger to 0.3 um at its contacts."""
    kind, w, l, ng = device
    return max(w / ng, 0.3)


def draw_mos(cell, name, x, y):
    """The kit's device, with strips 0.3 um wide at a pitch of l + 0.38 um, and a
    poly bar over its fingers with the gate contact beside the first strip."""
    kind, w, l, ng = devices[name]
    finger = finger_of(devices[name])
    pitch = l + 0.38
    origin = x + 0.5
    device_cell = pcell(kind, {"w": um(w), "l": um(l), "ng": ng})
    cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(origin, y)))
    drain, gate, source = nets[name].split()

    # gate bar and contact
    bar = finger + 0.14
    box(cell, "poly", origin - 0.5, y + bar, origin + 0.34 + (ng - 1) * pitch + l, y + bar + 0.3)
    if w / ng < finger:
        # the kit's gate stops short of the bar on a narrow finger
        for index in range(ng):
            left = origin + 0.37 + index * pitch
            box(cell, "poly", left, y + w / ng, left + l - 0.03, y + bar)
    gate_x = origin - 0.35
    box(cell, "cont", gate_x - 0.08, y + bar + 0.07, gate_x + 0.08, y + bar + 0.23)
    box(cell, "metal1", gate_x - 0.13, y + bar + 0.02, gate_x + 0.13, y + bar + 0.28)
    stubs = [(gate, gate_x, y + bar + 0.15)]

    # source and drain strips
    for strip in range(ng + 1):
        net = source if strip % 2 == 0 else drain
        stubs.append((net, origin + 0.15 + strip * pitch, y + finger - 0.2))
    return stubs


def draw_tap(cell, kind, x, y, height):
    if kind == "ntap":
        device_cell = pcell("ntap1", {"w": "1u", "l": um(height)})
        net = "vdd"
    else:
        device_cell = pcell("ptap1", {"w": "0.78u", "l": um(height)})
        net = "vss"
    cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(x, y)))
    return [(net, x + tap_width(kind) / 2, y + height - 0.28)]


def draw_resistors(cell, x, top):
    """Upright segments at one pitch, each chain joined alternately at the bottom
    and the top in Metal1, with both chain ends at the top."""
    length_of = {chain: devices[members[0]][2] for chain, members in chains.items()}
    tokens = RESISTORS.split()
    stubs = []
    position = 0
    for index, token in enumerate(tokens):
        if token == "-":
            # a dummy as long as its neighbour, poly only
            neighbour = next(t for t in tokens[index + 1:] + tokens[:index][::-1] if t != "-")
            length = length_of[neighbour]
            width = devices[chains[neighbour][0]][1]
            left = x + position * SEGMENT_PITCH
            box(cell, "poly", left, top - length - 0.86, left + width, top)
            position += 1
            continue
        members = chains[token]
        length = length_of[token]
        base = top - length - 0.43
        for number, name in enumerate(members):
            kind, width, _, _ = devices[name]
            left = x + position * SEGMENT_PITCH
            device_cell = pcell("rppd", {"w": um(width), "l": um(length), "b": 0})
            cell.insert(db.DCellInstArray(device_cell.cell_index(), db.DTrans(left, base)))
            if number + 1 < len(members):
                strap = base - 0.43 if number % 2 == 0 else base + length + 0.13
                box(cell, "metal1", left + 0.02, strap, left + SEGMENT_PITCH + width - 0.02, strap + 0.3)
            if number == 0:
                stubs.append((nets[name].split()[0], left + width / 2, base + length + 0.3))
            if number + 1 == len(members):
                stubs.append((nets[name].split()[1], left + width / 2, base + length + 0.3))
            position += 1
    return stubs


# ------------------------------------------------------------------------------
# Rows, tracks and lanes
# ------------------------------------------------------------------------------

def tap_width(kind):
    return 1.0 if kind == "ntap" else 0.78


def array_width():
    return (len(RESISTORS.split()) + sum(len(chains[t]) for t in RESISTORS.split() if t != "-") - 1) \
        * SEGMENT_PITCH + 0.5


def array_height():
    return max(devices[members[0]][2] for members in chains.values()) + 0.86


def width_of(name):
    if name in ("ptap", "ntap"):
        return tap_width(name)
    if name == "RES":
        return array_width()
    kind, w, l, ng = devices[name]
    return ng * (l + 0.38) + 0.3 + 0.5    # gate contact to the left


def height_of(name):
    """Height in its row; the resistor array hangs below and takes none."""
    if name in ("ptap", "ntap"):
        return 0.78
    if name == "RES":
        return 0.0
    return finger_of(devices[name]) + 0.44


def row_width(row):
    return EDGE + sum(width_of(name) + GAP for name in row.split()) - GAP


def array_left():
    """Clear of the rows that the array hangs beside."""
    below = ROWS[:next(index for index, row in enumerate(ROWS) if "RES" in row.split())]
    return max(row_width(row) for row in below) + ARRAY_GAP


def place_row(cell, row, y):
    """Draws one row from the left edge, each device flush with the top of the row
    so that its stubs are short, and returns the stubs and the row's right end."""
    names = row.split()
    height = max(height_of(name) for name in names)
    stubs = []
    x = EDGE
    for name in names:
        if name == "RES":
            x = max(x + ARRAY_GAP - GAP, array_left())
            stubs += draw_resistors(cell, x, y + height)
        elif name in ("ptap", "ntap"):
            stubs += draw_tap(cell, name, x, y, max(height, 0.78))
        else:
            stubs += draw_mos(cell, name, x, y + height - height_of(name))
        x += width_of(name) + GAP
    return stubs, height, x - GAP


def track_places(stubs, base):
    """vss and vdd take the two lowest tracks of every channel, then one track for
    each other net of the row."""
    places = {"vss": base, "vdd": base + RAIL_PITCH}
    y = base + RAIL_PITCH + (RAIL_TRACK + TRACK_WIDTH) / 2 + 0.3
    for net in dict.fromkeys(net for net, _, _ in stubs):
        if net not in places:
            places[net] = y
            y += TRACK_PITCH
    return places


def lane_places(channels, width, straps):
    """Port lanes at the left edge; a lane for each other net that spans two
    channels, on the free slot nearest the middle of its stubs. No lane comes
    within 0.3 um of a rail strap."""
    spans = {}
    for index, (_, stubs) in enumerate(channels):
        for net in dict.fromkeys(net for net, _, _ in stubs):
            spans.setdefault(net, []).append(index)
    slots = int((width - EDGE) / LANE_PITCH)
    clear = STRAP_WIDTH / 2 + LANE_WIDTH / 2 + 0.3
    taken = {slot for slot in range(slots) for strap_x, _ in straps
             if abs(EDGE + slot * LANE_PITCH - strap_x) < clear}
    lanes = {}
    for slot, net in enumerate(PORTS.split()):
        lanes[net] = EDGE + slot * LANE_PITCH
        taken.add(slot)
    for net, indices in spans.items():
        if net in lanes or net in ("vss", "vdd") or len(indices) < 2:
            continue
        xs = [stub_x for _, stubs in channels for stub_net, stub_x, _ in stubs if stub_net == net]
        wanted = (sum(xs) / len(xs) - EDGE) / LANE_PITCH
        slot = min((slot for slot in range(slots) if slot not in taken),
                   key=lambda slot: abs(slot - wanted))
        taken.add(slot)
        lanes[net] = EDGE + slot * LANE_PITCH
    return lanes, spans


def main():
    placed = [name for row in ROWS for name in row.split() if name not in ("ptap", "ntap", "DN", "DP", "RES")]
    drawn = set(placed) | {name for chain in chains.values() for name in chain}
    if sorted(placed) != sorted(set(placed)) or drawn != set(devices) - {"DN", "DP"}:
        raise SystemExit(f"rows leave out {sorted(set(devices) - drawn - {'DN', 'DP'})} "
                         f"or name {sorted(drawn - set(devices))} twice or unknown")

    bias = layout.create_cell("bias")

    # rows, each with its channel above
    channels = []
    wells = []
    ends = []
    y = 0.0
    for index, row in enumerate(ROWS):
        stubs, height, right = place_row(bias, row, y)
        ends.append(right)
        if "ntap" in row.split():
            if wells and wells[-1][3] == index - 1:
                wells[-1][1:4] = [y + height + 0.3, max(wells[-1][2], right), index]
            else:
                wells.append([y - 0.5, y + height + 0.3, right, index])
        tracks = track_places(stubs, y + height + 0.6)
        channels.append((tracks, stubs))
        y = max(tracks.values()) + TRACK_PITCH + 0.4
    width = max(ends) + EDGE

    # The array hangs beside the rows below its own, so those must end short of it.
    array_row = next(index for index, row in enumerate(ROWS) if "RES" in row.split())
    array_x = ends[array_row] - array_width()
    for index in range(array_row):
        if ends[index] > array_x - ARRAY_GAP:
            raise SystemExit(f"row {index + 1} runs into the resistor array")

    # Wells reach past the taps by 1.3 um, or the kit's generated buried layer
    # leaves slivers of the taps' own nBuLay under 1 um wide (NBL.a).
    for bottom, top, right, _ in wells:
        box(bias, "nwell", EDGE - 1.0, bottom, right + 1.0, top + 1.0)

    # rail straps: vss and vdd side by side at the left, in the middle and at the right
    centres = [EDGE + (len(PORTS.split()) - 1) * LANE_PITCH + 2.7, width / 2, width - 3.0]
    straps = []
    for centre in centres:
        straps += [(centre - 1.25, "vss"), (centre + 1.25, "vdd")]

    # tracks and lanes
    lanes, spans = lane_places(channels, width, straps)
    for tracks, stubs in channels:
        for net, stub_x, stub_y in stubs:
            box(bias, "metal1", stub_x - STUB_WIDTH / 2, stub_y, stub_x + STUB_WIDTH / 2, tracks[net])
            if net in ("vss", "vdd"):
                rail_via(bias, stub_x, tracks[net])
            else:
                via(bias, stub_x, tracks[net], "metal1", "metal2")
        for net in tracks:
            if net in ("vss", "vdd"):
                box(bias, "metal2", 0, tracks[net] - RAIL_TRACK / 2, width, tracks[net] + RAIL_TRACK / 2)
                continue
            xs = [stub_x for stub_net, stub_x, _ in stubs if stub_net == net]
            if net in lanes:
                xs.append(lanes[net])
                via(bias, lanes[net], tracks[net], "metal2", "metal3")
            box(bias, "metal2", min(xs) - 0.3, tracks[net] - TRACK_WIDTH / 2,
                max(xs) + 0.3, tracks[net] + TRACK_WIDTH / 2)
    for net, lane_x in lanes.items():
        ys = [channels[index][0][net] for index in spans[net]]
        box(bias, "metal3", lane_x - LANE_WIDTH / 2, min(ys) - 0.25, lane_x + LANE_WIDTH / 2, max(ys) + 0.25)
        if net in PORTS.split():
            middle = (min(ys) + max(ys)) / 2
            box(bias, "metal3_pin", lane_x - LANE_WIDTH / 2, middle - 0.5, lane_x + LANE_WIDTH / 2, middle + 0.5)
            bias.shapes(layer["metal3_pin"]).insert(db.DText(net, db.DTrans(lane_x, middle)))

    # Rails: vss along the bottom edge and vdd along the top, each joined to the
    # straps of its own net, which meet that net's track in every channel.
    lowest = min(bias.dbbox().bottom, -0.5) - 0.5
    highest = y + 0.5
    rails = {"vss": lowest - RAIL_WIDTH / 2, "vdd": highest + RAIL_WIDTH / 2}
    for net, rail_y in rails.items():
        box(bias, "metal4", 0, rail_y - RAIL_WIDTH / 2, width, rail_y + RAIL_WIDTH / 2)
        box(bias, "metal4_pin", 0, rail_y - RAIL_WIDTH / 2, 1.0, rail_y + RAIL_WIDTH / 2)
        bias.shapes(layer["metal4_pin"]).insert(db.DText(net, db.DTrans(0.5, rail_y)))
    for strap_x, net in straps:
        track_ys = [tracks[net] for tracks, _ in channels]
        ends_y = track_ys + [rails[net]]
        box(bias, "metal3", strap_x - STRAP_WIDTH / 2, min(ends_y) - RAIL_WIDTH / 2,
            strap_x + STRAP_WIDTH / 2, max(ends_y) + RAIL_WIDTH / 2)
        for track_y in track_ys:
            for offset in (-0.205, 0.205):
                via_row(bias, "via2", strap_x, track_y + offset, 4)
        for row in range(7):
            via_row(bias, "via3", strap_x, rails[net] + (row - 3) * 0.5, 4)

    # lower left corner of the drawing at the origin
    corner = bias.dbbox()
    bias.transform(db.DTrans(-corner.left, -corner.bottom))

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    options = db.SaveLayoutOptions()
    options.write_context_info = False
    bias.write(OUTPUT, options)


main()
