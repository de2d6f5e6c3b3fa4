"""Layout of manrail_core on sky130A, drawn with gdstk from the netlist and the placement below."""

import re
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "spice" / "manrail_core.spice"
OUTPUT = ROOT / "build" / "gds" / "manrail_core.gds"
CELL = "manrail_core"

PORTS = "VIN VSS VOUT VSNS VS3 IFIX IUP IDN IC2 CORE_EN CORE_EN_N HOLD HOLD_N START START_N".split()

# Rows from the bottom up. Every row has its own wiring channel above it, and a
# line is one device or one matched group. Each stage sits in one row with its
# resistor, so that its inner nodes stay on short tracks of one channel, and a
# class-B stage and its idle replica are mirrored about their resistor pair.
# "dummy:REF:NET" draws a copy of REF with every terminal on NET, which netgen
# drops as a shorted device.
ROWS = [
    ("dn_stage", [
        "SGD",
        "MDBS MDBE MDBD MDB",
        "MGD SDG MLC MLD",
        "RSD RSDR",
        "MLDR MLCR MGDR",
        "MDBR MDRD",
        "SGDR",
    ]),
    ("pass", [
        "MP",
    ]),
    ("bias", [
        "MFIXR MFIXC",
        "MB2A MB2B",
        "SPG",
        "SPD",
        "RPD",
        "MBGP MBGN",
    ]),
    ("up_path", [
        "RUP",
        "MUPR SUP MUP1",
        "MUP2 MUP3 SUPM",
    ]),
    ("dn_path", [
        "RDN",
        "MDNR SDN MDN1",
        "MDN2C MDN2 SDNM",
    ]),
    ("window", [
        "MWLD MWLM",
        "MWLP",
        "MLL MLS SLO",
        "MKN MKP SKS SKP",
        "MKIP MKIN",
        "MWHS MHD SHI",
        "MHN MHL",
        "MHP MHS",
    ]),
    ("sinks", [
        "MC2",
        "MFIX1 MDN3",
        "MFIX3C MFIX3",
        "MFIXWC MFIXW",
    ]),
    ("sense", [
        "dummy:MC1:VIN",
        "MC1 MC3 MWL MWH MC3W",
        "dummy:MC1:VIN",
    ]),
    ("up_stage", [
        "SGU",
        "MUBS MUBE MUBD MUB",
        "MGU",
        "SUG MLU",
        "RSU RSUR",
        "MLUR",
        "MURD MUBR",
        "MGUR",
        "SGUR",
    ]),
]

# inner nodes of the spike paths, given the lowest tracks of their channels so
# that their stubs are short
FAST_NODES = {"DGD", "NDB", "NLD", "DGU", "NUB", "NLU", "NL", "NA", "VSET", "NWL", "NH", "NP", "VSETW"}

# guard rings of substrate taps around these runs of rows
RINGS = [("dn_stage", "dn_stage"), ("sinks", "sense"), ("up_stage", "up_stage")]

# MIM capacitors over the rows, in columns from the spines leftwards, each
# column listed from the top down
CAP_COLUMNS = [
    ["CM", "CUP", "CDN"],
    ["CDG", "CUG"],
]

# layers
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
POLYRES = (66, 13)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
NSDM = (93, 44)
PSDM = (94, 20)
LVTN = (125, 44)
NPC = (95, 20)
RPM = (86, 20)
CAPM = (89, 44)
MET3_LABEL = (70, 5)
MET3_PIN = (70, 16)

GRID = 0.005

# drawing rules used below (um)
SD = 0.29            # source or drain strip between gates
STRAP = (0.25, 0.55)  # gate strap above the diffusion
TRACK = 0.30         # channel track width
TRACK_GAP = 0.16
FAST_GAP = 0.7       # after a fast node's track, so that two of them do not couple
WIDE = {"VIN": 2.0, "VOUT": 2.0, "VSS": 0.6}   # channel tracks that carry the load current
SPINE = 0.5
SPINE_GAP = 0.5
WIDE_SPINE = {"VIN": 3.0, "VOUT": 3.0, "VSS": 1.5}
RES_GAP = 0.48
HEAD = 2.3           # poly head of a res_high_po strip beyond its body
MAX_SEGMENT = 10.0


def snap(value):
    return round(round(value / GRID) * GRID, 3)


class Shapes:
    def __init__(self):
        self.rects = []

    def add(self, layer, x0, y0, x1, y1):
        self.rects.append((layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def extend(self, other, dx=0.0, dy=0.0):
        for layer, x0, y0, x1, y1 in other.rects:
            self.rects.append((layer, x0 + dx, y0 + dy, x1 + dx, y1 + dy))

    def box(self, layers=None):
        chosen = [r for r in self.rects if layers is None or r[0] in layers]
        return (min(r[1] for r in chosen), min(r[2] for r in chosen),
                max(r[3] for r in chosen), max(r[4] for r in chosen))


# netlist

class Device:
    def __init__(self, name, nets, model, params):
        self.name, self.nets, self.model, self.params = name, nets, model, params


def read_netlist(path):
    lines, inside = [], False
    for raw in path.read_text().splitlines():
        line = raw.split("*")[0].rstrip() if not raw.startswith("*") else ""
        if not line.strip():
            continue
        if line.lower().startswith(".subckt"):
            inside = True
            ports = line.split()[2:]
            continue
        if line.lower().startswith(".ends"):
            inside = False
            continue
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    devices = {}
    for line in lines:
        words = line.split()
        name = words[0][1:]
        if name in devices:
            # a repeated instance name is drawn under NAME_2, and so on
            count = 2
            while f"{name}_{count}" in devices:
                count += 1
            print(f"manrail_core.py: warning: {words[0]} appears twice in the netlist, drawn as {name}_{count}")
            name = f"{name}_{count}"
        if not words[0].upper().startswith("X"):
            sys.exit(f"manrail_core.py: only kit subcircuits can be drawn, found {words[0]}")
        params = dict(w.split("=") for w in words if "=" in w)
        plain = [w for w in words[1:] if "=" not in w]
        model = plain[-1].replace("sky130_fd_pr__", "")
        devices[name] = Device(name, plain[:-1], model,
                                       {k: float(v) for k, v in params.items() if k in ("w", "l", "nf")})
    return ports, devices


# contacts

def column(count_space, size, space, center):
    """Centres of the cuts that fit in count_space, centred on center."""
    count = max(1, int((count_space - size) / (size + space) + 1e-9) + 1)
    span = count * size + (count - 1) * space
    start = center - span / 2 + size / 2
    return [start + k * (size + space) for k in range(count)]


def cut(shapes, layer, xc, yc, size):
    shapes.add(layer, xc - size / 2, yc - size / 2, xc + size / 2, yc + size / 2)


def diffusion_contacts(shapes, xc, y_low, y_high):
    """licon, li, mcon and m1 on a strip of diffusion or tap; returns the bottom of m1."""
    licons = column(y_high - y_low - 0.12, 0.17, 0.17, (y_low + y_high) / 2)
    for yc in licons:
        cut(shapes, LICON, xc, yc, 0.17)
    li_low, li_high = licons[0] - 0.165, licons[-1] + 0.165
    shapes.add(LI, xc - 0.085, li_low, xc + 0.085, li_high)
    mcons = column(li_high - li_low, 0.17, 0.19, (li_low + li_high) / 2)
    for yc in mcons:
        cut(shapes, MCON, xc, yc, 0.17)
    shapes.add(MET1, xc - 0.13, mcons[0] - 0.145, xc + 0.13, mcons[-1] + 0.145)
    return mcons[0] - 0.145


def gate_contact(shapes, xc, yc):
    shapes.add(POLY, xc - 0.165, yc - 0.15, xc + 0.165, yc + 0.15)
    cut(shapes, LICON, xc, yc, 0.17)
    shapes.add(NPC, xc - 0.185, yc - 0.185, xc + 0.185, yc + 0.185)
    shapes.add(LI, xc - 0.085, yc - 0.165, xc + 0.085, yc + 0.165)
    cut(shapes, MCON, xc, yc, 0.17)
    shapes.add(MET1, xc - 0.13, yc - 0.145, xc + 0.13, yc + 0.145)


# devices, drawn with the top of the diffusion at y = 0; pins are (net, x, y) where
# an m1 stub starts and runs up to the channel

def mosfet(device, nets=None):
    drain, gate, source, body = nets or device.nets
    channel = "p" if device.model.startswith("pfet") else "n"
    lvt = device.model.endswith("_lvt")
    width, length = device.params["w"], device.params["l"]
    fingers = int(device.params.get("nf", 1))
    finger = snap(width / fingers)
    both_ends = fingers >= 20
    shapes, pins = Shapes(), []
    pitch = SD + length
    x_end = fingers * pitch + SD

    # diffusion, gates and straps
    shapes.add(DIFF, 0, -finger, x_end, 0)
    low_end = -finger - STRAP[1] if both_ends else -finger - 0.13
    for k in range(fingers):
        shapes.add(POLY, k * pitch + SD, low_end, k * pitch + SD + length, STRAP[1])
    strap_right = x_end + 0.665 if both_ends else x_end - SD
    shapes.add(POLY, -0.665, STRAP[0], strap_right, STRAP[1])
    gate_y = sum(STRAP) / 2
    gate_contact(shapes, -0.5, gate_y)
    pins.append((gate, -0.5, gate_y - 0.145))
    if both_ends:
        # MP is strapped at both ends of its fingers and contacted at both sides
        low_y = -finger - gate_y
        shapes.add(POLY, -0.665, -finger - STRAP[1], strap_right, -finger - STRAP[0])
        for xc in (-0.5, x_end + 0.5):
            gate_contact(shapes, xc, low_y)
            gate_contact(shapes, xc, gate_y)
            shapes.add(MET1, xc - 0.13, low_y - 0.145, xc + 0.13, gate_y + 0.145)
        pins.append((gate, x_end + 0.5, gate_y - 0.145))

    # source and drain strips
    for k in range(fingers + 1):
        xc = k * pitch + SD / 2
        bottom = diffusion_contacts(shapes, xc, -finger, 0)
        pins.append((source if k % 2 == 0 else drain, xc, bottom))

    # body taps, on both sides of a long device
    tap_low = min(-finger, -0.42)
    taps = [(-1.36, -0.95)]
    if x_end > 10:
        taps.append((x_end + 0.95, x_end + 1.36))
    device_implant, tap_implant = (PSDM, NSDM) if channel == "p" else (NSDM, PSDM)
    for tap_x in taps:
        shapes.add(TAP, tap_x[0], tap_low, tap_x[1], 0)
        bottom = diffusion_contacts(shapes, sum(tap_x) / 2, tap_low, 0)
        pins.append((body, sum(tap_x) / 2, bottom))
        shapes.add(tap_implant, tap_x[0] - 0.125, tap_low - 0.125, tap_x[1] + 0.125, 0.125)
    well_low = tap_low
    if x_end > 20 and source == body:
        # a tap strip under the far end, tied to the source strips, keeps every
        # part of a long device within the 15 um latch-up distance of a tap
        strip = (low_end - 0.71, low_end - 0.3)
        shapes.add(TAP, 0, strip[0], x_end, strip[1])
        shapes.add(tap_implant, -0.125, strip[0] - 0.125, x_end + 0.125, strip[1] + 0.125)
        shapes.add(LI, 0.035, strip[0] + 0.035, x_end - 0.035, strip[1] - 0.035)
        for xc in column(x_end - 0.4, 0.17, 0.17, x_end / 2):
            cut(shapes, LICON, xc, sum(strip) / 2, 0.17)
        for k in range(0, fingers + 1, 2):
            xc = k * pitch + SD / 2
            cut(shapes, MCON, xc, sum(strip) / 2, 0.17)
            shapes.add(MET1, xc - 0.13, sum(strip) / 2 - 0.145, xc + 0.13, -finger + 0.5)
        well_low = strip[0]

    # implants and wells
    shapes.add(device_implant, -0.125, -finger - 0.125, x_end + 0.125, 0.125)
    if lvt:
        shapes.add(LVTN, -0.18, -finger - 0.18, x_end + 0.18, 0.18)
    if channel == "p":
        well_right = taps[-1][1] if len(taps) > 1 else x_end
        well_low = min(well_low - 0.18, 0.18 - 0.84)
        shapes.add(NWELL, taps[0][0] - 0.18, well_low, well_right + 0.18, 0.18)
    return shapes, pins


def res_strip(shapes, x0, width, body, top):
    """One res_high_po strip with its heads; returns the m1 boxes of the two heads."""
    body_top = top - HEAD
    body_low = body_top - body
    shapes.add(POLY, x0, body_low - HEAD, x0 + width, top)
    shapes.add(POLYRES, x0, body_low, x0 + width, body_top)
    heads = []
    for head_low in (body_top + 0.1, body_low - 2.1):
        for xc in column(width - 0.16, 0.19, 0.52, x0 + width / 2):
            shapes.add(LICON, xc - 0.095, head_low, xc + 0.095, head_low + 2.0)
        shapes.add(LI, x0, head_low - 0.08, x0 + width, head_low + 2.08)
        xs = column(width - 0.08, 0.17, 0.19, x0 + width / 2)
        ys = column(2.16, 0.17, 0.19, head_low + 1.0)
        for xc in xs:
            for yc in ys:
                cut(shapes, MCON, xc, yc, 0.17)
        box = (x0, ys[0] - 0.145, x0 + width, ys[-1] + 0.145)
        shapes.add(MET1, *box)
        heads.append(box)
    return heads


def segments(device):
    length = device.params["l"]
    count = 2
    while snap(length / count) != round(length / count, 6) or length / count > MAX_SEGMENT:
        count += 2
    return count, length / count


def resistor(device, nets=None):
    first, second, _ = nets or device.nets
    width = device.params["w"]
    count, segment = segments(device)
    shapes, pins = Shapes(), []
    heads = [res_strip(shapes, k * (width + RES_GAP), width, segment, 0.0) for k in range(count)]

    # series joins in m1, alternating bottom and top heads
    for k in range(count - 1):
        end = 1 if k % 2 == 0 else 0
        left, right = heads[k][end], heads[k + 1][end]
        shapes.add(MET1, left[0], left[1], right[2], left[3])
    for net, head in ((first, heads[0][0]), (second, heads[-1][0])):
        pins.append((net, (head[0] + head[2]) / 2, head[1]))
    return shapes, pins


def dummy_strip(segment, net):
    """A 0.35 um strip with both heads on one net."""
    shapes = Shapes()
    top, low = res_strip(shapes, 0.0, 0.35, segment, 0.0)
    shapes.add(MET1, 0.045, low[1], 0.305, top[1])
    return shapes, [(net, 0.175, low[1])]


def dummy_nets(device, net):
    return [net] * len(device.nets)


def build(devices, item):
    """Shapes and pins of one placement line, left to right."""
    shapes, pins, x = Shapes(), [], 0.0
    if item.startswith("dummy:"):
        _, ref, net = item.split(":")
        parts = [(devices[ref], dummy_nets(devices[ref], net))]
    else:
        parts = [(devices[name], None) for name in item.split()]
    resistors = all(device.model.startswith("res_") for device, _ in parts)
    drawn = [(mosfet if not device.model.startswith("res_") else resistor)(device, nets) for device, nets in parts]
    if resistors:
        # a dummy strip on each side of a resistor group
        segment = segments(parts[0][0])[1]
        drawn = [dummy_strip(segment, "VSS")] + drawn + [dummy_strip(segment, "VSS")]
    for k, (part, part_pins) in enumerate(drawn):
        x0, _, x1, _ = part.box()
        dx = x - x0
        shapes.extend(part, dx)
        pins += [(net, px + dx, py) for net, px, py in part_pins]
        gap = RES_GAP if resistors else (1.3 if "p" in (parts[min(k, len(parts) - 1)][0].model[0]) else 0.6)
        x = x1 + dx + gap
    if resistors:
        poly = shapes.box([POLY])
        for layer, margin in ((RPM, 0.2), (PSDM, 0.2), (NPC, 0.1)):
            shapes.add(layer, poly[0] - margin, poly[1] - margin, poly[2] + margin, poly[3] + margin)
    return shapes, pins


# assembly

def tap_ring(shapes, x0, y0, x1, y1):
    """A substrate tap ring on li, with psdm, inside the box given."""
    w = 0.41
    sides = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for sx0, sy0, sx1, sy1 in sides:
        shapes.add(TAP, sx0, sy0, sx1, sy1)
        shapes.add(LI, sx0 + 0.035, sy0 + 0.035, sx1 - 0.035, sy1 - 0.035)
        shapes.add(PSDM, sx0 - 0.125, sy0 - 0.125, sx1 + 0.125, sy1 + 0.125)
        horizontal = (sx1 - sx0) > (sy1 - sy0)
        span = (sx0 + 0.6, sx1 - 0.6) if horizontal else (sy0 + 0.6, sy1 - 0.6)
        for c in column(span[1] - span[0], 0.17, 0.33, sum(span) / 2):
            if horizontal:
                cut(shapes, LICON, c, (sy0 + sy1) / 2, 0.17)
            else:
                cut(shapes, LICON, (sx0 + sx1) / 2, c, 0.17)


def via_stack(shapes, layer, x0, y0, x1, y1, size, space, inset):
    for xc in column(x1 - x0 - 2 * inset, size, space, (x0 + x1) / 2):
        for yc in column(y1 - y0 - 2 * inset, size, space, (y0 + y1) / 2):
            cut(shapes, layer, xc, yc, size)


def mim(shapes, x0, y0, width, length, plate=True):
    shapes.add(CAPM, x0, y0, x0 + width, y0 + length)
    shapes.add(MET4, x0, y0, x0 + width, y0 + length)
    if plate:
        shapes.add(MET3, x0 - 0.3, y0 - 0.3, x0 + width + 0.3, y0 + length + 0.3)
    via_stack(shapes, VIA3, x0 + 0.4, y0 + 0.4, x0 + width - 0.4, y0 + length - 0.4, 0.2, 0.8, 0.0)


def main():
    ports, devices = read_netlist(NETLIST)
    if ports != PORTS:
        sys.exit(f"manrail_core.py: port list changed: {ports}")
    top = Shapes()

    # placement check: every device exactly once
    placed = []
    for _, items in ROWS:
        for item in items:
            if not item.startswith("dummy:"):
                placed += item.split()
    placed += [name for stack in CAP_COLUMNS for name in stack]
    missing = sorted(set(devices) - set(placed))
    extra = sorted(set(placed) - set(devices))
    doubled = sorted({name for name in placed if placed.count(name) > 1})
    if missing or extra or doubled:
        sys.exit(f"manrail_core.py: placement differs from the netlist: missing {missing}, "
                 f"not in the netlist {extra}, placed twice {doubled}")

    # rows and their pins
    rows = []
    for name, items in ROWS:
        shapes, pins, x = Shapes(), [], 0.0
        for item in items:
            part, part_pins = build(devices, item)
            x0, _, x1, _ = part.box()
            gap = 1.6
            dx = x - x0
            shapes.extend(part, dx)
            pins += [(net, px + dx, py) for net, px, py in part_pins]
            x = x1 + dx + gap
        rows.append((name, shapes, pins))

    # channel tracks per row; nets that leave a channel get a spine
    channel_nets = []
    for _, _, pins in rows:
        order = lambda n: (n not in FAST_NODES, min(px for m, px, _ in pins if m == n))
        channel_nets.append(sorted({net for net, _, _ in pins}, key=order))
    cap_nets = set()
    for name in [n for stack in CAP_COLUMNS for n in stack]:
        cap_nets.update(devices[name].nets)
    spine_nets = [n for n in PORTS]
    for nets in channel_nets:
        for net in nets:
            if net not in spine_nets and (sum(net in other for other in channel_nets) > 1 or net in cap_nets):
                spine_nets.append(net)
    for net in cap_nets:
        if net not in spine_nets:
            spine_nets.append(net)

    # stack the rows
    ring_rows = {row for pair in RINGS for row in pair}
    y = 0.0
    placed_rows, tracks = [], {}
    for index, (name, shapes, pins) in enumerate(rows):
        _, low, _, high = shapes.box()
        margin = 3.0 if name in ring_rows else 1.5
        top_line = y + margin - low
        top.extend(shapes, 0.0, top_line)
        track_y = top_line + high + 0.6
        for net in channel_nets[index]:
            width = WIDE.get(net, TRACK)
            tracks[(index, net)] = (track_y, track_y + width)
            track_y += width + (FAST_GAP if net in FAST_NODES else TRACK_GAP)
        placed_rows.append((name, top_line + low, track_y, pins, top_line))
        y = track_y + (1.5 if name in ring_rows else 0.0)

    rows_right = max(r[3] for r in top.rects) + 2.0
    rows_top = y
    spine_x, x = {}, rows_right + 1.0
    for net in spine_nets:
        width = WIDE_SPINE.get(net, SPINE)
        spine_x[net] = (x, x + width)
        x += width + (2 * FAST_GAP if net in FAST_NODES else SPINE_GAP)
    spines_right = x

    # stubs, tracks and vias
    spine_low, spine_high = {}, {}
    for index, (name, row_low, row_high, pins, top_line) in enumerate(placed_rows):
        for net in channel_nets[index]:
            t0, t1 = tracks[(index, net)]
            xs = [px for n, px, _ in pins if n == net]
            left, right = min(xs) - 0.2, max(xs) + 0.2
            if net in spine_x:
                right = max(right, spine_x[net][1])
                via_stack(top, VIA2, spine_x[net][0], t0, spine_x[net][1], t1, 0.2, 0.2, 0.09)
                spine_low[net] = min(spine_low.get(net, t0), t0)
                spine_high[net] = max(spine_high.get(net, t1), t1)
            elif len(xs) < 2:
                sys.exit(f"manrail_core.py: net {net} has one pin only")
            top.add(MET2, left, t0, right, t1)
        for net, px, py in pins:
            t0, t1 = tracks[(index, net)]
            vias = column(t1 - t0 - 0.15, 0.15, 0.17, (t0 + t1) / 2)
            for yc in vias:
                cut(top, VIA1, px, yc, 0.15)
            top.add(MET1, px - 0.13, py + top_line, px + 0.13, vias[-1] + 0.075 + 0.085)

    # guard rings
    for first, last in RINGS:
        lows = [r for r in placed_rows if r[0] in (first, last)]
        low = min(r[1] for r in lows) - 1.6
        high = max(r[2] for r in lows) + 1.3
        tap_ring(top, -2.5, low, rows_right - 1.0, high)

    # capacitors over the rows: capm sits between met3 and met4, above all the
    # device wiring. Every plate reaches its spine on a met5 line, which can
    # cross the other capacitors.
    links = []   # (net, y_low, y_high, x where the met5 line starts, connection)
    x_right = rows_right - 6.0
    for stack in CAP_COLUMNS:
        y = rows_top - 0.5
        for name in stack:
            cap = devices[name]
            width, length = cap.params["w"], cap.params["l"]
            x0, y0 = x_right - width, y - length
            mim(top, x0, y0, width, length, plate=False)
            top.add(MET3, x0 - 0.3, y0 - 0.3, x0 + width + 2.6, y0 + length + 0.3)
            links.append((cap.nets[0], y0 + 1.5, y0 + length - 1.5, x0 + width - 0.1, "top"))
            links.append((cap.nets[1], y0 + 1.5, y0 + length - 1.5, x0 + width + 0.8, "bottom"))
            y = y0 - 3.0
        x_right -= max(devices[name].params["w"] for name in stack) + 4.5

    used = []
    for net, low, high, x_start, kind in links:
        yc = low
        while any(abs(yc - other) < 3.4 for other in used):
            yc += 0.5
        if yc > high:
            sys.exit(f"manrail_core.py: no room for the {kind} link of a capacitor on {net}")
        used.append(yc)
        if kind == "top":
            # the via4 sits on a tab off the top plate, clear of capm
            top.add(MET4, x_start, yc - 0.8, x_start + 1.6, yc + 0.8)
            cut(top, VIA4, x_start + 0.8, yc, 0.8)
        else:
            via_stack(top, VIA3, x_start, yc - 0.6, x_start + 1.6, yc + 0.6, 0.2, 0.2, 0.1)
            top.add(MET4, x_start, yc - 0.8, x_start + 1.6, yc + 0.8)
            cut(top, VIA4, x_start + 0.8, yc, 0.8)
        sx0, sx1 = spine_x[net]
        sc = (sx0 + sx1) / 2
        top.add(MET5, x_start, yc - 0.8, max(sx1, sc + 0.8), yc + 0.8)
        top.add(MET4, min(sx0, sc - 0.8), yc - 0.8, max(sx1, sc + 0.8), yc + 0.8)
        cut(top, VIA4, sc, yc, 0.8)
        via_stack(top, VIA3, sx0, yc - 0.7, sx1, yc + 0.7, 0.2, 0.2, 0.09)
        spine_low[net] = min(spine_low.get(net, yc - 0.8), yc - 0.8)
        spine_high[net] = max(spine_high.get(net, yc + 0.8), yc + 0.8)

    # spines and port labels
    layout_top = max(r[4] for r in top.rects)
    labels = []
    for net in spine_nets:
        sx0, sx1 = spine_x[net]
        high = layout_top if net in PORTS else spine_high[net]
        top.add(MET3, sx0, spine_low[net] - 0.3, sx1, high + 0.3)
        if net in PORTS:
            top.add(MET3_PIN, sx0, high - 1.0, sx1, high)
            labels.append((net, (sx0 + sx1) / 2, high - 0.5))

    library = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = library.new_cell(CELL)
    for layer, x0, y0r, x1, y1 in top.rects:
        cell.add(gdstk.rectangle((snap(x0), snap(y0r)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))
    for net, lx, ly in labels:
        cell.add(gdstk.Label(net, (snap(lx), snap(ly)), layer=MET3_LABEL[0], texttype=MET3_LABEL[1]))
    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(OUTPUT)
    x0, y0b, x1, y1 = top.box()
    print(f"manrail_core: {x1 - x0:.1f} x {y1 - y0b:.1f} um, {(x1 - x0) * (y1 - y0b):.0f} um2, written to {OUTPUT}")


if __name__ == "__main__":
    main()
