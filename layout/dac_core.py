# ============================================================================
# dac_core.py  -  Layout of the DAC array and its switches
# ============================================================================
import os
import klayout.db as db

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

# ----------------------------------------------------------------------------
# Array geometry (um)
# ----------------------------------------------------------------------------
UNIT = 10.0                # MIM side, 151.6 fF
CT_LENGTH = 10.065         # Ct, 10 um wide, 1 fF over a unit for the 12-bit carries
RIM_X = 2.3                # bottom plate beyond the MIM at the sides, over the lines
RIM_Y = 0.6                # and at the top and bottom (MIM.c)
GAP = 0.6                  # Metal5 space of wide plates (M5.f)
PX = UNIT + 2 * RIM_X + GAP
PY = UNIT + 2 * RIM_Y + GAP
KIT_RIM = 0.6              # Metal5 beyond the MIM in the kit's cell
RING_GAP = {"W": 4.0, "S": 7.0, "N": 7.0, "E": 7.0}   # the east gap holds the switches
CT_SHIFT = 1.04            # Ct steps down for TopMetal1 space to the column above
DUMMY_SHIFT = (2.0, 3.0)   # grid dummies step out, away from the vdac top metal
EXIT_OPEN = 2.0            # ring dummies beside the vdac exit step aside
ARM = 1.64                 # TopMetal1 joins and stubs
ONE_TRIM = 0.8             # extra top metal over the east rim of 1C
LINE = 0.24                # bottom-plate lines, Metal4
LINE_PITCH = 0.5

# Row 5 is the top row, column 0 the left. T is Ct, D a dummy. Every side of a
# unit beside another vdac unit adds lateral top-plate coupling to its bottom
# plate, so 16C holds as many such sides as the other groups together.
GRID = [
    "D  D  16 8  8  D",
    "16 16 16 2  8  16",
    "16 16 4  4  16 8",
    "8  16 4  4  16 16",
    "16 8  2  16 16 16",
    "D  8  8  16 1  T",
]
NETS = {"16": "bp4", "8": "bp3", "4": "bp2", "2": "bp1", "1": "bp0"}

# Lines run under one side rim of each column, listed from the plate edge inwards.
# The outer columns' lines join the next column's below row 1.
LINE_SIDE = {0: "E", 1: "W", 2: "W", 3: "E", 4: "E", 5: "W"}
LINES = {0: ["bp4", "bp3"], 1: ["bp4", "bp3"], 2: ["bp4", "bp3", "bp2", "bp1"],
         3: ["bp4", "bp3", "bp2", "bp1"], 4: ["bp4", "bp3", "bp0"], 5: ["bp4", "bp3"]}
JOIN = {0: 1, 5: 4}
COLLECTORS = ["bp4", "bp3", "bp2", "bp1", "bp0"]
EXIT_COLUMN = 2            # vdac leaves between columns 2 and 3
JOIN_ROW = 2               # the columns join between rows 2 and 3

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("dac_core")


def box(layer, x0, y0, x1, y1):
    shape = db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.DText(text, db.DTrans(x, y)))


def place(cell, x, y):
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


def cut(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, high="Metal5"):
    """Metal1 up to a pad on high, one cut at each level."""
    for level in range(METALS.index(high) + 1):
        cut(METALS[level], x, y, 0.7 if METALS[level] == "Metal5" else 0.6)
    for level in range(METALS.index(high)):
        cut(VIAS[level], x, y, 0.19)


# ----------------------------------------------------------------------------
# Kit cells, one variant each
# ----------------------------------------------------------------------------
unit_cell = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": "10u"})
ct_cell = layout.create_cell("cmim", "SG13_dev", {"w": "10u", "l": f"{CT_LENGTH:g}u"})
s2_cell = layout.create_cell("nmos", "SG13_dev", {"w": "0.6u", "l": "0.13u", "ng": "1"})
switch_cell = layout.create_cell("nmos", "SG13_dev", {"w": "0.5u", "l": "0.13u", "ng": "1"})
resistor_cell = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "4.6u", "b": "0"})
tap_cell = layout.create_cell("ptap1", "SG13_dev", {"w": "0.78u", "l": "0.78u"})

# ----------------------------------------------------------------------------
# Grid, ring and their dummies
# ----------------------------------------------------------------------------
kind = {}
for row in range(6):
    for column, token in enumerate(GRID[5 - row].split()):
        kind[row, column] = token
ring = [(-1, c) for c in range(-1, 7)] + [(r, 6) for r in range(0, 7)] + \
       [(6, c) for c in range(5, -2, -1)] + [(r, -1) for r in range(5, -1, -1)]


def origin(row, column):
    """MIM origin of a grid position, or of the ring at rows and columns -1 and 6."""
    def along(k, pitch, rim, low, high):
        if k < 0:
            return -rim - RING_GAP[low] - KIT_RIM - UNIT
        if k > 5:
            return 5 * pitch + UNIT + rim + RING_GAP[high] + KIT_RIM
        return k * pitch
    x, y = along(column, PX, RIM_X, "W", "E"), along(row, PY, RIM_Y, "S", "N")
    token = kind.get((row, column))
    if token == "T":
        # Ct grows downwards, so that its top edge and the switches beside it stay
        y -= CT_SHIFT + CT_LENGTH - UNIT
    if token == "D":
        x += DUMMY_SHIFT[0] if column > 2 else -DUMMY_SHIFT[0]
        y += DUMMY_SHIFT[1] if row > 2 else -DUMMY_SHIFT[1]
    if row == 6 and column in (EXIT_COLUMN, EXIT_COLUMN + 1):
        x += EXIT_OPEN if column > EXIT_COLUMN else -EXIT_OPEN
    return x, y


def length(position):
    return CT_LENGTH if kind.get(position) == "T" else UNIT


for position in list(kind) + ring:
    place(ct_cell if kind.get(position) == "T" else unit_cell, *origin(*position))
for position in kind:
    x, y = origin(*position)
    box("Metal5", x - RIM_X, y - RIM_Y, x + UNIT + RIM_X, y + length(position) + RIM_Y)


def dummy_tie(x, y, direction):
    """Top plate to bottom plate through TopVia1 beside the MIM."""
    reach, via = 1.8, 1.1
    if direction in "NS":
        y0, y1 = (y + UNIT, y + UNIT + reach) if direction == "N" else (y - reach, y)
        box("Metal5", x - KIT_RIM, y0, x + UNIT + KIT_RIM, y1)
        box("TopMetal1", x - 0.04, y0, x + UNIT + 0.04, y1)
        for a in (2.0, 5.0, 8.0):
            cut("TopVia1", x + a, y + UNIT + via if direction == "N" else y - via, 0.42)
    else:
        x0, x1 = (x + UNIT, x + UNIT + reach) if direction == "E" else (x - reach, x)
        box("Metal5", x0, y - KIT_RIM, x1, y + UNIT + KIT_RIM)
        box("TopMetal1", x0, y - 0.04, x1, y + UNIT + 0.04)
        for a in (2.0, 5.0, 8.0):
            cut("TopVia1", x + UNIT + via if direction == "E" else x - via, y + a, 0.42)


for row, column in ring:
    dummy_tie(*origin(row, column), "S" if row == -1 else "N" if row == 6 else "W" if column == -1 else "E")
for (row, column), token in kind.items():
    if token == "D":
        dummy_tie(*origin(row, column), "N" if row == 5 else "S")

# ring straps, open where vdac leaves
for (r0, c0), (r1, c1) in zip(ring, ring[1:] + ring[:1]):
    if {(r0, c0), (r1, c1)} == {(6, EXIT_COLUMN), (6, EXIT_COLUMN + 1)}:
        continue
    (x0, y0), (x1, y1) = origin(r0, c0), origin(r1, c1)
    if r0 == r1:
        box("Metal5", min(x0, x1) + UNIT, y0 + 4.5, max(x0, x1), y0 + 5.5)
    else:
        box("Metal5", x0 + 4.5, min(y0, y1) + UNIT, x0 + 5.5, max(y0, y1))

# grid dummies to the ring
for (row, column), token in kind.items():
    if token == "D":
        x, y = origin(row, column)
        ring_y = origin(6 if row == 5 else -1, column)[1]
        box("Metal5", x + 4.5, y + UNIT / 2, x + 5.5, ring_y + UNIT / 2)

# ----------------------------------------------------------------------------
# Top plates: TopMetal1 columns
# ----------------------------------------------------------------------------
# The top metal of each column runs over the top and bottom rims of every
# unit, also at the ends of a column, so that every bottom plate sees the
# same top metal. The columns join between rows 2 and 3, and the two middle
# ones at the top, where vdac leaves.
def covered(row, column, step):
    """Edge of a unit's top metal above (step 1) or below (step -1) its MIM."""
    half = length((row, column)) / 2
    y = origin(row, column)[1] + half
    joined = kind[row, column] in NETS and kind.get((row + step, column)) in NETS
    return y + step * (half + RIM_Y + (GAP / 2 if joined else 0))


for (row, column), token in kind.items():
    if token in NETS or token == "T":
        x, _ = origin(row, column)
        box("TopMetal1", x - 0.04, covered(row, column, -1), x + UNIT + 0.04, covered(row, column, 1))

# 1C has Ct, not a vdac unit, on its east side and lacks that neighbour's
# lateral coupling. A wider top metal over its east rim makes it up.
x, _ = origin(0, 4)
box("TopMetal1", x + UNIT, covered(0, 4, -1), x + UNIT + 0.04 + ONE_TRIM, covered(0, 4, 1))

join_y = JOIN_ROW * PY + UNIT + RIM_Y + GAP / 2
for column in range(5):
    if column != EXIT_COLUMN:
        box("TopMetal1", column * PX + UNIT, join_y - ARM / 2, (column + 1) * PX, join_y + ARM / 2)

# vdac leaves at the top through a gap of the ring
exit_x = EXIT_COLUMN * PX + UNIT + RIM_X + GAP / 2
exit_y = 5 * PY + UNIT / 2
exit_top = origin(6, 0)[1] + UNIT + KIT_RIM
box("TopMetal1", EXIT_COLUMN * PX + UNIT, exit_y - ARM / 2, (EXIT_COLUMN + 1) * PX, exit_y + ARM / 2)
box("TopMetal1", exit_x - ARM / 2, exit_y, exit_x + ARM / 2, exit_top)
label("TopMetal1", "vdac", exit_x, exit_top - 1.0)

# ----------------------------------------------------------------------------
# Bottom plates: lines under the side rims, collectors below the ring
# ----------------------------------------------------------------------------
def line_x(column, net):
    x = column * PX
    offset = RIM_X - 0.3 - LINE / 2 - LINES[column].index(net) * LINE_PITCH
    return x + UNIT + offset if LINE_SIDE[column] == "E" else x - offset


collector_top = origin(-1, 0)[1] - KIT_RIM - 1.0
collector_y = {net: collector_top - i * LINE_PITCH for i, net in enumerate(COLLECTORS)}
line_top = {}
for (row, column), token in kind.items():
    if token in NETS:
        net = NETS[token]
        lx = line_x(column, net)
        y = origin(row, column)[1] + UNIT / 2
        cut("Via4", lx, y - 0.25, 0.19)
        cut("Via4", lx, y + 0.25, 0.19)
        line_top[column, net] = max(line_top.get((column, net), y), y + 0.4)

# The outer columns join on Metal3, which crosses the other Metal4 lines.
span = {}
join_line_y = PY - RIM_Y - GAP / 2
for (column, net), y_top in line_top.items():
    lx = line_x(column, net)
    if column in JOIN:
        target = line_x(JOIN[column], net)
        jy = join_line_y + (LINES[column].index(net) - 0.5) * LINE_PITCH
        box("Metal4", lx - LINE / 2, jy - 0.15, lx + LINE / 2, y_top)
        box("Metal3", min(lx, target) - 0.15, jy - LINE / 2, max(lx, target) + 0.15, jy + LINE / 2)
        cut("Via3", lx, jy, 0.19)
        cut("Via3", target, jy, 0.19)
        continue
    box("Metal4", lx - LINE / 2, collector_y[net] - 0.15, lx + LINE / 2, y_top)
    cut("Via3", lx, collector_y[net], 0.19)
    span[net] = max(span.get(net, lx), lx)

left = origin(0, -1)[0] - KIT_RIM
for net, right in span.items():
    y = collector_y[net]
    box("Metal3", left, y - LINE / 2, right + LINE / 2 + 0.05, y + LINE / 2)
    label("Metal3", net, left + 0.5, y)

# ----------------------------------------------------------------------------
# Switches beside Ct
# ----------------------------------------------------------------------------
# x from the east edge of Ct's bottom plate
ct_x, ct_y = origin(0, 5)
ex = ct_x + UNIT + RIM_X
ct_top_y = ct_y + CT_LENGTH + RIM_Y - ARM / 2 # ct_top, level with Ct's top metal
vdac_y = PY - RIM_Y + ARM / 2                 # vdac, level with the column above Ct
s2_y = (ct_top_y + vdac_y) / 2
bot_y = ct_y + CT_LENGTH - UNIT + 1.0         # ct_bot
via_x = ex + 0.91

# ct_top and vdac: stubs from Ct's top metal and from the column above,
# each down to Metal1 through a TopVia1 beside the plates
for y, x0 in ((ct_top_y, ct_x + UNIT), (vdac_y, ct_x + UNIT)):
    box("TopMetal1", x0, y - ARM / 2, ex + 1.54, y + ARM / 2)
    cut("TopVia1", via_x, y, 0.42)
    stack(via_x, y)

# ct_bot: tab on Ct's plate, then down to Metal1
box("Metal5", ex - 0.1, bot_y - 0.35, ex + 1.26, bot_y + 0.35)
stack(via_x, bot_y)


def gate_contact(x, y_top, name):
    """Poly pad above the gate end with a contact and a Metal1 pad for the label."""
    box("GatPoly", x - 0.16, y_top - 0.02, x + 0.16, y_top + 0.34)
    cut("Cont", x, y_top + 0.17, 0.16)
    box("Metal1", x - 0.13, y_top + 0.04, x + 0.13, y_top + 0.42)
    label("Metal1", name, x, y_top + 0.2)


# S2 between ct_top and vdac, its drain up on Metal2
place(s2_cell, ex + 1.6, s2_y - 0.3)
box("Metal1", via_x - 0.1, ct_top_y, via_x + 0.1, s2_y + 0.1)
box("Metal1", via_x - 0.1, s2_y - 0.1, ex + 1.83, s2_y + 0.1)
cut("Via1", ex + 2.26, s2_y, 0.19)
box("Metal1", ex + 2.115, s2_y - 0.195, ex + 2.405, s2_y + 0.195)
box("Metal2", ex + 2.16, s2_y - 0.15, ex + 2.36, vdac_y + 0.1)
gate_contact(ex + 1.6 + 0.405, s2_y - 0.3 + 0.78, "s2")

# SRST between vdac and vss
srst_x = ex + 3.0
place(switch_cell, srst_x, vdac_y - 0.25)
box("Metal2", via_x, vdac_y - 0.1, srst_x + 0.2, vdac_y + 0.1)
box("Metal2", srst_x + 0.05, vdac_y - 0.15, srst_x + 0.25, vdac_y + 0.15)
cut("Via1", srst_x + 0.15, vdac_y, 0.19)
box("Metal1", srst_x + 0.005, vdac_y - 0.195, srst_x + 0.295, vdac_y + 0.195)
gate_contact(srst_x + 0.405, vdac_y - 0.25 + 0.68, "rst")
tap_a = (srst_x + 1.3, vdac_y - 0.39)
place(tap_cell, *tap_a)
box("Metal1", srst_x + 0.58, vdac_y - 0.1, tap_a[0] + 0.5, vdac_y + 0.1)
label("Metal1", "vss", tap_a[0] + 0.39, tap_a[1] + 0.39)

# dummy resistor from ct_bot to ct_sw
res_y = bot_y + 0.28
place(resistor_cell, ex + 2.0, res_y)
box("Metal1", ex + 0.91, bot_y - 0.1, ex + 2.1, bot_y + 0.1)

# S1 from ct_sw to vss
s1_y = res_y + 4.58
place(switch_cell, ex + 3.2, s1_y)
box("Metal1", ex + 2.3, s1_y + 0.2, ex + 3.43, s1_y + 0.4)
gate_contact(ex + 3.2 + 0.405, s1_y + 0.68, "s1")
tap_b = (ex + 4.6, s1_y - 0.14)
place(tap_cell, *tap_b)
box("Metal1", ex + 3.78, s1_y + 0.2, tap_b[0] + 0.5, s1_y + 0.4)

# vss: taps joined on Metal1, and up to the ring
box("Metal1", tap_b[0] + 0.14, tap_b[1] + 0.14, tap_a[0] + 0.64, tap_b[1] + 0.64)
box("Metal1", tap_a[0] + 0.14, tap_b[1] + 0.14, tap_a[0] + 0.64, tap_a[1] + 0.64)
ring_x = origin(0, 6)[0] - KIT_RIM
link_y = tap_b[1] + 0.39
box("Metal1", tap_a[0] + 0.5, link_y - 0.1, tap_a[0] + 1.45, link_y + 0.1)
stack(tap_a[0] + 1.45, link_y)
box("Metal5", tap_a[0] + 1.1, link_y - 0.35, ring_x + 0.1, link_y + 0.35)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
target = os.path.join(root, "build", "layout", "dac_core.gds")
os.makedirs(os.path.dirname(target), exist_ok=True)
layout.write(target)
extent = top.dbbox()
print(f"dac_core: {extent.width():.1f} x {extent.height():.1f} um, {target}")
