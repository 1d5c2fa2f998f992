import os
import sys

import klayout.db as db

OUTPUT = sys.argv[1] if len(sys.argv) > 1 else "build/gds/cap_array.gds"

METAL2, VIA2, METAL3, VIA3, METAL4, VIA4, METAL5 = (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0)
MIM, VMIM, TOPVIA1, TOPMETAL1 = (36, 0), (129, 0), (125, 0), (126, 0)
PIN, TEXT = 2, 25

# capacitor sizes, as in the schematic
UNIT = 6.0
BRIDGE = 7.24
TRIM = 2.5

# unit cell. The bottom plate reaches 1.2 um past the MIM on its left, so that its
# via4 keeps the kit's 0.81 um from the MIM (MIM.i).
PITCH_X = 10.0
PITCH_Y = 11.6
PLATE_RIM = 0.6
PLATE_VIA_SIDE = 1.2
VIA_OFFSET = 0.95
SLOT = 0.6
BORDER = 2.0
STRAP = 2.0
TRACK = 0.5
TRACK_Y = (0.5, 2.1, 3.7, 5.3)

# top plate and bottom plate of each kind of unit
TOP = {"M": "vx", "A": "vx", "L": "vl", "V": "vl", "N": "vn", "D": "vssa"}
BOTTOM = {"M3": "bm3", "M2": "bm2", "M1": "bm1", "M0": "bm0", "MI": "bi",
          "L3": "bl3", "L2": "bl2", "L1": "bl1", "L0": "bl0"}

# rows from the top, end columns added at both ends. The two MSB rows and the two
# LSB rows between them share one centre, the middle of the vl strap, and every bit
# is point-symmetric about it; bm0 and bi make up one symmetric pair.
VN_UNITS = 31
vn_cells = ["N"] * VN_UNITS + ["D"] * (32 - VN_UNITS)
ROWS = [
    ["D"] * 8,
    ["A"] * 5 + ["D"] * 3,
    ["M3", "M2", "M3", "M1", "M0", "M3", "M2", "M3"],
    ["L3", "L2", "L3", "L1", "L0", "L3", "L2", "L3"],
    ["L3", "L2", "L3", "V", "L1", "L3", "L2", "L3"],
    ["M3", "M2", "M3", "MI", "M1", "M3", "M2", "M3"],
    ["D"] * 3 + ["A"] * 5,
    vn_cells[0:8],
    vn_cells[8:16],
    vn_cells[16:24],
    vn_cells[24:32],
    ["D"] * 8,
]

# A unit's top plate fringes onto its neighbours' bottom plates, so every MSB and LSB
# unit has a plate of its own top net on both sides: the MSB rows end in attenuation
# units, and the LSB rows end in vl dummies (top plate on vl, bottom plate on vssa),
# as does the LSB half's spare place.
END = {"M": "A", "L": "V"}
ROWS = [[END.get(row[0][0], "D")] + row + [END.get(row[-1][0], "D")] for row in ROWS]
COLUMNS = len(ROWS[0])

# one TopMetal1 line in every gap between rows: a strap of the rows' own top plate,
# or a vssa shield between rows of different top plates
GAPS = ["vssa", "vx", "vssa", "vl", "vssa", "vx", "vssa", "vn", "vssa", "vn", "vssa"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("cap_array")
regions = {}


def region(layer):
    return regions.setdefault(layer, db.Region())


def box(layer, x0, y0, x1, y1):
    region(layer).insert(db.Box(round(x0 * 1000), round(y0 * 1000), round(x1 * 1000), round(y1 * 1000)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, name, x0, y0, x1, y1):
    box((layer[0], PIN), x0, y0, x1, y1)
    for purpose in (PIN, TEXT):
        position = db.DTrans(db.DVector((x0 + x1) / 2, (y0 + y1) / 2))
        top.shapes(layout.layer(layer[0], purpose)).insert(db.DText(name, position))


def snap(value):
    return round(value / 0.005) * 0.005


def capacitor(x, y, width, height):
    """MIM with its Vmim array and TopMetal1 plate; returns the plate's outline."""
    box(MIM, x, y, x + width, y + height)
    count_x = int((width - 0.72 + 0.84) / 1.26 + 1e-6)
    count_y = int((height - 0.72 + 0.84) / 1.26 + 1e-6)
    span_x = count_x * 1.26 - 0.84
    span_y = count_y * 1.26 - 0.84
    x0 = snap(x + (width - span_x) / 2)
    y0 = snap(y + (height - span_y) / 2)
    for i in range(count_x):
        for j in range(count_y):
            box(VMIM, x0 + i * 1.26, y0 + j * 1.26, x0 + i * 1.26 + 0.42, y0 + j * 1.26 + 0.42)
    plate = [x0 - 0.42, y0 - 0.42, x0 + span_x + 0.42, y0 + span_y + 0.42]
    for low, high in ((0, 2), (1, 3)):
        if plate[high] - plate[low] < 1.64:
            middle = (plate[low] + plate[high]) / 2
            plate[low], plate[high] = snap(middle - 0.82), snap(middle + 0.82)
    box(TOPMETAL1, *plate)
    return plate


def via_stack(x, y):
    square(VIA4, x, y, 0.19)
    square(METAL4, x, y, 0.5)
    square(VIA3, x, y, 0.19)


def unit_x(column):
    return column * PITCH_X


def unit_y(row):
    return (len(ROWS) - 1 - row) * PITCH_Y


def gap_y(gap):
    return unit_y(gap) - (PITCH_Y - UNIT) / 2


ARRAY_LEFT = unit_x(0) - PLATE_VIA_SIDE - SLOT - BORDER
ARRAY_RIGHT = unit_x(COLUMNS - 1) + UNIT + PLATE_RIM + SLOT + BORDER
ARRAY_BOTTOM = unit_y(len(ROWS) - 1) - PLATE_RIM - SLOT - BORDER
ARRAY_TOP = unit_y(0) + UNIT + PLATE_RIM + SLOT + BORDER
SLOT_CENTRE = PLATE_VIA_SIDE + (PITCH_X - UNIT - PLATE_VIA_SIDE - PLATE_RIM) / 2
CENTRE_Y = snap(gap_y(GAPS.index("vl")))

BRIDGE_X = snap(ARRAY_LEFT - SLOT - PLATE_RIM - BRIDGE)
BRIDGE_Y = snap(CENTRE_Y - BRIDGE / 2)
TRUNK_LEFT = BRIDGE_X - 4.0
TRUNK_RIGHT = BRIDGE_X - 2.0

# the trunks keep 4 um from the array, so that the top plates of its last column do
# not reach them
BUSES = ["bm3", "bm2", "bm1", "bm0", "bi", "bl3", "bl2", "bl1", "bl0"]
TRUNK_X = {net: ARRAY_RIGHT + 4.3 + 1.5 * index for index, net in enumerate(BUSES)}
TRIM_ROWS = [["T2", "T1", "T0", "T2"], ["T2", "T1", "T2"]]
TRIM_PITCH = 6.0
TRIM_LEFT = TRUNK_X["bl0"] + 2.0
TRIM_RIGHT = TRIM_LEFT + PLATE_VIA_SIDE + SLOT + 3 * TRIM_PITCH + TRIM + PLATE_RIM + SLOT + 1.0
TRIM_TOP = CENTRE_Y + STRAP / 2 + 2 * SLOT + PLATE_RIM + TRIM + 2 * PLATE_RIM + 1.0
TRIM_BOTTOM = 2 * CENTRE_Y - TRIM_TOP
for index, net in enumerate(("tb2", "tb1", "tb0")):
    TRUNK_X[net] = TRIM_RIGHT + 1.3 + 1.5 * index


# main array. Bottom plates are islands in a vssa mesh, and those on vssa join it by
# a neck, so that no Metal5 is wider than the 30 um that would need slits.
holes = db.Region()
necks = db.Region()
tracks = {}
track_start = {}
track_y = {}
for row, cells in enumerate(ROWS):
    y = unit_y(row)
    strap_gap = None
    for gap in (row - 1, row):
        if 0 <= gap < len(GAPS) and GAPS[gap] != "vssa":
            strap_gap = gap
    shield_gap = row if row < len(GAPS) and GAPS[row] == "vssa" else row - 1
    for column, kind in enumerate(cells):
        x = unit_x(column)
        plate = capacitor(x, y, UNIT, UNIT)
        top_net = TOP[kind[0]]
        bottom_net = BOTTOM.get(kind, "vssa")
        gap = strap_gap if top_net != "vssa" else shield_gap
        assert GAPS[gap] == top_net, (row, column, kind)
        middle = x + UNIT / 2
        stub_y = gap_y(gap)
        box(TOPMETAL1, middle - STRAP / 2, min(stub_y, plate[1]), middle + STRAP / 2, max(stub_y, plate[3]))

        outline = (x - PLATE_VIA_SIDE, y - PLATE_RIM, x + UNIT + PLATE_RIM, y + UNIT + PLATE_RIM)
        box(METAL5, *outline)
        holes.insert(db.Box(*[round(v * 1000) for v in outline]).enlarged(round(SLOT * 1000)))
        if bottom_net == "vssa":
            necks.insert(db.Box(round((outline[0] - SLOT) * 1000), round((y + 2) * 1000),
                                round(outline[0] * 1000), round((y + 4) * 1000)))
        else:
            indexes = tracks.setdefault(row, {})
            index = indexes.setdefault(bottom_net, len(indexes))
            track_y[(row, index)] = y + TRACK_Y[index]
            via_stack(x - VIA_OFFSET, y + TRACK_Y[index])
            track_start.setdefault((row, bottom_net), x - VIA_OFFSET)

frame = db.Region(db.Box(round(ARRAY_LEFT * 1000), round(ARRAY_BOTTOM * 1000),
                         round(ARRAY_RIGHT * 1000), round(ARRAY_TOP * 1000)))
region(METAL5).insert(frame - holes + necks)

# Metal4 on vssa under the slots round every unit of the bus rows, tied up to the mesh.
# Through a bare slot a Metal3 track couples to the top plates by about 0.014 fF, and a
# bus of few units crosses more slots for each unit, which spread the rollover steps.
shield = db.Region()
for row in tracks:
    y = unit_y(row)
    shield.insert(db.Box(round((unit_x(0) - PLATE_VIA_SIDE - SLOT) * 1000), round((y - PLATE_RIM - SLOT) * 1000),
                         round(ARRAY_RIGHT * 1000), round((y + UNIT + PLATE_RIM + SLOT) * 1000)))
    for column in range(COLUMNS):
        x = unit_x(column)
        shield -= db.Region(db.Box(round((x - PLATE_VIA_SIDE + 0.2) * 1000), round((y - PLATE_RIM + 0.2) * 1000),
                                   round((x + UNIT + PLATE_RIM - 0.2) * 1000), round((y + UNIT + PLATE_RIM - 0.2) * 1000)))
    for column in range(1, COLUMNS + 1):
        middle = unit_x(column) - SLOT_CENTRE if column < COLUMNS else (ARRAY_RIGHT - BORDER / 2)
        for step in range(5):
            square(VIA4, middle, y + 0.3 + 1.5 * step, 0.19)
region(METAL4).insert(shield - region(METAL4).sized(210))

# shields on vssa, tied to the mesh below in every column slot
for gap, net in enumerate(GAPS):
    if net != "vssa":
        continue
    y = gap_y(gap)
    box(TOPMETAL1, ARRAY_LEFT + 0.6, y - STRAP / 2, ARRAY_RIGHT - 0.6, y + STRAP / 2)
    for column in range(COLUMNS + 1):
        square(TOPVIA1, unit_x(column) - SLOT_CENTRE, y, 0.42)

# bridge left of the array at the height of the vl strap, its Metal5 plate on vx
capacitor(BRIDGE_X, BRIDGE_Y, BRIDGE, BRIDGE)
box(METAL5, TRUNK_LEFT + 0.1, BRIDGE_Y - PLATE_RIM, BRIDGE_X + BRIDGE + PLATE_RIM, BRIDGE_Y + BRIDGE + PLATE_RIM)
for offset in (-2.0, -0.7, 0.7, 2.0):
    square(TOPVIA1, (TRUNK_LEFT + TRUNK_RIGHT) / 2, CENTRE_Y + offset, 0.42)

# straps, and the vx and vn trunks
for gap, net in enumerate(GAPS):
    if net == "vssa":
        continue
    y = gap_y(gap)
    if net == "vl":
        left, right = BRIDGE_X + BRIDGE / 2, TRIM_RIGHT - 1.0
    else:
        left, right = TRUNK_LEFT, unit_x(COLUMNS - 1) + UNIT
    box(TOPMETAL1, left, y - STRAP / 2, right, y + STRAP / 2)
for net in ("vx", "vn"):
    ends = [gap_y(gap) for gap, name in enumerate(GAPS) if name == net]
    box(TOPMETAL1, TRUNK_LEFT, min(ends) - STRAP / 2, TRUNK_RIGHT, max(ends) + STRAP / 2)
    label(TOPMETAL1, net, TRUNK_LEFT, min(ends) - STRAP / 2, TRUNK_RIGHT, min(ends) + STRAP / 2)

# vssa strip under the vl strap, over the bottom-plate trunks
box(METAL5, ARRAY_RIGHT - 0.1, CENTRE_Y - STRAP / 2 - SLOT, TRIM_LEFT + 0.1, CENTRE_Y + STRAP / 2 + SLOT)

# trim capacitors above and below the vl strap
trim_holes = db.Region()
for side, cells in zip((1, -1), TRIM_ROWS):
    y = CENTRE_Y + side * (STRAP / 2 + 2 * SLOT + PLATE_RIM) - (TRIM if side < 0 else 0)
    for position, kind in enumerate(cells):
        x = TRIM_LEFT + PLATE_VIA_SIDE + SLOT + position * TRIM_PITCH
        plate = capacitor(x, y, TRIM, TRIM)
        middle = x + TRIM / 2
        box(TOPMETAL1, middle - 0.82, min(CENTRE_Y, plate[1]), middle + 0.82, max(CENTRE_Y, plate[3]))
        outline = (x - PLATE_VIA_SIDE, y - PLATE_RIM, x + TRIM + PLATE_RIM, y + TRIM + PLATE_RIM)
        box(METAL5, *outline)
        trim_holes.insert(db.Box(*[round(v * 1000) for v in outline]).enlarged(round(SLOT * 1000)))
        row = ("trim", side)
        indexes = tracks.setdefault(row, {})
        index = indexes.setdefault("tb" + kind[1], len(indexes))
        track_y[(row, index)] = y - PLATE_RIM + 0.5 + index * 1.2
        via_stack(x - VIA_OFFSET, track_y[(row, index)])
        track_start.setdefault((row, "tb" + kind[1]), x - VIA_OFFSET)
trim_frame = db.Region(db.Box(round((TRIM_LEFT - 1.0) * 1000), round(TRIM_BOTTOM * 1000),
                              round(TRIM_RIGHT * 1000), round(TRIM_TOP * 1000)))
region(METAL5).insert(trim_frame - trim_holes)

# bottom-plate tracks on Metal3 out to Metal2 trunks, ports at the trunks' lower ends
trunk_top = {}
for row, indexes in tracks.items():
    for net, index in indexes.items():
        y = track_y[(row, index)]
        box(METAL3, track_start[(row, net)] - 0.3, y - TRACK / 2, TRUNK_X[net] + 0.3, y + TRACK / 2)
        square(VIA2, TRUNK_X[net], y, 0.19)
        trunk_top[net] = max(trunk_top.get(net, y), y)
for net, x in TRUNK_X.items():
    box(METAL2, x - 0.3, ARRAY_BOTTOM, x + 0.3, trunk_top[net] + 0.3)
    label(METAL2, net, x - 0.3, ARRAY_BOTTOM, x + 0.3, ARRAY_BOTTOM + 1.0)

label(TOPMETAL1, "vl", TRIM_RIGHT - 4.0, CENTRE_Y - STRAP / 2, TRIM_RIGHT - 1.0, CENTRE_Y + STRAP / 2)
label(METAL5, "vssa", ARRAY_LEFT, ARRAY_BOTTOM, ARRAY_LEFT + BORDER, ARRAY_BOTTOM + BORDER)

for (layer, purpose), shapes in regions.items():
    top.shapes(layout.layer(layer, purpose)).insert(shapes.merged())
os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
