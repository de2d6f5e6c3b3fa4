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
# line is one device or one matched group. Rows end at the spines on their right,
# so that the tracks that leave a row stay short.
# "dummy:REF:NET" draws a copy of REF with every terminal on NET, which netgen
# drops as a shorted device.
ROWS = [
    ("output", [
        "MB2A MB2B",
        "MBGP MBGN",
        "PG1 PG2 PG3",
        "NG1 NG2 NG3",
        "SPG",
        "RPD",
        "SPD",
        "MPR",
        "MP",
    ]),
    ("up_window", [
        "RUP",
        "MUPR SUP MUP1",
        "MUP2 MUP3",
        "SUPM",
        "MKIP MKIN",
        "MKN SKS SKP",
        "MHP MHS",
        "SHK",
        "MHN",
        "MHD SHI",
        "MWLD MWLM",
        "MLL MLS SLO",
    ]),
    ("dn_sense", [
        "RDN",
        "SDN",
        "MDN2C",
        "MDN2 MDN3",
        "SDNM",
        "MC2",
        "MFIX3C",
        "MFIXWC",
        "dummy:MC1:VIN",
        "MC1 MC3 MWL MWH MC3W",
        "dummy:MC1:VIN",
    ]),
    # Both gain stages share this row, because MUX and MDBK mirror the same diode
    # MUXR. The IFIX copies end at SGD and the IDN copies at MUBK, so that each
    # stage keeps its nodes in its own stretch of the channel.
    ("gain", [
        "MFIXC",
        "MHL MWHS MFIXW MFIX1 MFIXR MFIX3 MRPK SGD",
        "MGD",
        "MLD MDB",
        "MDBD SDB MDBS",
        "MDBK MUXR MUX",
        "SUX",
        "RUX",
        "MUBD SUB SUK MUBS",
        "MUBK MUXI MDNR MDN1 MWLP MKP",
    ]),
]

# The gain row runs on under the spines, which cross it in met3.
OVER_SPINES = {"gain"}

# inner nodes of the gain stages, lowest first in their channel
STAGE_NODES = ["DGD", "NDB", "NUB", "SGD", "UPX"]

# other nodes that get the lowest tracks left, so that their stubs are short
FAST_NODES = set(STAGE_NODES) | {"NL", "NA", "VSET", "NWL", "NH", "NP", "VSETW"}

# guard rings of substrate taps around these runs of rows
RINGS = [("dn_sense", "dn_sense"), ("gain", "gain")]

# MIM capacitors under the gain row, in columns from the spines leftwards, each
# column listed from the top down
CAP_ROW = "gain"
CAP_COLUMNS = [
    ["CUX", "CUP"],
    ["CDG", "CDN"],
    ["CM"],
]

# Top plates that rise on met4 straight into the channel of the gain row, over
# their own pins. A spine would add some 100 um of met3 beside VG and VSNS.
RISERS = {"CDG", "CUX"}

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
SHARE_GAP = 1.0      # between two tracks on one level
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
        # cut centres on the grid, or the 0.17 um cuts lose a grid step when snapped
        for c in column(span[1] - span[0], 0.17, 0.33, snap(sum(span) / 2)):
            if horizontal:
                cut(shapes, LICON, c, snap((sy0 + sy1) / 2), 0.17)
            else:
                cut(shapes, LICON, snap((sx0 + sx1) / 2), c, 0.17)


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


def rank(net):
    """Track order in a channel: gain stage nodes lowest, then the other fast nodes."""
    if net in STAGE_NODES:
        return STAGE_NODES.index(net)
    return len(STAGE_NODES) + (net not in FAST_NODES)


def channel_levels(spans):
    """Track levels of one channel, lowest first. Nets whose spans lie apart share a level."""
    levels = []
    for net, left, right in spans:
        width = WIDE.get(net, TRACK)
        for level in levels:
            if level["width"] == width and all(right + SHARE_GAP < other_left or left > other_right + SHARE_GAP
                                               for _, other_left, other_right in level["nets"]):
                break
        else:
            level = {"width": width, "nets": []}
            levels.append(level)
        level["nets"].append((net, left, right))
    return levels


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
    row_edge = max(shapes.box()[2] for name, shapes, _ in rows if name not in OVER_SPINES)
    rows_right = row_edge + 2.0
    row_index = {name: index for index, (name, _, _) in enumerate(rows)}

    # nets per channel; nets that leave a channel get a spine
    channel_nets = [sorted({net for net, _, _ in pins}) for _, _, pins in rows]
    cap_nets = set()
    for name in [n for stack in CAP_COLUMNS for n in stack]:
        plates = devices[name].nets[1:] if name in RISERS else devices[name].nets
        cap_nets.update(plates)
    spine_nets = [n for n in PORTS]
    for nets in channel_nets:
        for net in nets:
            if net not in spine_nets and (sum(net in other for other in channel_nets) > 1 or net in cap_nets):
                spine_nets.append(net)
    for net in cap_nets:
        if net not in spine_nets:
            spine_nets.append(net)
    spine_x, x = {}, rows_right + 1.0
    for net in spine_nets:
        width = WIDE_SPINE.get(net, SPINE)
        spine_x[net] = (x, x + width)
        x += width + (2 * FAST_GAP if net in FAST_NODES else SPINE_GAP)
    spines_right = x

    # rows end at the spines; a spanning row ends at their far side
    for index, (name, shapes, pins) in enumerate(rows):
        dx = (spines_right if name in OVER_SPINES else row_edge) - shapes.box()[2]
        moved = Shapes()
        moved.extend(shapes, dx)
        rows[index] = (name, moved, [(net, px + dx, py) for net, px, py in pins])

    # capacitor columns, from the spines leftwards
    cap_x = {}
    x_right = rows_right - 6.0
    for stack in CAP_COLUMNS:
        for name in stack:
            cap_x[name] = x_right - devices[name].params["w"]
        x_right -= max(devices[name].params["w"] for name in stack) + 4.5

    # risers land on the top plate as close to their pins as it allows
    _, _, cap_pins = rows[row_index[CAP_ROW]]
    risers = {}
    for name in RISERS:
        net, width = devices[name].nets[0], devices[name].params["w"]
        xs = [px for n, px, _ in cap_pins if n == net]
        if not any(stack[0] == name for stack in CAP_COLUMNS) or not xs or net in spine_nets:
            sys.exit(f"manrail_core.py: {name} must head its column and have {net} in row {CAP_ROW} only")
        centre = sum(xs) / len(xs)
        risers[net] = snap(min(max(centre, cap_x[name] + 1.0), cap_x[name] + width - 1.0))

    # track levels per channel
    channel_levels_of = []
    for index, (name, _, pins) in enumerate(rows):
        spans = []
        for net in channel_nets[index]:
            xs = [px for n, px, _ in pins if n == net]
            if net in spine_x:
                xs += spine_x[net] if name in OVER_SPINES else [spine_x[net][1]]
            elif net in risers and name == CAP_ROW:
                xs += [risers[net] - 0.2, risers[net] + 0.2]
            elif len(xs) < 2:
                sys.exit(f"manrail_core.py: net {net} has one pin only")
            spans.append((net, min(xs) - 0.2, max(xs) + 0.2))
        spans.sort(key=lambda span: (rank(span[0]), span[1]))
        channel_levels_of.append(channel_levels(spans))

    # stack the rows
    ring_rows = {row for pair in RINGS for row in pair}
    y = 0.0
    placed_rows, tracks = [], {}
    for index, (name, shapes, pins) in enumerate(rows):
        x_low, low, x_high, high = shapes.box()
        margin = 3.0 if name in ring_rows else 1.5
        top_line = y + margin - low
        top.extend(shapes, 0.0, top_line)
        track_y = top_line + high + 0.6
        for level in channel_levels_of[index]:
            for net, left, right in level["nets"]:
                tracks[(index, net)] = (track_y, track_y + level["width"], left, right)
            fast = any(net in FAST_NODES for net, _, _ in level["nets"])
            track_y += level["width"] + (FAST_GAP if fast else TRACK_GAP)
        placed_rows.append((name, top_line + low, track_y, pins, top_line, x_low, x_high))
        y = track_y + (1.5 if name in ring_rows else 0.0)

    # stubs, tracks and vias
    spine_low, spine_high = {}, {}
    for index, (name, _, _, pins, top_line, _, _) in enumerate(placed_rows):
        for net in channel_nets[index]:
            t0, t1, left, right = tracks[(index, net)]
            if net in spine_x:
                via_stack(top, VIA2, spine_x[net][0], t0, spine_x[net][1], t1, 0.2, 0.2, 0.09)
                spine_low[net] = min(spine_low.get(net, t0), t0)
                spine_high[net] = max(spine_high.get(net, t1), t1)
            top.add(MET2, left, t0, right, t1)
        for net, px, py in pins:
            t0, t1, _, _ = tracks[(index, net)]
            vias = column(t1 - t0 - 0.15, 0.15, 0.17, (t0 + t1) / 2)
            for yc in vias:
                cut(top, VIA1, px, yc, 0.15)
            top.add(MET1, px - 0.13, py + top_line, px + 0.13, vias[-1] + 0.075 + 0.085)

    # guard rings
    ring_low = {}
    for first, last in RINGS:
        lows = [r for r in placed_rows if r[0] in (first, last)]
        low = min(r[1] for r in lows) - 1.6
        high = max(r[2] for r in lows) + 1.3
        left = min(r[5] for r in lows) - 2.5
        right = max(rows_right - 1.0, max(r[6] for r in lows) + 2.5)
        tap_ring(top, left, low, right, high)
        ring_low[first] = ring_low[last] = low

    # capacitors under the gain row: capm sits between met3 and met4, above all the
    # device wiring. Every plate but a riser reaches its spine on a met5 line,
    # which can cross the other capacitors.
    cap_row = row_index[CAP_ROW]
    links = []   # (net, y_low, y_high, x where the met5 line starts, connection)
    for stack in CAP_COLUMNS:
        y = ring_low[CAP_ROW] - 1.0
        for name in stack:
            cap = devices[name]
            width, length = cap.params["w"], cap.params["l"]
            x0, y0 = cap_x[name], y - length
            mim(top, x0, y0, width, length, plate=False)
            top.add(MET3, x0 - 0.3, y0 - 0.3, x0 + width + 2.6, y0 + length + 0.3)
            if name in RISERS:
                xr = risers[cap.nets[0]]
                t0, t1, _, _ = tracks[(cap_row, cap.nets[0])]
                top.add(MET4, xr - 0.5, y0 + length - 0.5, xr + 0.5, t0 - 0.4)
                top.add(MET3, xr - 0.3, t0 - 1.1, xr + 0.3, t1 + 0.1)
                cut(top, VIA3, xr, t0 - 0.7, 0.2)
                cut(top, VIA2, xr, (t0 + t1) / 2, 0.2)
            else:
                links.append((cap.nets[0], y0 + 1.5, y0 + length - 1.5, x0 + width - 0.1, "top"))
            links.append((cap.nets[1], y0 + 1.5, y0 + length - 1.5, x0 + width + 0.8, "bottom"))
            y = y0 - 3.0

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
