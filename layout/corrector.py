import os
import sys

import klayout.db as db

# one slice, as in the schematic: (instances, w um, l um)
SIZES = {
    "c": {"pmos": (2, 3.2, 0.2), "nmos": (2, 2.5, 0.2)},
    "a": {"pmos": (1, 1.0, 0.26), "nmos": (2, 2.2, 0.39)},  # for each of its two inputs
    "b": {"pmos": (1, 2.0, 0.26), "nmos": (1, 0.6, 0.26)},
}

PHASES = 8
OUTPUT = "build/layout/corrector.gds"

# layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
LABEL = {METAL1: (8, 25), METAL3: (30, 25), METAL4: (50, 25)}

# geometry in nm
DEVICE_GAP = 500
GROUP_GAP = 700
EDGE_GAP = 1000
CHANNEL = 2000
VERTICAL = 260
TRACK = 200
TRACK_PITCH = 800
CUT = 160
VIA = 190

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("corrector")


def layer(spec):
    return layout.layer(*spec)


def box(spec, left, bottom, right, top_edge):
    top.shapes(layer(spec)).insert(db.Box(left, bottom, right, top_edge))


def label(spec, text, x, y):
    top.shapes(layer(LABEL[spec])).insert(db.Text(text, db.Trans(db.Point(x, y))))


def via(cut, x, y):
    half = VIA // 2
    box(cut, x - half, y - half, x + half, y + half)


def grid(value):
    return int(round(value / 5.0)) * 5


# one pcell variant for each size, made one at a time
variants = {}


def device(kind, width, length):
    key = (kind, width, length)
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{width:g}u", "l": f"{length:g}u", "ng": "1"})
        if cell is None:
            print(f"the kit's {kind} pcell did not load; run under klayout with KLAYOUT_PATH set", file=sys.stderr, flush=True)
            sys.exit(1)
        activ = db.Region(cell.begin_shapes_rec(layer(ACTIV))).bbox()
        gate = db.Region(cell.begin_shapes_rec(layer(GATPOLY))).bbox()
        strips = sorted({(shape.bbox().left, shape.bbox().right) for shape in
                         db.Region(cell.begin_shapes_rec(layer(METAL1))).each()})
        variants[key] = {"cell": cell, "activ": activ, "gate": gate, "strips": strips}
    return variants[key]


# groups of a slice, left to right, each with its gate net
count_c = SIZES["c"]["nmos"][0], SIZES["c"]["pmos"][0]
left_c = [(count + 1) // 2 for count in count_c]
GROUPS = [
    ("r", {"nmos": left_c[0], "pmos": left_c[1]}, "c"),
    ("c3", None, "a"),
    ("c4", None, "b"),
    ("c5", None, "a"),
    ("r", {"nmos": count_c[0] - left_c[0], "pmos": count_c[1] - left_c[1]}, "c"),
]


def group_devices(counts, size_set, kind):
    number, width, length = SIZES[size_set][kind]
    if counts is not None:
        number = counts[kind]
    return [device(kind, width, length) for _ in range(number)]


# place groups along x, relative to the slice's left edge
groups = []
x = EDGE_GAP + VERTICAL
for net, counts, size_set in GROUPS:
    rows = {kind: group_devices(counts, size_set, kind) for kind in ("nmos", "pmos")}
    spans = {kind: sum(each["activ"].width() for each in rows[kind]) + DEVICE_GAP * max(len(rows[kind]) - 1, 0)
             for kind in rows}
    width = max(spans.values())
    if width == 0:
        continue
    placed = {}
    for kind, devices in rows.items():
        start = x + (width - spans[kind]) // 2
        placed[kind] = []
        for each in devices:
            placed[kind].append((start - each["activ"].left, each))
            start += each["activ"].width() + DEVICE_GAP
    groups.append({"net": net, "left": x, "right": x + width, "rows": placed})
    x += width + GROUP_GAP
SLICE = grid(x - GROUP_GAP + EDGE_GAP + VERTICAL)
CENTRE = SLICE // 2

# rows along y
width_n = max(SIZES[name]["nmos"][1] for name in SIZES)
width_p = max(SIZES[name]["pmos"][1] for name in SIZES)
PTAP = 400
VSS_RAIL = (PTAP - 100, PTAP + 400)
TOP_N = grid(PTAP + 300 + 180 + 350 + width_n * 1000)
BOTTOM_P = TOP_N + CHANNEL
NTAP = grid(BOTTOM_P + width_p * 1000 + 500)
VDD_RAIL = (NTAP - 100, NTAP + 400)
BUNDLE = VDD_RAIL[1] + 700
LINES = 2 * PHASES + 1
TRACKS = [BUNDLE + TRACK_PITCH * line for line in range(LINES)]
PHASE_TRACK = {f"c{phase}": TRACKS[2 * phase + 1] for phase in range(PHASES)}
SHIELDS = TRACKS[0::2]
REACH = TRACK // 2 + VIA // 2 + 50

# local levels
narrow_n = min(SIZES[name]["nmos"][1] for name in SIZES)
narrow_p = min(SIZES[name]["pmos"][1] for name in SIZES)
DRAIN_N = TOP_N - min(345, grid(narrow_n * 500))
DRAIN_P = BOTTOM_P + min(345, grid(narrow_p * 500))
HEAD_N = TOP_N + 330
HEAD_P = BOTTOM_P - 330
R_BUS = TOP_N + 645
GATE_PAD = TOP_N + 1270

WIDTH = PHASES * SLICE


def vertical(x, bottom, top_edge):
    box(METAL3, x - VERTICAL // 2, bottom, x + VERTICAL // 2, top_edge)


def stack(x, y):
    # metal1 to metal3
    box(METAL1, x - 105, y - 145, x + 105, y + 145)
    via(VIA1, x, y)
    box(METAL2, x - 150, y - 250, x + 150, y + 250)
    via(VIA2, x, y)


def tap_track(x, track):
    via(VIA3, x, track + TRACK // 2)


def gate_head(x_gate, gate_box, row_edge, head_y, upward):
    # poly from the pcell's end cap to a contact head in the channel
    half = max(150, gate_box.width() // 2)
    if upward:
        box(GATPOLY, gate_box.left, row_edge, gate_box.right, head_y)
    else:
        box(GATPOLY, gate_box.left, head_y, gate_box.right, row_edge)
    box(GATPOLY, x_gate - half, head_y - 150, x_gate + half, head_y + 150)
    box(CONT, x_gate - CUT // 2, head_y - CUT // 2, x_gate + CUT // 2, head_y + CUT // 2)
    return x_gate - half, x_gate + half


def draw_slice(index, origin):
    nets = {"r": f"r{(index + 4) % PHASES}", "out": f"c{index}"}
    for offset in (3, 4, 5):
        nets[f"c{offset}"] = f"c{(index + offset) % PHASES}"
    out_left = origin + EDGE_GAP // 2
    out_right = origin + SLICE - (out_left - origin)
    gate_x = {}

    for group in groups:
        heads = []
        for kind, row in group["rows"].items():
            for shift, each in row:
                at = origin + shift
                if kind == "nmos":
                    y = TOP_N - each["activ"].top
                else:
                    y = BOTTOM_P - each["activ"].bottom
                top.insert(db.CellInstArray(each["cell"].cell_index(), db.Trans(db.Point(at, y))))
                strips = [(at + left, at + right) for left, right in each["strips"]]
                gate = each["gate"].moved(db.Vector(at, y))
                centre = (gate.left + gate.right) // 2
                # sources outward, drains toward the slice's centre
                source, drain = (strips[0], strips[-1]) if centre < origin + CENTRE else (strips[-1], strips[0])
                if kind == "nmos":
                    box(METAL1, source[0], VSS_RAIL[0], source[1], TOP_N - each["activ"].height())
                    drain_y = DRAIN_N
                    heads.append(gate_head(centre, gate, TOP_N + 180, HEAD_N, True))
                else:
                    box(METAL1, source[0], BOTTOM_P + each["activ"].height(), source[1], VDD_RAIL[1])
                    drain_y = DRAIN_P
                    heads.append(gate_head(centre, gate, BOTTOM_P - 180, HEAD_P, False))
                middle = (drain[0] + drain[1]) // 2
                box(METAL1, middle - 105, drain_y - 145, middle + 105, drain_y + 145)
                via(VIA1, middle, drain_y)

        # one metal1 plate joins the group's gate heads
        left = min(head[0] for head in heads)
        right = max(head[1] for head in heads)
        box(METAL1, left, HEAD_N - 130, right, HEAD_P + 130)
        middle = grid(origin + (group["left"] + group["right"]) / 2)
        gate_x.setdefault(group["net"], []).append(middle)

    # drain buses and the output verticals at both ends
    for drain_y in (DRAIN_N, DRAIN_P):
        box(METAL2, out_left - 150, drain_y - 145, out_right + 150, drain_y + 145)
        via(VIA2, out_left, drain_y)
        via(VIA2, out_right, drain_y)
    top_phase = max(PHASE_TRACK.values()) + REACH
    for x_out in (out_left, out_right):
        vertical(x_out, DRAIN_N - 150, top_phase)
        tap_track(x_out, PHASE_TRACK[nets["out"]])

    # r joins both halves of set c in the channel, and enters at the slice's centre
    r_left, r_right = min(gate_x["r"]), max(gate_x["r"])
    for x_r in gate_x["r"]:
        via(VIA1, x_r, R_BUS)
    box(METAL2, min(r_left, origin + CENTRE) - 150, R_BUS - 145, max(r_right, origin + CENTRE) + 150, R_BUS + 145)
    via(VIA2, origin + CENTRE, R_BUS)
    vertical(origin + CENTRE, 0, R_BUS + 150)
    label(METAL3, nets["r"], origin + CENTRE, 100)

    # gate verticals of sets a and b
    for key in ("c3", "c4", "c5"):
        for x_gate in gate_x[key]:
            stack(x_gate, GATE_PAD)
            vertical(x_gate, GATE_PAD - 150, top_phase)
            tap_track(x_gate, PHASE_TRACK[nets[key]])


for index in range(PHASES):
    draw_slice(index, index * SLICE)

# shields between slices, tied to vss at the rail and to every shield track
for boundary in range(PHASES + 1):
    x = boundary * SLICE
    via(VIA1, x, (VSS_RAIL[0] + VSS_RAIL[1]) // 2)
    box(METAL2, x - 150, VSS_RAIL[0], x + 150, VSS_RAIL[1])
    via(VIA2, x, (VSS_RAIL[0] + VSS_RAIL[1]) // 2)
    vertical(x, VSS_RAIL[0], TRACKS[-1] + REACH)
    for track in SHIELDS:
        tap_track(x, track)

# phase tracks and shields, full length
for track in TRACKS:
    box(METAL4, -VERTICAL, track, WIDTH + VERTICAL, track + TRACK)
for net, track in PHASE_TRACK.items():
    label(METAL4, net, -VERTICAL // 2, track + TRACK // 2)

# rails with their substrate and well ties
left, right = -VERTICAL - 300, WIDTH + VERTICAL + 300
box(METAL1, left, VSS_RAIL[0], right, VSS_RAIL[1])
box(ACTIV, left + 100, PTAP, right - 100, PTAP + 300)
box(PSD, left - 80, PTAP - 180, right + 80, PTAP + 480)
box(METAL1, left, VDD_RAIL[0], right, VDD_RAIL[1])
box(ACTIV, left + 100, NTAP, right - 100, NTAP + 300)
box(NWELL, left - 200, BOTTOM_P - 310, right + 200, NTAP + 300 + 310)
# one implant over the whole p row, since the pcells' own ones leave notches between
# devices placed closer than their pSD spacing
box(PSD, left, BOTTOM_P - 300, right, BOTTOM_P + grid(width_p * 1000) + 300)
for tie in (PTAP, NTAP):
    x = left + 200
    while x + CUT <= right - 200:
        box(CONT, x, tie + 70, x + CUT, tie + 70 + CUT)
        x += 360
label(METAL1, "vss", 0, (VSS_RAIL[0] + VSS_RAIL[1]) // 2)
label(METAL1, "vdd", 0, (VDD_RAIL[0] + VDD_RAIL[1]) // 2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"corrector: {PHASES} slices of {SLICE / 1000:.2f} um, {bbox.width():.2f} x {bbox.height():.2f} um, {OUTPUT}")
