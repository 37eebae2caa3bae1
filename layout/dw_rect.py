import os

import pya

DIODE_WIDTH = float(globals().get("diode_width", 15.0))  # um, or -rd diode_width=W
PUMP_SIDE = float(globals().get("pump_side", 14.0))  # um, or -rd pump_side=S

STAGES = 16
PITCH = PUMP_SIDE + 2.0               # bottom plates 0.6 um beyond the pump caps and 0.8 um apart
TAIL = 20.0                           # last tile, set by the 18u output cap
INNER_X = 4.51                        # first diode's active area inside a tile
INNER_Y = 2.4
BAND = INNER_Y + DIODE_WIDTH + 2.9    # substrate tie ring height, 0.6 um clear of the nBuLay
LINK_Y = 7.4                          # pump node link between tiles
LINK = "Metal4"                       # pump node links, high above the substrate
BUS_Y = INNER_Y + DIODE_WIDTH + 1.52  # VSTORE bus on Metal3, over the isolation ring
RAIL_Y = -13.6                        # VSS rail on Metal5, under the hold caps
PUMP_Y = BAND + 1.9                   # pump caps above the substrate tie ring
FEED_Y = PUMP_Y + PUMP_SIDE + 2.8     # first level of the RF tree on Metal5
FEED_STEP = 4.0

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "nBuLay": (32, 0), "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dw_rect")
index = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    top.shapes(index[layer]).insert(pya.DBox(x1, y1, x2, y2))


def ring(layer, x1, y1, x2, y2, width):
    box(layer, x1, y1, x2, y1 + width)
    box(layer, x1, y2 - width, x2, y2)
    box(layer, x1, y1, x1 + width, y2)
    box(layer, x2 - width, y1, x2, y2)


def label(layer, text, x, y, port=False):
    number, _ = LAYERS[layer]
    target = layout.layer(number, 2 if port else 25)
    if port:
        top.shapes(target).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(target).insert(pya.DText(text, x, y))


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def top_plate(cell, x, y):
    # the kit's MIM top plate overhangs or undercuts its cap by a side-dependent amount
    return cell.dbbox_per_layer(index["TopMetal1"]).moved(x, y)


def stack(x, y, first, last):
    # one via on each level, pads sized for the via above and below
    low, high = METALS.index(first), METALS.index(last)
    for level in range(low, high):
        cut = 0.42 if VIAS[level] == "TopVia1" else 0.19
        box(VIAS[level], x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
        below = 0.31 if VIAS[level] == "TopVia1" else 0.2
        above = 0.82 if VIAS[level] == "TopVia1" else 0.2
        box(METALS[level], x - below, y - below, x + below, y + below)
        box(METALS[level + 1], x - above, y - above, x + above, y + above)


def contacts(x1, y1, x2, y2):
    # a column or row of contacts along a tie strip
    horizontal = x2 - x1 > y2 - y1
    length = (x2 - x1) if horizontal else (y2 - y1)
    count = int((length - 0.3) / 0.5) + 1
    for n in range(count):
        offset = 0.15 + n * (length - 0.3) / max(count - 1, 1)
        cx = snap(x1 + offset if horizontal else (x1 + x2) / 2)
        cy = snap((y1 + y2) / 2 if horizontal else y1 + offset)
        box("Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)


def tie_ring(x1, y1, x2, y2, p_type):
    width = 0.36
    ring("Activ", x1, y1, x2, y2, width)
    ring("Metal1", x1, y1, x2, y2, width)
    if p_type:
        ring("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03, width + 0.06)
    contacts(x1 + width, y1, x2 - width, y1 + width)
    contacts(x1 + width, y2 - width, x2 - width, y2)
    contacts(x1, y1 + width, x1 + width, y2 - width)
    contacts(x2 - width, y1 + width, x2, y2 - width)


def diode(x, y):
    # nmos with its gate tied to the left strip, contacted above the channel
    pcell("nmos", x, y, w="%gu" % DIODE_WIDTH, l="0.13u", ng="1")
    channel_end = y + DIODE_WIDTH
    box("GatPoly", x + 0.255, channel_end + 0.18, x + 0.555, channel_end + 0.48)
    box("Cont", x + 0.325, channel_end + 0.25, x + 0.485, channel_end + 0.41)
    box("Metal1", x + 0.07, channel_end + 0.2, x + 0.535, channel_end + 0.46)
    box("Metal1", x + 0.07, channel_end, x + 0.23, channel_end + 0.46)


def strip_via(x, y, right):
    # vias on a 0.16 um source strip, widened outwards
    if right:
        box("Metal1", x - 0.08, y - 0.2, x + 0.2, y + 0.2)
        stack(x + 0.06, y, "Metal1", LINK)
    else:
        box("Metal1", x - 0.2, y - 0.2, x + 0.08, y + 0.2)
        stack(x - 0.06, y, "Metal1", LINK)


def tile(stage, x0, width):
    """Well of hold node o<stage> in [x0, x0 + width]; stage 0 is the substrate diode."""
    ix, iy = x0 + INNER_X, INNER_Y
    iy_end = iy + DIODE_WIDTH
    left, right = stage > 0, stage < STAGES
    middle = "o%d" % stage if stage else "VSS"

    # SUBSTRATE TIES
    tie_ring(x0, 0, x0 + width, BAND, True)

    # ISOLATED WELL
    if stage:
        box("nBuLay", ix - 1.44, iy - 1.44, ix + 4.42, iy_end + 1.94)
        ring("NWell", ix - 1.44, iy - 1.44, ix + 4.42, iy_end + 1.94, 0.84)
        tie_ring(ix - 1.2, iy - 1.2, ix + 4.18, iy_end + 1.7, False)
        stack(x0 + 6.0, BUS_Y, "Metal1", "Metal2")
        stack(x0 + 6.0, BUS_Y, "Metal2", "Metal3")

    # DIODES AND WELL TIE
    # Magic builds the p-well only near active areas, so the tie stays within 0.5 um of
    # both diodes to keep the well, the tie and both bodies on one net.
    if left:
        diode(ix, iy)
        strip_via(ix + 0.15, iy + LINK_Y - INNER_Y, False)
    if right:
        diode(ix + 2.17, iy)
        strip_via(ix + 2.83, iy + LINK_Y - INNER_Y, True)
    box("Activ", ix + 1.31, iy, ix + 1.67, iy_end)
    box("pSD", ix + 1.28, iy - 0.03, ix + 1.70, iy_end + 0.03)
    contacts(ix + 1.31, iy, ix + 1.67, iy_end)
    box("Metal1", ix + 0.58, iy, ix + 2.40, iy_end)
    label("Metal1", middle, ix + 1.49, iy + DIODE_WIDTH / 2)

    if not stage:
        box("Metal1", ix + 1.24, 0.2, ix + 1.74, iy)

    # PUMP CAP OF THE NEXT STAGE
    if right:
        pump = "a%d" % (stage + 1)
        cap_x = x0 + (width - PUMP_SIDE) / 2
        cap = pcell("cmim", cap_x, PUMP_Y, w="%gu" % PUMP_SIDE, l="%gu" % PUMP_SIDE)
        edge = top_plate(cap, cap_x, PUMP_Y).right
        riser = edge - 0.82
        jumper_y = BAND + 0.3
        box(LINK, ix + 2.83, LINK_Y - 0.2, x0 + width + INNER_X + 0.15, LINK_Y + 0.2)
        box(LINK, riser - 0.2, LINK_Y - 0.2, riser + 0.2, jumper_y)
        stack(riser, jumper_y, LINK, "TopMetal1")
        # The jumper ends flush with the top plate, since a 0.18 um step fails TM1.a.
        box("TopMetal1", edge - 1.64, jumper_y, edge, PUMP_Y + 1.3)
        label(LINK, pump, riser, 12.0)

    # HOLD CAP
    if stage:
        side = 18.0 if stage == STAGES else 10.0
        cx = x0 + width / 2
        box("Metal2", ix + 1.24, iy + 1.0, ix + 1.74, -1.0)
        stack(ix + 1.49, iy + 1.0, "Metal1", "Metal2")
        stack(ix + 1.49, -1.0, "Metal2", "TopMetal1")
        box("TopMetal1", ix + 1.49 - 0.82, -1.0, ix + 1.49 + 0.82, -3.2)
        pcell("cmim", cx - side / 2, -2.4 - side, w="%gu" % side, l="%gu" % side)

    # VSS DOWN TO THE RAIL
    box("Metal1", x0 - 0.25, 0.2, x0 + 0.25, RAIL_Y)
    stack(x0, RAIL_Y, "Metal1", "Metal5")


for stage in range(STAGES):
    tile(stage, stage * PITCH, PITCH)
tail = STAGES * PITCH
tile(STAGES, tail, TAIL)
end = tail + TAIL
box("Metal1", end - 0.25, 0.2, end + 0.25, RAIL_Y)
stack(end, RAIL_Y, "Metal1", "Metal5")

# FILTER RESISTOR
filter_x = tail + 12.0
pcell("rppd", filter_x, LINK_Y + 0.28, w="0.5u", l="4u")
box("Metal2", tail + INNER_X + 1.24, LINK_Y - 0.2, filter_x + 0.45, LINK_Y + 0.2)
stack(tail + INNER_X + 1.49, LINK_Y, "Metal1", "Metal2")
stack(filter_x + 0.25, LINK_Y, "Metal1", "Metal2")
stack(filter_x + 0.25, LINK_Y + 4.56, "Metal1", "Metal2")
stack(filter_x + 0.25, LINK_Y + 4.56, "Metal2", "Metal3")
box("Metal3", filter_x + 0.05, LINK_Y + 4.56, filter_x + 0.45, BUS_Y)

# STORAGE CAP
store = end + 1.5
storage = pcell("cmim", store + 0.6, RAIL_Y, w="32u", l="32u")
plate_top = top_plate(storage, store + 0.6, RAIL_Y).top
stack(end - 0.7, BUS_Y, "Metal3", "TopMetal1")
# Wide diodes lift the bus over the top plate, so the strip then reaches 1.64 um down into it.
box("TopMetal1", end - 0.7, min(BUS_Y - 0.82, plate_top - 1.64), store + 2.0, BUS_Y + 0.82)

# VSTORE BUS AND VSS RAIL
box("Metal3", PITCH + INNER_X, BUS_Y - 0.32, end - 0.4, BUS_Y + 0.32)
box("Metal5", 0, RAIL_Y - 0.6, store + 1.0, RAIL_Y + 0.8)

# RF TREE
# RFX drives the pump caps' bottom plates, so that their substrate capacitance loads
# the source and not the pump nodes. Every plate is fed through the same length of
# Metal5: each level joins the midpoints of the level below in pairs.
points = [k * PITCH + PITCH / 2 for k in range(STAGES)]
height = PUMP_Y + PUMP_SIDE - 0.2   # risers start inside the bottom plates
level = 0
while len(points) > 1:
    y = FEED_Y + level * FEED_STEP
    pairs = []
    for left, right in zip(points[0::2], points[1::2]):
        for x in (left, right):
            box("Metal5", x - 1.0, height, x + 1.0, y + 1.0)
        box("Metal5", left - 1.0, y - 1.0, right + 1.0, y + 1.0)
        pairs.append((left + right) / 2)
    points, height, level = pairs, y, level + 1
root = points[0]
box("Metal5", root - 1.0, height, root + 1.0, height + 4.0)

# PORTS
label("Metal5", "RFX", root, height + 3.0, port=True)
label("Metal3", "VSTORE", end - 3.0, BUS_Y, port=True)
label("Metal1", "VSS", 0.18, 7.0, port=True)

output = globals().get("out", "build/gds/dw_rect.gds")
os.makedirs(os.path.dirname(output), exist_ok=True)
layout.write(output)
