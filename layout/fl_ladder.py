# fl_ladder core layout

import sys

import klayout.db as db

from fl_layout import Drawing

# Sheet and via resistances at the typical corner, from the kit's parasitic
# technology file (sg13g2_typ.itf): ohm per square and ohm per cut.
SHEET = {"M1": 0.110, "M2": 0.088, "M3": 0.088}
VIA = {"V1": 9.0, "V2": 9.0, "V3": 9.0}

ARM_L = 154.5
LEG_L = 154.215
CF_SIDE = 25.0      # Cf of cap_cmim, 0.94 pF
WIDTH = 2.0          # body of every unit
PITCH = 4.0
HEAD = 0.43          # head of the PCell beyond the body
PAD = 2.0            # Metal1 pad beyond the head, for the via arrays
CLEAR = 0.3          # from a side wire to the body beside it
TRACK_GAP = 0.8      # between tracks, wide-metal space with margin
N_TRACK_W = 2.0      # Metal3 width of the node runs
BAND = 1.0           # strip along each side of a body whose metal is compared
COVER = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
TOLERANCE = 0.1      # percentage points between any two units

drawing = Drawing("fl_ladder")
box, vias, label, device = drawing.box, drawing.vias, drawing.label, drawing.device


def run(record, metal, length, width):
    record.append((metal, length / width))


def cuts(record, via, count):
    record.append((via, count))


def resistance(record):
    total = 0.0
    for item, amount in record:
        if item == "ohm":
            total += amount
        else:
            total += SHEET[item] * amount if item in SHEET else VIA[item] / amount
    return total


def slot_x(slot):
    return slot * PITCH


# Slots of the array, dummies at both ends
# Legs sit in mirrored pairs about the centre, the MSB leg innermost; the
# b unit of every leg is on the left so that every L port leaves at the bottom.
SLOTS = 28
RFB = 10
ARM = {k: 18 - k for k in range(1, 8)}                    # arm k joins node k to node k-1
LEGS = ["7", "6", "5", "4", "3", "2", "1", "0", "T"]
LEG_B = {name: 9 - i for i, name in enumerate(LEGS)}
LEG_A = {name: 18 + i for i, name in enumerate(LEGS)}

# Every pad and jog follows the length of its own unit
LENGTH = {slot: ARM_L if slot == RFB or slot in ARM.values() else LEG_L for slot in range(SLOTS)}


# Pads of a unit's two heads, Metal1 in the top cell; x1, y1, x2, y2
def bottom_pad(slot):
    x = slot_x(slot)
    return x + 0.02, -HEAD - PAD, x + 1.98, -0.13


def top_pad(slot):
    x = slot_x(slot)
    return x + 0.02, LENGTH[slot] + 0.13, x + 1.98, LENGTH[slot] + HEAD + PAD


def pad_vias(pad):
    x1, y1, x2, y2 = pad
    box("M1", x1, y1, x2, y2)
    box("M2", x1, y1, x2, y2)
    lower = y1 if y1 < 0 else y1 + 0.4
    upper = y2 - 0.4 if y1 < 0 else y2
    return vias("V1", x1, lower, x2, upper)


# Gap g lies between slots g and g + 1; gaps -1 and SLOTS - 1 are outside the dummies
def side_x(gap):
    return slot_x(gap) + WIDTH + CLEAR, slot_x(gap + 1) - CLEAR


# Place the units
for slot in range(SLOTS):
    device("rppd", {"w": "2u", "l": f"{LENGTH[slot]}u", "b": "0"}, slot_x(slot), 0.0)

wiring = {name: [] for name in LEGS}
arm_wiring = {k: [] for k in ARM}
rfb_wiring = []

# Draw a side wire in every gap, Metal2 and Metal3 stacked
# No wire crosses a body. The arms and Rfb return down the side wire of their
# own gap, and every other gap holds an identical wire on VSS, so that each
# body sees the same metal beside it and none over it.
side_low = -HEAD - PAD
side_high = ARM_L + HEAD + PAD
shield_low = side_high + 1.0
vout_gap = RFB - 1
return_gaps = set(ARM.values())
for gap in range(-1, SLOTS):
    x1, x2 = side_x(gap)
    box("M2", x1, side_low, x2, side_high)
    box("M3", x1, side_low, x2, side_high)
    end_cuts = (vias("V2", x1, side_low, x2, -0.13), vias("V2", x1, ARM_L + 0.13, x2, side_high))
    if gap != vout_gap and gap not in return_gaps:
        box("M3", x1, side_high, x2, shield_low + 0.5)

# Count a side wire from its top pad to its foot, Metal3 through its end vias
squares = ((ARM_L + 0.13 + side_high) / 2 - (side_low - 0.13) / 2) / (PITCH - WIDTH - 2 * CLEAR)
plain = SHEET["M2"] * squares
lifted = SHEET["M3"] * squares + sum(VIA["V2"] / count for count in end_cuts)
side_ohm = plain * lifted / (plain + lifted)

# Return each arm down the side wire on its right to the next node
node_pad = {}
for k, slot in ARM.items():
    node_pad[k] = bottom_pad(slot)
    cuts(arm_wiring[k], "V1", pad_vias(node_pad[k]))
    head = top_pad(slot)
    cuts(arm_wiring[k], "V1", pad_vias(head))
    x1, x2 = side_x(slot)
    box("M2", head[2], head[1], x1, head[3])
    run(arm_wiring[k], "M2", x1 - head[2], head[3] - head[1])
    arm_wiring[k].append(("ohm", side_ohm))
    if k > 1:
        foot = bottom_pad(slot + 1)
        box("M2", x2, foot[1], foot[0], foot[3])
        run(arm_wiring[k], "M2", foot[0] - x2, foot[3] - foot[1])
node_pad[0] = (side_x(ARM[1])[0], side_low, side_x(ARM[1])[1], -0.13)

# Wire Rfb with IOUT at its bottom head and VOUT returning down the side wire on its left
rfb_head = top_pad(RFB)
cuts(rfb_wiring, "V1", pad_vias(rfb_head))
vout_x1, vout_x2 = side_x(vout_gap)
box("M2", vout_x2, rfb_head[1], rfb_head[0], rfb_head[3])
run(rfb_wiring, "M2", rfb_head[0] - vout_x2, rfb_head[3] - rfb_head[1])
rfb_wiring.append(("ohm", side_ohm))
iout_pad = bottom_pad(RFB)
cuts(rfb_wiring, "V1", pad_vias(iout_pad))

# Run the nodes on Metal3 tracks below the array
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

# Drop the ports of the legs, VIN, IOUT and VOUT on Metal2 through the tap ring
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
x1, y1, x2, y2 = iout_pad
box("M2", x1, y2, x2, port_y)
label("M2", "IOUT", (x1 + x2) / 2, port_y + 0.5)
box("M2", vout_x1, side_low, vout_x2, port_y)
label("M2", "VOUT", (vout_x1 + vout_x2) / 2, port_y + 0.5)

# Join the two units of each leg on Metal2 above the array, the MSB leg lowest
base = {}
for name in LEGS:
    a = top_pad(LEG_A[name])
    b = top_pad(LEG_B[name])
    cuts(wiring[name], "V1", pad_vias(a))
    cuts(wiring[name], "V1", pad_vias(b))
    span = (a[0] + a[2]) / 2 - (b[0] + b[2]) / 2
    base[name] = span

# Size the top runs for equal leg resistance, the longest 6 um wide
# Drops up to a track are counted to its centre line, and three passes settle
# the track heights.
m_bottom = shield_low + 0.5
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
        x1, py1, x2, py2 = top_pad(slot)
        box("M2", x1, py1, x2, y2)
        run(wiring[name], "M2", (y1 + y2) / 2 - (py1 + py2) / 2, x2 - x1)
    xa = top_pad(LEG_A[name])[2]
    xb = top_pad(LEG_B[name])[0]
    box("M2", xb, y1, xa, y2)
    run(wiring[name], "M2", base[name], y2 - y1)

# Place Cf in the bottom band left of Rfb, top plate on IOUT
# The plate stands over the L drops, so the Metal4 sheet on VSS below lies
# between them. VOUT reaches the bottom plate from its side wire, and IOUT
# reaches the top plate on TopMetal1 from its own drop.
band_top = -3.0
cf_x = vout_x1 - 0.3 - (CF_SIDE + 0.6)
cf_y = (band_top + n_bottom) / 2 - CF_SIDE / 2
device("cmim", {"w": f"{CF_SIDE}u", "l": f"{CF_SIDE}u"}, cf_x, cf_y)

vout_stack = (vout_x1, cf_y + CF_SIDE - 3.0, vout_x2, cf_y + CF_SIDE)
box("M3", *vout_stack)
box("M4", *vout_stack)
box("M5", cf_x + CF_SIDE - 0.4, vout_stack[1], vout_stack[2], vout_stack[3])
for via in ("V2", "V3", "V4"):
    vias(via, *vout_stack)

iout_stack = (iout_pad[0], cf_y + 0.28, iout_pad[2], cf_y + 3.28)
for metal in ("M3", "M4", "M5"):
    box(metal, *iout_stack)
for via in ("V2", "V3", "V4"):
    vias(via, *iout_stack)
vias("TV1", *iout_stack, size=0.42, space=0.42, enclosure=0.42)
box("TM1", cf_x + CF_SIDE - 1.28, iout_stack[1], iout_stack[2], iout_stack[3])

# Ring the core with ptap on VSS under Metal1
left = slot_x(-1)
right = slot_x(SLOTS) + 2.0
lower = ring_outer
upper = m_top + 3.0
for x1, y1, x2, y2 in [(left, lower, right, lower + 1.0), (left, upper - 1.0, right, upper),
                       (left, lower + 1.5, left + 1.0, upper - 1.5),
                       (right - 1.0, lower + 1.5, right, upper - 1.5)]:
    device("ptap1", {"w": f"{x2 - x1:.2f}u", "l": f"{y2 - y1:.2f}u"}, x1, y1)
    box("M1", x1, y1, x2, y2)
box("M1", left, lower, left + 1.0, upper)
box("M1", right - 1.0, lower, right, upper)
label("M1", "VSS", left + 0.5, (lower + upper) / 2)

# Tie the dummies to the ring
for slot, edge in ((0, left + 1.0), (SLOTS - 1, right - 1.0)):
    for x1, y1, x2, y2 in (bottom_pad(slot), top_pad(slot)):
        box("M1", min(x1, edge), y1, max(x2, edge), y2)

# Shield the top runs with Metal3 and the bottom band with Metal4, both on VSS
# The side wire between Rfb and arm 7 runs on down to the edge, so that VSS
# also lies between the IOUT and VIN drops.
box("M3", left, shield_low, right, m_top + 0.5)
grow = 0.6
holes = [(x1 - grow, y1 - grow, x2 + grow, y2 + grow) for x1, y1, x2, y2 in (vout_stack, iout_stack)]
drawing.sheet("M4", (left, ring_inner, right, band_top), holes)
for x1 in (left, right - 1.0):
    box("M2", x1, shield_low, x1 + 1.0, m_top + 0.5)
    vias("V1", x1, shield_low, x1 + 1.0, m_top + 0.5)
    vias("V2", x1, shield_low, x1 + 1.0, m_top + 0.5)
    for metal in ("M2", "M3"):
        box(metal, x1, ring_inner, x1 + 1.0, band_top)
    for via in ("V1", "V2", "V3"):
        vias(via, x1, ring_inner, x1 + 1.0, band_top)
x1, x2 = side_x(RFB)
box("M2", x1, port_y, x2, side_low)
vias("V1", x1, ring_outer, x2, ring_inner)

# Report each leg's own wiring
print(f"{'leg':>4} {'M2 sq':>7} {'M3 sq':>7} {'cuts':>6} {'ohm':>7}")
for name in LEGS:
    squares = {metal: sum(a for m, a in wiring[name] if m == metal) for metal in ("M2", "M3")}
    count = sum(a for m, a in wiring[name] if m in VIA)
    print(f"{'L' + name:>4} {squares['M2']:7.1f} {squares['M3']:7.1f} "
          f"{count:6d} {resistance(wiring[name]):7.2f}")
for k in sorted(ARM):
    print(f"arm {k}: {resistance(arm_wiring[k]):.2f} ohm")
print(f"Rfb: {resistance(rfb_wiring):.2f} ohm from IOUT head to VOUT foot")
half = sum(map(resistance, wiring.values())) / len(LEGS) / 2
print(f"arm wiring {sum(map(resistance, arm_wiring.values())) / len(ARM):.2f} ohm against half a leg's {half:.2f} ohm")
spread = max(map(resistance, wiring.values())) - min(map(resistance, wiring.values()))
print(f"leg wiring spread = {spread:.3f} ohm")
if spread > 1.0:
    raise SystemExit("error: leg wiring differs by more than 1 ohm")

# Measure the metal over and beside every body
# Over is the body's own area (PolyRes); beside is a strip of BAND on each
# side along its length. Every unit must match every other.
names = {0: "dummy", SLOTS - 1: "dummy", RFB: "Xfb"}
names.update({slot: f"Xa{k}" for k, slot in ARM.items()})
names.update({slot: f"Xl{name}b" for name, slot in LEG_B.items()})
names.update({slot: f"Xl{name}a" for name, slot in LEG_A.items()})
metal = {name: drawing.region(name) for name in COVER}
band = int(round(BAND / drawing.layout.dbu))
cover = {}
for polygon in drawing.region("PolyRes").each():
    body = db.Region(polygon)
    beside = body.sized(band, 0, 2) - body
    slot = int(round(polygon.bbox().left * drawing.layout.dbu / PITCH))
    cover[slot] = ([100 * (body & metal[name]).area() / body.area() for name in COVER],
                   [100 * (beside & metal[name]).area() / beside.area() for name in COVER])
if sorted(cover) != list(range(SLOTS)):
    raise SystemExit(f"error: found bodies in slots {sorted(cover)}, expected 0 to {SLOTS - 1}")

columns = " ".join(f"{name:>6}" for name in COVER)
print(f"metal cover of each unit body, percent; over | beside ({BAND:.1f} um each side)")
print(f"{'unit':>6} {'slot':>4} {columns} | {columns}")
for slot in range(SLOTS):
    over, side = cover[slot]
    print(f"{names[slot]:>6} {slot:4d} " + " ".join(f"{v:6.2f}" for v in over)
          + " | " + " ".join(f"{v:6.2f}" for v in side))
faults = []
for kind, index in (("over", 0), ("beside", 1)):
    for i, name in enumerate(COVER):
        values = [cover[slot][index][i] for slot in range(SLOTS)]
        if max(values) - min(values) > TOLERANCE:
            faults.append(f"{name} {kind} the bodies spans {min(values):.2f} to {max(values):.2f} percent")
print(f"metal cover spread {'within' if not faults else 'beyond'} {TOLERANCE} percentage points")
if faults:
    raise SystemExit("error: units differ in metal cover: " + "; ".join(faults))

# Write the GDS
drawing.write(sys.argv[1] if len(sys.argv) > 1 else "build/gds/fl_ladder.gds")
