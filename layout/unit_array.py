"""Unit array layout"""

import os

import pya

OUTPUT = "build/layout/unit_array.gds"
UNITS = 15
COLUMN = 5.0
ROW = 12.3
TRACK = 0.6
BUS = 0.7
PAIR = 7.6

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("unit_array")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0)}
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def wire(metal, x1, y1, x2, y2, width=0.3):
    box(metal, min(x1, x2) - width / 2, min(y1, y2) - width / 2, max(x1, x2) + width / 2, max(y1, y2) + width / 2)


def via(lower, upper, x, y):
    for level in range(lower, upper):
        square(f"via{level}", x, y, 0.19)
        if level > lower:
            square(f"m{level}", x, y, 0.4)


def label(metal, text, x, y):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def nmos(w, l, fingers):
    return layout.create_cell("nmos", "SG13_dev", {"w": w, "l": l, "ng": fingers})


def rail(x1, x2, y):
    box("m1", x1, y, x2, y + 1.0)
    tap = layout.create_cell("ptap1", "SG13_dev", {"w": f"{x2 - x1 - 0.4:.2f}u", "l": "0.6u"})
    place(tap, x1 + 0.2, y + 0.2)


# Draw the kit devices once
segment = nmos("20u", "1.2u", "2")
cascode = nmos("100u", "0.2u", "10")
switch = nmos("40u", "0.13u", "4")

# Assign the matrix
# Every unit takes one cell of the lower-left quadrant and one of the lower-right, each with its
# mirror through the centre, and the four corners stay dummies. Far cells go with near ones so that
# the quadratic gradient also balances. The thermometer order alternates between the two ends of that list (0, 14, 1, 13, ...),
# so a residual gradient error alternates in sign from code to code instead of accumulating.
print("unit_array: assigning the 8x8 matrix")
spread = {(r, c): ((c - 3.5) * COLUMN) ** 2 + ((r - 3.5) * ROW) ** 2 for r in range(8) for c in range(8)}
left = sorted((cell for cell in spread if cell[0] < 4 and cell[1] < 4 and cell != (0, 0)), key=lambda cell: -spread[cell])
right = sorted((cell for cell in spread if cell[0] < 4 and cell[1] >= 4 and cell != (0, 7)), key=lambda cell: spread[cell])
order = [index for pair in zip(range(8), range(14, 6, -1)) for index in pair][:UNITS]
owner = {}
for unit, rank in enumerate(order):
    for r, c in (left[rank], right[rank]):
        owner[(r, c)] = owner[(7 - r, 7 - c)] = unit
for r in reversed(range(8)):
    print("  " + " ".join(f"{owner[(r, c)]:>2}" if (r, c) in owner else " d" for c in range(8)))

# Give each unit one Metal3 track in every column where it has a segment
tracks = {}
for c in range(8):
    for slot, unit in enumerate(sorted({owner[(r, c)] for r in range(8) if (r, c) in owner})):
        tracks[(unit, c)] = (c + 1) * COLUMN + 0.45 + slot * TRACK
bus_y = {unit: 10 * ROW + unit * BUS for unit in range(UNITS)}

# Place the segments, the outer ring being dummies
print("unit_array: drawing 100 source segments")
width = 9 * COLUMN + 3.46
for i in range(10):
    for j in range(10):
        x, y = j * COLUMN, i * ROW
        unit = owner.get((i - 1, j - 1))
        place(segment, x, y)
        box("poly", x + 0.34, y - 0.62, x + 3.12, y - 0.18)
        for offset in (0.64, 1.24, 2.22, 2.82):
            square("cont", x + offset, y - 0.47, 0.16)
        box("m1", x + 0.30, y - 0.62, x + 3.16, y - 0.32)
        for offset in (0.07, 3.23):
            box("m1", x + offset, y + 10, x + offset + 0.16, y + 10.3)
        if unit is None:
            box("m1", x + 1.65, y + 10, x + 1.81, y + 10.3)
            box("m1", x + 0.30, y - 1.0, x + 3.16, y - 0.32)
            continue
        for offset in (1.0, 2.46):
            via(1, 2, x + offset, y - 0.47)
        track = tracks[(unit, j - 1)]
        box("m1", x + 1.60, y + 4.8, x + 1.86, y + 5.2)
        via(1, 2, x + 1.73, y + 5)
        wire("m2", min(x + 1.73, track) - 0.2, y + 5, max(x + 1.73, track) + 0.2, y + 5)
        via(2, 3, track, y + 5)

# Strap the rails, vbn lines and drain tracks of the matrix
for i in range(11):
    rail(-0.8, width + 1.5, i * ROW - 2.0)
    via(1, 2, width + 0.9, i * ROW - 1.5)
for i in range(1, 9):
    wire("m2", -1.3, i * ROW - 0.47, 8 * COLUMN + 3.3, i * ROW - 0.47)
wire("m2", -1.3, ROW - 0.47, -1.3, 8 * ROW - 0.47, 0.6)
label("m2", "vbn", -1.3, 4 * ROW)
for (unit, c), x in tracks.items():
    lowest = min(r for r in range(8) if owner.get((r, c)) == unit)
    wire("m3", x, (lowest + 1) * ROW + 5, x, bus_y[unit])
    via(3, 4, x, bus_y[unit])

# Place the cascode and switch rows above the bus
print("unit_array: drawing the cascode and switch rows")
origin = width / 2 - (16 * PAIR + 6.1) / 2
row_left, row_right = origin - 1.6, origin + 16 * PAIR + 7.7
rail_a = bus_y[UNITS - 1] + 1.0
y_cascode = rail_a + 2.0
y_switch = y_cascode + 13.0
rail(row_left, row_right, rail_a)
rail(row_left, row_right, y_cascode + 11.0)
rail(row_left, row_right, y_switch + 11.0)
for x in (row_left + 0.4, row_right - 0.4):
    wire("m2", x, rail_a + 0.5, x, y_switch + 11.5, 0.6)
    for y in (rail_a, y_cascode + 11.0, y_switch + 11.0):
        via(1, 2, x, y + 0.5)
wire("m2", width + 0.9, -1.5, width + 0.9, rail_a + 0.5, 0.6)
via(1, 2, width + 0.9, rail_a + 0.5)
label("m2", "vss", width + 0.9, 4 * ROW)
wire("m3", origin + PAIR + 0.6, y_cascode + 10.41, origin + 15 * PAIR + 5.5, y_cascode + 10.41)
label("m3", "vbc", origin + PAIR + 0.6, y_cascode + 10.41)

# Lay the output rails as a twisted pair, so both have the same length and cross each other once
twist = origin + 8 * PAIR + 3.43
reach = 8 * PAIR + 2.8
low, high, middle = y_switch + 13.0, y_switch + 14.2, y_switch + 13.6
wire("m4", twist - reach, low, twist, low, 0.6)
wire("m4", twist, low, twist, high, 0.6)
wire("m4", twist, high, twist + reach, high, 0.6)
wire("m4", twist - reach, high, twist - 1.2, high, 0.6)
wire("m4", twist + 1.2, low, twist + reach, low, 0.6)
for x, y in ((twist - 1.2, high), (twist + 1.2, low)):
    via(4, 5, x, y)
    wire("m5", x, y, x, middle, 0.6)
wire("m5", twist - 1.2, middle, twist + 1.2, middle, 0.6)
label("m4", "outp", twist - reach, low)
label("m4", "outn", twist - reach, high)


def rail_height(net, x):
    return low if (x < twist) == (net == "outp") else high


for position in range(17):
    unit = position - 1 if 0 < position < 16 else None
    x, y = origin + position * PAIR, y_cascode

    # Strap the cascode
    place(cascode, x, y)
    box("poly", x + 0.34, y + 10.18, x + 5.76, y + 10.62)
    for finger in range(1, 9):
        square("cont", x + 0.44 + 0.58 * finger, y + 10.41, 0.16)
    box("m1", x + 0.30, y + 10.26, x + 5.80, y + 10.56)
    box("m1", x + 0.07, y - 0.62, x + 6.03, y - 0.32)
    for strip in range(0, 11, 1 if unit is None else 2):
        box("m1", x + 0.07 + 0.58 * strip, y - 0.32, x + 0.23 + 0.58 * strip, y)
    if unit is None:
        box("m1", x + 0.07, rail_a + 1.0, x + 6.03, y - 0.32)
        box("m1", x + 0.30, y + 10.26, x + 5.80, y + 11.0)
    else:
        for strip in range(1, 11, 2):
            box("m1", x + 0.60 + 0.58 * (strip - 1), y + 4.8, x + 0.86 + 0.58 * (strip - 1), y + 5.2)
            via(1, 2, x + 0.15 + 0.58 * strip, y + 5)
        wire("m2", x + 0.73, y + 5, x + 5.37, y + 5)
        for offset in (0.6, 5.5):
            via(1, 3, x + offset, y + 10.41)
        via(1, 5, x + 3.05, y - 0.47)
        wire("m5", x + 3.05, bus_y[unit], x + 3.05, y - 0.47)
        via(4, 5, x + 3.05, bus_y[unit])
        ends = [track for (owned, _), track in tracks.items() if owned == unit] + [x + 3.05]
        wire("m4", min(ends), bus_y[unit], max(ends), bus_y[unit])
        label("m4", f"src{unit}", min(ends), bus_y[unit])

    # Strap the switch pair above it
    y = y_switch
    for offset, net, gate in ((-0.29, "outp", "sw"), (4.05, "outn", "swb")):
        left_edge = x + offset
        place(switch, left_edge, y)
        box("poly", left_edge + 0.34, y + 10.18, left_edge + 2.0, y + 10.62)
        for cont_x in (0.66, 1.68):
            square("cont", left_edge + cont_x, y + 10.41, 0.16)
        box("m1", left_edge + 0.30, y + 10.26, left_edge + 2.04, y + 10.56)
        for strip in (0, 2, 4):
            box("m1", left_edge + 0.07 + 0.51 * strip, y - 0.62, left_edge + 0.23 + 0.51 * strip, y)
        for strip in (1, 3):
            box("m1", left_edge + 0.02 + 0.51 * strip, y + 4.8, left_edge + 0.28 + 0.51 * strip, y + 5.2)
            via(1, 2, left_edge + 0.15 + 0.51 * strip, y + 5)
        wire("m2", left_edge + 0.66, y + 5, left_edge + 1.68, y + 5)
        link = left_edge + 1.55
        via(2, 3, link, y + 5)
        wire("m3", link, y + 5, link, rail_height(net, link))
        via(3, 4, link, rail_height(net, link))
        if unit is None:
            box("m1", left_edge + 0.07, y - 1.0, left_edge + 2.27, y - 0.32)
            box("m1", left_edge + 0.30, y + 10.26, left_edge + 2.04, y + 11.0)
        else:
            via(1, 2, left_edge + 1.17, y + 10.41)
            wire("m2", left_edge + 1.17, y + 10.41, left_edge + 1.17, y + 15.5)
            label("m2", f"{gate}{unit}", left_edge + 1.17, y + 15.5)
    if unit is not None:
        box("m1", x - 0.22, y - 0.62, x + 6.32, y - 0.32)
        via(1, 2, x + 3.05, y - 0.47)
        wire("m2", x + 3.05, y_cascode + 5, x + 3.05, y - 0.47)
        label("m2", f"tail{unit}", x + 3.05, y_cascode + 11.5)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"unit_array: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
