# Mixer slice layout

import os
import sys

import pya

# Tail section of the core, as in cells/mixcore.sp: count a side, then sizes
TAIL = {
    "side_pmos": (4, "21.5u", "1u", 4),
    "refs": (4, 1, "0.5u", "7.87u"),
    "sinks": (12, 5, "2.5u", "7.78u"),
}

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUTPUT = os.path.join(ROOT, "build", "layout", "mixslice.gds")

LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
PIN = {"M3": (30, 2), "M4": (50, 2), "M5": (67, 2), "TM1": (126, 2)}

DEVICE_GAP = 0.6
STUB = 0.3
TRACK = 0.3
TRACK_PITCH = 0.7
TRUNK_PITCH = 0.8
CHANNEL_MARGIN = 1.2

PAIRS = [("OUTP", "OUTN"), ("CA", "CB"), ("GA", "GB"), ("EA", "EB"), ("L0", "L180"), ("L90", "L270"),
         ("TA", "TB")]
PORTS = ["VCC", "GND", "VDDL", "IBCORE", "IBDAC", "RFP", "RFN", "L0", "L90", "L180", "L270",
         "D2", "D1", "D0", "OUTP", "OUTN"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("mixslice")
pcells = {}


def fail(message):
    # KLayout exits 0 after sys.exit with a message, so print it and exit with a number
    print(f"mixslice: {message}")
    sys.exit(1)


def layer(name):
    return layout.layer(*LAYER[name])


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(kind, params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        cell = layout.create_cell(kind, "SG13_dev", params)
        if cell is None:
            fail(f"PCell {kind} {params} not found in SG13_dev")
        pcells[key] = cell
    return pcells[key]


class Pin:
    def __init__(self, net, x, y, kind, direction, source):
        self.net, self.x, self.y = net, x, y
        self.kind, self.direction, self.source = kind, direction, source


class Device:
    """One PCell with its pins in its own frame."""

    def __init__(self, name, kind, params, pins, extra=None):
        self.name, self.kind, self.params = name, kind, params
        self.cell = pcell(kind, params)
        self.pins = pins
        self.extra = extra or []
        outline = self.cell.dbbox()
        for _, x1, y1, x2, y2 in self.extra:
            outline += pya.DBox(x1, y1, x2, y2)
        self.bbox = outline


# Describe each kind of device with its pins
def npn(name, nx, c, b, e, c_kind="m2", e_dir="down"):
    center = 0.925 * (nx - 1)
    c_y = 1.13 if nx == 1 else 1.24
    pins = [
        Pin(c, center - 0.5, c_y, c_kind, "up", "npn_c"),
        Pin(b, center + 0.5, -1.15, "m2", "down", "M1"),
        Pin(e, center, 0.0, "m4", e_dir, "M2"),
    ]
    return Device(name, "npn13G2", {"Nx": nx}, pins)


def dummy_npn(name, nx):
    return npn(name, nx, "GND", "GND", "GND")


def resistor(name, w, l, bottom, top_net, bottom_kind="m2", top_kind="m2"):
    width = float(w[:-1])
    length = float(l[:-1])
    pins = [
        Pin(bottom, width / 2, -0.28, bottom_kind, "down", "M1"),
        Pin(top_net, width / 2, length + 0.28, top_kind, "up", "M1"),
    ]
    return Device(name, "rppd", {"w": w, "l": l, "b": "0"}, pins)


def mos(name, kind, w, l, ng, up, down, gate):
    """Even strips carry `up`, odd strips `down`, and the gate leaves downwards."""
    length = float(l[:-1])
    finger = float(w[:-1]) / ng
    pitch = length + 0.38
    pins = []
    extra = []
    for strip in range(ng + 1):
        x = 0.15 + strip * pitch
        if strip % 2 == 0:
            pins.append(Pin(up, x, int(finger / 0.005 + 1e-6) * 0.005 - 0.2, "m2", "up", "M1strip"))
        else:
            pins.append(Pin(down, x, 0.2, "m2", "down", "M1strip"))
    for index in range(ng):
        x = 0.34 + index * pitch
        extra.append(("GatPoly", x, -0.55, x + length, -0.18))
    right = 0.34 + (ng - 1) * pitch + length
    extra.append(("GatPoly", -0.8, -0.85, right, -0.55))
    extra.append(("Cont", -0.63, -0.78, -0.47, -0.62))
    extra.append(("M1", -0.7, -0.85, -0.4, -0.55))
    pins.append(Pin(gate, -0.55, -0.7, "m2", "down", "M1"))
    return Device(name, kind, {"w": w, "l": l, "ng": str(ng)}, pins, extra)


def ptap(name, direction="down"):
    return Device(name, "ptap1", {"w": "1u", "l": "1u"}, [Pin("GND", 0.5, 0.5, "m2", direction, "M1")])


def ntap(name, direction="up"):
    return Device(name, "ntap1", {"w": "1u", "l": "1u"}, [Pin("VCC", 0.5, 0.5, "m2", direction, "M1")])


def mim(name, size, top_net, bottom_net, bottom_dir, top_dir=None):
    """Bottom plate through a Metal5 tab; the top plate is tapped only when top_dir is given."""
    side = float(size[:-1])
    middle = side / 2
    pins = []
    extra = []
    if bottom_dir == "down":
        extra.append(("M5", middle - 1.0, -2.2, middle + 1.0, -0.6))
        pins.append(Pin(bottom_net, middle, -1.9, "m4", "down", "M5"))
    else:
        extra.append(("M5", middle - 1.0, side + 0.6, middle + 1.0, side + 2.2))
        pins.append(Pin(bottom_net, middle, side + 1.9, "m4", "up", "M5"))
    if top_dir == "up":
        extra.append(("TM1", middle - 1.2, side - 2.0, middle + 1.2, side + 5.2))
        extra.append(("M5", middle - 0.8, side + 2.8, middle + 0.8, side + 4.4))
        pins.append(Pin(top_net, middle, side + 3.6, "m4", "up", "TM1"))
    elif top_dir == "down":
        tab = middle + 4.0
        extra.append(("TM1", tab - 1.2, -5.2, tab + 1.2, 2.0))
        extra.append(("M5", tab - 0.8, -4.4, tab + 0.8, -2.8))
        pins.append(Pin(top_net, tab, -3.6, "m4", "down", "TM1"))
    device = Device(name, "cmim", {"w": size, "l": size}, pins, extra)
    device.plate = (top_net, side)
    return device


# Order devices in common centroid
def abba(count):
    """A B B A ... for count devices a side."""
    order = []
    for index in range(count):
        order += ["A", "B"] if index % 2 == 0 else ["B", "A"]
    return order


def quartet_order():
    forward = ["0", "90", "180", "270"]
    return forward + forward[::-1] + forward + forward[::-1]


# List the rows from the bottom up
rows = []

# Place the DAC and bias nmos
rows.append(("nmos", [
    ptap("tn0", "down"),
    mos("xnref", "nmosHV", "4u", "2u", 1, "IBDAC", "GND", "IBDAC"),
    mos("xnunit", "nmosHV", "4u", "2u", 1, "unitbias", "GND", "IBDAC"),
    mos("xnin2", "nmosHV", "1u", "0.45u", 1, "gateb2", "D2", "VDDL"),
    mos("xnin1", "nmosHV", "1u", "0.45u", 1, "gatea1", "GND", "D1"),
    mos("xnin0", "nmosHV", "1u", "0.45u", 1, "gatea0", "GND", "D0"),
    ptap("tn1", "down"),
    mos("xninv2", "nmosHV", "0.5u", "0.45u", 1, "gatea2", "GND", "gateb2"),
    mos("xninv1", "nmosHV", "0.5u", "0.45u", 1, "gateb1", "GND", "gatea1"),
    mos("xninv0", "nmosHV", "0.5u", "0.45u", 1, "gateb0", "GND", "gatea0"),
    ptap("tn2", "down"),
    mos("xmib", "nmosHV", "10u", "1u", 1, "IBCORE", "GND", "IBCORE"),
    mos("xmpref", "nmosHV", "10u", "1u", 1, "PREF", "GND", "IBCORE"),
    ptap("tn3", "down"),
]))

# Place the DAC switches, shifter loads and inverters
rows.append(("pmos", [
    ntap("tp0"),
    mos("xpload2", "pmosHV", "16u", "4u", 4, "VCC", "gateb2", "unitbias"),
    ntap("tp01"),
    mos("xpload1", "pmosHV", "16u", "4u", 4, "VCC", "gatea1", "unitbias"),
    ntap("tp02"),
    mos("xpload0", "pmosHV", "16u", "4u", 4, "VCC", "gatea0", "unitbias"),
    ntap("tp1"),
    mos("xpinv2", "pmosHV", "1u", "0.45u", 1, "VCC", "gatea2", "gateb2"),
    mos("xpinv1", "pmosHV", "1u", "0.45u", 1, "VCC", "gateb1", "gatea1"),
    mos("xpinv0", "pmosHV", "1u", "0.45u", 1, "VCC", "gateb0", "gatea0"),
    ntap("tp2"),
    mos("xpsa2", "pmosHV", "2u", "0.45u", 1, "cell2", "TA", "gatea2"),
    mos("xpsb2", "pmosHV", "2u", "0.45u", 1, "cell2", "TB", "gateb2"),
    mos("xpsa1", "pmosHV", "2u", "0.45u", 1, "cell1", "TA", "gatea1"),
    mos("xpsb1", "pmosHV", "2u", "0.45u", 1, "cell1", "TB", "gateb1"),
    mos("xpsa0", "pmosHV", "2u", "0.45u", 1, "cell0", "TA", "gatea0"),
    mos("xpsb0", "pmosHV", "2u", "0.45u", 1, "cell0", "TB", "gateb0"),
    ntap("tp3"),
]))

# Place the DAC current cells (10 reference units, then 4, 2 and 1) in one common-centroid row
unit_order = ["U", "U", "2", "U", "1", "U", "2", "U", "0", "U", "2", "U", "1", "U", "2", "U", "U"]
unit_drain = {"U": "unitbias", "2": "cell2", "1": "cell1", "0": "cell0"}
cells_row = [ntap("tu0"), mos("xpud0", "pmosHV", "4u", "4u", 1, "VCC", "VCC", "VCC")]
for index, code in enumerate(unit_order):
    if index in (3, 6, 11, 14):
        cells_row.append(ntap(f"tu{index}"))
    cells_row.append(mos(f"xpu{index}", "pmosHV", "4u", "4u", 1, "VCC", unit_drain[code], "unitbias"))
cells_row += [mos("xpud1", "pmosHV", "4u", "4u", 1, "VCC", "VCC", "VCC"), ntap("tu1")]
rows.append(("pmos", cells_row))

# Place the core pmos mirrors, side references in common centroid around the bias pair
count, width, length, fingers = TAIL["side_pmos"]
side_order = abba(count // 2)
pmos_row = [ntap("tc0")]
number = {"A": 0, "B": 0}
for position, side in enumerate(side_order + ["bias"] + side_order):
    if side == "bias":
        pmos_row += [
            ntap("tc1"),
            mos("xppref", "pmosHV", "20u", "1u", 4, "VCC", "PREF", "PREF"),
            ntap("tc2"),
            mos("xppr", "pmosHV", "86u", "1u", 18, "VCC", "VBIAS", "PREF"),
            ntap("tc3"),
        ]
        continue
    number[side] += 1
    pmos_row.append(mos(f"xpp{side.lower()}{number[side]}", "pmosHV", width, length, fingers, "VCC", f"T{side}", "PREF"))
pmos_row.append(ntap("tc4"))
rows.append(("pmos", pmos_row))

# Place the tail sinks in two rows, each beside its own row of emitter resistors
# The lower rows take side A first and the upper rows side B first, so both sides share one centroid.
sink_count, sink_nx, sink_w, sink_l = TAIL["sinks"]
ref_count, ref_nx, ref_w, ref_l = TAIL["refs"]
sink_number = {"A": 0, "B": 0}
ref_number = {"A": 0, "B": 0}
for half_row in range(2):
    order = abba(sink_count // 2)
    refs = abba(ref_count // 2)
    if half_row == 1:
        order = ["B" if side == "A" else "A" for side in order]
        refs = ["B" if side == "A" else "A" for side in refs]
    middle = len(order) // 2
    resistors = [ptap(f"tr{half_row}0", "down" if half_row == 0 else "up")]
    sinks = [dummy_npn(f"xqtd{half_row}0", sink_nx)]
    for position, side in enumerate(order):
        if position == middle:
            for ref_side in refs:
                ref_number[ref_side] += 1
                net = f"SR{ref_side}{ref_number[ref_side]}"
                name = f"{ref_side.lower()}{ref_number[ref_side]}"
                sinks.append(npn(f"xqr{name}", ref_nx, f"T{ref_side}", f"T{ref_side}", net,
                                 e_dir="down" if half_row == 0 else "up"))
                if half_row == 0:
                    resistors.append(resistor(f"xrr{name}", ref_w, ref_l, "GND", net, top_kind="m4"))
                else:
                    resistors.append(resistor(f"xrr{name}", ref_w, ref_l, net, "GND", bottom_kind="m4"))
        sink_number[side] += 1
        net = f"ST{side}{sink_number[side]}"
        name = f"{side.lower()}{sink_number[side]}"
        sinks.append(npn(f"xqt{name}", sink_nx, f"E{side}", f"T{side}", net,
                         e_dir="down" if half_row == 0 else "up"))
        if half_row == 0:
            resistors.append(resistor(f"xrt{name}", sink_w, sink_l, "GND", net, top_kind="m4"))
        else:
            resistors.append(resistor(f"xrt{name}", sink_w, sink_l, net, "GND", bottom_kind="m4"))
    sinks.append(dummy_npn(f"xqtd{half_row}1", sink_nx))
    resistors.append(ptap(f"tr{half_row}1", "down" if half_row == 0 else "up"))
    if half_row == 0:
        rows.append(("resistor", resistors))
        rows.append(("npn", sinks))
    else:
        rows.append(("npn", sinks))
        rows.append(("resistor", resistors))

# Place the RF coupling, base feed and degeneration
degeneration = [resistor(f"xre{index}", "2u", "2.18u", "EA", "EB") for index in range(1, 5)]
rows.append(("rf", [
    resistor("xrga", "1u", "19.2u", "VBIAS", "GA", top_kind="m2"),
    mim("xcrfp", "26u", "RFP", "GA", "up"),
    *degeneration,
    mim("xcrfn", "26u", "RFN", "GB", "up"),
    resistor("xrgb", "1u", "19.2u", "VBIAS", "GB", top_kind="m2"),
]))

# Place the Gm pair, 8 instances a side
gm = [dummy_npn("xqgd0", 1)]
gm_index = {"A": 0, "B": 0}
for side in abba(8):
    gm_index[side] += 1
    gm.append(npn(f"xqg{side.lower()}{gm_index[side]}", 1, f"C{side}", f"G{side}", f"E{side}", c_kind="m4"))
gm.append(dummy_npn("xqgd1", 1))
rows.append(("npn", gm))

# Place the quartets, 4 instances of Nx=2 a position
quartet_collector = {
    "A": {"0": "OUTP", "90": "OUTN", "180": "OUTP", "270": "OUTN"},
    "B": {"0": "OUTN", "90": "OUTP", "180": "OUTN", "270": "OUTP"},
}
for side in ("A", "B"):
    row = [dummy_npn(f"xq{side.lower()}d0", 2)]
    count = {}
    for phase in quartet_order():
        count[phase] = count.get(phase, 0) + 1
        collector = quartet_collector[side][phase]
        row.append(npn(f"xq{side.lower()}{phase}_{count[phase]}", 2, collector, f"L{phase}", f"C{side}"))
    row.append(dummy_npn(f"xq{side.lower()}d1", 2))
    rows.append(("npn", row))

# Place the loads, 330 ohm in two segments a side
rows.append(("resistor", [
    ptap("tl0", "up"),
    resistor("xrlp1", "2u", "4.96u", "OUTP", "VCC"),
    resistor("xrln1", "2u", "4.96u", "OUTN", "VCC"),
    resistor("xrln2", "2u", "4.96u", "OUTN", "VCC"),
    resistor("xrlp2", "2u", "4.96u", "OUTP", "VCC"),
    ptap("tl1", "up"),
]))


# Place the Gm base replica and its bias capacitor apart, to keep the RF row symmetric
rows.append(("replica", [
    npn("xqrep", 1, "VBIAS", "VBIAS", "RT", e_dir="down"),
    resistor("xrrep", "1u", "14.95u", "GND", "RT"),
    mim("xcbias", "25u", "VBIAS", "GND", "down", "down"),
]))


def snap(value):
    return round(value / 0.01) * 0.01


# Centre every row on x = 0, bottoms at 0 for now
placed = []
for kind, devices in rows:
    width = sum(device.bbox.width() for device in devices) + DEVICE_GAP * (len(devices) - 1)
    x = -width / 2
    row = []
    for device in devices:
        origin_x = x - device.bbox.left
        origin_y = -device.bbox.bottom
        row.append((device, snap(origin_x), snap(origin_y)))
        x += device.bbox.width() + DEVICE_GAP
    height = snap(max(device.bbox.height() for device in devices) + 0.005)
    placed.append((kind, row, height))
print(f"mixslice: {sum(len(row) for _, row, _ in placed)} devices placed in {len(placed)} rows")

# Plan the channel tracks between rows: nets only from below first, shared, then only from above
def track_key(channel, pin, split):
    layer_name = "M3" if pin.kind == "m2" else "M5"
    side = pin.direction if (channel, pin.net) in split else "both"
    return (pin.net, layer_name, side)


def with_pairs_apart(zone):
    """Keep both members of a pair close, with an empty slot between them and on either side."""
    partner = {}
    for first, second in PAIRS:
        partner[first] = second
        partner[second] = first
    result = []
    done = set()
    for key in zone:
        if key in done:
            continue
        if key[0] not in partner:
            result.append(key)
            done.add(key)
            continue
        group = [key]
        mate = [other for other in zone if other[0] == partner[key[0]] and other[1:] == key[1:] and other not in done]
        group += mate[:1]
        # Leave an empty slot between the two members too. Side by side over a whole row they coupled by
        # 12 to 51 fF, which the antiphase swing doubles. The gap cuts that to a third, worth 0.3 dB of gain.
        result.append(None)
        for member in group:
            result.append(member)
            result.append(None)
        done.update(group)
    return result


def plan(split):
    channels = []
    for index in range(len(placed) + 1):
        below = placed[index - 1][1] if index > 0 else []
        above = placed[index][1] if index < len(placed) else []
        up_keys = []
        down_keys = []
        for device, _, _ in below:
            for pin in device.pins:
                key = track_key(index, pin, split)
                if pin.direction == "up" and key not in up_keys:
                    up_keys.append(key)
        for device, _, _ in above:
            for pin in device.pins:
                key = track_key(index, pin, split)
                if pin.direction == "down" and key not in down_keys:
                    down_keys.append(key)
        shared = [key for key in up_keys if key in down_keys]
        zones = [[key for key in up_keys if key not in shared], shared,
                 [key for key in down_keys if key not in shared]]
        order = []
        for key in [key for zone in zones for key in with_pairs_apart(zone)]:
            if key is not None or (order and order[-1] is not None):
                order.append(key)
        while order and order[-1] is None:
            order.pop()
        channels.append(order)

    row_y = []
    track_y = []
    y = 0.0
    for index in range(len(placed) + 1):
        base = y + CHANNEL_MARGIN
        track_y.append({key: base + TRACK_PITCH * position for position, key in enumerate(channels[index])
                        if key is not None})
        y = base + TRACK_PITCH * max(len(channels[index]) - 1, 0) + CHANNEL_MARGIN
        if index < len(placed):
            row_y.append(y)
            y += placed[index][2]

    stubs = []
    for index, (kind, row, height) in enumerate(placed):
        for device, origin_x, origin_y in row:
            for pin in device.pins:
                x = origin_x + pin.x
                y = origin_y + row_y[index] + pin.y
                channel = index + 1 if pin.direction == "up" else index
                key = track_key(channel, pin, split)
                target = track_y[channel][key]
                layer_name = "M2" if pin.kind == "m2" else "M4"
                shape = pya.DBox(x - STUB / 2, min(y, target) - 0.145, x + STUB / 2, max(y, target) + 0.145)
                stubs.append((layer_name, pin, channel, key, device, x, y, target, shape))
    return row_y, track_y, stubs


def conflicts(stubs):
    found = []
    for layer_name in ("M2", "M4"):
        items = sorted([stub for stub in stubs if stub[0] == layer_name], key=lambda stub: stub[8].left)
        for first in range(len(items)):
            shape = items[first][8]
            for second in range(first + 1, len(items)):
                other = items[second][8]
                if other.left > shape.right + 0.25:
                    break
                if not shape.enlarged(pya.DVector(0.22, 0.22)).overlaps(other):
                    continue
                # Same-net straps must also stay apart, or their track vias and notches break the rules
                if items[first][1].net != items[second][1].net or abs(shape.center().x - other.center().x) < 0.42:
                    if items[first][3] != items[second][3] or items[first][1].direction != items[second][1].direction:
                        found.append((items[first], items[second]))
    return found


split = set()
for attempt in range(30):
    row_y, track_y, stubs = plan(split)
    found = conflicts(stubs)
    if not found:
        break
    for first, second in found:
        split.add((first[2], first[1].net))
        split.add((second[2], second[1].net))
    print(f"mixslice: plan {attempt}: {len(found)} stub conflicts, splitting {len(split)} shared tracks")
else:
    fail("stub conflicts remain after 30 plans")


# Draw vias with their landing pads
def via(level, x, y, pad_lower=0.4, pad_upper=0.4):
    size = 0.42 if level == "TV1" else 0.19
    lower, upper = {"V1": ("M1", "M2"), "V2": ("M2", "M3"), "V3": ("M3", "M4"), "V4": ("M4", "M5"),
                    "TV1": ("M5", "TM1")}[level]
    box(level, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    if pad_lower:
        box(lower, x - pad_lower / 2, y - pad_lower / 2, x + pad_lower / 2, y + pad_lower / 2)
    if pad_upper:
        box(upper, x - pad_upper / 2, y - pad_upper / 2, x + pad_upper / 2, y + pad_upper / 2)


track_span = {}


def land(pin, x, y):
    """Bring a pin up to Metal2 (m2) or Metal4 (m4) at its own place."""
    if pin.source == "M1":
        box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pin.kind == "m4":
            box("M2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)
            via("V2", x, y, 0, 0.4)
            via("V3", x, y, 0, 0.4)
    elif pin.source == "npn_c":
        box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pin.kind == "m4":
            box("M2", x - 0.3, y - 0.145, x + 0.3, y + 0.145)
            box("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            box("M3", x - 0.3, y - 0.2, x + 0.3, y + 0.2)
            via("V3", x, y, 0, 0.4)
    elif pin.source == "M1strip":
        box("M1", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
        box("V1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    elif pin.source == "M2":
        if pin.kind == "m4":
            via("V2", x, y, 0, 0.4)
            via("V3", x, y, 0, 0.4)
    elif pin.source == "M5":
        box("V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("M4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    elif pin.source == "TM1":
        # Tap the top plate through a 2 x 2 TopVia1 array
        for dx in (-0.42, 0.42):
            for dy in (-0.42, 0.42):
                box("TV1", x + dx - 0.21, y + dy - 0.21, x + dx + 0.21, y + dy + 0.21)
        box("V4", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        box("M4", x - 0.2, y - 0.2, x + 0.2, y + 0.2)


# Draw the devices, their own extras, and straps to the channel tracks
for index, (kind, row, height) in enumerate(placed):
    for device, origin_x, origin_y in row:
        ox = origin_x
        oy = origin_y + row_y[index]
        top.insert(pya.DCellInstArray(device.cell, pya.DTrans(pya.DVector(ox, oy))))
        for name, x1, y1, x2, y2 in device.extra:
            box(name, ox + x1, oy + y1, ox + x2, oy + y2)
        device.origin = (ox, oy)

for layer_name, pin, channel, key, device, x, y, target, shape in stubs:
    land(pin, x, y)
    top.shapes(layer(layer_name)).insert(shape)
    via("V2" if pin.kind == "m2" else "V4", x, target, 0, 0)
    span = track_span.setdefault((channel, key), [x, x])
    span[0] = min(span[0], x)
    span[1] = max(span[1], x)


def row_edges(index):
    _, row, _ = placed[index]
    return (min(origin_x + device.bbox.left for device, origin_x, _ in row),
            max(origin_x + device.bbox.right for device, origin_x, _ in row))


# Cover the mos rows with thick oxide, and the pmos rows with NWell
for index, (kind, row, height) in enumerate(placed):
    if kind not in ("nmos", "pmos"):
        continue
    left, right = row_edges(index)
    left, right = left - 0.7, right + 0.7
    bottom = row_y[index] - 0.7
    top_edge = row_y[index] + height + 0.7
    box("ThickGateOx", left, bottom, right, top_edge)
    if kind == "pmos":
        box("NWell", left - 0.3, bottom - 0.3, right + 0.3, top_edge + 0.3)

# Join tracks by trunks, for every net with more than one track and every port
# The other nets' trunks are shared out between the two side channels, and each differential pair gets mirrored
# trunks outside them, so both members cross the same number of trunks and see about the same wiring.
nets = {}
for (channel, key), span in track_span.items():
    nets.setdefault(key[0], []).append((channel, key))
left_edge = min(row_edges(index)[0] for index in range(len(placed)))
right_edge = max(row_edges(index)[1] for index in range(len(placed)))
trunk_nets = [net for net in nets if len(nets[net]) > 1 or net in PORTS]
paired = [net for pair in PAIRS for net in pair]
for net in paired:
    if net not in trunk_nets:
        fail(f"pair net {net} has no trunk")
others = sorted((net for net in trunk_nets if net not in paired), key=lambda net: (net not in PORTS, net))
trunk_x = {}
for position, net in enumerate(others):
    if position % 2 == 0:
        trunk_x[net] = snap(left_edge - 2.0 - TRUNK_PITCH * (position // 2))
    else:
        trunk_x[net] = snap(right_edge + 2.0 + TRUNK_PITCH * (position // 2))
first = (len(others) + 1) // 2 + 1



# A pair whose channels lie between rows narrower than the slice takes its trunks just outside those rows.
# Running out to the slice's edge added up to 60 um to each LO, Gm base and output track.
for position, (left_net, right_net) in enumerate(PAIRS):
    channels = [channel for net in (left_net, right_net) for channel, _ in nets[net]]
    rows_passed = range(max(min(channels) - 1, 0), min(max(channels), len(placed) - 1) + 1)
    near_left = min(row_edges(index)[0] for index in rows_passed) - 2.0 - TRUNK_PITCH * position
    near_right = max(row_edges(index)[1] for index in rows_passed) + 2.0 + TRUNK_PITCH * position
    if near_left - left_edge > 2.0 and right_edge - near_right > 2.0:
        trunk_x[left_net] = snap(near_left)
        trunk_x[right_net] = snap(near_right)
    else:
        trunk_x[left_net] = snap(left_edge - 2.0 - TRUNK_PITCH * (first + position))
        trunk_x[right_net] = snap(right_edge + 2.0 + TRUNK_PITCH * (first + position))

# Check that no two trunks meet
# Each trunk runs 0.3 um past its end tracks, and two Metal4 trunks need 0.21 um between them.
trunk_y = {net: [track_y[channel][key] for channel, key in nets[net]] for net in trunk_x}
for net, x in trunk_x.items():
    for other, other_x in trunk_x.items():
        if net < other and abs(x - other_x) < TRUNK_PITCH - 0.01:
            if min(trunk_y[net]) - 0.3 <= max(trunk_y[other]) + 0.3 + 0.21 and \
                    min(trunk_y[other]) - 0.3 <= max(trunk_y[net]) + 0.3 + 0.21:
                fail(f"trunks of {net} and {other} meet at x = {x:.2f}")

for (channel, key), span in track_span.items():
    net, layer_name, _ = key
    y = track_y[channel][key]
    x1, x2 = span
    if net in trunk_x:
        x1 = min(x1, trunk_x[net])
        x2 = max(x2, trunk_x[net])
        via("V3" if layer_name == "M3" else "V4", trunk_x[net], y, 0, 0)
    box(layer_name, x1 - 0.3, y - TRACK / 2, x2 + 0.3, y + TRACK / 2)

for net, x in trunk_x.items():
    ys = [track_y[channel][key] for channel, key in nets[net]]
    box("M4", x - TRACK / 2, min(ys) - 0.3, x + TRACK / 2, max(ys) + 0.3)


# Label the ports in the top cell
for net in PORTS:
    if net in ("RFP", "RFN"):
        continue
    if net not in trunk_x:
        fail(f"port {net} has no wiring")
    x = trunk_x[net]
    y = min(track_y[channel][key] for channel, key in nets[net])
    top.shapes(layout.layer(*PIN["M4"])).insert(pya.DBox(x - TRACK / 2, y - 0.3, x + TRACK / 2, y + 0.3))
    top.shapes(layout.layer(*PIN["M4"])).insert(pya.DText(net, pya.DTrans(pya.DVector(x, y))))
for _, row, _ in placed:
    for device, _, _ in row:
        if device.kind == "cmim" and device.plate[0] in ("RFP", "RFN"):
            net, side = device.plate
            x, y = device.origin
            top.shapes(layout.layer(*PIN["TM1"])).insert(pya.DBox(x + 1, y + 1, x + side - 1, y + side - 1))
            top.shapes(layout.layer(*PIN["TM1"])).insert(pya.DText(net, pya.DTrans(pya.DVector(x + side / 2, y + side / 2))))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"mixslice: {len(placed)} rows, {len(trunk_x)} trunks, {bbox.width():.1f} x {bbox.height():.1f} um")
print(f"mixslice: wrote {OUTPUT}")
