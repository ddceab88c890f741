"""Layout of hulda_core: C1 and C2 interleaved with a ring of dummies, CH beside, switch banks mirrored,
the share gate's PMOS half on the middle line."""

import os
import sys

PDK_PYTHON = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout/python"
sys.path[:0] = [PDK_PYTHON, PDK_PYTHON + "/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "tgo": (44, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0),
    "tm2": (134, 0), "nwell": (31, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]

# via: size, space, enclosure by the metal below and above
VIAS = {
    "via1": (0.19, 0.29, 0.06, 0.06), "via2": (0.19, 0.29, 0.06, 0.06), "via3": (0.19, 0.29, 0.06, 0.06),
    "via4": (0.19, 0.29, 0.06, 0.06), "tv1": (0.42, 0.5, 0.12, 0.45), "tv2": (0.9, 1.1, 0.55, 0.55),
}
VIA_BETWEEN = dict(zip(zip(METALS, METALS[1:]), ["via1", "via2", "via3", "via4", "tv1", "tv2"]))

# capacitor array
UNIT = 36.5
PITCH = 44.0
COLUMNS = 6
ROWS = 6
C1_COLUMNS = (1, 4)
C2_COLUMNS = (2, 3)
CH_COLUMNS = (6, 7)
HEIGHT = (ROWS - 1) * PITCH + UNIT

# switch banks, built for C1 below the array and mirrored for C2 above it
DEVICE_Y = -30.0
BUS_TOP = -35.0
BUS_PITCH = 1.6
BUS_WIDTH = 0.6
BUS_LEFT = -36.0
BUSES = ["n", "vrefp", "vrefn", "cp", "cn", "rs", "hd", "hdb", "shb", "vss"]
TRUNKS = {"vrefp": -8.0, "vrefn": -10.0, "rs": -12.0, "hd": -16.0, "hdb": -18.0, "shb": -20.0, "vss": -4.0}
NODE_TRUNK = -30.5
JOIN_Y = (-16.0, -10.0)

MAIN = {"w": "32u", "l": "0.45u", "ng": "8"}
DUMMY = {"w": "16u", "l": "0.45u", "ng": "4"}

# name, size, gate, source (even stripes), drain (odd stripes); a dummy has one node on every stripe
BANK = [
    ("nd_hd", DUMMY, "hdb", "n", None),
    ("n_cp", MAIN, "cp", "n", "vrefp"),
    ("n_cn", MAIN, "cn", "n", "vrefn"),
    ("n_rs", MAIN, "rs", "n", "vrefn"),
    ("nd_sh", DUMMY, "shb", "n", None),
]

# the hold switch and CH's dummy sit under CH, away from the other nets, and CH leaves them toward the array
HOLD_X = 275.5
# gate straps this far past the usual place, further from the stripes that end there
GATE_OUT = 1.0
# grounded Metal1 over each gate of the hold pair, as wide as 0.18 um of space to the stripes allows
SHIELD = 0.30

# PMOS half of the share gate, left of the share switch and centred on the middle line
PMOS_FINGER = 68.0
PMOS_FINGERS = 21
PMOS_X = -61.0

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("hulda_core")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def dbu(value):
    return int(round(value / 0.005)) * 5


def rect(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.Box(dbu(min(x1, x2)), dbu(min(y1, y2)), dbu(max(x1, x2)), dbu(max(y1, y2))))


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(db.Vector(dbu(x), dbu(y)))))
    top.shapes(layout.layer(number, 2)).insert(db.Box(dbu(x - 0.1), dbu(y - 0.1), dbu(x + 0.1), dbu(y + 0.1)))


def vias(name, x1, y1, x2, y2, margin):
    size, space, _, _ = VIAS[name]
    x1, x2 = min(x1, x2) + margin, max(x1, x2) - margin
    y1, y2 = min(y1, y2) + margin, max(y1, y2) - margin
    columns = max(1, int((x2 - x1 + space) // (size + space)))
    rows = max(1, int((y2 - y1 + space) // (size + space)))
    x0 = (x1 + x2 - columns * size - (columns - 1) * space) / 2
    y0 = (y1 + y2 - rows * size - (rows - 1) * space) / 2
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            rect(name, x, y, x + size, y + size)


def stack(lower, upper, x1, y1, x2, y2):
    """Metal on every layer from lower to upper over one box, with the vias between."""
    metals = METALS[METALS.index(lower):METALS.index(upper) + 1]
    for metal in metals:
        rect(metal, x1, y1, x2, y2)
    for below, above in zip(metals, metals[1:]):
        via = VIA_BETWEEN[(below, above)]
        _, _, enclosure_below, enclosure_above = VIAS[via]
        vias(via, x1, y1, x2, y2, max(enclosure_below, enclosure_above))


# capacitor array

def cap_origin(column, row):
    return column * PITCH, row * PITCH


def place_cap(column, row):
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
    x, y = cap_origin(column, row)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Vector(dbu(x), dbu(y)))))


for column in range(COLUMNS):
    for row in range(ROWS):
        place_cap(column, row)
for column in CH_COLUMNS:
    for row in range(1, ROWS - 1):
        place_cap(column, row)

# bottom plates on vss sheets, each free metal under 30 um wide, so no slits
rect("m5", -5.0, -5.0, COLUMNS * PITCH - 2.5, HEIGHT + 5.0)
rect("m5", COLUMNS * PITCH - 5.0, PITCH - 5.0, CH_COLUMNS[-1] * PITCH + UNIT + 5.0, HEIGHT - PITCH + 5.0)
label("m5", "vss", -3.0, HEIGHT / 2)

# dummy top plates tied down to the sheet on their outer side
for column in range(COLUMNS):
    for row in range(ROWS):
        if 1 <= column <= 4 and 1 <= row <= 4:
            continue
        x, y = cap_origin(column, row)
        middle_x, middle_y = x + UNIT / 2, y + UNIT / 2
        if row == 0:
            tab = (middle_x - 4, y - 4, middle_x + 4, y)
        elif row == ROWS - 1:
            tab = (middle_x - 4, y + UNIT, middle_x + 4, y + UNIT + 4)
        elif column == 0:
            tab = (x - 4, middle_y - 4, x, middle_y + 4)
        else:
            tab = (x + UNIT, middle_y - 4, x + UNIT + 4, middle_y + 4)
        rect("tm1", *tab)
        vias("tv1", *tab, 0.6)

# column straps across the row gaps
for column in C1_COLUMNS + C2_COLUMNS + CH_COLUMNS:
    x, _ = cap_origin(column, 0)
    for row in range(1, ROWS - 2):
        rect("tm1", x + UNIT / 2 - 5, row * PITCH + UNIT, x + UNIT / 2 + 5, (row + 1) * PITCH)
for row in range(1, ROWS - 1):
    _, y = cap_origin(0, row)
    rect("tm1", CH_COLUMNS[0] * PITCH + UNIT, y + UNIT / 2 - 5, CH_COLUMNS[1] * PITCH, y + UNIT / 2 + 5)

# grounded shields in every column gap of the active rows, so each active plate sees the same
for left in range(COLUMNS - 1):
    x = left * PITCH + UNIT + (PITCH - UNIT) / 2
    rect("tm1", x - 1, PITCH, x + 1, 4 * PITCH + UNIT)
    for row in range(1, ROWS - 1):
        y = row * PITCH + UNIT / 2
        vias("tv1", x - 1, y - 1, x + 1, y + 1, 0.45)


# a device whose stripes leave at its ends, so that its two sides cross nowhere

def fingered(kind, size, x, y, sign, split=True, top_gate=False, shield=SHIELD):
    """Even stripes leave at the bottom and odd ones at the top (all at the top unless split), the gate at the
    bottom (and the top), each through Metal2 straps beyond the stripes' ends. A grounded Metal1 runs over
    every gate and shields each stripe from the next one and from most of the gate. Gives the straps'
    y ranges from the device's origin, with y growing away from it by sign."""
    ng = int(size["ng"])
    height = float(size["w"][:-1]) / ng
    cell = layout.create_cell(kind, "SG13_dev", size)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, sign < 0, dbu(x), dbu(y))))
    stripes = [x + 0.15 + 0.83 * k for k in range(ng + 1)]
    fingers = [x + 0.565 + 0.83 * k for k in range(ng)]

    def drect(name, x1, y1, x2, y2):
        rect(name, x1, y + sign * y1, x2, y + sign * y2)

    def dvias(name, x1, y1, x2, y2, margin):
        vias(name, x1, y + sign * y1, x2, y + sign * y2, margin)

    straps = {}
    for end, edge, out in (("bottom", 0.0, -1), ("top", height, 1)):
        def beyond(distance):
            return edge + out * distance
        leaving = [k for k in range(ng + 1) if (k % 2 == 0 if end == "bottom" else k % 2 == 1 or not split)]
        if split or end == "top":
            for k in leaving:
                drect("m1", stripes[k] - 0.08, edge, stripes[k] + 0.08, beyond(2.6 + GATE_OUT))
                drect("m1", stripes[k] - 0.145, beyond(2.0 + GATE_OUT), stripes[k] + 0.145, beyond(2.6 + GATE_OUT))
                dvias("via1", stripes[k] - 0.145, beyond(2.0 + GATE_OUT), stripes[k] + 0.145, beyond(2.6 + GATE_OUT), 0.05)
            drect("m2", stripes[leaving[0]] - 0.2, beyond(2.0 + GATE_OUT), stripes[leaving[-1]] + 0.2, beyond(2.6 + GATE_OUT))
            straps[end] = sorted((beyond(2.0 + GATE_OUT), beyond(2.6 + GATE_OUT)))
        if end == "bottom" or top_gate:
            # poly strap past the stripes' ends, contacted between the leaving stripes
            for finger in fingers:
                drect("poly", finger - 0.225, beyond(0.18), finger + 0.225, beyond(0.7 + GATE_OUT))
            drect("poly", fingers[0] - 0.225, beyond(0.7 + GATE_OUT), fingers[-1] + 0.225, beyond(1.2 + GATE_OUT))
            drect("tgo", x - 0.27, edge, x + ng * 0.83 + 0.57, beyond(1.52 + GATE_OUT))
            pads = [stripes[k] for k in range(1, ng) if k not in leaving]
            for pad in pads:
                drect("cont", pad - 0.08, beyond(0.87 + GATE_OUT), pad + 0.08, beyond(1.03 + GATE_OUT))
                drect("m1", pad - 0.145, beyond(0.65 + GATE_OUT), pad + 0.145, beyond(1.25 + GATE_OUT))
                dvias("via1", pad - 0.145, beyond(0.65 + GATE_OUT), pad + 0.145, beyond(1.25 + GATE_OUT), 0.05)
            drect("m2", pads[0] - 0.2, beyond(0.65 + GATE_OUT), pads[-1] + 0.2, beyond(1.25 + GATE_OUT))
            straps[end + "_gate"] = sorted((beyond(0.65 + GATE_OUT), beyond(1.25 + GATE_OUT)))
            straps[end + "_pads"] = pads

    # grounded Metal1 over the gates, tied by a Metal2 strap across the middle
    for finger in fingers:
        drect("m1", finger - shield / 2, -0.3, finger + shield / 2, height + 0.3)
        drect("m1", finger - 0.15, height / 2 - 0.3, finger + 0.15, height / 2 + 0.3)
        dvias("via1", finger - 0.15, height / 2 - 0.3, finger + 0.15, height / 2 + 0.3, 0.05)
    drect("m2", stripes[0] - 0.2, height / 2 - 0.3, stripes[-1] + 0.2, height / 2 + 0.3)
    straps["shield"] = (height / 2 - 0.3, height / 2 + 0.3)
    straps["stripes"] = stripes
    return straps


# switch bank, drawn for C1 and mirrored about the array's middle for C2

def bank(flip, names):
    def y_of(value):
        return HEIGHT - value if flip else value

    def brect(name, x1, y1, x2, y2):
        rect(name, x1, y_of(y1), x2, y_of(y2))

    def bstack(lower, upper, x1, y1, x2, y2):
        stack(lower, upper, x1, y_of(y1), x2, y_of(y2))

    def bvias(name, x1, y1, x2, y2, margin):
        vias(name, x1, y_of(y1), x2, y_of(y2), margin)

    def bus_y(net):
        return BUS_TOP - BUS_PITCH * BUSES.index(net)

    def tap_bus(net, x, from_y):
        """Metal3 from a terminal at from_y down to its bus, with the via onto the bus."""
        y = bus_y(net)
        brect("m3", x - 0.15, from_y, x + 0.15, y - BUS_WIDTH)
        bstack("m3", "m4", x - 0.25, y - BUS_WIDTH, x + 0.25, y)

    def substrate_tie(tie_x):
        """A substrate tie beside a device, down to the vss bus."""
        tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
        top.insert(db.CellInstArray(tie.cell_index(), db.Trans(db.Vector(dbu(tie_x), dbu(y_of(DEVICE_Y + 1.5) - (1.0 if flip else 0.0))))))
        bstack("m1", "m3", tie_x + 0.1, DEVICE_Y + 1.6, tie_x + 0.9, DEVICE_Y + 2.4)
        tap_bus("vss", tie_x + 0.5, DEVICE_Y + 1.6)

    x = 10.0
    for name, size, gate, source, drain in BANK:
        cell = layout.create_cell("nmosHV", "SG13_dev", size)
        width = int(size["ng"]) * 0.83 + 0.24
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, flip, dbu(x), dbu(y_of(DEVICE_Y)))))
        stripes = [x + 0.15 + 0.83 * k for k in range(int(size["ng"]) + 1)]
        fingers = [x + 0.565 + 0.83 * k for k in range(int(size["ng"]))]

        # gate strap above the fingers
        brect("poly", fingers[0] - 0.225, DEVICE_Y + 4.18, fingers[-1] + 0.225, DEVICE_Y + 4.68)
        brect("tgo", x - 0.27, DEVICE_Y + 4.0, x + int(size["ng"]) * 0.83 + 0.57, DEVICE_Y + 5.0)
        for finger in fingers:
            brect("cont", finger - 0.08, DEVICE_Y + 4.35, finger + 0.08, DEVICE_Y + 4.51)
        brect("m1", fingers[0] - 0.2, DEVICE_Y + 4.30, fingers[-1] + 0.2, DEVICE_Y + 4.56)
        gate_x = fingers[0]
        bstack("m1", "m3", gate_x - 0.25, DEVICE_Y + 4.2, gate_x + 0.25, DEVICE_Y + 4.66)
        tap_bus(gate, gate_x, DEVICE_Y + 4.4)

        # source and drain straps across the stripes
        straps = [(source, DEVICE_Y + 0.4, DEVICE_Y + 1.0, 0)]
        if drain:
            straps.append((drain, DEVICE_Y + 3.0, DEVICE_Y + 3.6, 1))
        for net, low, high, parity in straps:
            brect("m2", stripes[0] - 0.2, low, stripes[-1] + 0.2, high)
            for k, stripe in enumerate(stripes):
                if drain and k % 2 != parity:
                    continue
                brect("m1", stripe - 0.145, low, stripe + 0.145, high)
                bvias("via1", stripe - 0.145, low, stripe + 0.145, high, 0.05)
            tap_x = x + width / 2 + (0.6 if parity else -0.6) if drain else x + width / 2
            bstack("m2", "m3", tap_x - 0.25, low, tap_x + 0.25, high)
            tap_bus(net, tap_x, low)

        substrate_tie(x + width + 1.0)
        x += width + 3.0
    device_end = x

    # hold pair under CH: the hold switch, a substrate tie that also grounds the shields, and CH's dummy;
    # n and the gates go down to the buses, and only CH leaves toward the array
    sign = -1 if flip else 1
    hold = fingered("nmosHV", MAIN, HOLD_X, y_of(DEVICE_Y), sign)
    tie_x = HOLD_X + 8 * 0.83 + 1.24
    substrate_tie(tie_x)
    dummy = fingered("nmosHV", DUMMY, tie_x + 2.0, y_of(DEVICE_Y), sign, split=False)
    low, high = hold["shield"]
    brect("m2", hold["stripes"][0], DEVICE_Y + low, dummy["stripes"][-1], DEVICE_Y + high)
    for net, x, (low, high) in (("hd", hold["bottom_pads"][0], hold["bottom_gate"]),
                                ("n", hold["stripes"][4], hold["bottom"]),
                                ("hdb", dummy["bottom_pads"][0], dummy["bottom_gate"])):
        bstack("m2", "m3", x - 0.25, DEVICE_Y + low, x + 0.25, DEVICE_Y + high)
        tap_bus(net, x, DEVICE_Y + low)
    hold_end = dummy["stripes"][-1] + 1.0

    # CH up from the pair on TopMetal1 to the middle line, over the CH column, so that the two pairs stay
    # joined whichever units are drawn
    cx = CH_COLUMNS[0] * PITCH + UNIT / 2
    low, high = hold["top"]
    brect("m2", hold["stripes"][1], DEVICE_Y + low, dummy["stripes"][-1], DEVICE_Y + high)
    bstack("m2", "tm1", cx - 3, DEVICE_Y + low, cx + 3, DEVICE_Y + high + 3.0)
    brect("tm1", cx - 3, DEVICE_Y + low, cx + 3, HEIGHT / 2)
    if not flip:
        label("tm1", "ch", cx, JOIN_Y[1] + 2)

    # buses
    ends = {"n": hold_end, "hd": hold_end, "hdb": hold_end, "vss": hold_end}
    for net in BUSES:
        y = bus_y(net)
        brect("m4", BUS_LEFT, y - BUS_WIDTH, ends.get(net, device_end), y)
        if net in ("cp", "cn", "n"):
            label("m4", names[net], BUS_LEFT + 0.3, y_of(y - BUS_WIDTH / 2))

    # node from the array: exits over the dummies, join, and a stack down to the bus
    columns = C1_COLUMNS if not flip else C2_COLUMNS
    for column in columns:
        cx = column * PITCH + UNIT / 2
        plate_y = PITCH + 1.0
        bstack("tm1", "tm2", cx - 3, plate_y, cx + 3, plate_y + 6)
        brect("tm2", cx - 3, JOIN_Y[0], cx + 3, plate_y + 6)
    join_left = C1_COLUMNS[0] * PITCH + UNIT / 2 - 3
    join_right = C1_COLUMNS[1] * PITCH + UNIT / 2 + 3
    brect("tm2", join_left, JOIN_Y[0], join_right, JOIN_Y[1])
    stack_x = join_right - 6
    bstack("m3", "tm2", stack_x, JOIN_Y[0], join_right, JOIN_Y[1])
    brect("m3", stack_x + 2.5, JOIN_Y[0], stack_x + 3.5, bus_y("n") - BUS_WIDTH)
    bstack("m3", "m4", stack_x + 2.5, bus_y("n") - BUS_WIDTH, stack_x + 3.5, bus_y("n"))

    # trunks to the other bank and the share switch
    for net, trunk_x in TRUNKS.items():
        y = bus_y(net)
        brect("m3", trunk_x - 0.3, y - BUS_WIDTH, trunk_x + 0.3, HEIGHT / 2)
        bstack("m3", "m4", trunk_x - 0.3, y - BUS_WIDTH, trunk_x + 0.3, y)
    y = bus_y("n")
    brect("m3", NODE_TRUNK - 0.5, y - BUS_WIDTH, NODE_TRUNK + 0.5, HEIGHT / 2 - 1.0)
    bstack("m3", "m4", NODE_TRUNK - 0.5, y - BUS_WIDTH, NODE_TRUNK + 0.5, y)


# the node buses are labelled too, so the extracted nodes keep their names where LVS can't give them
bank(False, {"cp": "c1p", "cn": "c1n", "n": "n1"})
bank(True, {"cp": "c2p", "cn": "c2n", "n": "n2"})

for net in ("vrefp", "vrefn", "rs", "hd", "hdb", "shb"):
    label("m3", net, TRUNKS[net], HEIGHT / 2)

# vss trunk onto the sheet
rect("m4", TRUNKS["vss"] - 0.3, 2.0, TRUNKS["vss"] + 0.3, 6.0)
stack("m3", "m5", TRUNKS["vss"] - 0.3, 2.0, TRUNKS["vss"] + 0.3, 6.0)

# share switch between the node trunks, C1 below and C2 above
share = layout.create_cell("nmosHV", "SG13_dev", MAIN)
share_x = NODE_TRUNK - 3.44
share_y = HEIGHT / 2 - 2.0
top.insert(db.CellInstArray(share.cell_index(), db.Trans(db.Vector(dbu(share_x), dbu(share_y)))))
stripes = [share_x + 0.15 + 0.83 * k for k in range(9)]
fingers = [share_x + 0.565 + 0.83 * k for k in range(8)]
for net_y, parity in ((share_y + 0.4, 0), (share_y + 3.0, 1)):
    rect("m2", stripes[0] - 0.2, net_y, stripes[-1] + 0.2, net_y + 0.6)
    for k, stripe in enumerate(stripes):
        if k % 2 == parity:
            rect("m1", stripe - 0.145, net_y, stripe + 0.145, net_y + 0.6)
            vias("via1", stripe - 0.145, net_y, stripe + 0.145, net_y + 0.6, 0.05)
    stack("m2", "m3", NODE_TRUNK - 0.5, net_y, NODE_TRUNK + 0.5, net_y + 0.6)
rect("poly", fingers[0] - 0.225, share_y - 0.68, fingers[-1] + 0.225, share_y - 0.18)
rect("tgo", share_x - 0.27, share_y - 1.0, share_x + 7.21, share_y)
for finger in fingers:
    rect("cont", finger - 0.08, share_y - 0.51, finger + 0.08, share_y - 0.35)
rect("m1", fingers[0] - 0.2, share_y - 0.56, fingers[-1] + 0.2, share_y - 0.30)
stack("m1", "m2", fingers[0] - 0.25, share_y - 0.66, fingers[0] + 0.25, share_y - 0.2)
rect("m2", fingers[0] - 3.0, share_y - 0.66, fingers[0] + 0.25, share_y - 0.2)
label("m2", "sh", fingers[0] - 2.8, share_y - 0.43)

# substrate tie beside the share switch, on Metal2 to the vss trunk, which also grounds the PMOS's shields
tie = layout.create_cell("ptap1", "SG13_dev", {"w": "1u", "l": "1u"})
tie_x = share_x + 8.2
top.insert(db.CellInstArray(tie.cell_index(), db.Trans(db.Vector(dbu(tie_x), dbu(share_y + 1.5)))))
stack("m1", "m2", tie_x + 0.1, share_y + 1.6, tie_x + 0.9, share_y + 2.4)
rect("m2", PMOS_X, share_y + 1.6, TRUNKS["vss"] + 0.3, share_y + 2.4)
stack("m2", "m3", TRUNKS["vss"] - 0.3, share_y + 1.6, TRUNKS["vss"] + 0.3, share_y + 2.4)

# share gate's PMOS half, upright: n1 leaves at the bottom and n2 at the top, the gate at both ends, so that
# turned about its centre it maps onto itself with the nodes exchanged; n-well ties on both sides. Its
# shields keep the nodes' stripes apart (75 fF between the nodes without them) at the least width, which
# adds less to the nodes than the hold pair's width would.
pmos_y = HEIGHT / 2 - PMOS_FINGER / 2
pmos = fingered("pmosHV", {"w": f"{PMOS_FINGERS * PMOS_FINGER}u", "l": "0.45u", "ng": str(PMOS_FINGERS)},
                PMOS_X, pmos_y, 1, top_gate=True, shield=0.16)
ties = (PMOS_X - 2.5, PMOS_X + PMOS_FINGERS * 0.83 + 1.8)
tie_low = pmos_y + pmos["bottom_gate"][0]
tie_high = pmos_y + pmos["top_gate"][1]
tie = layout.create_cell("ntap1", "SG13_dev", {"w": "1u", "l": f"{tie_high - tie_low:.2f}u"})
for tie_x in ties:
    top.insert(db.CellInstArray(tie.cell_index(), db.Trans(db.Vector(dbu(tie_x), dbu(tie_low)))))
rect("nwell", ties[0] - 0.24, tie_low - 0.24, ties[1] + 1.24, tie_high + 0.24)
for end in ("bottom_gate", "top_gate"):
    low, high = (pmos_y + value for value in pmos[end])
    rect("m2", ties[0] + 0.1, low, ties[1] + 0.9, high)
    for tie_x in ties:
        vias("via1", tie_x + 0.1, low, tie_x + 0.9, high, 0.05)
label("m2", "avdd", ties[0] + 0.5, pmos_y + sum(pmos["bottom_gate"]) / 2)
for end in ("bottom", "top"):
    low, high = (pmos_y + value for value in pmos[end])
    rect("m2", pmos["stripes"][0] - 0.2, low, NODE_TRUNK + 0.5, high)
    stack("m2", "m3", NODE_TRUNK - 0.5, low, NODE_TRUNK + 0.5, high)

layout.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/hulda_core.gds")
