import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2"
sys.path[:0] = [KIT + "/libs.tech/klayout/python", KIT + "/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("mixer_core")
LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0),
         "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
         "pSD": (14, 0), "NWell": (31, 0)}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUT = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4", "M5": "TV1"}


def nm(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    top.shapes(ly.layer(*LAYER[layer])).insert(db.Box(nm(min(x1, x2)), nm(min(y1, y2)), nm(max(x1, x2)), nm(max(y1, y2))))


def label(net, layer, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(db.Text(net, nm(x), nm(y)))


def cuts(layer, x1, y1, x2, y2, size, space, margin):
    """An array of cuts, centred in the box less its margin."""
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - 2 * margin - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            rect(layer, x0 + i * pitch, y0 + j * pitch, x0 + i * pitch + size, y0 + j * pitch + size)


def stack(x1, y1, x2, y2, lo="M1", hi="M4"):
    """Metal on every level from lo to hi over the box, with vias between."""
    levels = METALS[METALS.index(lo):METALS.index(hi) + 1]
    for metal in levels:
        rect(metal, x1, y1, x2, y2)
    for metal in levels[:-1]:
        if metal == "M5":
            cuts("TV1", x1, y1, x2, y2, 0.42, 0.42, 0.42)
        else:
            cuts(CUT[metal], x1, y1, x2, y2, 0.19, 0.29, 0.06)


def pcell(name, x, y, params):
    cell = ly.create_cell(name, "SG13_dev", params)
    index = ly.convert_cell_to_static(cell.cell_index())
    top.insert(db.CellInstArray(index, db.Trans(nm(x), nm(y))))
    return ly.cell(index)


def boxes(cell, layer):
    found = [box.to_dtype(ly.dbu) for box in db.Region(cell.begin_shapes_rec(ly.layer(*LAYER[layer]))).merged().each()]
    return sorted((box.bbox() for box in found), key=lambda box: (box.left, box.bottom))


# MOS WITH GATE BAR BELOW, SOURCE AND DRAIN STRAPS ABOVE
def mos(kind, x, y, w, l, ng, source_top, drain_top, dummy=False):
    """Gate bar (poly, M1, M2 pad) under the fingers; M2 straps up from the strips.
    Returns (gate pad box, source strap xs, drain strap xs)."""
    cell = pcell(kind, x, y, {"model": f"sg13_lv_{kind}", "w": f"{w}u", "l": f"{l}u", "ng": ng})
    strips = [box.center().x + x for box in boxes(cell, "M1")]
    polys = boxes(cell, "GatPoly")
    activ = boxes(cell, "Activ")[0]
    left, right = min(polys[0].left, activ.left) + x, max(polys[-1].right, activ.right) + x
    rect("GatPoly", left, y - 0.62, right, y - 0.18)
    cuts("Cont", left, y - 0.62, right, y - 0.18, 0.16, 0.2, 0.07)
    rect("M1", left - 0.05, y - 0.53, right + 0.05, y - 0.27)
    if dummy:
        rect("M1", strips[0] - 0.08, y - 0.53, strips[-1] + 0.08, y - 0.27)
        for sx in strips:
            rect("M1", sx - 0.08, y - 0.53, sx + 0.08, y + 0.2)
        return None
    pad = (left - 0.05, y - 0.53, right + 0.05, y - 0.27)
    cuts("V1", *pad, 0.19, 0.29, 0.06)
    rect("M2", *pad)
    height = w / ng
    for n, sx in enumerate(strips):
        rect("M1", sx - 0.125, y, sx + 0.125, y + height)
        cuts("V1", sx - 0.125, y, sx + 0.125, y + height, 0.19, 0.29, 0.03)
        rect("M2", sx - 0.125, y, sx + 0.125, (source_top, drain_top)[n % 2])
    return pad, strips[0::2], strips[1::2]


def taps(x1, y1, x2, y2, width=0.6, ntap=False):
    """A tie ring: Activ, contacts and Metal1; p+ in the substrate or n+ in an NWell."""
    for bx in ((x1, y1, x2, y1 + width), (x1, y2 - width, x2, y2), (x1, y1 + width, x1 + width, y2 - width),
               (x2 - width, y1 + width, x2, y2 - width)):
        rect("Activ", *bx)
        rect("M1", *bx)
        cuts("Cont", *bx, 0.16, 0.2, 0.12)
        if ntap:
            rect("NWell", bx[0] - 0.31, bx[1] - 0.31, bx[2] + 0.31, bx[3] + 0.31)
        else:
            rect("pSD", bx[0] - 0.1, bx[1] - 0.1, bx[2] + 0.1, bx[3] + 0.1)


def mim(x, y, side):
    """cap_cmim with its lower left corner at x, y; Metal5 reaches 0.6 um further."""
    pcell("cmim", x, y, {"model": "cap_cmim", "w": f"{side}u", "l": f"{side}u"})


def rppd(x, y, w, l):
    """Returns the lower and upper Metal1 terminal boxes."""
    pcell("rppd", x, y, {"w": f"{w}u", "l": f"{l}u", "b": 0})
    return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)


# COMMON-GATE PAIR
cg = {}
x = -23.34
for piece in "DABBAABBAD":
    if piece == "D":
        mos("nmos", x, 0, 10, 0.13, 2, 0, 0, dummy=True)
        # dummy gate to the ring
        rect("M1", x - 1.2 if x < 0 else x + 0.3, -0.53, x + 1.0 if x < 0 else x + 2.52, -0.27)
        x += 1.32 + 1.0
    else:
        gate, sources, drains = mos("nmos", x, 0, 40, 0.13, 8, 8.6, 11.0)
        cg.setdefault(piece, []).append((gate, sources, drains))
        x += 4.38 + 1.0
taps(-25.0, -1.6, 25.0, 6.2)
BUS = {"g3": -1.6, "g4": -2.8, "sp": 7.0, "sn": 8.2, "e3": 9.4, "e4": 10.6}
for net, yc in BUS.items():
    rect("M3", -26.0, yc - 0.4, 26.0, yc + 0.4)
for piece, (g, s, d) in (("A", ("g3", "sp", "e3")), ("B", ("g4", "sn", "e4"))):
    for gate, sources, drains in cg[piece]:
        gx = (gate[0] + gate[2]) / 2
        rect("M2", gx - 0.5, -3.3, gx + 0.5, -0.27)
        cuts("V2", gx - 0.5, BUS[g] - 0.4, gx + 0.5, BUS[g] + 0.4, 0.19, 0.29, 0.06)
        for xs, net in ((sources, s), (drains, d)):
            for sx in xs:
                cuts("V2", sx - 0.125, BUS[net] - 0.4, sx + 0.125, BUS[net] + 0.4, 0.19, 0.29, 0.03)

# BOOST CAPACITORS
for cx, gate, plate, strap in ((-1.5 - 36.5, "g3", "sn", -20.0), (1.5, "g4", "sp", 20.0)):
    mim(cx, -42.5, 36.5)
    tx = -12.0 if gate == "g3" else 12.0
    rect("TM1", tx - 1.2, -12.0, tx + 1.2, -2.4)
    stack(tx - 1.2, -4.6, tx + 1.2, -2.4, "M4", "TM1")
    rect("M4", tx - 0.5, -4.6, tx + 0.5, BUS[gate] + 0.4)
    cuts("V3", tx - 0.5, BUS[gate] - 0.4, tx + 0.5, BUS[gate] + 0.4, 0.19, 0.29, 0.06)
    stack(strap - 1.0, -6.0, strap + 1.0, -3.6, "M4", "M5")
    rect("M4", strap - 0.5, -6.0, strap + 0.5, BUS[plate] + 0.4)
    cuts("V3", strap - 0.5, BUS[plate] - 0.4, strap + 0.5, BUS[plate] + 0.4, 0.19, 0.29, 0.06)

# SWITCHING QUAD
# Kit cells of one emitter each, eight a device. Rows from the bottom carry e3, e4, e4, e3, each row one
# pair in the order A B B A B A A B (A: the pair's ifp device, Q1 or Q3). Every device's centroid is the
# array's centre, each pair's x moments of second order agree, and each device holds one end cell a row.
kit = db.Layout()
kit.read(KIT + "/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = ly.create_cell("npn13G2_kit")
npn.copy_tree(kit.cell("npn13G2"))
PITCH = 6.7
COLUMNS = [(i - 3.5) * PITCH for i in range(8)]
ORDER = "ABBABAAB"
Y0 = 17.6
ROWS = [(Y0, False, "e3"), (Y0 + 8.76, True, "e4"), (Y0 + 17.82, False, "e4"), (Y0 + 26.58, True, "e3")]
DEVICE = {("e3", "A"): ("bp", "ifp"), ("e3", "B"): ("bn", "ifn"), ("e4", "A"): ("bn", "ifp"), ("e4", "B"): ("bp", "ifn")}
# gap k lies under row k: two Metal1 lines, lower first, clear of the npn cells' inner layers. Each device
# meets its line near in one row and far in the other; lines 6.2 um apart pair each base net with ifp once
# and with ifn once.
GAPS = [(Y0 - 3.9, ("bn", "bp"), 2.2), (Y0 + 4.38, ("ifp", "ifn"), 2.0), (Y0 + 13.29, ("bp", "bn"), 3.4),
        (Y0 + 22.2, ("ifp", "ifn"), 2.0), (Y0 + 30.48, ("bn", "bp"), 2.2)]
LINE = {(k, net): yc + (n - 0.5) * apart for k, (yc, nets, apart) in enumerate(GAPS) for n, net in enumerate(nets)}
HALF = {"bn": 0.3, "bp": 0.3, "ifp": 0.4, "ifn": 0.4}
BOTTOM, TOP = LINE[0, "bn"] - HALF["bn"], LINE[4, "bp"] + HALF["bp"]
# risers on Metal4: bn outermost on the left and bp on the right, so the base nets mirror each other,
# and each collector riser between the two base risers, so it lies as near bp as bn
RISER = {(-1, "bn"): -31.2, (-1, "ifp"): -29.7, (-1, "bp"): -28.2, (1, "bn"): 28.2, (1, "ifn"): 29.7, (1, "bp"): 31.2}


def reach(cx, d, inner, outer, net, line, near):
    """Joins a base or collector strip (inner edge toward the emitter, d toward the gap) to its line:
    the near line on Metal1, the far one on Metal2 over the near line. Each device has four of each."""
    if near:
        rect("M1", cx - 0.3, inner, cx + 0.3, line)
        return
    rect("M2", cx - 0.3, inner, cx + 0.3, line + d * HALF[net])
    cuts("V1", cx - 0.3, min(inner, outer), cx + 0.3, max(inner, outer), 0.19, 0.22, 0.02)
    cuts("V1", cx - 0.3, line - HALF[net], cx + 0.3, line + HALF[net], 0.19, 0.29, 0.06)


for r, (yr, flipped, emitter) in enumerate(ROWS):
    s = -1 if flipped else 1
    base_gap, collector_gap = (r + 1, r) if flipped else (r, r + 1)
    for cx, piece in zip(COLUMNS, ORDER):
        base, collector = DEVICE[emitter, piece]
        top.insert(db.CellInstArray(npn.cell_index(), db.Trans(0, flipped, nm(cx), nm(yr))))
        cuts("V2", cx - 0.925, yr - 0.6, cx + 0.925, yr + 0.6, 0.19, 0.29, 0.15)
        for gap, net, inner, outer, d in ((base_gap, base, yr - s * 1.02, yr - s * 1.26, -s),
                                          (collector_gap, collector, yr + s * 1.01, yr + s * 1.25, s)):
            nets = GAPS[gap][1]
            near = nets[0 if d > 0 else 1] == net
            reach(cx, d, inner, outer, net, LINE[gap, net], near)
    rect("M3", COLUMNS[0] - 0.925, yr - 0.7, COLUMNS[7] + 0.925, yr + 0.7)
for (gap, net), yc in LINE.items():
    ends = [x for (side, riser_net), x in RISER.items() if riser_net == net]
    rect("M1", min(ends + [-24.0]) - 0.4, yc - HALF[net], max(ends + [24.0]) + 0.4, yc + HALF[net])
    for x in ends:
        stack(x - 0.4, yc - HALF[net], x + 0.4, yc + HALF[net])
for (side, net), x in RISER.items():
    low, high = (BOTTOM, TOP) if net[0] == "b" else (LINE[1, "ifp"] - 0.4, LINE[3, "ifn"] + 0.4)
    rect("M4", x - 0.4, low, x + 0.4, high)
# emitter lines: e4's run on past its rows to the top, so each crosses two rows of the other net
for ex, net in ((COLUMNS[1], "e3"), (COLUMNS[6], "e3"), (COLUMNS[2], "e4"), (COLUMNS[5], "e4")):
    rect("M4", ex - 0.5, BUS[net] - 0.4, ex + 0.5, ROWS[-1][0] + 0.7)
    cuts("V3", ex - 0.5, BUS[net] - 0.4, ex + 0.5, BUS[net] + 0.4, 0.19, 0.29, 0.06)
    for yr, _, emitter in ROWS:
        if emitter == net:
            cuts("V3", ex - 0.5, yr - 0.5, ex + 0.5, yr + 0.5, 0.19, 0.29, 0.06)
taps(-32.8, BOTTOM - 0.85, 32.8, TOP + 0.85)
label("bp", "M1", 0, LINE[4, "bp"])
label("bn", "M1", 0, LINE[0, "bn"])

# IF LOADS
for side, net in ((-1, "ifp"), (1, "ifn")):
    low, high = rppd(side * 22.0 - 2.0, 52.0, 4, 2.5)
    stack(*low, "M1", "M3")
    x = RISER[side, net]
    rect("M3", x + side * 0.4, low[1], side * 22.0, low[3])
    rect("M4", x - 0.4, LINE[3, net], x + 0.4, low[3])
    cuts("V3", x - 0.4, low[1], x + 0.4, low[3], 0.19, 0.29, 0.05)
    stack(*high, "M1", "M4")
    rect("M4", side * 22.0 - 0.5, high[1], side * 22.0 + 0.5, 66.8)
    cuts("V3", side * 22.0 - 0.5, 66.0, side * 22.0 + 0.5, 66.8, 0.19, 0.29, 0.06)
    label(net, "M4", x, LINE[3, net])

# HEADER SWITCH AND ITS INVERTER
gate, sources, drains = mos("pmos", -12.39, 60.0, 240, 0.13, 48, 68.0, 66.8)
rect("M2", -0.5, 58.2, 0.5, gate[3])
cuts("V2", -0.5, 58.2, 0.5, 59.0, 0.19, 0.29, 0.06)
rect("M3", -23.0, 66.0, 23.0, 66.8)
rect("M3", -13.0, 58.2, 35.2, 59.0)
for sx in drains:
    cuts("V2", sx - 0.125, 66.0, sx + 0.125, 66.8, 0.19, 0.29, 0.03)
for sx in sources:
    cuts("V2", sx - 0.125, 67.2, sx + 0.125, 68.0, 0.19, 0.29, 0.03)
gate_p, sources_p, drains_p = mos("pmos", 26.0, 60.0, 2, 0.13, 1, 68.0, 66.8)
taps(-14.4, 56.8, 29.0, 68.0, width=0.8, ntap=True)
rect("NWell", -14.71, 56.49, 29.31, 68.31)
stack(-14.4, 67.2, 29.0, 68.0, "M1", "M2")
rect("M3", -14.4, 67.2, 29.0, 68.0)
label("vdd_mix", "M3", 0, 67.6)
gate_n, sources_n, drains_n = mos("nmos", 31.2, 60.0, 1, 0.13, 1, 69.6, 66.8)
taps(30.2, 57.8, 33.6, 63.0)
rect("M3", 25.5, 66.0, 35.2, 66.8)
rect("M3", 30.0, 68.8, 34.0, 69.6)
for sx in drains_p + drains_n:
    cuts("V2", sx - 0.125, 66.0, sx + 0.125, 66.8, 0.19, 0.29, 0.03)
cuts("V2", sources_p[0] - 0.125, 67.2, sources_p[0] + 0.125, 68.0, 0.19, 0.29, 0.03)
cuts("V2", sources_n[0] - 0.125, 68.8, sources_n[0] + 0.125, 69.6, 0.19, 0.29, 0.03)
rect("M3", 25.0, 57.0, 34.0, 57.8)
for g in (gate_p, gate_n):
    gx = (g[0] + g[2]) / 2
    rect("M2", gx - 0.3, 57.0, gx + 0.3, g[3])
    cuts("V2", gx - 0.3, 57.0, gx + 0.3, 57.8, 0.19, 0.29, 0.05)
label("en_mix", "M3", 25.5, 57.4)
rect("M4", 34.4, 58.2, 35.2, 66.8)
for yc in (58.6, 66.4):
    cuts("V3", 34.4, yc - 0.4, 35.2, yc + 0.4, 0.19, 0.29, 0.06)
stack(33.0, 62.4, 33.6, 63.0)
rect("M4", 33.0, 62.4, 33.6, 69.6)
cuts("V3", 33.0, 68.8, 33.6, 69.6, 0.19, 0.29, 0.06)
label("vss", "M1", 32.0, 57.8 + 0.3)


def res_stack(box, up, hi="M3"):
    """A via stack on a resistor terminal, grown away from the body."""
    x1, y1, x2, y2 = box
    stack(x1, y1, x2, y2 + 0.4, "M1", hi) if up else stack(x1, y1 - 0.4, x2, y2, "M1", hi)


# LO TAIL MIRROR AND CML PAIR
for xt in (-24.3, 2.0):
    gate, sources, drains = mos("nmos", xt, 72.0, 50, 0.5, 25, 75.4, 76.6)
    rect("M2", gate[0], 70.4, gate[2], gate[3])
    cuts("V2", gate[0], 70.4, gate[2], 71.2, 0.19, 0.29, 0.06)
    for sx in drains:
        cuts("V2", sx - 0.125, 75.8, sx + 0.125, 76.6, 0.19, 0.29, 0.03)
    for sx in sources:
        cuts("V2", sx - 0.125, 74.6, sx + 0.125, 75.4, 0.19, 0.29, 0.03)
gate, sources, drains = mos("nmos", -0.59, 72.0, 2, 0.5, 1, 75.4, 77.8)
rect("M2", gate[0], 70.4, gate[2], gate[3])
cuts("V2", gate[0], 70.4, gate[2], 71.2, 0.19, 0.29, 0.06)
cuts("V2", sources[0] - 0.125, 74.6, sources[0] + 0.125, 75.4, 0.19, 0.29, 0.03)
cuts("V2", drains[0] - 0.125, 77.0, drains[0] + 0.125, 77.8, 0.19, 0.29, 0.03)
rect("M3", -26.0, 70.4, 26.0, 71.2)
rect("M3", -26.0, 74.6, 26.0, 75.4)
rect("M3", -25.0, 75.8, 25.0, 76.6)
rect("M3", -1.0, 77.0, 1.0, 77.8)
rect("M4", -0.4, 70.4, 0.4, 118.43)
for yc in (70.8, 77.4):
    cuts("V3", -0.4, yc - 0.4, 0.4, yc + 0.4, 0.19, 0.29, 0.06)
# XML1 (glp, lobn) left, XML2 (gln, lobp) right
for side in (-1, 1):
    gate, sources, drains = mos("nmos", -7.0 if side < 0 else 2.62, 80.0, 40, 0.13, 8, 87.0, 88.2)
    rect("M2", gate[0], 78.4, gate[2], gate[3])
    cuts("V2", gate[0], 78.4, gate[2], 79.2, 0.19, 0.29, 0.06)
    for sx in sources:
        cuts("V2", sx - 0.125, 86.2, sx + 0.125, 87.0, 0.19, 0.29, 0.03)
    for sx in drains:
        cuts("V2", sx - 0.125, 87.4, sx + 0.125, 88.2, 0.19, 0.29, 0.03)
    rect("M3", side * 1.8, 78.4, side * 12.5, 79.2)
    rect("M3", side * 1.0, 87.4, side * 37.5, 88.2)
    rect("M4", side * 1.5 - 0.4, 75.8, side * 1.5 + 0.4, 87.0)
    for yc in (76.2, 86.6):
        cuts("V3", side * 1.5 - 0.4, yc - 0.4, side * 1.5 + 0.4, yc + 0.4, 0.19, 0.29, 0.06)
    # load
    low, high = rppd(side * 4.8 - 2.0, 90.0, 4, 2.8)
    res_stack(low, False, "M4")
    rect("M4", side * 4.8 - 0.5, 87.4, side * 4.8 + 0.5, 89.9)
    cuts("V3", side * 4.8 - 0.5, 87.4, side * 4.8 + 0.5, 88.2, 0.19, 0.29, 0.06)
    res_stack(high, True)
    # gate bias resistor
    low, high = rppd(side * 28.0 - 0.25, 84.0, 0.5, 9.3)
    stack(low[0], low[1] - 0.4, low[2], low[3], "M1", "M3")
    rect("M3", side * 28.0, low[1] - 0.4, side * 11.5, low[3])
    rect("M4", side * 12.0 - 0.5, 78.4, side * 12.0 + 0.5, 97.0)
    cuts("V3", side * 12.0 - 0.5, 78.4, side * 12.0 + 0.5, 79.2, 0.19, 0.29, 0.06)
    cuts("V3", side * 12.0 - 0.5, low[1] - 0.4, side * 12.0 + 0.5, low[3], 0.19, 0.29, 0.05)
    stack(high[0], high[1], high[2], 95.0, "M1", "M3")
    # input capacitor: bottom plate to the gate, top plate to the port
    mim(-27.0 if side < 0 else 1.2, 97.0, 25.8)
    stack(side * 12.0 - 1.0, 95.8, side * 12.0 + 1.0, 97.4, "M4", "M5")
    tx = side * 14.0
    rect("TM1", tx - 1.2, 118.0, tx + 1.2, 125.84)
    stack(tx - 1.2, 124.2, tx + 1.2, 125.84, "M4", "TM1")
    label("lop" if side < 0 else "lon", "M4", tx, 125.0)
    # LO drain to the base coupling capacitor
    rect("M4", side * 37.0 - 0.5, 40.0, side * 37.0 + 0.5, 88.2)
    cuts("V3", side * 37.0 - 0.5, 87.4, side * 37.0 + 0.5, 88.2, 0.19, 0.29, 0.06)
rect("M3", -8.0, 86.2, 8.0, 87.0)
rect("M3", -8.0, 93.0, 8.0, 93.8)
label("vdd_lo", "M3", 0, 93.4)
rect("M3", -28.5, 94.6, 28.5, 95.4)
label("ib", "M3", 0, 95.0)
low, high = rppd(-0.25, 95.8, 0.5, 21.8)
stack(low[0], 95.0, low[2], low[3], "M1", "M3")
res_stack(high, True, "M4")
taps(-26.6, 69.4, 26.6, 86.2)
stack(-26.6, 74.6, -26.0, 75.4, "M1", "M3")
label("vss", "M1", -26.3, 78.0)

# QUAD BASE BIAS
# each coupling capacitor joins its own net's middle line at that net's outer riser
for side, net in ((-1, "bn"), (1, "bp")):
    yc = LINE[2, net]
    mim(-55.0 if side < 0 else 36.8, 21.2, 18.2)
    island = sorted((side * 33.76, side * 35.4))
    rect("TM1", min(side * 40.0, island[0]), yc - 0.82, max(side * 40.0, island[1]), yc + 0.82)
    stack(island[0], yc - 0.82, island[1], yc + 0.82, "M3", "TM1")
    rect("M3", RISER[side, net], yc - 0.4, side * 34.0, yc + 0.4)
    stack(side * 37.0 - 1.0, 39.4, side * 37.0 + 1.0, 41.4, "M4", "M5")
# bias resistors to the outer risers, level with their upper ends
for side, net in ((-1, "bn"), (1, "bp")):
    x = RISER[side, net]
    low, high = rppd(side * 38.25 - 0.25, 9.79, 0.5, 3.6)
    stack(high[0], high[1], high[2], high[3] + 0.4, "M1", "M3")
    stack(low[0], low[1] - 0.4, low[2], low[3], "M1", "M2")
    label("vbn" if side < 0 else "vbp", "M2", side * 38.25, low[1] - 0.2)
    rect("M3", side * 38.5, high[1], x - side * 0.4, high[3] + 0.4)
    cuts("V3", x - 0.4, high[1], x + 0.4, high[3] + 0.4, 0.19, 0.29, 0.06)

# GATE FEEDS
for side, net in ((-1, "g3"), (1, "g4")):
    low, high = rppd(side * 28.0 - 0.25, -4.0, 0.5, 9.3)
    stack(low[0], low[1] - 0.4, low[2], low[3], "M1", "M3")
    stack(high[0], high[1], high[2], high[3] + 0.4, "M1", "M4")
    rect("M4", side * 28.0 - 0.4, BUS[net] - 0.4, side * 28.0 + 0.4, high[3])
    rect("M3", side * 25.0, BUS[net] - 0.4, side * 28.4, BUS[net] + 0.4)
    cuts("V3", side * 28.0 - 0.4, BUS[net] - 0.4, side * 28.0 + 0.4, BUS[net] + 0.4, 0.19, 0.29, 0.06)
rect("M3", -28.23, -4.83, 28.23, -4.13)
label("vg", "M3", 0, -4.48)
label("vss", "M1", 0, -1.3)
label("vss", "M1", 0, BOTTOM - 0.55)

# POWER-DOWN CLAMPS
# e3 and e4 beside the CG pair, sources on a vss line from the rings; tail beside the LO mirror
rect("M1", 24.4, 6.2, 25.0, BOTTOM - 0.85)
rect("M3", 24.4, 11.4, 31.0, 12.0)
stack(24.4, 11.4, 25.0, 12.0, "M1", "M3")
for net in ("e3", "e4"):
    rect("M3", 26.0, BUS[net] - 0.4, 31.0, BUS[net] + 0.4)
for xc, net in ((26.8, "e3"), (29.4, "e4")):
    gate, sources, drains = mos("nmos", xc, 7.6, 1, 0.13, 1, 12.0, BUS[net] + 0.4)
    cuts("V2", sources[0] - 0.125, 11.4, sources[0] + 0.125, 12.0, 0.19, 0.29, 0.03)
    cuts("V2", drains[0] - 0.125, BUS[net] - 0.4, drains[0] + 0.125, BUS[net] + 0.4, 0.19, 0.29, 0.03)
rect("M2", 26.75, 7.07, 33.6, 7.33)
rect("M2", 33.2, 7.07, 33.6, 59.0)
cuts("V2", 33.2, 58.2, 33.6, 59.0, 0.19, 0.29, 0.06)
gate, sources, drains = mos("nmos", 28.6, 73.0, 1, 0.13, 1, 75.4, 76.6)
rect("M3", 26.0, 74.6, 29.6, 75.4)
rect("M3", 25.0, 75.8, 29.6, 76.6)
cuts("V2", sources[0] - 0.125, 74.6, sources[0] + 0.125, 75.4, 0.19, 0.29, 0.03)
cuts("V2", drains[0] - 0.125, 75.8, drains[0] + 0.125, 76.6, 0.19, 0.29, 0.03)
rect("M2", gate[0], 72.47, 35.2, 72.73)
stack(34.4, 72.2, 35.2, 73.0, "M2", "M4")
rect("M4", 34.4, 66.8, 35.2, 73.0)

label("g3", "M3", -25.5, BUS["g3"])
label("sp", "M3", -25.5, BUS["sp"])
label("sn", "M3", 25.5, BUS["sn"])
label("e3", "M3", -25.5, BUS["e3"])
label("e4", "M3", 25.5, BUS["e4"])

ly.write(sys.argv[1])
