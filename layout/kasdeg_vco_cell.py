import os
import sys

import klayout.db as db

# device sizes in um, as in the schematic
HBT_UNITS = 2                      # npn13G2 cells for each of Q1 to Q4
C_DEGEN = 23.09                    # C4, C5
C_FIXED = 18.97                    # C19
C_SINK = 18.0                      # C1, C2
C_BIAS = 30.0                      # C3
C_MID = 25.0                       # C18
R_DEGEN = (20.0, 1.27)             # R8, R9 (w, l)
R_BLEED = (1.0, 7.47)              # R6, R7
R_FOLLOW = (2.0, 2.82)             # R1, R2
R_TOP = (1.0, 5.45)                # R3
R_BOTTOM = (1.0, 41.69)            # R4
R_CT = (1.0, 11.34)                # R5
R_MID = (0.5, 97.04)               # R18, R19
R_PLATE = (0.5, 77.57)             # R10 to R17
R_TRIM = (0.5, 19.2)               # R20
M_CORE = (60.0, 0.13, 12)          # M1, M2 (w, l, ng)
M_MIRROR = (10.0, 0.5, 2)          # M3
M_TAIL = (400.0, 0.5, 80)          # M4
TAIL_PIECES = 4
M_SINK = (150.0, 0.5, 30)          # M5, M6
ISOLBOX = (20.0, 15.0)             # isolated p-well under M1, M2 (l, w)
# bank bits: cap side, switch (w, ng), pull-down (w, ng), all l = 0.13
BANK = [
    (5.03, (8.8, 2), (1.0, 1)),
    (7.12, (17.6, 4), (2.0, 2)),
    (10.07, (35.2, 8), (4.0, 4)),
    (14.25, (70.4, 16), (8.0, 8)),
]
L_SWITCH = 0.13

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KLAYOUT_PY = os.path.join(PDK, "libs.tech/klayout/python")
sys.path[:0] = [KLAYOUT_PY, os.path.join(KLAYOUT_PY, "pycell4klayout-api/source/python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev library

# layers
ACTIV, POLY, CONT, PSD = (1, 0), (5, 0), (6, 0), (14, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0), 7: (134, 0)}
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0), 6: (133, 0)}
# via size, space, enclosure below, enclosure above
VIA_RULE = {1: (0.19, 0.29, 0.06, 0.06), 2: (0.19, 0.29, 0.06, 0.06), 3: (0.19, 0.29, 0.06, 0.06),
            4: (0.19, 0.29, 0.06, 0.06), 5: (0.42, 0.42, 0.1, 0.42), 6: (0.9, 1.06, 0.5, 0.5)}
TM1, TM2 = 6, 7

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("kasdeg_vco_cell")
layer_index = {}


def layer(spec):
    if spec not in layer_index:
        layer_index[spec] = layout.layer(*spec)
    return layer_index[spec]


def um(value):
    return int(round(value * 1000))


def box(x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
    return db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2)))


def rect(cell, spec, x1, y1, x2, y2):
    cell.shapes(layer(spec)).insert(box(x1, y1, x2, y2))


def fill_cuts(cell, spec, x1, y1, x2, y2, size, space, margin):
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
    pitch = size + space
    nx = max(1, int((x2 - x1 - 2 * margin + space) / pitch + 1e-6))
    ny = max(1, int((y2 - y1 - 2 * margin + space) / pitch + 1e-6))
    x0 = (x1 + x2) / 2 - (nx * pitch - space) / 2
    y0 = (y1 + y2) / 2 - (ny * pitch - space) / 2
    for i in range(nx):
        for j in range(ny):
            cx, cy = snap(x0 + i * pitch), snap(y0 + j * pitch)
            rect(cell, spec, cx, cy, cx + size, cy + size)


def snap(value):
    return round(value / 0.005) * 0.005


def stack(cell, x1, y1, x2, y2, low, high):
    for level in range(low, high + 1):
        rect(cell, METAL[level], x1, y1, x2, y2)
    for level in range(low, high):
        size, space, below, above = VIA_RULE[level]
        fill_cuts(cell, VIA[level], x1, y1, x2, y2, size, space, max(below, above))


def pad(cell, x, y, low, high, half=None):
    if half is None:
        half = 1.0 if high >= TM1 else 0.25
    stack(cell, x - half, y - half, x + half, y + half, low, high)


def wire(cell, level, points, width):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        h = width / 2
        rect(cell, METAL[level], min(xa, xb) - h, min(ya, yb) - h, max(xa, xb) + h, max(ya, yb) + h)


def label(cell, level, x, y, name, half=0.3):
    pin = (METAL[level][0], 2)
    rect(cell, pin, x - half, y - half, x + half, y + half)
    cell.shapes(layer(pin)).insert(db.Text(name, db.Trans(um(x), um(y))))
    cell.shapes(layer((METAL[level][0], 25))).insert(db.Text(name, db.Trans(um(x), um(y))))


# kit devices

pcells = {}


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in pcells:
        values = {k: (v * 1e-6 if isinstance(v, float) else v) for k, v in params.items()}
        pcells[key] = layout.create_cell(name, "SG13_dev", values)
    return pcells[key]


def shapes_on(cell, spec):
    return sorted((s for s in db.Region(cell.begin_shapes_rec(layer(spec))).each()), key=lambda p: p.bbox().left)


kit = db.Layout()
kit.read(os.path.join(PDK, "libs.ref/sg13g2_pr/gds/sg13g2_pr.gds"))
npn_cell = layout.create_cell("npn13G2")
npn_cell.copy_tree(kit.cell("npn13G2"))


class Placed:
    def __init__(self, cell, trans, pins):
        self.cell, self.trans, self.pins = cell, trans, pins

    def pin(self, name):
        return self.trans * self.pins[name]


def place(cell, x, y, mirror=False, rotate=0):
    trans = db.DCplxTrans(1, rotate, mirror, x, y)
    top.insert(db.CellInstArray(cell.cell_index(), trans.to_itrans(layout.dbu)))
    return trans


def dbox(x1, y1, x2, y2):
    return db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


# mos with its own gate bar, source and drain combs on metal2
mos_cache = {}


def mos_cell(w, l, ng):
    key = (w, l, ng)
    if key in mos_cache:
        return mos_cache[key]
    device = pcell("nmos", w=w, l=l, ng=ng)
    cell = layout.create_cell(f"nmos_{w:g}_{l:g}_{ng}".replace(".", "p"))
    cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
    finger = w / ng
    strips = [p.bbox() for p in shapes_on(device, METAL[1])]
    gates = [p.bbox() for p in shapes_on(device, POLY)]
    width = max(s.right for s in strips) * 0.001 + 0.07

    # gate bar and its pad
    gx1, gx2 = gates[0].left * 0.001 - 0.1, gates[-1].right * 0.001 + 0.1
    rect(cell, POLY, gx1, -0.62, gx2, -0.18)
    fill_cuts(cell, CONT, gx1, -0.62, gx2, -0.18, 0.16, 0.2, 0.08)
    rect(cell, METAL[1], gx1 + 0.02, -0.57, gx2 - 0.02, -0.23)
    gate_x = snap((gx1 + gx2) / 2)
    pad(cell, gate_x, -0.95, 1, 3, 0.3)
    rect(cell, METAL[1], gate_x - 0.3, -0.95, gate_x + 0.3, -0.4)

    # straps, alternating source and drain
    pairs = max(1, int(round(finger / 2.5)))
    count = 2 * pairs
    first, last = 0.245, finger - 0.245
    rail = 0.6
    left, right = -0.35 - rail, width + 0.35 + rail
    top_y = finger + 1.0
    rect(cell, METAL[2], left, 0, left + rail, top_y)
    rect(cell, METAL[2], right - rail, 0, right, top_y)
    for k in range(count):
        y = snap(first + k * (last - first) / (count - 1))
        net = k % 2
        picked = [s for i, s in enumerate(strips) if i % 2 == net]
        for s in picked:
            cx = (s.left + s.right) * 0.0005
            rect(cell, METAL[1], cx - 0.105, y - 0.145, cx + 0.105, y + 0.145)
            rect(cell, VIA[1], cx - 0.095, y - 0.095, cx + 0.095, y + 0.095)
        xs = [(s.left + s.right) * 0.0005 for s in picked]
        if net == 0:
            rect(cell, METAL[2], left, y - 0.145, max(xs) + 0.2, y + 0.145)
        else:
            rect(cell, METAL[2], min(xs) - 0.2, y - 0.145, right, y + 0.145)

    pins = {
        "s": dbox(left, 0, left + rail, top_y),
        "d": dbox(right - rail, 0, right, top_y),
        "g": dbox(gate_x - 0.3, -1.25, gate_x + 0.3, -0.65),
        "body": dbox(left, -1.25, right, top_y),
    }
    mos_cache[key] = (cell, pins)
    return mos_cache[key]


def mos(w, l, ng, x, y, mirror=False):
    cell, pins = mos_cell(w, l, ng)
    trans = place(cell, x, y, mirror, 180 if mirror else 0)
    return Placed(cell, trans, pins)


def mos_size(w, l, ng):
    return mos_cell(w, l, ng)[1]["body"]


def resistor(w, l, x, y, rotate=0):
    cell = pcell("rppd", w=w, l=l, b=0)
    trans = place(cell, x, y, False, rotate)
    pins = {"a": dbox(0.02, -0.43, w - 0.02, -0.13), "b": dbox(0.02, l + 0.13, w - 0.02, l + 0.43),
            "body": dbox(-0.2, -0.61, w + 0.2, l + 0.61)}
    return Placed(cell, trans, pins)


def capacitor(side, x, y):
    cell = pcell("cmim", w=side, l=side)
    trans = place(cell, x, y)
    top_plate = [p.bbox() for p in shapes_on(cell, METAL[TM1])][0]
    pins = {"top": dbox(top_plate.left * 0.001, top_plate.bottom * 0.001, top_plate.right * 0.001,
                        top_plate.top * 0.001),
            "bottom": dbox(-0.6, -0.6, side + 0.6, side + 0.6), "mim": dbox(0, 0, side, side)}
    return Placed(cell, trans, pins)


def npn(x, y):
    trans = place(npn_cell, x, y)
    pins = {"e": dbox(-0.925, -0.785, 0.925, 0.77), "b": dbox(-0.975, -1.26, 0.975, -1.02),
            "c": dbox(-0.925, 1.01, 0.925, 1.25), "body": dbox(-3.35, -3.33, 3.35, 3.78)}
    return Placed(npn_cell, trans, pins)


def tap(cell, x1, y1, x2, y2):
    rect(cell, ACTIV, x1, y1, x2, y2)
    rect(cell, PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    fill_cuts(cell, CONT, x1, y1, x2, y2, 0.16, 0.2, 0.08)
    rect(cell, METAL[1], x1 + 0.03, y1 + 0.03, x2 - 0.03, y2 - 0.03)


def bottom_plate_tab(cap, side, y, low=3, depth=1.2):
    # metal5 tab beyond the plate's enclosure, stacked down to the routing layer
    plate = cap.pin("bottom")
    if side < 0:
        x1, x2 = plate.left - depth, plate.left + 0.1
    else:
        x1, x2 = plate.right - 0.1, plate.right + depth
    rect(top, METAL[5], x1, y - 0.4, x2, y + 0.4)
    xc = (x1 + x2) / 2 - side * 0.05
    stack(top, xc - 0.4, y - 0.4, xc + 0.4, y + 0.4, low, 5)
    return xc


def top_plate_up(cap, reach=None):
    plate = cap.pin("top")
    rect(top, METAL[TM2], plate.left, plate.bottom, plate.right, plate.top)
    if reach is not None:
        rect(top, METAL[TM2], reach, plate.bottom, plate.right if reach < plate.left else plate.left,
             plate.top)
    fill_cuts(top, VIA[6], plate.left, plate.bottom, plate.right, plate.top, 0.9, 1.06, 0.6)


def sided(side, x1, x2):
    return (side * x1, side * x2) if side > 0 else (side * x2, side * x1)


def srect(spec, side, x1, y1, x2, y2):
    a, b = sided(side, x1, x2)
    rect(top, spec, a, y1, b, y2)


def side_mos(size, side, inner, y):
    w, l, ng = size
    body = mos_size(w, l, ng)
    return mos(w, l, ng, side * (inner - body.left), y, side < 0)


def rail_via(device, name, y, low=2, high=3, height=0.5):
    pin = device.pin(name)
    x = (pin.left + pin.right) / 2
    stack(top, x - 0.3, y - height / 2, x + 0.3, y + height / 2, low, high)
    return x


def gate_xy(device):
    pin = device.pin("g")
    return (pin.left + pin.right) / 2, (pin.bottom + pin.top) / 2


def centre(pin):
    return (pin.left + pin.right) / 2, (pin.bottom + pin.top) / 2


def to_spine(x_from, y, spine_x, side, low=3):
    wire(top, 3, [(side * x_from, y), (side * spine_x, y)], LINE)
    stack(top, side * spine_x - 0.3, y - 0.25, side * spine_x + 0.3, y + 0.25, low, 4)


def to_mid(x, y, side):
    # on metal2, under the metal3 lines that cross the resistor columns wherever the rows happen to fall
    pad(top, x, y, 1, 2)
    wire(top, 2, [(x, y), (side * XM, y)], LINE)
    mid_ends.append((side, y))


def land_mid(side):
    # each end climbs to the spine where no metal3 line crosses it, along the spine on metal2 if need be
    taken = db.Region(top.begin_shapes_rec(layer(METAL[3])))
    landed = []
    for end_side, y in mid_ends:
        if end_side != side:
            continue
        for step in range(60):
            y_land = y + (step + 1) // 2 * 0.8 * (1 if step % 2 else -1)
            probe = db.Region(box(side * XM - 0.51, y_land - 0.46, side * XM + 0.51, y_land + 0.46))
            if (probe & taken).is_empty():
                break
        else:
            raise RuntimeError(f"no clear landing on the mid spine near y = {y:.2f}")
        wire(top, 2, [(side * XM, y), (side * XM, y_land)], LINE)
        stack(top, side * XM - 0.3, y_land - 0.25, side * XM + 0.3, y_land + 0.25, 2, 4)
        landed.append(y_land)
    return landed


def flat_resistor(size, x, y, leftward=False):
    return resistor(*size, x, y, 90 if leftward else 270)


def top_plate_riser(cap, x, gap=1.2):
    plate, bottom = cap.pin("top"), cap.pin("bottom")
    y = bottom.top + gap + 1.0
    rect(top, METAL[TM1], x - 1.0, plate.top - 0.5, x + 1.0, y + 1.0)
    stack(top, x - 1.0, y - 1.0, x + 1.0, y + 1.0, 3, TM1)
    return y


def bottom_plate_drop(cap, y_line):
    # the cuts keep clear of the metal4 spines that cross the vss line
    bottom = cap.pin("bottom")
    rect(top, METAL[5], bottom.left, y_line - 0.4, bottom.right, bottom.bottom + 0.1)
    xc = (bottom.left + bottom.right) / 2
    spines = [side * x for side in SIDES for x in (XV, XM, XH, XO)]
    for x in (xc - bottom.width() / 4, xc, xc + bottom.width() / 4):
        if all(abs(x - spine) > 1.2 for spine in spines):
            stack(top, x - 0.4, y_line - 0.4, x + 0.4, y_line + 0.4, 3, 5)


def riser_x(cap, x):
    plate = cap.pin("top")
    return min(max(x, plate.left + 1.5), plate.right - 1.5)


SIDES = (-1, 1)
P, N = -1, 1


def net(name, side):
    return name + ("_p" if side < 0 else "_n")


# floorplan across the axis x = 0, the p half on the left
switch_bodies = [mos_size(s[0], L_SWITCH, s[1]) for _, s, _ in BANK]
pulldown_bodies = [mos_size(p[0], L_SWITCH, p[1]) for _, _, p in BANK]
XC = max([(C_FIXED + 1.2) / 2, ISOLBOX[0] / 2] + [b.width() / 2 for b in switch_bodies]) + 0.3
XV = XC + 1.0
XR6 = XC + 2.4
XS0 = XR6 + R_BLEED[0] + 2.0
XRING = XV + 1.15
hbt_pitch = 7.4
hbt_count = 2 * HBT_UNITS
side_width = max([b.width() + 2.0 + cap + 1.2 for b, (cap, _, _) in zip(pulldown_bodies, BANK)]
                 + [hbt_count * hbt_pitch + 0.6, C_DEGEN + 1.2, mos_size(*M_SINK).width(),
                    (TAIL_PIECES // 2) * (mos_size(M_TAIL[0] / TAIL_PIECES, M_TAIL[1], M_TAIL[2] // TAIL_PIECES)
                                          .width() + 0.6) - XS0])
XS1 = XS0 + side_width
XR0 = XS1 + 1.8
R_PITCH = 2.4
XM = XR0 - 1.0
XH = XR0 + (len(BANK) + 1) * R_PITCH + 0.6
XO = XH + 2.0
XE = XO + 1.4

LINE = 0.5
resistor_x = {k: XR0 + k * R_PITCH for k in range(len(BANK) + 1)}
mid_ends = []


# bank bits, widest at the top
y = -4.0
row_top = y
for k in reversed(range(len(BANK))):
    cap_side, (ws, ngs), (wp, ngp) = BANK[k]
    sw_body, pd_body = switch_bodies[k], pulldown_bodies[k]
    height = max(cap_side + 1.2, sw_body.height() + 1.0)
    yb = y - height
    y0 = yb + 0.3 - sw_body.bottom
    switch = mos(ws, L_SWITCH, ngs, -(sw_body.left + sw_body.right) / 2, y0)
    finger = wp / ngp
    y_vss, y_bot = y0 + finger / 2, y0 + finger + 0.55
    gx, gy = gate_xy(switch)
    for side in SIDES:
        pulldown = side_mos((wp, L_SWITCH, ngp), side, XS0, y0)
        x_s = rail_via(pulldown, "s", y_vss)
        to_spine(abs(x_s), y_vss, XV, side, 1)
        rail_via(pulldown, "d", y_bot)
        rail_via(switch, "s" if side < 0 else "d", y_bot)
        cap_x = XS0 + pd_body.width() + 2.6
        cap = capacitor(cap_side, cap_x if side > 0 else -cap_x - cap_side, yb + 0.6)
        bottom_plate_tab(cap, -side, y_bot)
        top_plate_up(cap, side * (XS0 - 2.0))
        rx = resistor_x[k]
        res = resistor(R_PLATE[0], R_PLATE[1], rx if side > 0 else -rx - R_PLATE[0], y_bot - R_PLATE[1] - 0.28)
        x_top, y_top = centre(res.pin("b"))
        pad(top, x_top, y_top, 1, 3)
        sx = switch.pin("s" if side < 0 else "d")
        wire(top, 3, [((sx.left + sx.right) / 2, y_bot), (x_top, y_bot)], LINE)
        x_low, y_low = centre(res.pin("a"))
        to_mid(x_low, y_low, side)
    # carried to both edges so that the tank halves see the same gate line
    wire(top, 3, [(-XE, gy), (XE, gy)], LINE)
    label(top, 3, -XE + 0.4, gy, f"band{k}", 0.2)
    y = yb - 1.0
bank_bottom = y

# hbt row: core units next to the axis, followers outside
y_hbt = bank_bottom - 5.4
y_vddh = y_hbt + 4.3
y_emit = y_hbt - 7.3
for side in SIDES:
    wire(top, 3, [(side * XRING, y_vddh), (side * XH, y_vddh)], 2.0)
    stack(top, side * XH - 0.35, y_vddh - 0.35, side * XH + 0.35, y_vddh + 0.35, 3, 4)
    emitters = []
    for i in range(hbt_count):
        x = side * (XS0 + 0.3 + 3.35 + i * hbt_pitch)
        npn(x, y_hbt)
        wire(top, 1, [(x, y_hbt + 1.5), (x, y_vddh)], 0.8)
        pad(top, x, y_vddh, 1, 3, 0.35)
        wire(top, 1, [(x, y_hbt - 1.5), (x, y_hbt - 4.4)], 0.8)
        stack(top, x - 1.0, y_hbt - 6.2, x + 1.0, y_hbt - 4.2, 1, TM2)
        rect(top, METAL[TM2], side * (XS0 - 2.0), y_hbt - 6.2, x, y_hbt - 4.2)
        xe = x + side * 2.3
        wire(top, 2, [(x, y_hbt), (xe, y_hbt)], 0.6)
        pad(top, xe, y_hbt, 2, 3, 0.3)
        wire(top, 3, [(xe, y_hbt), (xe, y_emit)], 0.6)
        emitters.append(xe)

    # emitter degeneration under the core units, follower load under the followers
    core, follow = emitters[:HBT_UNITS], emitters[HBT_UNITS:]
    w8, l8 = R_DEGEN
    r8_inner = XS0 + 0.6
    r8 = resistor(w8, l8, side * r8_inner if side > 0 else -r8_inner - w8, y_emit - l8 - 0.28)
    for xe in core:
        pad(top, xe, y_emit, 1, 3, 0.3)
    y_drain_top = centre(r8.pin("a"))[1]
    w1, l1 = R_FOLLOW
    xf = (abs(follow[0]) + abs(follow[-1])) / 2
    r1 = resistor(w1, l1, side * (xf - w1 / 2) if side > 0 else -(xf + w1 / 2), y_emit - l1 - 0.28)
    wire(top, 3, [(follow[0], y_emit), (side * XE, y_emit)], 0.6)
    label(top, 3, side * (XE - 0.4), y_emit, net("ef", side), 0.25)
    pad(top, side * xf, y_emit, 1, 3, 0.3)
    x_sink, y_sink = centre(r1.pin("a"))
    pad(top, x_sink, y_sink, 1, 4, 0.3)
    if side < 0:
        sink_x = {}
    sink_x[side] = x_sink
    sink_top = y_sink

    # degeneration cap, its bottom plate under the resistor's lower strip
    c4_top = y_drain_top - 1.2
    c4x = XS0 + 0.6
    c4 = capacitor(C_DEGEN, c4x if side > 0 else -c4x - C_DEGEN, c4_top - 0.6 - C_DEGEN)
    top_plate_up(c4, side * (XS0 - 2.0))
    plate = c4.pin("bottom")
    rect(top, METAL[5], plate.left, plate.top - 0.1, plate.right, y_drain_top + 0.3)
    for i in range(4):
        xs = side * (r8_inner + 1.5 + i * (w8 - 3.0) / 3)
        stack(top, xs - 0.3, y_drain_top - 0.15, xs + 0.3, y_drain_top + 0.45, 1, 5)
    if side < 0:
        c4s = {}
    c4s[side] = c4

# tank plates on topmetal2, ports where the coil lands
tank_top = row_top + 3.0
for side in SIDES:
    srect(METAL[TM2], side, XS0 - 2.0, tank_top, XS0 + 4.0, c4_top - C_DEGEN - 0.6)
    label(top, TM2, side * (XS0 + 1.0), tank_top - 1.0, net("tank", side), 0.8)

# fixed bank cap on the axis, its plates out to the two tank plates
c19_top = bank_bottom - 0.4
c19 = capacitor(C_FIXED, -C_FIXED / 2, c19_top - 0.6 - C_FIXED)
plate = c19.pin("top")
y_bridge = y_hbt
rect(top, METAL[TM1], -(XS0 + 0.5), y_bridge - 1.0, plate.left + 0.5, y_bridge + 1.0)
fill_cuts(top, VIA[6], -(XS0 + 0.5), y_bridge - 1.0, -(XS0 - 1.5), y_bridge + 1.0, 0.9, 1.06, 0.5)
rect(top, METAL[5], c19.pin("bottom").right - 0.1, y_bridge - 1.0, XS0 + 0.5, y_bridge + 1.0)
stack(top, XS0 - 1.5, y_bridge - 1.0, XS0 + 0.5, y_bridge + 1.0, 5, TM2)

# cross-coupled pair in its isolated p-well
iso_l, iso_w = ISOLBOX
iso_top = c19_top - C_FIXED - 1.2 - 1.0
iso_x, iso_y = -iso_l / 2 + 1.05, iso_top - iso_w + 1.05
# the well is drawn without the isolbox mark (99/31), because the schematic has no isolbox device;
# the PCell's choice 'nil' still draws the mark, so a false value is passed
place(pcell("isolbox", l=iso_l, w=iso_w, diode_layer=False), iso_x, iso_y)
outer = (-iso_l / 2, iso_top - iso_w, iso_l / 2, iso_top)
for x1, y1, x2, y2 in [(outer[0] + 0.24, outer[1] + 0.24, outer[2] - 0.24, outer[1] + 0.81),
                       (outer[0] + 0.24, outer[3] - 0.81, outer[2] - 0.24, outer[3] - 0.24),
                       (outer[0] + 0.24, outer[1] + 0.81, outer[0] + 0.81, outer[3] - 0.81),
                       (outer[2] - 0.81, outer[1] + 0.81, outer[2] - 0.24, outer[3] - 0.81)]:
    fill_cuts(top, CONT, x1, y1, x2, y2, 0.16, 0.2, 0.1)
ring = db.Region(box(outer[0] + 0.26, outer[1] + 0.26, outer[2] - 0.26, outer[3] - 0.26))
ring -= db.Region(box(outer[0] + 0.79, outer[1] + 0.79, outer[2] - 0.79, outer[3] - 0.79))
top.shapes(layer(METAL[1])).insert(ring)
# the ring reaches vddh beside the fixed cap, never under its tank_n plate
for side in SIDES:
    x = side * (outer[2] - 0.525)
    y_ring = outer[3] - 0.525
    stack(top, x - 0.25, y_ring - 0.25, x + 0.25, y_ring + 0.25, 1, 3)
    wire(top, 3, [(x, y_ring), (side * XRING, y_ring)], LINE)
    stack(top, side * XRING - 0.3, y_ring - 0.25, side * XRING + 0.3, y_ring + 0.25, 3, 4)
    wire(top, 4, [(side * XRING, y_ring), (side * XRING, y_vddh)], 0.4)
    stack(top, side * XRING - 0.3, y_vddh - 0.35, side * XRING + 0.3, y_vddh + 0.35, 3, 4)

hole_bottom, hole_top = iso_y, iso_y + iso_w - 2.1
core_body = mos_size(*M_CORE)
y0 = hole_bottom + 0.6 - core_body.bottom
finger = M_CORE[0] / M_CORE[2]
y_tail, y_drain = y0 + finger / 2, y0 + finger + 0.55
y_cross = {P: y0 - 1.9, N: y0 - 2.7}
core = {side: side_mos(M_CORE, side, 0.3, y0) for side in SIDES}
half_hole = iso_l / 2 - 1.05
tap(top, -half_hole + 0.6, hole_top - 1.3, half_hole - 0.6, hole_top - 0.6)
stack(top, -0.3, hole_top - 1.25, 0.3, hole_top - 0.65, 1, 4)
for side in SIDES:
    rail_via(core[side], "s", y_tail, height=0.8)
    x_d = rail_via(core[side], "d", y_drain, 2, 4)
    wire(top, 3, [(side * (XS0 + 0.6), y_drain), (x_d, y_drain)], LINE)
    bottom_plate_tab(c4s[side], -side, y_drain)
    wire(top, 4, [(x_d, y_drain), (x_d, y_cross[side])], 0.5)
    stack(top, x_d - 0.3, y_cross[side] - 0.25, x_d + 0.3, y_cross[side] + 0.25, 3, 4)
    gx, gy = gate_xy(core[-side])
    wire(top, 3, [(x_d, y_cross[side]), (gx, y_cross[side])], LINE)
    if side == P:
        wire(top, 3, [(gx, y_cross[side]), (gx, gy)], LINE)
    else:
        stack(top, gx - 0.3, y_cross[side] - 0.25, gx + 0.3, y_cross[side] + 0.25, 3, 4)
        wire(top, 4, [(gx, y_cross[side]), (gx, gy)], 0.5)
        stack(top, gx - 0.3, gy - 0.3, gx + 0.3, gy + 0.3, 3, 4)

    # bleed resistor beside the well
    wb, lb = R_BLEED
    bleed = resistor(wb, lb, side * XR6 if side > 0 else -XR6 - wb, y_drain - lb - 0.28)
    xb, yb_top = centre(bleed.pin("b"))
    pad(top, xb, yb_top, 1, 3)
    xb, yb_low = centre(bleed.pin("a"))
    pad(top, xb, yb_low, 1, 4)
    wire(top, 4, [(xb, yb_low), (xb, y_tail)], 0.5)
    stack(top, xb - 0.3, y_tail - 0.25, xb + 0.3, y_tail + 0.25, 3, 4)
wire(top, 3, [(-XR6 - 0.5, y_tail), (XR6 + 0.5, y_tail)], 0.8)
wire(top, 4, [(0, hole_top - 0.95), (0, y_tail)], 0.6)
stack(top, -0.6, y_tail - 0.4, 0.6, y_tail + 0.4, 3, 4)

# inner substrate ties and vss spines
core_bottom = min(iso_top - iso_w, c4_top - C_DEGEN - 1.2)
for side in SIDES:
    srect(ACTIV, side, XV - 0.4, core_bottom, XV + 0.4, row_top)
    srect(PSD, side, XV - 0.43, core_bottom - 0.03, XV + 0.43, row_top + 0.03)
    fill_cuts(top, CONT, side * XV - 0.4, core_bottom, side * XV + 0.4, row_top, 0.16, 0.2, 0.1)
    srect(METAL[1], side, XV - 0.37, core_bottom + 0.03, XV + 0.37, row_top - 0.03)

# tail in pieces, each half beside the axis
# the tail, supply and sink lines below are wide for the current they carry
tail_size = (M_TAIL[0] / TAIL_PIECES, M_TAIL[1], M_TAIL[2] // TAIL_PIECES)
tail_body = mos_size(*tail_size)
y0 = core_bottom - 2.4 - tail_body.top
finger = tail_size[0] / tail_size[2]
y_tail_line, y_tail_vss = y0 + finger + 0.55, y0 + finger / 2
wire(top, 4, [(0, y_tail), (0, y_tail_line)], 1.2)
stack(top, -0.6, y_tail_line - 0.4, 0.6, y_tail_line + 0.4, 3, 4)
tail_gates = []
tail_extent = 0
for side in SIDES:
    inner = 0.3
    for i in range(TAIL_PIECES // 2):
        piece = side_mos(tail_size, side, inner, y0)
        rail_via(piece, "s", y_tail_vss, height=0.9)
        rail_via(piece, "d", y_tail_line, height=0.9)
        tail_gates.append(gate_xy(piece))
        inner += tail_body.width() + 0.6
    tail_extent = inner
wire(top, 3, [(-tail_extent, y_tail_line), (tail_extent, y_tail_line)], 0.9)
wire(top, 3, [(-tail_extent, y_tail_vss), (tail_extent, y_tail_vss)], 0.9)
y_trim = tail_gates[0][1]
wire(top, 3, [(-XE, y_trim), (XE, y_trim)], LINE)
label(top, 3, -XE + 0.4, y_trim, "trim", 0.2)
label(top, 3, 0, y_tail, "tail", 0.2)
y_tap = y0 + tail_body.bottom - 0.9
tap(top, -tail_extent, y_tap - 0.35, tail_extent, y_tap + 0.35)

# follower sinks and the bias mirror
sink_body = mos_size(*M_SINK)
mirror_body = mos_size(*M_MIRROR)
y0 = y_tap - 1.3 - sink_body.top
finger = M_SINK[0] / M_SINK[2]
y_sink_line, y_sink_vss = y0 + finger + 0.55, y0 + finger / 2
mirror = mos(*M_MIRROR, -(mirror_body.left + mirror_body.right) / 2, y0)
rail_via(mirror, "s", y_sink_vss, height=0.8)
rail = mirror.pin("d")
rect(top, METAL[2], rail.left, y0 - 1.25, rail.right, rail.bottom + 0.1)
gx, y_ibias = gate_xy(mirror)
rail_via(mirror, "d", y_ibias)
sink_inner = XV + 1.2
for side in SIDES:
    sink = side_mos(M_SINK, side, sink_inner, y0)
    rail_via(sink, "s", y_sink_vss, height=0.8)
    x_d = rail_via(sink, "d", y_sink_line, height=0.8)
    wire(top, 3, [(x_d, y_sink_line), (sink_x[side], y_sink_line)], 0.8)
    wire(top, 4, [(sink_x[side], sink_top), (sink_x[side], y_sink_line)], 0.6)
    stack(top, sink_x[side] - 0.3, y_sink_line - 0.25, sink_x[side] + 0.3, y_sink_line + 0.25, 3, 4)
sink_extent = sink_inner + sink_body.width()
wire(top, 3, [(-sink_extent, y_sink_vss), (sink_extent, y_sink_vss)], 0.8)
wire(top, 3, [(-sink_extent, y_ibias), (sink_extent, y_ibias)], LINE)
label(top, 3, -sink_extent + 0.4, y_ibias, "ibias", 0.2)
y_tap2 = y0 + sink_body.bottom - 0.9
tap(top, -sink_extent, y_tap2 - 0.35, sink_extent, y_tap2 + 0.35)

# bias divider for the tap, and the trim filter resistor, drawn across
y_row1 = y_tap2 - 2.0
r5 = flat_resistor(R_CT, 2.0, y_row1)
r3 = flat_resistor(R_TOP, 1.6 + R_CT[1] + 2.6, y_row1)
y_row2 = y_row1 - 3.0
r4 = flat_resistor(R_BOTTOM, 1.6 + R_CT[1] + 1.0, y_row2, True)
r20 = flat_resistor(R_TRIM, -3.0, y_row1 - R_TRIM[0], True)

x_ct, y_ct = centre(r5.pin("a"))
wire(top, 1, [(x_ct, y_ct), (0, y_ct)], 0.3)
stack(top, -1.0, y_ct - 1.0, 1.0, y_ct + 1.0, 1, TM2)
rect(top, METAL[TM2], -1.0, y_ct - 1.0, 1.0, tank_top)
label(top, TM2, 0, tank_top - 1.0, "ct", 0.8)

xb5, yb5 = centre(r5.pin("b"))
xa3, ya3 = centre(r3.pin("a"))
xa4, ya4 = centre(r4.pin("a"))
wire(top, 1, [(xb5, yb5), (xa3, ya3)], 0.3)
x_bias = (xb5 + xa3) / 2
pad(top, x_bias, yb5, 1, 3, 0.25)
pad(top, xa4, ya4, 1, 3, 0.25)
wire(top, 3, [(x_bias, yb5), (x_bias, ya4), (xa4, ya4)], LINE)
xv3, yv3 = centre(r3.pin("b"))
pad(top, xv3, yv3, 1, 3, 0.25)
wire(top, 3, [(xv3, yv3), (XH, yv3)], LINE)
stack(top, XH - 0.3, yv3 - 0.25, XH + 0.3, yv3 + 0.25, 3, 4)
xs4, ys4 = centre(r4.pin("b"))
pad(top, xs4, ys4, 1, 3, 0.25)
to_spine(abs(xs4), ys4, XV, -1)

xi, yi = centre(r20.pin("a"))
pad(top, xi, yi, 1, 3, 0.25)
wire(top, 3, [(xi, yi), (xi, y_ibias)], LINE)
xt, yt = centre(r20.pin("b"))
pad(top, xt, yt, 1, 4, 0.3)
wire(top, 4, [(xt, yt), (xt, y_trim)], 0.6)
stack(top, xt - 0.3, y_trim - 0.25, xt + 0.3, y_trim + 0.25, 3, 4)

# second vddh feed across the bottom
y_vddh_low = y_row2 - 1.0
wire(top, 3, [(-XH, y_vddh_low), (XH, y_vddh_low)], 1.5)
for side in SIDES:
    stack(top, side * XH - 0.3, y_vddh_low - 0.25, side * XH + 0.3, y_vddh_low + 0.25, 3, 4)

# decoupling caps in one row, top plates lifted to metal3 above them, bottom plates down to vss
y_caps = y_row2 - 7.0
row = [C_SINK, C_MID, C_SINK, C_BIAS]
x = -(sum(side + 1.2 for side in row) + 1.2 * (len(row) - 1)) / 2
row_caps = []
for side_len in row:
    row_caps.append(capacitor(side_len, x + 0.6, y_caps - side_len))
    x += side_len + 2.4
c1, c18, c2, c3 = row_caps
sink_caps = {P: c1, N: c2}
y_vss = y_caps - max(row) - 2.0
for cap in row_caps:
    bottom_plate_drop(cap, y_vss)
wire(top, 3, [(-XO, y_vss), (XO, y_vss)], 0.8)
label(top, 3, -XO + 0.5, y_vss, "vss", 0.3)

# top plates up to the bias and sink nets
x3 = riser_x(c3, 0.0)
y_riser = top_plate_riser(c3, x3)
wire(top, 4, [(x3, y_riser), (x3, ya4)], 0.6)
stack(top, x3 - 0.3, ya4 - 0.25, x3 + 0.3, ya4 + 0.25, 3, 4)
wire(top, 3, [(x3, ya4), (xa4, ya4)], LINE)
for side, cap in sink_caps.items():
    x = riser_x(cap, sink_x[side])
    y_riser = top_plate_riser(cap, x)
    wire(top, 4, [(x, y_riser), (x, y_sink_line)], 0.6)
    wire(top, 3, [(sink_x[side], y_sink_line), (x, y_sink_line)], 0.8)
    stack(top, x - 0.3, y_sink_line - 0.25, x + 0.3, y_sink_line + 0.25, 3, 4)

# quiet mid rail, its divider on the outer columns
x18 = riser_x(c18, 0.0)
y_riser = top_plate_riser(c18, x18)
y_mid = y_row2 - 2.475
wire(top, 3, [(x18, y_riser), (x18, y_mid)], LINE)
wire(top, 3, [(-XM, y_mid), (XM, y_mid)], LINE)
for side in SIDES:
    wm, lm = R_MID
    rx = resistor_x[len(BANK)]
    res = resistor(wm, lm, side * rx if side > 0 else -rx - wm, row_top - 1.0 - lm - 0.28)
    x_low, y_low = centre(res.pin("a"))
    to_mid(x_low, y_low, side)
    x_high, y_high = centre(res.pin("b"))
    pad(top, x_high, y_high, 1, 3)
    if side < 0:
        wire(top, 3, [(x_high, y_high), (-XE, y_high)], LINE)
        label(top, 3, -XE + 0.4, y_high, "vdd", 0.2)
    else:
        wire(top, 3, [(x_high, y_high), (XO, y_high)], LINE)
        stack(top, XO - 0.3, y_high - 0.25, XO + 0.3, y_high + 0.25, 3, 4)

    # spines
    spine = land_mid(side) + [y_mid]
    wire(top, 4, [(side * XM, max(spine)), (side * XM, min(spine))], 0.6)
    stack(top, side * XM - 0.3, y_mid - 0.25, side * XM + 0.3, y_mid + 0.25, 3, 4)
    wire(top, 4, [(side * XV, row_top), (side * XV, y_vss)], 1.0)
    wire(top, 4, [(side * XO, row_top), (side * XO, y_vss)], 1.2)
    wire(top, 4, [(side * XH, y_vddh), (side * XH, y_vddh_low)], 1.5)
    for x in (XV, XO):
        for yl in (y_vss, y_tail_vss, y_sink_vss):
            if x == XO and yl in (y_tail_vss, y_sink_vss):
                continue
            stack(top, side * x - 0.5, yl - 0.4, side * x + 0.5, yl + 0.4, 3, 4)
label(top, 3, -XH, y_vddh, "vddh", 0.3)

# tail and sink taps reach the spines through metal1
for y_t in (y_tap, y_tap2):
    for side in SIDES:
        stack(top, side * XV - 0.3, y_t - 0.3, side * XV + 0.3, y_t + 0.3, 1, 4)
out = sys.argv[1] if len(sys.argv) > 1 else "kasdeg_vco_cell.gds"
os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
layout.write(out)
