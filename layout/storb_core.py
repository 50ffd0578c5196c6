#!/usr/bin/env python3
"""Layout of storb_core, drawn with gdstk.

The PNPs are the kit's cell from its GDS. The res_high_po arrays and the pair's unit transistors
come from the kit's Magic device generators, written to GDS once at build time. Placement,
straps, guard rings and labels are drawn here: horizontal straps on met3, vertical ones on met2,
and every net meets the others in one channel below the blocks."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent

NWELL = (64, 20)
TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
NSDM = (93, 44)
HVI = (75, 20)
LABEL = (70, 5)
PIN = (70, 16)

PNP_CELL = "sky130_fd_pr__rf_pnp_05v5_W3p40L3p40"
PNP_SIZE = 6.7
PNP_PITCH = 7.5

M2_WIDTH = 0.3
M3_WIDTH = 0.5
TRACK_PITCH = 1.0
LANE_PITCH = 0.8
BLOCK_GAP = 3.0

# resistor arrays, bars from left to right; D is a dummy with both ends on the guard ring
RESISTOR_ARRAYS = (
    dict(length=330, bars="D R3 R3 R3 R3 R3 R3 R3 R3 R3 R3 R3 R3 R3 D".split()),
    dict(length=27.5, bars="D R4 R1 RB R4 R1 RB R4 R1 RB R4 R1 D".split()),
    dict(length=13, bars="D RBT D".split()),
    dict(length=83, bars="D R2 R2 R2 R2 R2 R2 R2 R2 R2 D".split()),
)

# series chains, units taken in the order of the bars: group, first net, last net
CHAINS = (
    ("R2", "rtop", "b2"),
    ("R1", "b2", "b1"),
    ("RB", "b1", "rbt"),
    ("RBT", "rbt", "bq1"),
    ("R4", "b1", "eq3"),
    ("R3", "b1", "vss"),
)

# Q1 at the centre of Q2 and a ring of dummies; Q3 takes one place in the ring
PNP_ROWS = (
    "D D D D D D D D",
    "D Q2 Q2 Q2 Q2 Q2 Q2 D",
    "D Q2 Q2 Q2 Q2 Q2 Q2 D",
    "D Q2 Q2 Q1 Q1 Q2 Q2 Q3",
    "D Q2 Q2 Q1 Q1 Q2 Q2 D",
    "D Q2 Q2 Q2 Q2 Q2 Q2 D",
    "D Q2 Q2 Q2 Q2 Q2 Q2 D",
    "D D D D D D D D",
)
PNP_NETS = {"Q1": ("e1", "bq1"), "Q2": ("e2", "b2"), "Q3": ("eq3", "vss")}
# met3 track heights inside a PNP cell: bases on the edges of the base ring, emitters over the emitter
PNP_TRACKS = {"bq1": 1.125, "e2": 2.3, "e1": 3.35, "eq3": 4.4, "b2": 5.575}

# input pair in units of a quarter device, common centroid over two rows, dummies at the row ends
PAIR_UNIT = dict(w=45, l=10)
PAIR_ROWS = ("D A B B A D", "D B A A B D")
PAIR_NETS = {"A": ("e1", "d1"), "B": ("e2", "d2"), "D": ("tail", "tail")}
PAIR_GAP = 1.5

PORTS = ("rtop", "e1", "e2", "tail", "d1", "d2", "vss")
# inner nets that the benches probe carry a label too
PROBED = ("b1", "b2")


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def square(cell, layer, x, y, size):
    rect(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def contact(cell, x, y):
    square(cell, MCON, x, y, 0.17)
    square(cell, LI, x, y, 0.33)
    square(cell, MET1, x, y, 0.37)


def via1(cell, x, y):
    square(cell, VIA1, x, y, 0.15)
    square(cell, MET1, x, y, 0.37)
    square(cell, MET2, x, y, 0.37)


def via2(cell, x, y):
    square(cell, VIA2, x, y, 0.2)
    square(cell, MET2, x, y, 0.4)
    square(cell, MET3, x, y, 0.5)


def vline(cell, x, y0, y1):
    rect(cell, MET2, x - M2_WIDTH / 2, y0, x + M2_WIDTH / 2, y1)


def hline(cell, y, x0, x1):
    rect(cell, MET3, min(x0, x1) - M3_WIDTH / 2, y - M3_WIDTH / 2, max(x0, x1) + M3_WIDTH / 2, y + M3_WIDTH / 2)


def boxes(cell, layer):
    found = []
    for polygon in cell.polygons:
        if (polygon.layer, polygon.datatype) == layer:
            (x0, y0), (x1, y1) = polygon.bounding_box()
            found.append((x0, y0, x1, y1))
    return found


class Block:
    """A placed group of devices. Each pin is a met2 point with a clear way straight down to the channel."""

    def __init__(self, left):
        self.left = left
        self.right = left
        self.pins = []

    def pin(self, net, x, y):
        self.pins.append((net, x, y))

    def join(self, top, tracks):
        """Joins each net's met3 tracks, given as (y, leftmost x), in a met2 lane on the right."""
        for net, lane in zip(tracks, self.lanes(len(tracks))):
            for y, x_start in tracks[net]:
                hline(top, y, x_start, lane)
                via2(top, lane, y)
            low = min(y for y, _ in tracks[net])
            high = max(y for y, _ in tracks[net])
            vline(top, lane, low, high)
            self.pin(net, lane, low)

    def lanes(self, count):
        start = self.right + 1.0
        self.right = start + (count - 1) * LANE_PITCH
        return [start + index * LANE_PITCH for index in range(count)]


# devices from the kit's generators

GENERATOR = """load {name}
set p [sky130::{device}_defaults]
{settings}
sky130::{device}_draw $p
gds write {path}
"""


def generate(devices, folder):
    folder.mkdir(parents=True, exist_ok=True)
    script = []
    for name, device, settings in devices:
        lines = "\n".join(f"dict set p {key} {value}" for key, value in settings.items())
        script.append(GENERATOR.format(name=name, device=device, settings=lines, path=folder / f"{name}.gds"))
    script.append("quit -noprompt\n")
    tcl = folder / "generate.tcl"
    tcl.write_text("".join(script))
    for name, _, _ in devices:
        (folder / f"{name}.gds").unlink(missing_ok=True)
    rcfile = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(tcl)],
                            cwd=folder, capture_output=True, text=True, timeout=600)
    cells = {}
    for name, _, _ in devices:
        path = folder / f"{name}.gds"
        if result.returncode != 0 or not path.exists():
            raise RuntimeError(f"magic did not write {path}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
        matching = [cell for cell in gdstk.read_gds(str(path)).cells if cell.name == name]
        if len(matching) != 1:
            raise RuntimeError(f"{path} holds no cell {name}")
        cells[name] = matching[0]
    return cells


def resistor_name(array):
    return "storb_core_res_" + str(array["length"]).replace(".", "p") + f"_x{len(array['bars'])}"


def device_list():
    devices = []
    for array in RESISTOR_ARRAYS:
        settings = {"l": array["length"], "nx": len(array["bars"]), "guard": 1}
        devices.append((resistor_name(array), "sky130_fd_pr__res_high_po_0p69", settings))
    settings = {"w": PAIR_UNIT["w"], "l": PAIR_UNIT["l"], "nf": 1, "guard": 0, "botc": 0}
    devices.append(("storb_core_pair_unit", "sky130_fd_pr__pfet_g5v0d10v5", settings))
    return devices


def kit_pnp():
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.ref" / "sky130_fd_pr" / "gds" / "sky130_fd_pr.gds"
    cells = gdstk.read_rawcells(str(path))
    if PNP_CELL not in cells:
        raise RuntimeError(f"{path} holds no cell {PNP_CELL}")
    return cells[PNP_CELL]


# resistor arrays

def draw_resistors(top, cell, array, left):
    bars = array["bars"]
    pads = sorted(boxes(cell, MET1), key=lambda box: (round(box[0], 3), box[1]))
    if len(pads) != 2 * len(bars):
        raise RuntimeError(f"{cell.name}: {len(pads)} met1 pads for {len(bars)} bars")
    ring = boxes(cell, LI)
    (cx0, cy0), (cx1, cy1) = cell.bounding_box()
    # room below the array for one track a join at the lower ends
    joins_below = sum(bars.count(group) // 2 for group, _, _ in CHAINS)
    channel_bottom = joins_below * TRACK_PITCH + 1.0
    ox = left - cx0
    oy = channel_bottom - cy0
    top.add(gdstk.Reference(cell, (ox, oy)))
    block = Block(left)
    block.right = left + (cx1 - cx0)

    ring_left = ox + min(box[0] for box in ring)
    ring_bottom = oy + min(box[1] for box in ring)
    ring_top = oy + max(box[3] for box in ring)
    ends = []
    for index in range(len(bars)):
        lower, upper = sorted(pads[2 * index:2 * index + 2], key=lambda box: box[1])
        ends.append(((lower[0] + lower[2]) / 2 + ox, lower[1] + oy, upper[3] + oy))

    # dummies: both pads onto the guard ring in li1
    for index, group in enumerate(bars):
        if group == "D":
            x, low, high = ends[index]
            rect(top, LI, x - 0.17, high - 0.3, x + 0.17, ring_top - 0.05)
            rect(top, LI, x - 0.17, low + 0.3, x + 0.17, ring_bottom + 0.05)

    def pad(index, side):
        x, low, high = ends[index]
        y = high - 0.3 if side == "top" else low + 0.3
        via1(top, x, y)
        return x, y

    used = {"top": 0, "bottom": 0}

    def track(side):
        used[side] += 1
        if side == "top":
            return ring_top + used[side] * TRACK_PITCH
        return ring_bottom - used[side] * TRACK_PITCH

    far_ends = []
    for group, first, last in CHAINS:
        units = [index for index, name in enumerate(bars) if name == group]
        if not units:
            continue
        side = "bottom"
        block.pin(first, *pad(units[0], side))
        for previous, following in zip(units, units[1:]):
            side = "top" if side == "bottom" else "bottom"
            y = track(side)
            for index in (previous, following):
                x, pad_y = pad(index, side)
                vline(top, x, min(pad_y, y), max(pad_y, y))
                via2(top, x, y)
            hline(top, y, ends[previous][0], ends[following][0])
        side = "top" if side == "bottom" else "bottom"
        x, pad_y = pad(units[-1], side)
        if side == "top":
            far_ends.append((last, x, pad_y))
        else:
            block.pin(last, x, pad_y)

    # a chain that ends at the top comes over the array and down a lane beside it
    for (net, x, pad_y), lane in zip(far_ends, block.lanes(len(far_ends))):
        y = track("top")
        vline(top, x, pad_y, y)
        via2(top, x, y)
        hline(top, y, x, lane)
        via2(top, lane, y)
        block.pin(net, lane, y)

    # guard ring to vss at its lower left corner
    x, y = ring_left + 0.085, ring_bottom + 0.085
    contact(top, x, y)
    via1(top, x, y)
    block.pin("vss", x, y)
    return block


# PNP array

def draw_pnps(top, pnp, left):
    rows = [row.split() for row in PNP_ROWS]
    columns = len(rows[0])
    block = Block(left)
    base = 1.0
    block.right = left + (columns - 1) * PNP_PITCH + PNP_SIZE
    users = {net: [] for net in PNP_TRACKS}

    for r, row in enumerate(reversed(rows)):
        y0 = base + r * PNP_PITCH
        for c, kind in enumerate(row):
            x0 = left + c * PNP_PITCH
            top.add(gdstk.Reference(pnp, (x0, y0)))
            cx = x0 + PNP_SIZE / 2

            # collector rings joined in li1 to the next cell on the right and above
            if c + 1 < columns:
                rect(top, LI, x0 + 6.3, y0 + 3.0, x0 + PNP_PITCH + 0.4, y0 + 3.7)
            if r + 1 < len(rows):
                rect(top, LI, x0 + 3.0, y0 + 6.3, x0 + 3.7, y0 + PNP_PITCH + 0.4)

            if kind == "D":
                # emitter, base and collector on the ring through li1
                rect(top, LI, x0 + 0.4, y0 + 1.9, x0 + 1.8, y0 + 2.3)
                continue
            emitter, base_net = PNP_NETS[kind]
            ey = y0 + PNP_TRACKS[emitter]
            via1(top, cx, ey)
            via2(top, cx, ey)
            users[emitter].append((r, cx))
            if base_net == "vss":
                rect(top, LI, x0 + 0.4, y0 + 5.4, x0 + 1.2, y0 + 5.7)
            else:
                by = y0 + PNP_TRACKS[base_net]
                contact(top, cx, by)
                via1(top, cx, by)
                via2(top, cx, by)
                users[base_net].append((r, cx))

    tracks = {}
    for net in PNP_TRACKS:
        for r in sorted({row for row, _ in users[net]}):
            y = base + r * PNP_PITCH + PNP_TRACKS[net]
            tracks.setdefault(net, []).append((y, min(x for row, x in users[net] if row == r)))
    block.join(top, tracks)

    # collector rings to vss at the lower left corner
    x, y = left + 0.3, base + 0.3
    contact(top, x, y)
    via1(top, x, y)
    block.pin("vss", x, y)
    return block


# input pair

def draw_pair(top, unit, left):
    (ux0, uy0), (ux1, uy1) = unit.bounding_box()
    width, height = ux1 - ux0, uy1 - uy0
    metal = boxes(unit, MET1)
    gate = max(metal, key=lambda box: box[2] - box[0])
    columns = sorted((box for box in metal if box is not gate), key=lambda box: box[0])
    if len(columns) != 2:
        raise RuntimeError(f"{unit.name}: expected two source/drain columns")
    rows = [row.split() for row in PAIR_ROWS]
    order = {"below": ("tail", "d1", "d2"), "above": ("e1", "e2", "tail")}
    pitch_x = width + PAIR_GAP
    row_pitch = height + (len(order["below"]) + len(order["above"]) + 1) * TRACK_PITCH

    # n-well with its n-tap ring on the tail, 2 um clear of every device
    ring_inset = 0.6
    ring_width = 0.5
    clearance = 2.0 + ring_inset + ring_width
    well_left = left
    x_first = well_left + clearance
    base = 1.0 + clearance + len(order["below"]) * TRACK_PITCH
    cells_right = x_first + (len(rows[0]) - 1) * pitch_x + width
    cells_top = base + (len(rows) - 1) * row_pitch + height + len(order["above"]) * TRACK_PITCH
    well = (well_left, 1.0, cells_right + clearance, cells_top + clearance)
    rect(top, NWELL, *well)
    rect(top, HVI, *well)
    outer = (well[0] + ring_inset, well[1] + ring_inset, well[2] - ring_inset, well[3] - ring_inset)
    inner = (outer[0] + ring_width, outer[1] + ring_width, outer[2] - ring_width, outer[3] - ring_width)
    for layer, grow in ((TAP, 0.0), (LI, 0.0), (NSDM, 0.125)):
        ring = gdstk.boolean(gdstk.rectangle((outer[0] - grow, outer[1] - grow), (outer[2] + grow, outer[3] + grow)),
                             gdstk.rectangle((inner[0] + grow, inner[1] + grow), (inner[2] - grow, inner[3] - grow)),
                             "not", layer=layer[0], datatype=layer[1])
        top.add(*ring)
    for x in range(int(outer[0]) + 1, int(outer[2])):
        for y in (outer[1] + ring_width / 2, outer[3] - ring_width / 2):
            square(top, LICON, x + 0.5, y, 0.17)
    for y in range(int(outer[1]) + 1, int(outer[3])):
        for x in (outer[0] + ring_width / 2, outer[2] - ring_width / 2):
            square(top, LICON, x, y + 0.5, 0.17)

    # n-tap strips along each row and between its units, joined to the ring, keep every p-diff
    # within 15 um of a tap
    for r in range(len(rows)):
        row_bottom = base + r * row_pitch
        for y in (row_bottom - 1.2, row_bottom + height + 0.7):
            rect(top, TAP, inner[0] - 0.1, y, inner[2] + 0.1, y + 0.5)
            rect(top, NSDM, inner[0] - 0.1, y - 0.125, inner[2] + 0.1, y + 0.625)
            rect(top, LI, inner[0] - 0.1, y + 0.085, inner[2] + 0.1, y + 0.415)
            for x in range(int(inner[0]) + 1, int(inner[2])):
                square(top, LICON, x + 0.5, y + 0.25, 0.17)
        for c in range(1, len(rows[r])):
            x = x_first + c * pitch_x - PAIR_GAP / 2
            y0, y1 = row_bottom - 1.2, row_bottom + height + 1.2
            rect(top, TAP, x - 0.25, y0, x + 0.25, y1)
            rect(top, NSDM, x - 0.375, y0 - 0.125, x + 0.375, y1 + 0.125)
            rect(top, LI, x - 0.165, y0, x + 0.165, y1)
            for y in range(int(y0) + 2, int(y1) - 1):
                square(top, LICON, x, y + 0.5, 0.17)

    block = Block(left)
    block.right = well[2]
    users = {}
    for r, row in enumerate(rows):
        oy = base + r * row_pitch - uy0
        for c, kind in enumerate(row):
            ox = x_first + c * pitch_x - ux0
            top.add(gdstk.Reference(unit, (ox, oy)))
            gate_net, drain_net = PAIR_NETS[kind]
            gx, gy = ox + (gate[0] + gate[2]) / 2, oy + (gate[1] + gate[3]) / 2
            via1(top, gx, gy)
            users.setdefault((gate_net, r, "above"), []).append((gx, gy))
            for column, net in zip(columns, ("tail", drain_net)):
                x, y = ox + (column[0] + column[2]) / 2, oy + column[1] + 0.25
                via1(top, x, y)
                users.setdefault((net, r, "below"), []).append((x, y))

    # one track a net on each side of each row
    tracks = {}
    for r in range(len(rows)):
        row_bottom = base + r * row_pitch
        for side, nets in order.items():
            for index, net in enumerate(nets):
                if side == "below":
                    y = row_bottom - (index + 1) * TRACK_PITCH
                else:
                    y = row_bottom + height + (index + 1) * TRACK_PITCH
                points = users.get((net, r, side), [])
                for x, pin_y in points:
                    vline(top, x, min(y, pin_y), max(y, pin_y))
                    via2(top, x, y)
                if points:
                    tracks.setdefault(net, []).append((y, min(x for x, _ in points)))

    # the ring's own tap to the tail
    x, y = outer[0] + ring_width / 2, outer[1] + ring_width / 2
    contact(top, x, y)
    via1(top, x, y)
    block.pin("tail", x, y)

    block.join(top, tracks)
    return block


def draw(out):
    library = gdstk.Library("storb_core", unit=1e-6, precision=1e-9)
    pnp = kit_pnp()
    library.add(pnp)
    devices = generate(device_list(), out.parent / "devices")
    for cell in devices.values():
        library.add(cell)
    top = library.new_cell("storb_core")

    blocks = []
    left = 0.0
    for array in RESISTOR_ARRAYS:
        block = draw_resistors(top, devices[resistor_name(array)], array, left)
        blocks.append(block)
        left = block.right + BLOCK_GAP
    block = draw_pnps(top, pnp, left)
    blocks.append(block)
    left = block.right + BLOCK_GAP
    blocks.append(draw_pair(top, devices["storb_core_pair_unit"], left))

    # the channel: one met3 track a net, reached by each pin straight down in met2
    nets = sorted({net for block in blocks for net, _, _ in block.pins})
    floor = min(min(y for _, _, y in block.pins) for block in blocks) - 1.0
    for index, net in enumerate(nets):
        y = floor - index * TRACK_PITCH
        xs = []
        for block in blocks:
            for pin_net, x, pin_y in block.pins:
                if pin_net == net:
                    vline(top, x, y, pin_y)
                    via2(top, x, y)
                    xs.append(x)
        hline(top, y, min(xs), max(xs) + 1.0)
        if net in PORTS or net in PROBED:
            top.add(gdstk.Label(net, (max(xs) + 1.0, y), layer=LABEL[0], texttype=LABEL[1]))
    missing = [net for net in PORTS if net not in nets]
    if missing:
        raise RuntimeError("ports with no pin: " + ", ".join(missing))

    out.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(str(out))
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


def main():
    parser = argparse.ArgumentParser(description="Draw storb_core.")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "gds" / "storb_core.gds")
    args = parser.parse_args()
    try:
        draw(args.out.resolve())
    except (RuntimeError, OSError, subprocess.TimeoutExpired) as error:
        print(f"storb_core layout: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
