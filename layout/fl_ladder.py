# fl_ladder core layout

import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev

# Sheet and via resistances at the typical corner, from the kit's parasitic
# technology file (sg13g2_typ.itf): ohm per square and ohm per cut.
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088}
VIA = {"V1": 9.0, "V2": 9.0, "V3": 9.0}

LAYER = {
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
    "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0),
    "TV1": (125, 0), "TM1": (126, 0),
}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M4": (50, 25)}

ARM_L = 154.5
LEG_L = 154.215
PITCH = 4.0
HEAD = 0.43          # head of the PCell beyond the body
PAD = 2.0            # Metal1 pad beyond the head, for the via arrays
TRACK_GAP = 0.8      # between tracks, wide-metal space with margin
N_TRACK_W = 2.0      # Metal3 width of the node runs
GRID = 0.005

layout = db.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("fl_ladder")
layer = {name: layout.layer(*number) for name, number in LAYER.items()}


def box(name, x1, y1, x2, y2):
    top.shapes(layer[name]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def vias(name, x1, y1, x2, y2, size=0.19, space=0.29, enclosure=0.1):
    """Fill a box with a via array; return the number of cuts."""
    x1, x2 = min(x1, x2) + enclosure, max(x1, x2) - enclosure
    y1, y2 = min(y1, y2) + enclosure, max(y1, y2) - enclosure
    columns = int((x2 - x1 - size) / (size + space) + 1e-6) + 1
    rows = int((y2 - y1 - size) / (size + space) + 1e-6) + 1
    if columns < 1 or rows < 1:
        raise SystemExit(f"no room for {name} at {x1:.2f},{y1:.2f}")
    x0 = round((x1 + x2 - (columns - 1) * (size + space) - size) / 2 / GRID) * GRID
    y0 = round((y1 + y2 - (rows - 1) * (size + space) - size) / 2 / GRID) * GRID
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * (size + space)
            y = y0 + j * (size + space)
            box(name, x, y, x + size, y + size)
    return columns * rows


def label(name, text, x, y):
    top.shapes(layout.layer(*TEXT[name])).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def device(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"the kit's {name} PCell did not load")
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(x, y))))


def run(record, metal, length, width):
    record.append((metal, length / width))


def cuts(record, via, count):
    record.append((via, count))


def resistance(record):
    total = 0.0
    for item, amount in record:
        total += SHEET[item] * amount if item in SHEET else VIA[item] / amount
    return total


def slot_x(slot):
    return slot * PITCH


# Pads of a unit's two heads, Metal1 in the top cell; x1, x2 and the pad's y span
def bottom_pad(slot):
    x = slot_x(slot)
    return x + 0.02, -HEAD - PAD, x + 1.98, -0.13


def top_pad(slot, length):
    x = slot_x(slot)
    return x + 0.02, length + 0.13, x + 1.98, length + HEAD + PAD


def pad_vias(pad):
    x1, y1, x2, y2 = pad
    box("M1", x1, y1, x2, y2)
    box("M2", x1, y1, x2, y2)
    lower = y1 if y1 < 0 else y1 + 0.4
    upper = y2 - 0.4 if y1 < 0 else y2
    return vias("V1", x1, lower, x2, upper)


# Slots of the array, dummies at both ends
# Legs sit in mirrored pairs about the centre, the MSB leg innermost; the
# b unit of every leg is on the left so that every L port leaves at the bottom.
SLOTS = 28
RFB = 10
ARM = {k: 18 - k for k in range(1, 8)}                    # arm k joins node k to node k-1
LEGS = ["7", "6", "5", "4", "3", "2", "1", "0", "T"]
LEG_B = {name: 9 - i for i, name in enumerate(LEGS)}
LEG_A = {name: 18 + i for i, name in enumerate(LEGS)}

# Place the units
for slot in range(SLOTS):
    length = ARM_L if slot == RFB or slot in ARM.values() else LEG_L
    device("rppd", {"w": "2u", "l": f"{length}u", "b": "0"}, slot_x(slot), 0.0)

wiring = {name: [] for name in LEGS}
arm_wiring = {k: [] for k in ARM}

# Arm straps, every ladder node on the bottom edge
# Each arm runs up its unit and comes back down in a wide Metal2 strap over the
# array, so that every node meets its leg at the bottom like the others.
node_pad = {}
for k, slot in ARM.items():
    x = slot_x(slot)
    node_pad[k] = bottom_pad(slot)
    cuts(arm_wiring[k], "V1", pad_vias(node_pad[k]))
    head = top_pad(slot, ARM_L)
    cuts(arm_wiring[k], "V1", pad_vias(head))
    box("M2", x + 0.02, 2.0, x + 3.79, head[3])
    box("M2", x + 2.2, -HEAD - PAD, x + 3.79, 2.0)
    if k > 1:
        box("M2", x + 2.2, -HEAD - PAD, slot_x(slot + 1) + 1.98, -0.8)
    run(arm_wiring[k], "M2", ARM_L, 3.77)
    run(arm_wiring[k], "M2", 2.0 + HEAD + PAD, 1.59)
node_pad[0] = (slot_x(ARM[1]) + 2.2, -HEAD - PAD, slot_x(ARM[1]) + 3.79, -0.8)

# Node runs on Metal3 tracks below the array
# A leg's own wiring runs from its node pad to its port: node run, the top run
# between its two units and the port drop. Widths of the top runs are set so
# that every leg has the same resistance.
start = {name: node_pad[0 if name == "T" else int(name)] for name in LEGS}
n_top = -HEAD - PAD - 1.0
n_track = {}
for j, name in enumerate(LEGS):
    y2 = n_top - j * (N_TRACK_W + TRACK_GAP)
    n_track[name] = (y2 - N_TRACK_W, y2)
n_bottom = n_top - len(LEGS) * (N_TRACK_W + TRACK_GAP) + TRACK_GAP

for name in LEGS:
    record = wiring[name]
    sx1, sy1, sx2, sy2 = start[name]
    ex1, ey1, ex2, ey2 = bottom_pad(LEG_A[name])
    ty1, ty2 = n_track[name]
    box("M2", sx1, sy2 - 0.6, sx2, ty1)
    cuts(record, "V2", vias("V2", sx1, ty1, sx2, ty2))
    run(record, "M2", (sy1 + sy2) / 2 - (ty1 + ty2) / 2, sx2 - sx1)
    box("M3", sx1, ty1, ex2, ty2)
    run(record, "M3", (ex1 + ex2) / 2 - (sx1 + sx2) / 2, N_TRACK_W)
    cuts(record, "V2", vias("V2", ex1, ty1, ex2, ty2))
    box("M2", ex1, ey2, ex2, ty1)
    run(record, "M2", (ey1 + ey2) / 2 - (ty1 + ty2) / 2, ex2 - ex1)
    cuts(record, "V1", pad_vias((ex1, ey1, ex2, ey2)))

# Port drops of the legs and VIN, Metal2 through the tap ring
ring_inner = n_bottom - 1.5
ring_outer = ring_inner - 1.0
port_y = ring_outer - 2.0
for name in LEGS:
    x1, y1, x2, y2 = bottom_pad(LEG_B[name])
    cuts(wiring[name], "V1", pad_vias((x1, y1, x2, y2)))
    box("M2", x1, y2, x2, port_y)
    run(wiring[name], "M2", (y1 + y2) / 2 - port_y, x2 - x1)
    label("M2", "L" + name, (x1 + x2) / 2, port_y + 0.5)
x1, y1, x2, y2 = node_pad[7]
box("M2", x1, y2, x2, port_y)
label("M2", "VIN", (x1 + x2) / 2, port_y + 0.5)

# Top runs on Metal2 above the array, nested with the MSB leg lowest
base = {}
for name in LEGS:
    a = top_pad(LEG_A[name], LEG_L)
    b = top_pad(LEG_B[name], LEG_L)
    cuts(wiring[name], "V1", pad_vias(a))
    cuts(wiring[name], "V1", pad_vias(b))
    span = (a[0] + a[2]) / 2 - (b[0] + b[2]) / 2
    base[name] = span

# Size the top runs for equal leg resistance, the longest 6 um wide
# Drops up to a track are counted to its centre line, and three passes settle
# the track heights.
m_bottom = ARM_L + HEAD + PAD + 1.5
widths = {name: 2.0 for name in LEGS}
for settle in range(3):
    heights = {}
    y = m_bottom
    for name in LEGS:
        heights[name] = (y, y + widths[name])
        y += widths[name] + TRACK_GAP
    partial = {}
    for name in LEGS:
        centre = sum(heights[name]) / 2
        drop = 2 * (centre - (LEG_L + HEAD + PAD / 2)) / 1.96
        partial[name] = resistance(wiring[name]) + SHEET["M2"] * drop
    target = max(partial[name] + SHEET["M2"] * base[name] / 6.0 for name in LEGS)
    widths = {name: round(SHEET["M2"] * base[name] / (target - partial[name]), 2) for name in LEGS}
m_top = y - TRACK_GAP

for name in LEGS:
    y1, y2 = heights[name]
    for slot in (LEG_A[name], LEG_B[name]):
        x1, py1, x2, py2 = top_pad(slot, LEG_L)
        box("M2", x1, py1, x2, y2)
        run(wiring[name], "M2", (y1 + y2) / 2 - (py1 + py2) / 2, x2 - x1)
    xa = top_pad(LEG_A[name], LEG_L)[2]
    xb = top_pad(LEG_B[name], LEG_L)[0]
    box("M2", xb, y1, xa, y2)
    run(wiring[name], "M2", base[name], y2 - y1)

# Rfb, its IOUT head at the top and its VOUT wire running up over it
x = slot_x(RFB)
head = top_pad(RFB, ARM_L)
box("M1", *head)
pad_vias(head)
box("M3", *head)
vias("V2", head[0], head[1] + 0.4, head[2], head[3])
vias("V3", head[0], head[1] + 0.4, head[2], head[3])
foot = bottom_pad(RFB)
pad_vias(foot)
box("M3", *foot)
vias("V2", *foot)
box("M3", x + 0.52, foot[1], x + 1.48, ARM_L - 4.0)
jog = (x + 0.52, ARM_L - 6.5, x + 3.79, ARM_L - 4.0)
box("M3", *jog)
vias("V3", x + 2.2, jog[1], x + 3.79, jog[3])

# Cf above the top runs, top plate on IOUT
cf_x = x - 2.0
cf_y = m_top + 6.0
device("cmim", {"w": "18.2u", "l": "18.2u"}, cf_x, cf_y)
island = (x + 0.02, cf_y - 0.6 - 1.0 - 2.0, x + 1.98, cf_y - 0.6 - 1.0)
box("M4", x + 0.02, head[1] + 0.4, x + 1.98, island[3])
box("M5", *island)
vias("V4", *island)
vias("TV1", *island, size=0.42, space=0.42, enclosure=0.42)
box("TM1", island[0], island[1], island[2], cf_y + 1.0)
box("M4", x + 2.2, jog[1], x + 3.79, cf_y + 3.0)
vias("V4", x + 2.2, cf_y, x + 3.79, cf_y + 3.0)
label("M4", "IOUT", x + 1.0, island[1] - 1.0)
label("M4", "VOUT", x + 3.0, cf_y - 3.0)

# Tap ring on VSS, four ptap segments under a Metal1 ring
left = -4.0
right = slot_x(SLOTS - 1) + 2.0 + 4.0
lower = ring_outer
upper = cf_y + 18.2 + 3.0
for x1, y1, x2, y2 in [(left, lower, right, lower + 1.0), (left, upper - 1.0, right, upper),
                       (left, lower + 1.5, left + 1.0, upper - 1.5),
                       (right - 1.0, lower + 1.5, right, upper - 1.5)]:
    device("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    box("M1", x1, y1, x2, y2)
box("M1", left, lower, left + 1.0, upper)
box("M1", right - 1.0, lower, right, upper)
label("M1", "VSS", left + 0.5, (lower + upper) / 2)

# Dummies tied to the ring
for slot, edge in ((0, left + 1.0), (SLOTS - 1, right - 1.0)):
    for x1, y1, x2, y2 in (bottom_pad(slot), top_pad(slot, LEG_L)):
        box("M1", min(x1, edge), y1, max(x2, edge), y2)

# VSS shield over the top runs, under the IOUT and VOUT wires
box("M3", left, m_bottom - 0.5, right, m_top + 0.5)
for x1 in (left, right - 1.0):
    box("M2", x1, m_bottom - 0.5, x1 + 1.0, m_top + 0.5)
    vias("V1", x1, m_bottom - 0.5, x1 + 1.0, m_top + 0.5)
    vias("V2", x1, m_bottom - 0.5, x1 + 1.0, m_top + 0.5)

# Report each leg's own wiring and write the GDS
print(f"{'leg':>4} {'M2 sq':>7} {'M3 sq':>7} {'cuts':>6} {'ohm':>7}")
for name in LEGS:
    squares = {metal: sum(a for m, a in wiring[name] if m == metal) for metal in ("M2", "M3")}
    count = sum(a for m, a in wiring[name] if m in VIA)
    print(f"{'L' + name:>4} {squares['M2']:7.1f} {squares['M3']:7.1f} "
          f"{count:6d} {resistance(wiring[name]):7.2f}")
for k in sorted(ARM):
    print(f"arm {k}: {resistance(arm_wiring[k]):.2f} ohm")
spread = max(map(resistance, wiring.values())) - min(map(resistance, wiring.values()))
print(f"leg wiring spread = {spread:.3f} ohm")
if spread > 1.0:
    raise SystemExit("error: leg wiring differs by more than 1 ohm")

output = sys.argv[1] if len(sys.argv) > 1 else "build/gds/fl_ladder.gds"
os.makedirs(os.path.dirname(output) or ".", exist_ok=True)
layout.write(output)
print(f"wrote {output}")
