# agave-ramp comparator layout from the kit's PCells: klayout -zz -r layout/comparator.py -rd out=FILE
import os
import pya

OUT = globals().get("out", "build/gds/comparator.gds")

ACTIV, GATPOLY, CONT, METAL1 = (1, 0), (5, 0), (6, 0), (8, 0)
VIA1, METAL2, VIA2, METAL3 = (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5 = (49, 0), (50, 0), (66, 0), (67, 0)
TOPVIA1, TOPMETAL1, NWELL, EXTBLOCK = (125, 0), (126, 0), (31, 0), (111, 0)
TEXT = {METAL3: (30, 25), METAL4: (50, 25), METAL5: (67, 25)}

ROW_GAP = 1.0        # between devices in a row
TRACK_PITCH = 0.55
SPINE_PITCH = 0.6

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("comparator")


def grid(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = map(grid, (x0, y0, x1, y1))
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def square(layer, x, y, half):
    x, y = grid(x), grid(y)
    box(layer, x - half, y - half, x + half, y + half)


def via(cut, lower, upper, x, y):
    x, y = grid(x), grid(y)
    square(cut, x, y, 0.095)
    square(lower, x, y, 0.15)
    square(upper, x, y, 0.15)


def shapes_of(cell, layer, trans):
    found = set()
    for item in cell.begin_shapes_rec(layout.layer(*layer)).each():
        found.add(item.shape().dbbox().transformed(item.dtrans()).transformed(trans))
    return sorted(found, key=lambda b: (b.left, b.bottom))


# Circuit
# (name, kind, nets, sizes); MOS nets are drain, gate, source
def mos(name, kind, drain, gate, source, w, l):
    return (name, kind, (drain, gate, source), (w, l))


def dummy(w, l):
    return ("dummy", "nmos", ("vss", "vss", "vss"), (w, l))


def load(name, high, low, length, segments):
    return (name, "rsil", (high, low), (length, segments))


PTAP = ("ptap", "ptap", ("vss",), None)
NTAP = ("ntap", "ntap", ("vdd",), None)

# first pair, ABBA over BAAB; A takes ins, B takes ind
A1 = mos("pair1a", "nmos", "o1n", "ins", "tail1", 14, 0.3)
B1 = mos("pair1b", "nmos", "o1p", "ind", "tail1", 14, 0.3)
# second and third pairs, ABBAABBA
A2 = mos("pair2a", "nmos", "o2n", "o1p", "tail2", 14, 0.6)
B2 = mos("pair2b", "nmos", "o2p", "o1n", "tail2", 14, 0.6)
A3 = mos("pair3a", "nmos", "o3n", "o2p", "tail3", 7, 0.3)
B3 = mos("pair3b", "nmos", "o3p", "o2n", "tail3", 7, 0.3)


def tail(net):
    return mos("tail", "nmos", net, "nbias", "vss", 4, 2)


ROWS = [
    ("switches", [
        NTAP,
        mos("Msa1", "pmos", "o1n", "az_b", "xfront_xsws_mid", 1, 0.2),
        mos("Msb1", "pmos", "xfront_xsws_mid", "az_b", "ins", 1, 0.2),
        NTAP,
        mos("Msb2", "pmos", "xfront_xswd_mid", "az_b", "ind", 1, 0.2),
        mos("Msa2", "pmos", "o1p", "az_b", "xfront_xswd_mid", 1, 0.2),
        NTAP,
    ]),
    # The middle-node clamps have a row of their own. Beside the lower first-pair row's outer fingers,
    # which are all on ins, they would couple more to ins than to ind.
    ("clamps", [
        PTAP, mos("Msc1", "nmos", "xfront_xsws_mid", "azd_b", "vss", 0.3, 0.13), PTAP,
        mos("Msc2", "nmos", "xfront_xswd_mid", "azd_b", "vss", 0.3, 0.13), PTAP,
    ]),
    ("pair1_lower", [
        PTAP, dummy(14, 0.3), A1, B1, B1, A1, dummy(14, 0.3), PTAP,
    ]),
    ("pair1_upper", [
        mos("Mclampb", "nmos", "o1n", "o1n", "o1p", 6, 0.13), PTAP,
        dummy(14, 0.3), B1, A1, A1, B1, dummy(14, 0.3),
        PTAP, mos("Mclampa", "nmos", "o1p", "o1p", "o1n", 6, 0.13),
    ]),
    ("tails", [
        PTAP, tail("tail2"), tail("tail2"), PTAP, tail("tail1"), tail("tail1"), PTAP,
        tail("tail1"), tail("tail1"), PTAP, tail("tail3"), tail("tail3"), PTAP,
    ]),
    ("pair2", [
        PTAP, dummy(14, 0.6), A2, B2, B2, A2, A2, B2, B2, A2, dummy(14, 0.6), PTAP,
    ]),
    ("pair3", [
        PTAP, dummy(7, 0.3), A3, B3, B3, A3, A3, B3, B3, A3, dummy(7, 0.3), PTAP,
    ]),
    ("loads", [
        load("Ro3n", "vdd", "o3n", 125, 20), load("Ro2n", "vdd", "o2n", 125, 20),
        load("Ro1n", "vdd", "o1n", 125, 10), load("Ro1p", "vdd", "o1p", 125, 10),
        load("Ro2p", "vdd", "o2p", 125, 20), load("Ro3p", "vdd", "o3p", 125, 20),
    ]),
    # StrongARM core with the SR latch's reset side on the left and its set side on the right,
    # so that outn and outp stay inside these two rows as mirror images
    ("latch_n", [
        PTAP,
        mos("Mr6", "nmos", "xlatch_qbi", "pd_b", "xlatch_r2", 0.75, 0.13),
        mos("Mr5", "nmos", "xlatch_r2", "xlatch_qi", "xlatch_r1", 0.75, 0.13),
        mos("Mr4", "nmos", "xlatch_r1", "xlatch_outn", "vss", 0.75, 0.13),
        PTAP,
        mos("Minn", "nmos", "xlatch_dn", "o3n", "xlatch_tail", 2, 0.25),
        mos("Mnn", "nmos", "xlatch_outn", "xlatch_outp", "xlatch_dn", 1, 0.13),
        mos("Mtail", "nmos", "xlatch_tail", "strobe", "vss", 1, 0.13),
        mos("Mtail", "nmos", "xlatch_tail", "strobe", "vss", 1, 0.13),
        mos("Mnp", "nmos", "xlatch_outp", "xlatch_outn", "xlatch_dp", 1, 0.13),
        mos("Minp", "nmos", "xlatch_dp", "o3p", "xlatch_tail", 2, 0.25),
        PTAP,
        mos("Ms3", "nmos", "xlatch_s1", "xlatch_outp", "vss", 0.75, 0.13),
        mos("Ms4", "nmos", "xlatch_s2", "xlatch_qbi", "xlatch_s1", 0.75, 0.13),
        mos("Ms5", "nmos", "xlatch_qi", "vdd", "xlatch_s2", 0.75, 0.13),
        PTAP,
    ]),
    ("latch_p", [
        NTAP,
        mos("Mr3", "pmos", "xlatch_qbi", "pd_b", "vdd", 0.5, 0.13),
        mos("Mr2", "pmos", "xlatch_qbi", "xlatch_qi", "vdd", 0.5, 0.13),
        mos("Mr1", "pmos", "xlatch_qbi", "xlatch_outn", "vdd", 0.5, 0.13),
        NTAP,
        mos("Mrdn", "pmos", "xlatch_dn", "strobe", "vdd", 0.5, 0.13),
        mos("Mrn", "pmos", "xlatch_outn", "strobe", "vdd", 0.5, 0.13),
        mos("Mpn", "pmos", "xlatch_outn", "xlatch_outp", "vdd", 1, 0.13),
        NTAP,
        mos("Mpp", "pmos", "xlatch_outp", "xlatch_outn", "vdd", 1, 0.13),
        mos("Mrp", "pmos", "xlatch_outp", "strobe", "vdd", 0.5, 0.13),
        mos("Mrdp", "pmos", "xlatch_dp", "strobe", "vdd", 0.5, 0.13),
        NTAP,
        mos("Ms1", "pmos", "xlatch_qi", "xlatch_outp", "vdd", 0.5, 0.13),
        mos("Ms2", "pmos", "xlatch_qi", "xlatch_qbi", "vdd", 0.5, 0.13),
        mos("Ms6", "pmos", "xlatch_qi", "vdd", "vdd", 0.5, 0.13),
        NTAP,
    ]),
    ("logic_n", [
        # input drivers
        PTAP,
        mos("Mpd1", "nmos", "pd_b", "pd", "vss", 0.5, 0.13),
        mos("Men1", "nmos", "en_b", "en", "vss", 0.5, 0.13),
        mos("Men3", "nmos", "en_i", "en_b", "vss", 0.5, 0.13),
        mos("Maz1", "nmos", "az_b", "az", "vss", 0.5, 0.13),
        mos("Maz2", "nmos", "az_b", "pd", "vss", 0.5, 0.13),
        PTAP,
        # strobe clock gate
        mos("Mck3", "nmos", "nck", "clk", "vss", 0.5, 0.13),
        mos("Mck4", "nmos", "nck", "pd", "vss", 0.5, 0.13),
        mos("Mck5", "nmos", "nck_b", "nck", "vss", 0.5, 0.13),
        mos("Mtg1", "nmos", "en_i", "nck_b", "lx", 0.5, 0.13),
        mos("Mlx1", "nmos", "lxb", "lx", "vss", 0.5, 0.13),
        mos("Mlx3", "nmos", "enl", "lxb", "vss", 0.5, 0.13),
        mos("Mtg3", "nmos", "enl", "nck", "lx", 0.3, 0.13),
        PTAP,
        mos("Mga3", "nmos", "stb_b", "nck", "ga1", 1, 0.13),
        mos("Mga4", "nmos", "ga1", "enl", "vss", 1, 0.13),
        mos("Mgb1", "nmos", "strobe", "stb_b", "vss", 1, 0.13),
        PTAP,
        # output buffer
        mos("Mo1", "nmos", "xlatch_qb", "xlatch_qi", "vss", 0.5, 0.13),
        mos("Mo3", "nmos", "cmp", "xlatch_qb", "vss", 1, 0.13),
        PTAP,
        # clamp delay, at the right end so that azd_b leaves on the side away from az_b
        mos("Mdl1", "nmos", "azm", "az_b", "vss", 0.3, 1),
        mos("Mdl3", "nmos", "azd_b", "azm", "vss", 0.3, 1),
        PTAP,
    ]),
    ("logic_p", [
        NTAP,
        mos("Mpd2", "pmos", "pd_b", "pd", "vdd", 1, 0.13),
        mos("Men2", "pmos", "en_b", "en", "vdd", 1, 0.13),
        mos("Men4", "pmos", "en_i", "en_b", "vdd", 1, 0.13),
        mos("Maz3", "pmos", "az_b", "az", "azp", 2, 0.13),
        mos("Maz4", "pmos", "azp", "pd", "vdd", 2, 0.13),
        NTAP,
        mos("Mck1", "pmos", "nck", "clk", "ck1", 2, 0.13),
        mos("Mck2", "pmos", "ck1", "pd", "vdd", 2, 0.13),
        mos("Mck6", "pmos", "nck_b", "nck", "vdd", 1, 0.13),
        mos("Mtg2", "pmos", "en_i", "nck", "lx", 0.5, 0.13),
        mos("Mlx2", "pmos", "lxb", "lx", "vdd", 1, 0.13),
        mos("Mlx4", "pmos", "enl", "lxb", "vdd", 1, 0.13),
        mos("Mtg4", "pmos", "enl", "nck_b", "lx", 0.3, 0.13),
        NTAP,
        mos("Mga1", "pmos", "stb_b", "nck", "vdd", 1, 0.13),
        mos("Mga2", "pmos", "stb_b", "enl", "vdd", 1, 0.13),
        mos("Mgb2", "pmos", "strobe", "stb_b", "vdd", 2, 0.13),
        NTAP,
        mos("Mo2", "pmos", "xlatch_qb", "xlatch_qi", "vdd", 1, 0.13),
        mos("Mo4", "pmos", "cmp", "xlatch_qb", "vdd", 2, 0.13),
        NTAP,
        mos("Mdl2", "pmos", "azm", "az_b", "vdd", 0.3, 1),
        mos("Mdl4", "pmos", "azd_b", "azm", "vdd", 0.3, 1),
        NTAP,
    ]),
]

# nets whose wiring is drawn as mirror images, left net first, in the order their spines are placed
MIRROR = {"ins": "ind", "o1n": "o1p", "o2n": "o2p", "o3n": "o3p", "xfront_xsws_mid": "xfront_xswd_mid",
          "xlatch_dn": "xlatch_dp", "xlatch_outn": "xlatch_outp", "xlatch_qbi": "xlatch_qi",
          "xlatch_r1": "xlatch_s1", "xlatch_r2": "xlatch_s2"}
MIRROR_OF = {right: left for left, right in MIRROR.items()}
PAIRED = set(MIRROR) | set(MIRROR_OF)
SUPPLIES = ("vss", "vdd")
MIDS = ("xfront_xsws_mid", "xfront_xswd_mid")

# az_b and azd_b leave on opposite sides of the block. Side by side their spines couple about 29 fF,
# enough to kick azd_b to 0.43 V when auto-zero opens and stretch the clamp delay from 1 to 10 ns.
SIDE = {"az_b": -1, "azd_b": 1}
TWIN = ("tail1", "tail2", "tail3")

# Track order in the channels that carry mirror pairs, lowest first. A tuple shares one track, its left
# net on the left half. The two nets of a pair that span both halves sit on either side of one common
# neighbour, with the same kind of track beyond each, and the top plates swap places between the two
# rows of the first pair. vss@n and vdd@n are extra supply tracks without stubs. Each stage's outputs
# stay apart from the next stage's, since o3n moves in phase with o1n at a gain of about 60 and a few
# fF between them would close a loop.
ORDER = {
    "switches": ["vss@0", ("ins", "ind"), "vss@1", MIDS, ("o1n", "o1p"), "vdd", "az_b"],
    "clamps": ["vss", MIDS, "azd_b"],
    "pair1_lower": ["vss@0", "ins", "vss@1", "ind", "vss@2", "o1n", "tail1", "o1p", "vss"],
    "pair1_upper": ["vss@0", "ind", "vss@1", "ins", "vss@2", "o1p", "tail1", "o1n", "vss"],
    "pair2": ["vss@0", "o1n", "tail2", "o1p", "vss@1", "o2n", "vss@2", "o2p", "vss"],
    "pair3": ["vss@0", "o2p", "tail3", "o2n", "vss@1", "o3n", "vss@2", "o3p", "vss"],
    "loads": [("o1n", "o1p"), ("o2n", "o2p"), "vdd", ("o3n", "o3p")],
    "latch_n": [("o3n", "o3p"), "xlatch_tail", ("xlatch_dn", "xlatch_dp"), "vss@0", "xlatch_outn", "strobe",
                "xlatch_outp", "vss", ("xlatch_r1", "xlatch_s1"), ("xlatch_r2", "xlatch_s2"), "xlatch_qbi",
                "xlatch_qi", "pd_b", "vdd"],
    "latch_p": [("xlatch_dn", "xlatch_dp"), "vdd@0", "xlatch_outn", "strobe", "xlatch_outp", "vdd",
                "xlatch_qbi", "xlatch_qi", "pd_b"],
}

PORTS = ["vdd", "vss", "bp", "nbias", "pd", "az", "en", "clk", "cmp"]
PROBED = ["ins", "ind", "o1p", "o1n", "o3p", "o3n", "az_b", "xfront_xsws_mid", "xlatch_qi", "xlatch_qbi"]

CAP_SIDE = 36.5      # 2 pF at 1.5 fF/um2
CAP_GAP = 6.0


# Device drawing
# Each returns where its terminals' Metal2 stubs start, its right edge and its top.
def mos_width(size):
    return 0.6 + 0.68 + size[1]


def draw_mos(kind, nets, size, x, y, flip=False):
    w, l = size
    cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
    here = pya.DCplxTrans()
    active = shapes_of(cell, ACTIV, here)
    left, right = min(b.left for b in active), max(b.right for b in active)
    if flip:
        moved = pya.DCplxTrans(1, 180, True, x + right - left, y)
        column = x + right - left + 0.45
    else:
        moved = pya.DCplxTrans(1, 0, False, x + 0.6 - left, y)
        column = x + 0.15
    top.insert(pya.DCellInstArray(cell.cell_index(), moved))
    stripes = shapes_of(cell, METAL1, moved)
    gate = shapes_of(cell, GATPOLY, moved)[0]

    # gate contact below the channel, led outwards to the gate's own stub
    gx = gate.center().x
    half = max(gate.width(), 0.36) / 2
    box(GATPOLY, gate.left, gate.bottom, gate.right, y - 0.25)
    box(GATPOLY, gx - half, y - 0.61, gx + half, y - 0.25)
    square(CONT, gx, y - 0.43, 0.08)
    if flip:
        box(METAL1, gx - 0.13, y - 0.56, column + 0.15, y - 0.30)
    else:
        box(METAL1, column - 0.15, y - 0.56, gx + 0.13, y - 0.30)
    via(VIA1, METAL1, METAL2, column, y - 0.43)

    # drain and source landings at the top of each stripe, the drain on the side away from the gate stub
    points = []
    for stripe in ((stripes[0], stripes[-1]) if flip else (stripes[-1], stripes[0])):
        sx = stripe.center().x
        square(METAL1, sx, stripe.top - 0.15, 0.15)
        via(VIA1, METAL1, METAL2, sx, stripe.top - 0.15)
        points.append((sx, stripe.top - 0.15))
    ends = [(nets[0],) + points[0], (nets[1], column, y - 0.43), (nets[2],) + points[1]]
    return ends, x + mos_width(size), y + w


def draw_tap(kind, net, height, x, y):
    cell = layout.create_cell(kind, "SG13_dev", {"w": "1u", "l": f"{max(height, 1):g}u"})
    here = pya.DCplxTrans()
    active = shapes_of(cell, ACTIV, here)[0]
    moved = pya.DCplxTrans(1, 0, False, x - active.left, y - active.bottom)
    top.insert(pya.DCellInstArray(cell.cell_index(), moved))
    metal = shapes_of(cell, METAL1, moved)
    cx = metal[0].center().x
    ytop = max(b.top for b in metal) - 0.2
    via(VIA1, METAL1, METAL2, cx, ytop)
    return [(net, cx, ytop)], x + 1.0, y + max(height, 1)


LOAD_PITCH = 1.0
LOAD_GAP = 4.0


def load_width(size):
    return 0.86 + (size[1] - 1) * LOAD_PITCH


def draw_load(nets, size, x, y):
    length, segments = size
    params = {"w": "0.5u", "l": f"{length:g}u", "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": f"{LOAD_PITCH:g}u"}
    # mirrored, so both free ends face the channel above
    cell = layout.create_cell("rsil", "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, True, x + 0.18, y + length + 0.53)))
    heads = [(x + 0.43, y + length + 0.73), (x + 0.43 + (segments - 1) * LOAD_PITCH, y + length + 0.73)]
    for hx, hy in heads:
        via(VIA1, METAL1, METAL2, hx, hy)
    # one EXTBlock over the whole array, since the segments' own leave notches under the rule's 0.31 um
    box(EXTBLOCK, x, y, x + load_width(size), y + length + 1.06)
    ends = [(nets[0],) + heads[0], (nets[1],) + heads[1]]
    return ends, x + load_width(size), y + length + 1.06


def drawn_width(device):
    kind = device[1]
    if kind in ("nmos", "pmos"):
        return mos_width(device[3])
    if kind in ("ptap", "ntap"):
        return 1.0
    return load_width(device[3])


def width_of(device):
    kind = device[1]
    if kind in ("nmos", "pmos"):
        return mos_width(device[3]) + ROW_GAP
    if kind in ("ptap", "ntap"):
        return 1.0 + ROW_GAP
    return load_width(device[3]) + LOAD_GAP


# Rows and channels, each row centred on the capacitors' axis
# Every terminal rises on a Metal2 stub to its net's Metal3 track in the channel above its row. A net
# that uses several channels, or a capacitor plate, is joined by a vertical Metal4 spine.
y = CAP_SIDE + 12.0
channels = []      # per row: {net: track y}
bodies = []        # resistor arrays, which spines must pass beside
stubs = []         # (net, x, y0, channel index)
wells = []
for name, devices in ROWS:
    x = grid(-(sum(width_of(d) for d in devices) - width_of(devices[-1]) + drawn_width(devices[-1])) / 2)
    left, row_top, row_ends = x, y, []
    tall = max((d[3][0] for d in devices if d[1] in ("nmos", "pmos")), default=1)
    for device in devices:
        _, kind, nets, size = device
        # the right half is the mirror image of the left
        flip = x + drawn_width(device) / 2 > 0
        if kind in ("nmos", "pmos"):
            # a device shorter than the row stands at its top, so that its stubs stay short
            ends, right, high = draw_mos(kind, nets, size, x, y + tall - size[0], flip)
        elif kind in ("ptap", "ntap"):
            ends, right, high = draw_tap(kind + "1", nets[0], tall, x, y)
        else:
            ends, right, high = draw_load(nets[::-1] if flip else nets, size, x, y)
            bodies.append((x, y, right, high))
        row_ends += ends
        row_top = max(row_top, high)
        x += width_of(device)
    if any(d[1] == "pmos" for d in devices):
        right = x - width_of(devices[-1]) + drawn_width(devices[-1])
        wells.append((left - 0.5, y - 0.9, right + 0.5, row_top + 0.5))

    # track order: as listed, or supplies first and the rest as met
    extent = {}
    for net, sx, _ in row_ends:
        low, high = extent.get(net, (sx, sx))
        extent[net] = (min(low, sx), max(high, sx))
    if name in ORDER:
        slots = [list(entry) if isinstance(entry, tuple) else [entry] for entry in ORDER[name]]
        listed = {net for slot in slots for net in slot}
        if set(extent) - listed or {net for net in listed if "@" not in net} - set(extent):
            raise RuntimeError(f"track order of {name} does not match its nets")
        for slot in slots:
            if len(slot) == 2 and not extent[slot[0]][1] < 0 < extent[slot[1]][0]:
                raise RuntimeError(f"{slot[0]} and {slot[1]} cannot share a track in {name}")
    else:
        slots = []
        for net, _, _ in row_ends:
            if [net] not in slots:
                slots.append([net])
        slots.sort(key=lambda slot: slot[0] not in SUPPLIES)
    first = row_top + 1.0
    channels.append({net: first + TRACK_PITCH * n for n, slot in enumerate(slots) for net in slot})
    stubs += [(net, sx, sy, len(channels) - 1) for net, sx, sy in row_ends]
    y = first + TRACK_PITCH * len(slots) + 1.5

for x0, y0, x1, y1 in wells:
    box(NWELL, x0, y0, x1, y1)


# Offset storage: Cs on the left, Cd on the right, mirror images of each other
# Each plate leaves by a tab on the side facing the rows, the top plates' near the axis, so both see
# the same wiring.
caps = {}
for n, (name, top_net, bottom_net) in enumerate([("Cs", "ins", "bp"), ("Cd", "ind", "vss")]):
    cx0 = -CAP_SIDE - CAP_GAP / 2 + n * (CAP_SIDE + CAP_GAP)
    cy0 = 0.0
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_SIDE:g}u", "l": f"{CAP_SIDE:g}u"})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DCplxTrans(1, 0, False, cx0, cy0)))
    edge = cy0 + CAP_SIDE + 0.6

    # top plate: TopMetal1 tab, TopVia1 to a Metal5 island, Via4 to Metal4
    inner, outer = (0.75, 0.25) if n == 0 else (0.25, 0.75)
    tx = grid(cx0 + CAP_SIDE * inner)
    box(TOPMETAL1, tx - 1.2, cy0 + CAP_SIDE - 2.0, tx + 1.2, edge + 4.6)
    box(METAL5, tx - 0.9, edge + 2.0, tx + 0.9, edge + 4.2)
    square(TOPVIA1, tx, edge + 3.5, 0.21)
    via(VIA4, METAL4, METAL5, tx, edge + 2.4)

    # bottom plate: Metal5 tab, Via4 to Metal4
    bx = grid(cx0 + CAP_SIDE * outer)
    box(METAL5, bx - 0.5, edge - 1.0, bx + 0.5, edge + 1.2)
    via(VIA4, METAL4, METAL5, bx, edge + 0.9)
    for px, py in ((tx, edge + 2.4), (bx, edge + 0.9)):
        box(METAL4, px - 0.4, py - 0.15, px + 0.4, py + 0.15)
    caps[top_net] = (tx, edge + 2.4)
    caps[bottom_net] = (bx, edge + 0.9)


# Tracks, stubs and spines
track_span = {}
for net, sx, sy, index in stubs:
    ty = channels[index][net]
    # the two nets of a mirror pair rise equally far, the lower one past its own track
    partner = MIRROR.get(net, MIRROR_OF.get(net))
    rise = max(ty, channels[index].get(partner, ty))
    box(METAL2, sx - 0.1, min(sy, ty) - 0.15, sx + 0.1, max(sy, rise) + 0.15)
    square(VIA2, sx, ty, 0.095)
    low, high = track_span.get((index, net), (sx, sx))
    track_span[(index, net)] = (min(low, sx), max(high, sx))

spines = []   # (x, y0, y1, net)


# A spine over a resistor array couples to its body, which Magic extracts as a floating node. With
# Sparse 1.3 those nodes made the transient's factoring 30 times slower, so spines keep 1 um beside
# the arrays.
# Two spines of mirror pairs keep 1.8 um apart. Any other spine keeps 3 um from them, except a supply
# up the axis, which both halves see alike.
def spacing(net, x, other, other_x):
    if net in PAIRED and other in PAIRED:
        return 1.8
    if net in PAIRED and not (other in SUPPLIES and other_x == 0):
        return 3.0
    if other in PAIRED and not (net in SUPPLIES and x == 0):
        return 3.0
    return SPINE_PITCH


def crosses_evenly(x, y0, y1):
    for index, channel in enumerate(channels):
        for left, right in MIRROR.items():
            if (index, left) not in track_span or (index, right) not in track_span:
                continue
            hits = [y0 <= channel[net] <= y1 and track_span[(index, net)][0] - 0.25 <= x
                    <= track_span[(index, net)][1] + 0.25 for net in (left, right)]
            if hits[0] != hits[1]:
                return False
    return True


# A spine of any other net crosses both nets of a mirror pair or neither.
def is_free(x, y0, y1, net="", twin=False):
    return all(abs(x - sx) >= spacing(net, x, other, sx) - 1e-6 or y1 < sy0 - 0.5 or y0 > sy1 + 0.5
               for sx, sy0, sy1, other in spines) \
        and all(x < bx0 - 1.0 or x > bx1 + 1.0 or y1 < by0 or y0 > by1 for bx0, by0, bx1, by1 in bodies) \
        and (net in PAIRED or twin or crosses_evenly(x, y0, y1))


def tracks_of(net):
    return [(index, name) for index, channel in enumerate(channels) for name in channel
            if name.split("@")[0] == net and ((index, name) in track_span or "@" in name)]


def reach(net):
    points = [channels[index][name] for index, name in tracks_of(net)]
    if net in caps:
        points.append(caps[net][1])
    # mirror pairs in the same channels run their spines over the same height
    partner = MIRROR.get(net, MIRROR_OF.get(net))
    if partner and {index for index, _ in tracks_of(net)} == {index for index, _ in tracks_of(partner)}:
        points += [channels[index][name] for index, name in tracks_of(partner)]
    return min(points), max(points)


def draw_spine(net, x):
    y0, y1 = reach(net)
    spines.append((x, y0, y1, net))
    box(METAL4, x - 0.1, y0 - 0.15, x + 0.1, y1 + 0.15)
    for index, name in tracks_of(net):
        square(VIA3, x, channels[index][name], 0.095)
        low, high = track_span[(index, name)]
        track_span[(index, name)] = (min(low, x), max(high, x))


def wanted_x(net):
    xs = sorted(v for index, name in tracks_of(net) for v in track_span[(index, name)])
    return round(xs[len(xs) // 2] / SPINE_PITCH) * SPINE_PITCH


# In the channels that carry mirror pairs every other track spans its own mirror image, and the supply
# tracks reach past every paired track.
def widen():
    for index, (name, _) in enumerate(ROWS):
        if name not in ORDER:
            continue
        cover = max(abs(v) for (at, net), span in track_span.items() if at == index and net in PAIRED
                    for v in span) + 0.5
        for net in channels[index]:
            low, high = track_span.get((index, net), (0, 0))
            reach_x = max(abs(low), abs(high), cover if net.split("@")[0] in SUPPLIES else 0)
            if net not in PAIRED:
                track_span[(index, net)] = (-reach_x, reach_x)


# top plates from their capacitor tabs, which already lie in mirror image
for net in ("ins", "ind"):
    x = caps[net][0]
    if not is_free(x, *reach(net), net):
        raise RuntimeError(f"capacitor spine {net} collides")
    draw_spine(net, x)
widen()

# Cd's bottom plate rises straight to the nearest vss track
for net, (x, pad) in caps.items():
    if net in ("ins", "ind") or not tracks_of(net):
        continue
    index, name = min(tracks_of(net), key=lambda track: channels[track[0]][track[1]])
    ty = channels[index][name]
    if not is_free(x, pad, ty, net):
        raise RuntimeError(f"capacitor spine {net} collides")
    spines.append((x, pad, ty, net))
    box(METAL4, x - 0.1, pad, x + 0.1, ty + 0.15)
    square(VIA3, x, ty, 0.095)
    low, high = track_span[(index, name)]
    track_span[(index, name)] = (min(low, x), max(high, x))

    # the same Metal4 on Cs's bottom plate (bp), so the two capacitors keep mirror-image surroundings
    bx, bpad = caps["bp"]
    box(METAL4, bx - 0.1, bpad, bx + 0.1, ty + 0.15)

# mirror pairs, the left net's spine on the left and its partner's at the mirror image
for left, right in MIRROR.items():
    if left in caps or len(tracks_of(left)) < 2:
        continue
    wanted = wanted_x(left)
    for x in sorted((-SPINE_PITCH * (step + 1) for step in range(400)), key=lambda x: abs(x - wanted)):
        if is_free(x, *reach(left), left) and is_free(-x, *reach(right), right):
            break
    else:
        raise RuntimeError(f"no room for the spines of {left} and {right}")
    draw_spine(left, x)
    draw_spine(right, -x)

# Two tracks of a mirror pair in one channel span mirror images of each other.
for (index, net), (low, high) in list(track_span.items()):
    if net in MIRROR and (index, MIRROR[net]) in track_span:
        other_low, other_high = track_span[(index, MIRROR[net])]
        low, high = min(low, -other_high), max(high, -other_low)
        track_span[(index, net)] = (low, high)
        track_span[(index, MIRROR[net])] = (-high, -low)

# The tails' spines run among the pairs' spines, so each tail gets two at mirror-image places.
for net in TWIN:
    wanted = -abs(wanted_x(net))
    for x in sorted((-SPINE_PITCH * (step + 1) for step in range(400)), key=lambda x: abs(x - wanted)):
        if is_free(x, *reach(net), net, True) and is_free(-x, *reach(net), net, True):
            break
    else:
        raise RuntimeError(f"no room for the spines of {net}")
    draw_spine(net, x)
    draw_spine(net, -x)

# vss runs up the axis, between the first stage's outputs, and the other spines follow by name
others = sorted({name.split("@")[0] for channel in channels for name in channel} - PAIRED - set(TWIN))
for net in sorted(others, key=lambda net: net != "vss"):
    if len(tracks_of(net)) + (net in caps) < 2:
        continue
    wanted = 0.0 if net == "vss" else wanted_x(net)
    for step in range(800):
        x = wanted + (step + 1) // 2 * SPINE_PITCH * (1 if step % 2 else -1)
        if SIDE.get(net, 0) * x >= 0 and is_free(x, *reach(net), net):
            break
    else:
        raise RuntimeError(f"no room for a spine of {net}")
    draw_spine(net, x)
widen()

for (index, net), (low, high) in track_span.items():
    ty = channels[index][net]
    if high - low < 0.5:
        low, high = (low + high) / 2 - 0.25, (low + high) / 2 + 0.25
    box(METAL3, low - 0.15, ty - 0.1, high + 0.15, ty + 0.1)


# Labels
def label(net):
    spans = [(index, span) for (index, name), span in track_span.items() if name == net]
    if spans:
        index, (low, high) = spans[0]
        top.shapes(layout.layer(*TEXT[METAL3])).insert(pya.DText(net, (low + high) / 2, channels[index][net]))
    elif net in caps:
        x, y = caps[net]
        top.shapes(layout.layer(*TEXT[METAL4])).insert(pya.DText(net, x, y))
    else:
        raise RuntimeError(f"nothing to label {net} on")


for net in PORTS + PROBED:
    label(net)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
print(f"wrote {OUT}: {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
