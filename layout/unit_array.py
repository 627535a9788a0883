"""Unit array layout"""

import os

import pya

OUTPUT = "build/layout/unit_array.gds"
DROPS = "build/layout/unit_array_drops.spice"
UNITS = 15
UNIT_MA = 0.4
SEGMENT_MA = UNIT_MA / 4
COLUMN = 5.0
ROW = 12.3
SLOT = 0.5
PAIR = 7.6
BUS_PITCH = 1.8
BUS = 1.4
PITCH = 0.48
TOP_PITCH = 0.84

# Current-source matrix, top row first, r the mirror reference and d a dummy. Every unit holds one
# cell at each row distance and each column distance from the centre, on columns {1, 2, 4, 7} or
# {0, 3, 5, 6} and rows likewise. Its centroid, x2 and y2 then equal those of the whole matrix, and
# any ground or process profile that is even about the centre lines cancels. Under that rule xy
# cannot be levelled, so each block of 16 cells is the Latin square with the smallest xy spread
# and the thermometer order alternates its sign.
MATRIX = """
13  9  0  5  4  2 10 12
 7  1  8 14 11  6  d  3
 d  3 11  6  1 14  7  8
 2 12  4 10  9  5 13  0
 6 11  3  r  8  7 14  1
10  4 12  2  0 13  5  9
 5  0  9 13 12 10  2  4
14  8  1  7  3  d  6 11
"""

# Worst-case figures of the SG13G2 Process Specification, Rev. 1.2: sheet resistance at its maximum
# (section 2.13), via resistance at its maximum (section 2.14) and current-density limits (section 2.15)
SHEET = {"m1": 0.135, "m2": 0.103, "m3": 0.103, "m4": 0.103, "m5": 0.103, "tm1": 0.021}
VIA_OHM = {"via1": 20.0, "via2": 20.0, "via3": 20.0, "via4": 20.0, "topvia1": 4.0}
VIA_MA = {"via1": 0.4, "via2": 0.4, "via3": 0.4, "via4": 0.4, "topvia1": 1.4}


def limit_ma(metal, width):
    if metal == "m1":
        return 1.0 * width if width > 0.36 else 0.0
    if metal == "tm1":
        return 15.0 * width
    return 2.0 * width if width > 0.3 else 0.6


# Gradients for the systematic error: 1 mV/mm of threshold, 1% of unit current a mm at the
# sources' 1%/mV, and a bowl or saddle of 1% at 1 mm from the centre
PERCENT_PER_MV = 1.0
LINEAR = 1e-3
QUADRATIC = 1e-6

layout = pya.Layout()
layout.technology_name = "sg13g2"
top = layout.create_cell("unit_array")
LAYERS = {"activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
          "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
          "topvia1": (125, 0), "tm1": (126, 0)}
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


def grid(x1, y1, x2, y2, pitch, margin):
    columns = max(1, int((x2 - x1 - 2 * margin) / pitch) + 1)
    rows = max(1, int((y2 - y1 - 2 * margin) / pitch) + 1)
    x0 = (x1 + x2) / 2 - (columns - 1) * pitch / 2
    y0 = (y1 + y2) / 2 - (rows - 1) * pitch / 2
    return [(x0 + i * pitch, y0 + j * pitch) for i in range(columns) for j in range(rows)]


def vias(name, x1, y1, x2, y2):
    """Fill a box with cuts of one via layer, returning how many"""
    if name == "topvia1":
        points = grid(x1, y1, x2, y2, TOP_PITCH, 0.31)
    else:
        points = grid(x1, y1, x2, y2, PITCH, 0.145)
    for x, y in points:
        square(name, x, y, 0.42 if name == "topvia1" else 0.19)
    return len(points)


def stack(lower, upper, x1, y1, x2, y2):
    """Metal boxes from lower to upper with a via array between each pair"""
    cuts = []
    for level in range(lower, upper + 1):
        box(f"m{level}", x1, y1, x2, y2)
        if level < upper:
            cuts.append(vias(f"via{level}", x1, y1, x2, y2))
    return cuts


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
reference = nmos("20u", "1.2u", "2")
cascode = nmos("100u", "0.2u", "10")
switch = nmos("40u", "0.13u", "4")

# Read the matrix and check the distance classes of every unit
print("unit_array: reading the 8x8 matrix")
owner = {}
rows = [line.split() for line in MATRIX.strip().splitlines()]
for r in range(8):
    for c in range(8):
        text = rows[7 - r][c]
        owner[(r, c)] = int(text) if text.isdigit() else text
cells = {unit: [cell for cell, value in owner.items() if value == unit] for unit in range(UNITS)}
for unit, group in cells.items():
    assert sorted(abs(2 * r - 7) for r, _ in group) == [1, 3, 5, 7], f"unit {unit} rows"
    assert sorted(abs(2 * c - 7) for _, c in group) == [1, 3, 5, 7], f"unit {unit} columns"
    assert sum(2 * c - 7 for _, c in group) == 0 and sum(2 * r - 7 for r, _ in group) == 0, f"unit {unit} centroid"
reference_cell = next(cell for cell, value in owner.items() if value == "r")
for r in reversed(range(8)):
    print("  " + " ".join(f"{owner[(r, c)]:>2}" for c in range(8)))

# Give each unit a drain track in every column where it has a segment, iref and ref first
tracks = {}
for c in range(8):
    column = []
    if reference_cell[1] == c:
        column += ["iref", "ref"]
    column += sorted(value for (r, cc), value in owner.items() if cc == c and isinstance(value, int))
    for slot, name in enumerate(column):
        tracks[(name, c)] = (c + 1) * COLUMN + 0.45 + slot * SLOT
matrix_top = 10 * ROW
bus_y = {unit: matrix_top + 0.9 + unit * BUS_PITCH for unit in range(UNITS)}

# Matrix frame: rails between the rows, vss straps and vbn straps on both sides
right_edge = 9 * COLUMN + 3.46
strap_left = (-3.6, -0.6)
strap_right = (right_edge + 0.6, right_edge + 3.6)
vbn_x = (-4.3, right_edge + 4.3)

# Place the segments, the outer ring being dummies
print("unit_array: drawing 100 source segments")
for i in range(10):
    for j in range(10):
        x, y = j * COLUMN, i * ROW
        value = owner.get((i - 1, j - 1), "d")
        device = reference if value == "r" else segment
        place(device, x, y)

        # Find the drain and the outer source strips from the device's own width
        width = device.dbbox().width()
        middle = x + width / 2
        box("poly", x + 0.34, y - 0.62, x + 3.12, y - 0.18)
        for offset in (0.64, 1.24, 2.22, 2.82):
            square("cont", x + offset, y - 0.47, 0.16)
        box("m1", x + 0.30, y - 0.62, x + 3.16, y - 0.32)
        for strip in (x + 0.15, x + width - 0.15):
            box("m1", strip - 0.08, y + 10, strip + 0.08, y + 10.3)
        if value == "d":
            box("m1", middle - 0.08, y + 10, middle + 0.08, y + 10.3)
            box("m1", x + 0.30, y - 1.0, x + 3.16, y - 0.32)
            continue
        for offset in (1.0, 2.46):
            via(1, 2, x + offset, y - 0.47)
        drain = "ref" if value == "r" else value
        track = tracks[(drain, j - 1)]
        box("m1", middle - 0.13, y + 3.5, middle + 0.13, y + 6.5)
        box("m2", min(middle - 0.15, track - 0.13), y + 3.6, max(middle + 0.15, track + 0.13), y + 6.4)
        for offset in (-1.2, -0.72, -0.24, 0.24, 0.72, 1.2):
            via(1, 2, middle, y + 5 + offset)
            via(2, 3, track, y + 5 + offset)

        # Take the reference gate out on its own track, through a gap in the vbn line
        if value == "r":
            gate = tracks[("iref", j - 1)]
            box("m2", gate - 0.15, y - 0.62, x + 2.66, y - 0.32)
            via(2, 3, gate, y - 0.47)

# Strap the rails in Metal1 and Metal2 and feed them from both sides. Each rail widens into a
# Metal2 pad over the straps, up to the vbn line below, so the vias into the straps are arrays of
# a hundred or more cuts.
vss_middle = 5.5 * ROW - 1.5
strap_cuts = {}
for i in range(11):
    y = i * ROW - 2.0
    rail(strap_left[0], strap_right[1], y)
    box("m2", strap_left[0], y, strap_right[1], y + 1.0)
    vias("via1", strap_left[0] + 0.2, y, strap_right[1] - 0.2, y + 1.0)
    pad = y - 10.0 if i > 0 else y
    for x1, x2 in (strap_left, strap_right):
        box("m2", x1, pad, x2, y + 1.0)
        strap_cuts[i] = [vias(name, x1, pad, x2, y + 1.0) for name in ("via2", "via3", "via4")]
        strap_cuts[i].append(vias("topvia1", x1 + 0.32, pad, x2 - 0.32, y + 1.0))
for x1, x2 in (strap_left, strap_right):
    for metal in ("m3", "m4", "m5", "tm1"):
        box(metal, x1, -2.6, x2, 10 * ROW - 0.4)
    label("m5", "vss", (x1 + x2) / 2, vss_middle)

# Tie the gates of each row to vbn, leaving the reference's gate out
reference_x = (reference_cell[1] + 1) * COLUMN
for i in range(1, 9):
    y = i * ROW - 0.47
    if i - 1 == reference_cell[0]:
        wire("m2", vbn_x[0], y, reference_x - 0.45, y)
        wire("m2", reference_x + 4.85, y, vbn_x[1], y)
    else:
        wire("m2", vbn_x[0], y, vbn_x[1], y)
for x in vbn_x:
    wire("m2", x, ROW - 0.47, x, 8 * ROW - 0.47, 0.6)
label("m2", "vbn", vbn_x[0], 4 * ROW)

# Run the drain tracks to their buses in Metal3, doubled in Metal4 and Metal5 over the matrix,
# and the reference's two tracks out of the top
for (name, c), x in tracks.items():
    if name == "iref":
        start = (reference_cell[0] + 1) * ROW - 0.62
    else:
        start = (min(r for r in range(8) if owner[(r, c)] == name or (name == "ref" and owner[(r, c)] == "r")) + 1) * ROW + 3.6
    if isinstance(name, str):
        box("m3", x - 0.13, start, x + 0.13, matrix_top - 0.3)
        label("m3", name, x, matrix_top - 0.5)
        continue
    box("m3", x - 0.13, start, x + 0.13, bus_y[name] + BUS / 2 - 0.05)
    for metal in ("m4", "m5"):
        box(metal, x - 0.13, start, x + 0.13, matrix_top - 0.3)
    vias("via3", x - 0.13, start, x + 0.13, matrix_top - 0.3)
    vias("via4", x - 0.13, start + 0.24, x + 0.13, matrix_top - 0.54)
    vias("via3", x - 0.13, bus_y[name] - BUS / 2, x + 0.13, bus_y[name] + BUS / 2)

# Place the cascode and switch rows above the bus
print("unit_array: drawing the cascode and switch rows")
origin = right_edge / 2 - (16 * PAIR + 6.1) / 2
row_left, row_right = origin - 1.6, origin + 16 * PAIR + 7.7
rail_a = bus_y[UNITS - 1] + 1.7
y_cascode = rail_a + 3.5
y_switch = y_cascode + 13.0
rail(row_left, row_right, rail_a)
rail(row_left, row_right, y_cascode + 11.0)
rail(row_left, row_right, y_switch + 11.0)
for x in (row_left + 0.4, row_right - 0.4):
    wire("m2", x, rail_a + 0.5, x, y_switch + 11.5, 0.6)
    for y in (rail_a, y_cascode + 11.0, y_switch + 11.0):
        via(1, 2, x, y + 0.5)
for x1, x2 in (strap_left, strap_right):
    x = (x1 + x2) / 2
    wire("m3", x, 10 * ROW - 1.0, x, rail_a + 0.5, 0.6)
    via(1, 3, x, rail_a + 0.5)
wire("m3", origin + PAIR + 0.6, y_cascode + 10.41, origin + 15 * PAIR + 5.5, y_cascode + 10.41)
label("m3", "vbc", origin + PAIR + 0.6, y_cascode + 10.41)

# Output rails: two TopMetal1 bands over the switch row, outp low on the left and high on the
# right, so both rails have the same length. outp crosses in TopMetal1 and outn under it in a
# wide Metal5 bridge, and both pins sit at the twist, so each half feeds its own end.
twist = origin + 8 * PAIR + 3.05
band_low = (y_switch - 0.9, y_switch + 4.1)
band_high = (y_switch + 5.74, y_switch + 10.74)
plate_low = (y_switch + 0.1, y_switch + 3.8)
plate_high = (y_switch + 6.04, y_switch + 9.62)
left_end, right_end = origin - 0.6, origin + 16 * PAIR + 6.7
box("tm1", left_end, band_low[0], twist + 1.0, band_low[1])
box("tm1", twist - 1.0, band_low[0], twist + 1.0, band_high[1])
box("tm1", twist - 1.0, band_high[0], right_end, band_high[1])
box("tm1", left_end, band_high[0], twist - 2.64, band_high[1])
box("tm1", twist + 2.64, band_low[0], right_end, band_low[1])
bridge = [(twist - 8.4, y_switch + 4.34, twist + 3.04, y_switch + 10.14),
          (twist - 0.9, y_switch + 0.1, twist + 3.04, y_switch + 10.14),
          (twist - 0.9, band_low[0], twist + 8.4, y_switch + 5.6)]
for x1, y1, x2, y2 in bridge:
    box("m5", x1, y1, x2, y2)
bridge_cuts = [vias("topvia1", twist - 8.4, band_high[0] + 0.32, twist - 2.64 - 0.32, y_switch + 10.14),
               vias("topvia1", twist + 2.64 + 0.32, band_low[0] + 0.32, twist + 8.4, band_low[1] - 0.32)]
label("tm1", "outp", twist, y_switch + 4.9)
label("m5", "outn", twist + 2.0, y_switch + 4.9)


def band(net, x):
    return (plate_low, band_low) if (x < twist) == (net == "outp") else (plate_high, band_high)


drain_cuts = {}
for position in range(17):
    unit = position - 1 if 0 < position < 16 else None
    x, y = origin + position * PAIR, y_cascode

    # Strap the cascode
    place(cascode, x, y)
    box("poly", x + 0.34, y + 10.18, x + 5.76, y + 10.62)
    for finger in range(1, 9):
        square("cont", x + 0.44 + 0.58 * finger, y + 10.41, 0.16)
    box("m1", x + 0.30, y + 10.26, x + 5.80, y + 10.56)
    for strip in range(0, 11, 1 if unit is None else 2):
        box("m1", x + 0.07 + 0.58 * strip, y - 0.32, x + 0.23 + 0.58 * strip, y)
    if unit is None:
        box("m1", x + 0.07, y - 0.62, x + 6.03, y - 0.32)
        box("m1", x + 0.07, rail_a + 1.0, x + 6.03, y - 0.32)
        box("m1", x + 0.30, y + 10.26, x + 5.80, y + 11.0)
    else:
        # Take the tail from five drains and the source from a bar under the device
        source_cuts = stack(1, 5, x + 0.07, y - 2.0, x + 6.03, y - 0.32)
        for strip in range(1, 11, 2):
            box("m1", x + 0.02 + 0.58 * strip, y + 4.5, x + 0.28 + 0.58 * strip, y + 5.5)
            for offset in (-0.24, 0.24):
                via(1, 2, x + 0.15 + 0.58 * strip, y + 5 + offset)
        box("m2", x + 0.5, y + 4.6, x + 5.6, y + 5.4)
        for offset in (0.6, 5.5):
            via(1, 3, x + offset, y + 10.41)

        # Run the source link up in Metal5 from the unit's bus
        link = x + 3.05
        box("m5", link - 0.8, bus_y[unit] - BUS / 2, link + 0.8, y - 0.32)
        box("m5", link - 1.5, bus_y[unit] - BUS / 2, link + 1.5, bus_y[unit] + BUS / 2)
        box("m4", link - 1.5, bus_y[unit] - BUS / 2, link + 1.5, bus_y[unit] + BUS / 2)
        bus_cuts = vias("via4", link - 1.5, bus_y[unit] - BUS / 2, link + 1.5, bus_y[unit] + BUS / 2)
        ends = [track for (name, _), track in tracks.items() if name == unit] + [link]
        box("m4", min(ends) - 0.15, bus_y[unit] - BUS / 2, max(ends) + 0.15, bus_y[unit] + BUS / 2)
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

        # Double every strip in Metal2, the drains up to Metal4, so no finger strip carries the current
        for strip in range(5):
            strip_x = left_edge + 0.15 + 0.51 * strip
            bottom = y - 0.3 if strip % 2 == 0 else y + 0.1
            box("m1", strip_x - 0.13, y, strip_x + 0.13, y + 10.0)
            box("m2", strip_x - 0.13, bottom, strip_x + 0.13, y + 9.75)
            strip_cuts = vias("via1", strip_x - 0.13, y + 0.1, strip_x + 0.13, y + 9.75)
            if strip % 2 == 1:
                box("m3", strip_x - 0.13, y + 0.1, strip_x + 0.13, y + 9.75)
                box("m4", strip_x - 0.13, y + 0.1, strip_x + 0.13, y + 9.75)
                vias("via2", strip_x - 0.13, y + 0.1, strip_x + 0.13, y + 9.75)
                vias("via3", strip_x - 0.13, y + 0.34, strip_x + 0.13, y + 9.51)

        # Land the drains on their band through a Metal5 plate
        plate, metal = band(net, left_edge + 1.17)
        box("m5", left_edge + 0.3, plate[0], left_edge + 2.04, plate[1])
        cuts = [vias("via4", left_edge + 0.66 - 0.13, plate[0], left_edge + 0.66 + 0.13, plate[1]),
                vias("via4", left_edge + 1.68 - 0.13, plate[0], left_edge + 1.68 + 0.13, plate[1])]

        # Plates inside the bridge reach the band through the bridge's own cuts
        inside_bridge = any(x1 - 0.01 <= left_edge + 0.3 and left_edge + 2.04 <= x2 + 0.01 and y1 <= plate[0] and plate[1] <= y2
                            for x1, y1, x2, y2 in bridge)
        if not inside_bridge:
            cuts.append(vias("topvia1", left_edge + 0.3, max(plate[0], metal[0] + 0.32), left_edge + 2.04, min(plate[1], metal[1] - 0.32)))
        drain_cuts[(position, net)] = (sum(cuts[:2]), cuts[2] if len(cuts) > 2 else 0)

        for strip in (0, 2, 4):
            box("m1", left_edge + 0.07 + 0.51 * strip, y - 0.62, left_edge + 0.23 + 0.51 * strip, y)
        if unit is None:
            box("m1", left_edge + 0.07, y - 1.0, left_edge + 2.27, y - 0.32)
            box("m1", left_edge + 0.30, y + 10.26, left_edge + 2.04, y + 11.0)
        else:
            via(1, 2, left_edge + 1.17, y + 10.41)
            wire("m2", left_edge + 1.17, y + 10.41, left_edge + 1.17, y + 15.5)
            label("m2", f"{gate}{unit}", left_edge + 1.17, y + 15.5)
    if unit is not None:
        box("m1", x - 0.22, y - 0.62, x + 6.32, y - 0.32)
        box("m2", x - 0.27, y - 0.76, x + 6.37, y - 0.3)
        box("m2", x + 2.75, y_cascode + 4.6, x + 3.35, y - 0.3)
        label("m2", f"tail{unit}", x + 3.05, y_cascode + 11.5)

# Write the GDS
os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"unit_array: wrote {OUTPUT}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")


# Rail drops and current densities
# Each part is checked against its density limit and its drop is summed along the path to the
# farthest device. Vias are lumped in parallel and every wire takes the full current that reaches
# it, so the drops are upper bounds.
table = []


def part(rail, name, metal, width, length, current, cuts=None, via_name=None, drop=None):
    squares = length / width if width else 0.0
    if drop is None:
        drop = current * squares * SHEET[metal] if metal else 0.0
        if cuts:
            drop += current * VIA_OHM[via_name] / cuts
    limit = limit_ma(metal, width) if metal else VIA_MA[via_name] * cuts
    if cuts and metal:
        limit = min(limit, VIA_MA[via_name] * cuts)
    assert current <= limit + 1e-9, f"{rail} {name}: {current:.2f} mA over its {limit:.2f} mA limit"
    table.append((rail, name, metal or via_name, width, squares, cuts or 0, current, limit, drop))
    return drop


def ladder(feed, loads, metal, width):
    """Drop to the farthest load on a wire fed at one point, loads as (position, mA)"""
    loads = sorted(loads, key=lambda load: abs(load[0] - feed))
    drop, position, remaining = 0.0, feed, sum(current for _, current in loads)
    for x, current in loads:
        drop += remaining * abs(x - position) / width * SHEET[metal]
        position, remaining = x, remaining - current
    return drop, abs(loads[-1][0] - feed), sum(current for _, current in loads)


# Switch drain, from the finger strips to the band
strip_length = 9.65
run = strip_length - (plate_high[1] - plate_high[0])
via_counts = drain_cuts[(1, "outp")]
stack_drop = sum([
    part("switch drain", "via1 columns", None, 0, 0, UNIT_MA, 2 * strip_cuts, "via1"),
    part("switch drain", "via2 columns", None, 0, 0, UNIT_MA, 2 * strip_cuts, "via2"),
    part("switch drain", "via3 columns", None, 0, 0, UNIT_MA, 2 * (strip_cuts - 1), "via3"),
    part("switch drain", "via4 to plate", None, 0, 0, UNIT_MA, via_counts[0], "via4"),
    part("switch drain", "topvia1 to band", None, 0, 0, UNIT_MA, via_counts[1], "topvia1"),
    part("switch drain", "strip run, 3 layers", "m2", 0.26, run, UNIT_MA / 2,
         drop=UNIT_MA / 2 * run / strip_length * run / 0.26 * SHEET["m2"] / 3 / 2),
])

# outp, fed at the twist: each half of the band, then the jog to the pin
band_width = band_low[1] - band_low[0]
switch_x = {(position, net): origin + position * PAIR + (0.88 if net == "outp" else 5.22)
            for position in range(1, 16) for net in ("outp", "outn")}
outp_far = 0.0
for side in (-1, 1):
    loads = [(x, UNIT_MA) for (position, net), x in switch_x.items() if net == "outp" and (x - twist) * side > 0]
    drop, length, current = ladder(twist, loads, "tm1", band_width)
    drop = part("outp", f"band, {'left' if side < 0 else 'right'} half", "tm1", band_width, length, current, drop=drop)
    drop += part("outp", f"jog, {'left' if side < 0 else 'right'} half", "tm1", 2.0, 3.35, current)
    outp_far = max(outp_far, drop + stack_drop)

# outn, fed on the bridge: each band half to its topvia1 array, then the Metal5 bridge to the pin
outn_far = 0.0
arrays = {-1: (twist - 5.68, bridge_cuts[0], bridge[0][3] - bridge[0][1]), 1: (twist + 5.68, bridge_cuts[1], bridge[2][3] - bridge[2][1])}
for side, (array_x, cuts, height) in arrays.items():
    name = "left" if side < 0 else "right"
    loads = [(x, UNIT_MA) for (position, net), x in switch_x.items() if net == "outn" and (x - twist) * side > 0]
    drop, length, current = ladder(array_x, [load for load in loads if abs(load[0] - twist) > 4.5], "tm1", band_width)
    drop = part("outn", f"band, {name} half", "tm1", band_width, length, current, drop=drop)
    drop += part("outn", f"topvia1 array, {name}", None, 0, 0, current, cuts, "topvia1")
    current = sum(load[1] for load in loads)
    drop += part("outn", f"bridge run, {name}", "m5", height, abs(array_x - (twist + 1.07)), current)
    drop += part("outn", f"bridge drop, {name}", "m5", bridge[1][2] - bridge[1][0], 3.35, current)
    outn_far = max(outn_far, drop + stack_drop)

# vss: rails of Metal1 and Metal2 fed at both straps, straps fed at the middle of the loaded rails
rail_ohm = 1 / (1 / SHEET["m1"] + 1 / SHEET["m2"])
strap_width = strap_left[1] - strap_left[0]
strap_ohm = 1 / (3 / SHEET["m3"] + 1 / SHEET["tm1"]) / strap_width
ends = ((strap_left[0] + strap_left[1]) / 2, (strap_right[0] + strap_right[1]) / 2)
span = ends[1] - ends[0]
loads = {i: [] for i in range(11)}
for (r, c), value in owner.items():
    if value != "d":
        for offset in (0.15, 3.31):
            loads[r + 2].append(((c + 1) * COLUMN + offset, SEGMENT_MA / 2))
entry_ohm = sum(VIA_OHM[name] / cuts for name, cuts in zip(("via2", "via3", "via4", "topvia1"), strap_cuts[5]))
share = {i: [sum(current * (ends[1] - x) / span for x, current in loads[i]),
             sum(current * (x - ends[0]) / span for x, current in loads[i])] for i in loads}
rail_y = {i: i * ROW - 1.5 for i in loads}


def strap_volts(side, i):
    return sum(share[k][side] * strap_ohm * min(abs(rail_y[i] - vss_middle), abs(rail_y[k] - vss_middle))
               for k in loads if (rail_y[k] - vss_middle) * (rail_y[i] - vss_middle) > 0)


def ground(i, x):
    left, right = (strap_volts(side, i) + share[i][side] * entry_ohm for side in (0, 1))
    volts = left + (right - left) * (x - ends[0]) / span
    for position, current in loads[i]:
        volts += current * rail_ohm * (min(x, position) - ends[0]) * (ends[1] - max(x, position)) / span
    return volts


cell_ground = {cell: (ground(cell[0] + 2, (cell[1] + 1) * COLUMN + 0.15) + ground(cell[0] + 2, (cell[1] + 1) * COLUMN + 3.31)) / 2
               for cell, value in owner.items() if value != "d"}
vss_far = max(cell_ground.values())
half_strap = sum(share[k][0] for k in loads if rail_y[k] > vss_middle)
part("vss", "rail, Metal1 and Metal2", "m1", 1.0, span / 2, max(max(pair) for pair in share.values()),
     drop=max(cell_ground[cell] - strap_volts(0, cell[0] + 2) - share[cell[0] + 2][0] * entry_ohm for cell in cell_ground))
part("vss", "rail into strap", None, 0, 0, max(max(pair) for pair in share.values()), strap_cuts[5][0], "via2",
     drop=max(max(pair) for pair in share.values()) * entry_ohm)
part("vss", "strap, 4 layers, each half", "m3", strap_width, max(abs(y - vss_middle) for y in rail_y.values()), half_strap,
     drop=max(strap_volts(side, i) for side in (0, 1) for i in loads))

# Source link, from the cascode source to the farthest segment drain
riser = {unit: y_cascode - 0.32 - bus_y[unit] for unit in range(UNITS)}
common = sum([
    part("source link", "cascode source stack", None, 0, 0, UNIT_MA, min(source_cuts), "via1",
         drop=sum(UNIT_MA * VIA_OHM[name] / cuts for name, cuts in zip(("via1", "via2", "via3", "via4"), source_cuts))),
    part("source link", "Metal5 riser, longest", "m5", 1.6, max(riser.values()), UNIT_MA),
    part("source link", "riser into bus", None, 0, 0, UNIT_MA, bus_cuts, "via4"),
])
link_far, bus_far, track_far = 0.0, 0.0, 0.0
for unit in range(UNITS):
    x = origin + (unit + 1) * PAIR + 3.05
    unit_tracks = sorted(((track, c) for (name, c), track in tracks.items() if name == unit), key=lambda t: abs(t[0] - x))
    position, remaining, bus_drop = x, UNIT_MA, 0.0
    for track, c in unit_tracks:
        bus_drop += remaining * abs(track - position) / BUS * SHEET["m4"]
        position, remaining = track, remaining - SEGMENT_MA
        lowest = min(r for r in range(8) if owner[(r, c)] == unit)
        track_drop = SEGMENT_MA * ((matrix_top - (lowest + 1) * ROW - 5) / 0.26 * SHEET["m3"] / 3
                                   + (bus_y[unit] - matrix_top) / 0.26 * SHEET["m3"]
                                   + sum(VIA_OHM[name] / cuts for name, cuts in (("via1", 6), ("via2", 6), ("via3", 3))))
        bus_far, track_far = max(bus_far, bus_drop), max(track_far, track_drop)
        link_far = max(link_far, common + bus_drop + track_drop)
part("source link", "bus, worst unit", "m4", BUS, 0, UNIT_MA, drop=bus_far)
part("source link", "drain track, worst", "m3", 0.26, 0, SEGMENT_MA, 6, "via2", drop=track_far)

# Tail link, from the switch sources to the cascode drains
tail_far = sum([
    part("tail link", "switch source strips", None, 0, 0, UNIT_MA, 3 * strip_cuts, "via1"),
    part("tail link", "Metal2 bar", "m2", 0.46, 2.2, UNIT_MA),
    part("tail link", "Metal2 riser", "m2", 0.6, y_switch - 0.3 - (y_cascode + 5.4), UNIT_MA),
    part("tail link", "drain collector", "m2", 0.8, 2.3, UNIT_MA / 2),
    part("tail link", "cascode drain vias", None, 0, 0, UNIT_MA, 10, "via1"),
])

print()
print(f"{'rail':<13} {'part':<26} {'layer':<8} {'w um':>6} {'squares':>8} {'vias':>5} {'worst mA':>9} {'limit mA':>9} {'drop mV':>8}")
for rail_name, name, metal, width, squares, cuts, current, limit, drop in table:
    width = f"{width:6.2f}" if width else "     -"
    squares = f"{squares:8.1f}" if squares else "       -"
    print(f"{rail_name:<13} {name:<26} {metal:<8} {width} {squares} {cuts or '-':>5} {current:>9.2f} {limit:>9.2f} {drop:>8.2f}")
far = {"outp": outp_far, "outn": outn_far, "vss": vss_far, "source_link": link_far, "tail_link": tail_far}
print()
print("farthest device below (above for vss and links) its pin, maximum sheet and via resistance:")
for name, volts in far.items():
    print(f"  {name:<12} {volts:6.2f} mV")
with open(DROPS, "w") as stream:
    stream.write("* drops of the drawn unit array to its farthest device, maximum sheet and via resistance (layout/unit_array.py)\n")
    for name, volts in far.items():
        stream.write(f".param drop_{name} = {volts / 1000:.4g}\n")
print(f"unit_array: wrote {DROPS}")

# Systematic unit error from the drawn placement, against the mean unit
print()
print("systematic unit error: linear 1%/mm in the worst direction, bowl and saddle 1%/mm2 about the centre,")
print(f"drawn ground at {PERCENT_PER_MV:.0f}%/mV of source voltage; moments are means over the unit's four cells")
moments = {}
for unit, group in cells.items():
    points = [((c - 3.5) * COLUMN, (r - 3.5) * ROW) for r, c in group]
    moments[unit] = [round(sum(x for x, _ in points) / 4, 6) + 0.0, round(sum(y for _, y in points) / 4, 6) + 0.0,
                     sum(x * x for x, _ in points) / 4,
                     sum(y * y for _, y in points) / 4, sum(x * y for x, y in points) / 4,
                     sum(cell_ground[cell] for cell in group) / 4]
mean = [sum(values[k] for values in moments.values()) / UNITS for k in range(6)]
print(f"{'unit':>4} {'x um':>6} {'y um':>6} {'x2 um2':>8} {'y2 um2':>8} {'xy um2':>8} {'linear %':>9} {'bowl %':>9} {'saddle %':>9} {'ground %':>9} {'total %':>9}")
worst = 0.0
for unit, (x, y, x2, y2, xy, volts) in moments.items():
    linear = LINEAR * (x * x + y * y) ** 0.5
    bowl = QUADRATIC * (x2 + y2 - mean[2] - mean[3])
    saddle = QUADRATIC * (xy - mean[4])
    ground_error = -PERCENT_PER_MV * (volts - mean[5])
    total = linear + bowl + saddle + ground_error
    worst = max(worst, abs(total))
    print(f"{unit:>4} {x:>6.2f} {y:>6.2f} {x2:>8.1f} {y2:>8.1f} {xy:>8.1f} {linear:>9.5f} {bowl:>9.5f} {saddle:>9.5f} {ground_error:>9.5f} {total:>9.5f}")
gain = -PERCENT_PER_MV * (mean[5] - cell_ground[reference_cell])
print(f"worst unit error {worst:.5f}%, mean unit against the reference segment {gain:+.4f}% (ground {cell_ground[reference_cell]:.3f} mV under it)")
