import os
import pya

out = globals().get("out", "build/gds/dw_tune.gds")

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("dw_tune")

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "metal1": (8, 0), "via1": (19, 0), "metal2": (10, 0), "via2": (29, 0),
    "metal3": (30, 0), "via3": (49, 0), "metal4": (50, 0), "via4": (66, 0),
    "metal5": (67, 0), "topvia1": (125, 0), "topmetal1": (126, 0),
    "metal3.pin": (30, 2), "topmetal1.pin": (126, 2),
}
GRID = 0.005


def layer(name):
    return layout.layer(*LAYERS[name])


def snap(value):
    return round(value / GRID) * GRID


def rect(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def square(name, x, y, size):
    rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(metal, text, x, y):
    square(metal + ".pin", x, y, 0.4 if metal == "metal3" else 2.0)
    top.shapes(layer(metal + ".pin")).insert(pya.DText(text, pya.DTrans(pya.DVector(snap(x), snap(y)))))


def pcell(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", params)
    trans = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
    top.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return cell, trans


def shapes_of(cell, trans, name):
    boxes = [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(layer(name))]
    return sorted((box.transformed(trans) for box in boxes), key=lambda box: (box.left, box.bottom))


# VIAS
# Every cut gets 0.05 um of metal on all sides, which covers the end-cap rules too.
def via1(x, y):
    square("via1", x, y, 0.19)
    rect("metal1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)
    square("metal2", x, y, 0.29)


def via2(x, y):
    square("via2", x, y, 0.19)
    square("metal2", x, y, 0.29)
    square("metal3", x, y, 0.29)


def via3(x, y):
    square("via3", x, y, 0.19)
    square("metal3", x, y, 0.29)
    square("metal4", x, y, 0.29)


def via4_array(x, y, columns, rows):
    rect("metal4", x - 0.24 * (columns - 1) - 0.15, y - 0.24 * (rows - 1) - 0.15,
         x + 0.24 * (columns - 1) + 0.15, y + 0.24 * (rows - 1) + 0.15)
    for column in range(columns):
        for row in range(rows):
            square("via4", x + 0.48 * (column - (columns - 1) / 2), y + 0.48 * (row - (rows - 1) / 2), 0.19)


def topvia1_array(x, y, columns):
    for column in range(columns):
        square("topvia1", x + 0.9 * (column - (columns - 1) / 2), y, 0.42)


# CHANNEL ROUTING
# Devices sit in one row. Source, drain and tap pins rise on Metal2 to a Metal3 track
# above the row, and gate pins drop to a track below it. A net on both sides is joined by
# a Metal4 riser beside its pins, and the capacitors come down to the upper tracks on Metal4.
TRACK_PITCH = 0.9
TRACK_WIDTH = 0.4
# Two empty tracks (names starting "gap") keep each pair of plate tracks apart: at one pitch
# plate0 and plate1 coupled by 1.9 fF in extraction, with the gaps 0.5 fF.
# pass_gate takes tracks next to the row, and reference sits between quiet tracks: both run on
# pA at ss_cold, and wire on pass_gate slowed the loop's recovery from TUNE edges. VSS, supply
# and the plate tracks keep their places, since moving them changed the bank at RF.
UPPER_NETS = ["VSS", "pass_gate", "supply",
              "plate0", "gap01a", "gap01b", "plate1", "gap12a", "gap12b", "plate2", "gap23a", "gap23b",
              "plate3", "drive0", "drive1", "drive2", "drive3", "off0", "off1", "off2", "off3",
              "VDD", "reference", "bias", "start", "window", "damp"]
LOWER_NETS = ["pass_gate", "start", "window", "VDD", "reference",
              "TUNE0", "TUNE1", "TUNE2", "TUNE3", "gate0", "gate1", "gate2", "gate3",
              "off0", "off1", "off2", "off3", "VSS", "supply", "bias"]
ROW_TOP = 9.5
UPPER_BASE = ROW_TOP + 1.5
LOWER_BASE = -2.0
upper_y = {net: UPPER_BASE + TRACK_PITCH * index for index, net in enumerate(UPPER_NETS)}
lower_y = {net: LOWER_BASE - TRACK_PITCH * index for index, net in enumerate(LOWER_NETS)}
upper_x = {net: [] for net in UPPER_NETS}
lower_x = {net: [] for net in LOWER_NETS}
descents = []


def rise(net, x, y):
    via1(x, y)
    rect("metal2", x - 0.13, y, x + 0.13, upper_y[net] + 0.15)
    via2(x, upper_y[net])
    upper_x[net].append(x)


def drop(net, x, y):
    via1(x, y)
    rect("metal2", x - 0.13, y, x + 0.13, lower_y[net] - 0.15)
    via2(x, lower_y[net])
    lower_x[net].append(x)


def descend(net, x, y, width=0.5):
    """Metal4 from a capacitor plate at y down to the net's upper track."""
    rect("metal4", x - width / 2, upper_y[net] - 0.15, x + width / 2, y)
    descents.append((x, upper_y[net] - 0.15, y))
    via3(x, upper_y[net])
    upper_x[net].append(x)


# DEVICES
def tap(kind, net, x):
    """Substrate taps are the kit's ptap1. An n-well tap is drawn here, since ntap1 adds an
    nBuLay square that leaves a sliver under NBL.a beside the buried layer that the deck
    derives from a wide n-well."""
    if kind == "ptap1":
        pcell(kind, {"w": "1u", "l": "1u"}, x, 0)
        rise(net, x + 0.5, 0.5)
        return []
    rect("activ", x, 0, x + 1.0, 1.0)
    for dx in (0.32, 0.68):
        for dy in (0.32, 0.68):
            square("cont", x + dx, dy, 0.16)
    rect("metal1", x + 0.08, 0.08, x + 0.92, 0.92)
    rise(net, x + 0.5, 0.5)
    return [pya.DBox(x - 0.24, -0.24, x + 1.24, 1.24)]


def mos(kind, params, x, even, odd, gate, bulk):
    """One device with its tap to the right. Strips alternate even and odd from the left."""
    cell, trans = pcell(kind, params, x, 0)
    strips = [box for box in shapes_of(cell, trans, "metal1") if box.bottom >= -0.05]
    strips = sorted({(box.left, box.right): box for box in strips}.values(), key=lambda box: box.left)
    for index, strip in enumerate(strips):
        rise(even if index % 2 == 0 else odd, strip.center().x, strip.top - 0.17)

    # gate bar below the channel
    polys = shapes_of(cell, trans, "gatpoly")
    left, right = min(box.left for box in polys), max(box.right for box in polys)
    bottom = min(box.bottom for box in polys)
    middle = (left + right) / 2
    rect("gatpoly", min(left, middle - 0.2), bottom - 0.5, max(right, middle + 0.2), bottom + 0.02)
    square("cont", middle, bottom - 0.25, 0.16)
    square("metal1", middle, bottom - 0.25, 0.34)
    drop(gate, middle, bottom - 0.25)

    # tap beside the device, and the n-well around both for a pMOS
    active = shapes_of(cell, trans, "activ")
    edge = max(box.right for box in active)
    thick = kind.endswith("HV")
    tap_x = edge + (1.7 if thick else 1.0)
    if kind.startswith("p"):
        wells = shapes_of(cell, trans, "nwell") + tap("ntap1", bulk, tap_x)
        rect("nwell", min(b.left for b in wells), min(b.bottom for b in wells),
             max(b.right for b in wells), max(b.top for b in wells))
        right_edge = max(b.right for b in wells)
    else:
        tap("ptap1", bulk, tap_x)
        right_edge = tap_x + 1.0 + (0.3 if thick else 0)
    return right_edge + 2.2


def resistors(x):
    """The four rhigh gate resistors, 44 kohm each from a 0.5 um by 20 um body, stacked
    along the row and stepped by 1 um so that every pad has its own Metal2 column."""
    for bit in range(4):
        cell, trans = pcell("rhigh", {"w": "0.5u", "l": "20u"}, x + 20.61 + bit, 0.2 + 2.0 * bit, 1)
        pads = shapes_of(cell, trans, "metal1")
        pads = sorted({(box.left, box.bottom): box for box in pads}.values(), key=lambda box: box.left)
        rise(f"drive{bit}", pads[0].center().x, pads[0].center().y)
        drop(f"gate{bit}", pads[-1].center().x, pads[-1].center().y)
    return x + 21.2 + 3.0 + 2.2


# ROW OF DEVICES
# Switch per bit, 18 um and two fingers per unit, below the unit array
x = 4.0
for bit in range(4):
    units = 1 << bit
    x = mos("nmos", {"w": f"{18 * units}u", "l": "0.13u", "ng": str(2 * units)}, x,
            "VSS", f"plate{bit}", f"gate{bit}", "VSS")
x = resistors(x)

thin = {"w": "0.3u", "l": "0.45u"}
for bit in range(4):
    x = mos("pmosHV", thin, x, "VDD", f"off{bit}", f"TUNE{bit}", "VDD")
    x = mos("nmosHV", thin, x, "VSS", f"off{bit}", f"TUNE{bit}", "VSS")
    x = mos("pmosHV", thin, x, "supply", f"drive{bit}", f"off{bit}", "VDD")
    x = mos("nmosHV", thin, x, "VSS", f"drive{bit}", f"off{bit}", "VSS")

# Gate reference, loop bias, start-up, soft landing and drive
x = mos("pmos", {"w": "1.2u", "l": "1.2u"}, x, "VDD", "VDD", "reference", "VDD")
x = mos("pmos", {"w": "0.15u", "l": "1u"}, x, "VDD", "reference", "VDD", "VDD")
x = mos("pmosHV", {"w": "4u", "l": "1u"}, x, "reference", "VSS", "VSS", "VDD")
x = mos("nmos", {"w": "0.7u", "l": "1u"}, x, "bias", "bias", "supply", "VSS")
x = mos("nmos", {"w": "1u", "l": "12u"}, x, "VSS", "bias", "bias", "VSS")
x = mos("pmosHV", {"w": "8u", "l": "1u"}, x, "VDD", "VDD", "window", "VDD")
x = mos("nmos", {"w": "0.3u", "l": "0.3u"}, x, "VSS", "VSS", "window", "VSS")
x = mos("nmosHV", {"w": "0.3u", "l": "1u"}, x, "VSS", "window", "VSS", "VSS")
x = mos("pmosHV", {"w": "0.3u", "l": "12u"}, x, "VDD", "start", "supply", "VDD")
x = mos("nmosHV", {"w": "0.3u", "l": "0.45u"}, x, "VSS", "start", "supply", "VSS")
x = mos("nmos", {"w": "0.3u", "l": "12u"}, x, "VSS", "pass_gate", "bias", "VSS")
x = mos("nmosHV", {"w": "0.3u", "l": "1u"}, x, "VSS", "pass_gate", "start", "VSS")
x = mos("nmos", {"w": "1u", "l": "0.13u"}, x, "pass_gate", "damp", "window", "VSS")
x = mos("nmosHV", {"w": "0.3u", "l": "1u"}, x, "pass_gate", "damp", "VSS", "VSS")
x = mos("pmosHV", {"w": "0.3u", "l": "5u"}, x, "supply", "pass_gate", "reference", "supply")
x = mos("pmosHV", {"w": "0.15u", "l": "8u"}, x, "VDD", "supply", "pass_gate", "VDD")

# CAPACITORS
# Unit array of 6 by 6 at a 9.6 um pitch. The outer ring and one unit of the core are
# dummies with both plates on RFX, so they carry no signal. The pitch leaves 2 um between
# the units' Metal5 bottom plates, which reach 0.6 um past each MIM, for the plate lines.
# Bit 3 fills the outer core columns and bit 2 is centred; bits 1 and 0 share the inner
# columns with bit 2, so that no column carries more than two plate lines. Bit 1 sits half
# a column off the centre.
UNIT = 6.4
PITCH = 9.6
CORE = ["32D3",   # core rows from the bottom, columns from the left; D is a dummy
        "3123",
        "3123",
        "3203"]
array_x = 4.0
array_y = UPPER_BASE + TRACK_PITCH * len(UPPER_NETS) + 5.0
unit_params = {"w": f"{UNIT}u", "l": f"{UNIT}u"}
for row in range(6):
    for column in range(6):
        ux, uy = array_x + PITCH * column, array_y + PITCH * row
        pcell("cmim", unit_params, ux, uy)
        ring = row in (0, 5) or column in (0, 5)
        if not ring:
            continue
        # bottom plate out to a top-metal via, away from the MIM
        if row == 0:
            rect("metal5", ux - 0.6, uy - 3.6, ux + UNIT + 0.6, uy)
            topvia1_array(ux + UNIT / 2, uy - 2.3, 5)
        elif row == 5:
            rect("metal5", ux - 0.6, uy + UNIT, ux + UNIT + 0.6, uy + UNIT + 3.6)
            topvia1_array(ux + UNIT / 2, uy + UNIT + 2.3, 5)
        elif column == 0:
            rect("metal5", ux - 3.6, uy - 0.6, ux, uy + UNIT + 0.6)
            square("topvia1", ux - 2.3, uy + UNIT / 2 - 0.45, 0.42)
            square("topvia1", ux - 2.3, uy + UNIT / 2 + 0.45, 0.42)
        else:
            rect("metal5", ux + UNIT, uy - 0.6, ux + UNIT + 3.6, uy + UNIT + 0.6)
            square("topvia1", ux + UNIT + 2.3, uy + UNIT / 2 - 0.45, 0.42)
            square("topvia1", ux + UNIT + 2.3, uy + UNIT / 2 + 0.45, 0.42)

# Each core column carries one Metal4 line per bit that it holds, down to the bit's track.
# The lines run in the gap to the right of the column, 1.2 um apart, and each unit reaches
# its line by a Metal5 tab. With the lines under the other bits' plates, 1.5 um apart, at
# an 8.4 um pitch, the plates coupled by 39 fF in all in extraction; here by 15 fF.
PLATE_EDGE = UNIT + 0.6
for column in range(4):
    ux = array_x + PITCH * (column + 1)
    bits = sorted({int(code[column]) for code in CORE if code[column] != "D"})
    line_x = {bit: ux + PLATE_EDGE + 0.35 + 1.2 * index for index, bit in enumerate(bits)}
    for row, code in enumerate(CORE):
        uy = array_y + PITCH * (row + 1)
        if code[column] == "D":
            rect("metal5", ux + 0.5, uy - PITCH + PLATE_EDGE - 0.2, ux + UNIT - 0.5, uy)
            continue
        bit = int(code[column])
        rect("metal5", ux + PLATE_EDGE - 0.2, uy + UNIT / 2 - 0.75, line_x[bit] + 0.2, uy + UNIT / 2 + 0.75)
        via4_array(line_x[bit], uy + UNIT / 2, 1, 3)
    for bit in bits:
        highest = max(row for row, code in enumerate(CORE) if code[column] == str(bit))
        descend(f"plate{bit}", line_x[bit], array_y + PITCH * (highest + 1) + UNIT / 2 + 0.7, 0.26)

array_right = array_x + PITCH * 5 + UNIT
rect("topmetal1", array_x - 3.6, array_y - 3.6, array_right + 3.6, array_y + PITCH * 5 + UNIT + 3.6)
label("topmetal1", "RFX", array_x + PITCH * 2.5 + UNIT / 2, array_y + PITCH * 2.5 + UNIT / 2 - 4.2)

# Series cap, 349 fF, bottom plate reaching down to the RFX sheet
series_x = array_right + 8.0
sheet_top = array_y + 8.2
sheet_right = series_x + 6.2
rect("topmetal1", array_right, array_y - 3.6, sheet_right, sheet_top)
series_size = 15.2
series_y = sheet_top + 2.0
pcell("cmim", {"w": f"{series_size}u", "l": f"{series_size}u"}, series_x, series_y)
plate_left = series_x - 0.6
rect("metal5", plate_left, sheet_top - 1.6, series_x + series_size + 0.6, series_y)
# As many TopVia1 as fit where the plate and the sheet overlap, 0.1 um inside the Metal5
# (TV1.c) and 0.42 um inside the TopMetal1 (TV1.d), centred in that span: seven.
first, last = plate_left + 0.1 + 0.21, sheet_right - 0.42 - 0.21
topvia1_array((first + last) / 2, sheet_top - 0.9, int((last - first) / 0.9) + 1)
label("topmetal1", "RFIN", series_x + series_size / 2, series_y + series_size / 2)

# Reservoir, two 58 um squares, since one MIM may not exceed 5625 um2
reservoir_size = 58.0
reservoir_x = series_x + series_size + 8.0
for half in range(2):
    rx = reservoir_x + half * (reservoir_size + 3.0)
    ry = array_y + 2.0
    pcell("cmim", {"w": f"{reservoir_size}u", "l": f"{reservoir_size}u"}, rx, ry)
    via4_array(rx + 8.0, ry + 0.5, 5, 2)
    descend("VSS", rx + 8.0, ry + 0.8)
    # top plate out below the MIM to a Metal5 island
    island_x = rx + 30.0
    rect("topmetal1", island_x - 5.0, ry - 3.2, island_x + 5.0, ry + 2.0)
    rect("metal5", island_x - 4.0, ry - 2.8, island_x + 4.0, ry - 1.4)
    topvia1_array(island_x, ry - 2.1, 5)
    via4_array(island_x, ry - 2.1, 3, 1)
    descend("supply", island_x, ry - 1.9)

# Soft-landing cap beside the reservoir, drawn the same way
damp_size = 10.0
dx = reservoir_x + 2 * (reservoir_size + 3.0)
dy = array_y + 2.0
pcell("cmim", {"w": f"{damp_size}u", "l": f"{damp_size}u"}, dx, dy)
via4_array(dx + 1.5, dy + 0.5, 2, 2)
descend("damp", dx + 1.5, dy + 0.8)
rect("topmetal1", dx, dy - 3.2, dx + damp_size, dy + 2.0)
rect("metal5", dx + 1.0, dy - 2.8, dx + damp_size - 1.0, dy - 1.4)
topvia1_array(dx + 5.0, dy - 2.1, 5)
via4_array(dx + 5.0, dy - 2.1, 3, 1)
descend("supply", dx + 5.0, dy - 1.9)

# TRACKS AND JOINS
# Each riser keeps clear of the Metal4 already drawn.
risers = list(descents)
joined = [net for net in UPPER_NETS if net in LOWER_NETS]
for net in joined:
    bottom, summit = lower_y[net] - 0.15, upper_y[net] + 0.15
    # VDD and VSS rise beside their few lower pins, away from the switches and their plates
    pins = lower_x[net] if net in ("VDD", "VSS") else upper_x[net] + lower_x[net]
    x = min(pins) - 0.6
    while any(abs(x - other) < 0.9 and bottom < high and low < summit for other, low, high in risers):
        x -= 0.9
    risers.append((x, bottom, summit))
    rect("metal4", x - 0.2, bottom, x + 0.2, summit)
    via3(x, lower_y[net])
    via3(x, upper_y[net])
    upper_x[net].append(x)
    lower_x[net].append(x)

ports = {"TUNE0", "TUNE1", "TUNE2", "TUNE3", "VDD", "VSS"}
left_edge = 0.0
for tracks, heights in ((upper_x, upper_y), (lower_x, lower_y)):
    for net, xs in tracks.items():
        if not xs:
            continue
        edge = net in ports and not (tracks is lower_x and net in ("VDD", "VSS"))
        start = left_edge if edge else min(xs) - 0.3
        rect("metal3", start, heights[net] - TRACK_WIDTH / 2, max(xs) + 0.3, heights[net] + TRACK_WIDTH / 2)
for net in ("TUNE0", "TUNE1", "TUNE2", "TUNE3"):
    label("metal3", net, left_edge + 0.3, lower_y[net])
for net in ("VDD", "VSS"):
    label("metal3", net, left_edge + 0.3, upper_y[net])

os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
layout.write(out)
print(f"wrote {out}: {top.dbbox().width():.1f} um by {top.dbbox().height():.1f} um")
