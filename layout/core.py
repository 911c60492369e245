import os

import pya

# SIZES
# MOS: w (total, um), l (um), ng. cap_cmim: side (um). rppd: w, l (um).
SIZES = {
    "pair_n": (4, 10, 1),  # MNR, MNS
    "pair_p": (20, 10, 2),  # MPR, MPS
    "replica_n": (20, 10, 2),  # each of the five series units
    "replica_p": (28, 7, 4),  # each of the two series units
    "cascode_n": (10, 1, 1),  # MNC2, MNC3
    "cascode_p": (20, 1, 2),  # MPC2, MPC3
    "sum_mirror": (28, 7, 4),  # each of the two series units
    "sum_cascode": (20, 1, 2),
    "feedback_pd": (4, 10, 2),
    "feedback_pn": (18, 10, 9),
    "feedback_pt": (4, 10, 2),
    "feedback_pnc": (10, 1, 1),
    "feedback_ptc": (4, 1, 1),
    "feedback_nd": (2, 10, 2),
    "feedback_np": (9, 10, 9),
    "feedback_npc": (10, 1, 1),
    "cancel": (16, 9, 2),  # each of the five series units
    "cancel_cascode": (10, 1, 1),
    "coupling_n": 53.7,  # each of CCNA and CCNB, two halves under the kit's largest MIM device
    "coupling_p": 54.8,
    "restore_n": 61.7,  # CMN, CMN3
    "restore_p": 44.7,  # CMP, CMP3
    "rest_n": 54.1,  # each of CGN3A and CGN3B
    "rest_p": 58.4,
    "lowpass": 44.7,
    "restore_r_n": (0.5, 516),  # 262 kOhm
    "restore_r_p": (0.5, 985),  # 500 kOhm
    "lowpass_r": (0.5, 650),  # 330 kOhm
}

# NETS
# MOS: type, drain, gate, source, size; bulk is the rail of its type
DEVICES = {
    "MNR": ("n", "IBN", "IBN", "VSS", "pair_n"),
    "MNS": ("n", "X", "GN", "VSS", "pair_n"),
    "MPR": ("p", "IBP", "IBP", "VDD", "pair_p"),
    "MPS": ("p", "X", "GP", "VDD", "pair_p"),
    "MNS2A": ("n", "RN2", "GN", "N2A", "replica_n"),
    "MNS2B": ("n", "N2A", "GN", "N2B", "replica_n"),
    "MNS2C": ("n", "N2B", "GN", "N2C", "replica_n"),
    "MNS2D": ("n", "N2C", "GN", "N2D", "replica_n"),
    "MNS2E": ("n", "N2D", "GN", "VSS", "replica_n"),
    "MNS3A": ("n", "RN3", "GN3", "N3A", "replica_n"),
    "MNS3B": ("n", "N3A", "GN3", "N3B", "replica_n"),
    "MNS3C": ("n", "N3B", "GN3", "N3C", "replica_n"),
    "MNS3D": ("n", "N3C", "GN3", "N3D", "replica_n"),
    "MNS3E": ("n", "N3D", "GN3", "VSS", "replica_n"),
    "MNC2": ("n", "SN", "NCAS", "RN2", "cascode_n"),
    "MNC3": ("n", "SUM", "NCAS", "RN3", "cascode_n"),
    "MPS2A": ("p", "RP2", "GP", "P2A", "replica_p"),
    "MPS2B": ("p", "P2A", "GP", "VDD", "replica_p"),
    "MPS3A": ("p", "RP3", "GP3", "P3A", "replica_p"),
    "MPS3B": ("p", "P3A", "GP3", "VDD", "replica_p"),
    "MPC2": ("p", "SUM", "PCAS", "RP2", "cascode_p"),
    "MPC3": ("p", "PREST", "PCAS", "RP3", "cascode_p"),
    "MPM1A": ("p", "SN", "SN", "PM1", "sum_mirror"),
    "MPM1B": ("p", "PM1", "SN", "VDD", "sum_mirror"),
    "MPM2A": ("p", "SMC", "SN", "PM2", "sum_mirror"),
    "MPM2B": ("p", "PM2", "SN", "VDD", "sum_mirror"),
    "MPMC": ("p", "SUM", "PCAS", "SMC", "sum_cascode"),
    "MPD": ("p", "IAVF", "IAVF", "VDD", "feedback_pd"),
    "MPN": ("p", "PNC", "IAVF", "VDD", "feedback_pn"),
    "MPNC": ("p", "IBN", "PCAS", "PNC", "feedback_pnc"),
    "MPT": ("p", "PTC", "IAVF", "VDD", "feedback_pt"),
    "MPTC": ("p", "ND", "PCAS", "PTC", "feedback_ptc"),
    "MND": ("n", "ND", "ND", "VSS", "feedback_nd"),
    "MNP": ("n", "NPC", "ND", "VSS", "feedback_np"),
    "MNPC": ("n", "IBP", "NCAS", "NPC", "feedback_npc"),
    "MK1A": ("n", "PREST", "PREST", "K1A", "cancel"),
    "MK1B": ("n", "K1A", "PREST", "K1B", "cancel"),
    "MK1C": ("n", "K1B", "PREST", "K1C", "cancel"),
    "MK1D": ("n", "K1C", "PREST", "K1D", "cancel"),
    "MK1E": ("n", "K1D", "PREST", "VSS", "cancel"),
    "MK2A": ("n", "KC", "PREST", "K2A", "cancel"),
    "MK2B": ("n", "K2A", "PREST", "K2B", "cancel"),
    "MK2C": ("n", "K2B", "PREST", "K2C", "cancel"),
    "MK2D": ("n", "K2C", "PREST", "K2D", "cancel"),
    "MK2E": ("n", "K2D", "PREST", "VSS", "cancel"),
    "MKC": ("n", "SUM", "NCAS", "KC", "cancel_cascode"),
}

# cap_cmim: top plate, bottom plate, size
CAPS = {
    "CMN": ("MN", "VSS", "restore_n"),
    "CMN3": ("MN3", "VSS", "restore_n"),
    "CLP": ("DRVL", "VSS", "lowpass"),
    "CCNA": ("DRV", "GN", "coupling_n"),
    "CCNB": ("DRV", "GN", "coupling_n"),
    "CGN3A": ("GN3", "DRVL", "rest_n"),
    "CGN3B": ("GN3", "DRVL", "rest_n"),
    "CMP": ("VDD", "MP", "restore_p"),
    "CCP": ("DRV", "GP", "coupling_p"),
    "CGP3": ("DRVL", "GP3", "rest_p"),
    "CMP3": ("VDD", "MP3", "restore_p"),
}

# rppd: ends, size; bulk is VSS
RESISTORS = {
    "RN1": ("IBN", "MN", "restore_r_n"),
    "RN2": ("MN", "GN", "restore_r_n"),
    "RN3": ("IBN", "MN3", "restore_r_n"),
    "RN4": ("MN3", "GN3", "restore_r_n"),
    "RP1": ("IBP", "MP", "restore_r_p"),
    "RP2": ("MP", "GP", "restore_r_p"),
    "RP3": ("IBP", "MP3", "restore_r_p"),
    "RP4": ("MP3", "GP3", "restore_r_p"),
    "RLP": ("DRV", "DRVL", "lowpass_r"),
}
RESISTOR_PIECE = 197.0  # longest series piece (um)
PORTS = ["VDD", "VSS", "X", "DRV", "IAVF", "SUM", "NCAS", "PCAS"]

# ARRAYS
# Rows from the bottom of each region. A name used k times is split into k parallel
# parts, and "-" is a dummy with the finger of its nearest device.
NMOS_ROWS = [
    ["MNC2", "MNC3", "MKC", "MNPC"],
    ["-", "MNR", "MNS", "-"],
    ["-", "MNP", "MNP", "MNP", "MNP", "MND", "MNP", "MND", "MNP", "MNP", "MNP", "MNP", "-"],
    ["-", "MNS2A", "MNS3A", "MNS2B", "MNS3B", "MNS2C", "-"],
    ["-", "MNS3C", "MNS2D", "MNS3D", "MNS2E", "MNS3E", "-"],
    ["-", "MK1A", "MK2A", "MK1B", "MK2B", "MK1C", "-"],
    ["-", "MK2C", "MK1D", "MK2D", "MK1E", "MK2E", "-"],
]
PMOS_ROWS = [
    ["-", "MPS2A", "MPS3A", "-"],
    ["-", "MPS3B", "MPS2B", "-"],
    ["-", "MPM1A", "MPM2A", "MPM2B", "MPM1B", "MPM1B", "MPM2B", "MPM2A", "MPM1A", "-"],
    ["-", "MPN", "MPN", "MPN", "MPN", "MPD", "MPT", "MPN", "MPT", "MPD", "MPN", "MPN", "MPN", "MPN", "-"],
    ["-", "MPR", "MPS", "MPS", "MPR", "-"],
    ["MPC2", "MPC3", "MPMC", "MPNC", "MPTC"],
]

# GRID
GAP = 1.0  # between devices in a row
PITCH = 0.6  # M2 tracks
GATE_PITCH = 1.2  # M2 gate tracks, wider to keep signal and rest gates apart
SPINE_PITCH = 1.0  # M3 lines, wider to keep gate nets apart
LINE_PITCH = 1.2  # M4 lines of the caps
CAP_COLUMNS = 3
RESISTOR_PITCH = 2.0

# LAYERS
ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, VIA4, METAL5, TOPVIA1, TOPMETAL1 = (49, 0), (50, 0), (66, 0), (67, 0), (125, 0), (126, 0)
PSD, NWELL, THICKOX = (14, 0), (31, 0), (44, 0)
METAL3_PIN, METAL3_TEXT = (30, 2), (30, 25)

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001
top = layout.create_cell("core")


def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def via(layer, lower, upper, x, y, size=0.19, enclosure=0.05):
    half = size / 2
    box(layer, x - half, y - half, x + half, y + half)
    for metal in (lower, upper):
        box(metal, x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)


def via1(x, y):
    via(VIA1, METAL1, METAL2, x, y)


def via2(x, y):
    via(VIA2, METAL2, METAL3, x, y)


def via3(x, y):
    via(VIA3, METAL3, METAL4, x, y)


def via4(x, y):
    via(VIA4, METAL4, METAL5, x, y)


def pcell(name, x, y, **params):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, layer):
    index = layout.layer(*layer)
    found = (item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index).each())
    return sorted(found, key=lambda shape: shape.left)


# MOS ROWS

# slots as (device, w, l, ng), a device used k times split into k parts
def units(rows):
    parts = {}
    for row in rows:
        for slot in row:
            parts[slot] = parts.get(slot, 0) + 1
    result = []
    for row in rows:
        slots = []
        for slot in row:
            if slot != "-":
                w, l, ng = SIZES[DEVICES[slot][4]]
                count = parts[slot]
                assert ng % count == 0 or ng == 1, slot
                slots.append([slot, w / count, l, max(ng // count, 1)])
            else:
                slots.append(None)
        for i, slot in enumerate(slots):
            if slot is None:
                neighbour = next(s for s in slots[i + 1:] + slots[:i][::-1] if s is not None)
                slots[i] = ["-", neighbour[1] / neighbour[3], neighbour[2], 1]
        result.append(slots)
    return result


# pins as (x, net, side of the row, y from)
def place_row(kind, slots, x0, y_active):
    rail = "VSS" if kind == "n" else "VDD"
    model = "nmosHV" if kind == "n" else "pmosHV"
    pins = []
    x = x0
    top_edge = y_active
    for name, w, l, ng in slots:
        if name == "-":
            drain = gate = source = rail
        else:
            _, drain, gate, source, *_ = DEVICES[name]
        cell = pcell(model, x, y_active, w=f"{w:g}u", l=f"{l:g}u", ng=ng)
        finger = w / ng
        strips = shapes_of(cell, METAL1)
        gates = shapes_of(cell, GATPOLY)
        for i, strip in enumerate(strips):
            pins.append((x + strip.center().x, source if i % 2 == 0 else drain, "below", y_active))

        # gate bar
        y_bar = y_active + finger
        left, right = x + gates[0].left, x + gates[-1].right
        box(GATPOLY, left, y_bar + 0.12, right, y_bar + 0.52)
        contact = left + 0.2
        while contact + 0.16 <= right - 0.2:
            box(CONT, contact, y_bar + 0.24, contact + 0.16, y_bar + 0.40)
            contact += 0.5
        box(METAL1, left + 0.1, y_bar + 0.19, right - 0.1, y_bar + 0.45)
        pins.append(((left + right) / 2, gate, "above", y_bar + 0.32))
        top_edge = max(top_edge, y_bar + 0.52)
        x += cell.dbbox_per_layer(layout.layer(*ACTIV)).width() + GAP
    return pins, x - GAP, top_edge


def row_width(slots):
    width = 0
    for name, w, l, ng in slots:
        width += ng * (l + 0.38) + 0.30 + GAP
    return width - GAP


def region(kind, rows, x_left, width, y0, channels):
    rail = "VSS" if kind == "n" else "VDD"
    tie(kind, x_left, width, y0, channels)
    for slots in units(rows):
        nets_below = [net for net, side in row_nets(slots, rail) if side == "below"]
        nets_above = [net for net, side in row_nets(slots, rail) if side == "above"]
        y_active = y0 + 2.0 + len(nets_below) * PITCH
        x0 = x_left + (width - row_width(slots)) / 2
        pins, x_end, top_edge = place_row(kind, slots, x0, y_active)
        y_gate = top_edge + 0.8
        y_top = y_gate + len(nets_above) * GATE_PITCH + 0.4

        # lanes: source and drain below the row, gates above
        lanes = {}
        for k, net in enumerate(nets_below):
            lanes[("below", net)] = y_active - 0.8 - k * PITCH
        for k, net in enumerate(nets_above):
            lanes[("above", net)] = y_gate + k * GATE_PITCH
        for x, net, side, y_from in pins:
            line = 0.16 if side == "below" else 0.2
            if net == rail:
                box(METAL1, x - line / 2, y_from, x + line / 2, y0 if side == "below" else y_top)
                continue
            y_to = lanes[(side, net)]
            box(METAL1, x - line / 2, y_from, x + line / 2, y_to)
            via1(x, y_to)
        for (side, net), y in lanes.items():
            xs = [x for x, name, where, _ in pins if name == net and where == side]
            channels.setdefault(net, []).append((y, min(xs), max(xs), 0.3))

        box(THICKOX, x0 - 0.7, y_active - 0.7, x_end + 0.7, top_edge + 0.4)
        if kind == "p":
            box(PSD, x0 - 0.3, y_active - 0.4, x_end + 0.3, top_edge + 0.3)
        y0 = y_top
        tie(kind, x_left, width, y0, channels)
    return y0


def row_nets(slots, rail):
    nets = []
    for name, *_ in slots:
        if name == "-":
            continue
        _, drain, gate, source, *_ = DEVICES[name]
        for pair in ((source, "below"), (drain, "below"), (gate, "above")):
            if pair[0] != rail and pair not in nets:
                nets.append(pair)
    return nets


def tie(kind, x_left, width, y, channels):
    rail = "VSS" if kind == "n" else "VDD"
    if kind == "n":
        pcell("ptap1", x_left, y - 0.39, w=f"{width:.2f}u", l="0.78u")
    else:
        pcell("ntap1", x_left, y - 0.5, w=f"{width:.2f}u", l="1u")
    box(METAL2, x_left, y - 0.3, x_left + width, y + 0.3)
    x = x_left + 1.0
    while x < x_left + width - 1.0:
        via1(x, y)
        x += 3.0
    channels.setdefault(rail, []).append((y, x_left, x_left + width, 0.6))


# PLACEMENT

def main():
    width = max(row_width(slots) for slots in units(NMOS_ROWS) + units(PMOS_ROWS)) + 4.0
    channels = {}  # net: M2 tracks as (y, x from, x to, width)
    x_mos = 0.0
    y_top_n = region("n", NMOS_ROWS, x_mos, width, 0.0, channels)
    y_p = y_top_n + 3.0
    y_top_p = region("p", PMOS_ROWS, x_mos, width, y_p, channels)
    box(NWELL, x_mos - 1.0, y_p - 1.2, x_mos + width + 1.0, y_top_p + 1.2)

    # spine: one M3 line for each net that leaves its channel, every M2 track runs right to it
    x_spine = x_mos + width + 3.0
    passive = [net for top_net, bottom_net, _ in CAPS.values() for net in (top_net, bottom_net)]
    passive += [net for a, b, *_ in RESISTORS.values() for net in (a, b)]
    spine = {}
    for net in PORTS + list(channels) + passive:
        single = net in channels and len({track[0] for track in channels[net]}) == 1
        if net in spine or (single and net not in PORTS + passive):
            continue
        spine[net] = x_spine + len(spine) * SPINE_PITCH
    spans = {net: [] for net in spine}
    for net, tracks in channels.items():
        for y, x1, x2, thickness in tracks:
            if net in spine:
                x2 = spine[net]
                via2(x2, y)
                spans[net].append(y)
            box(METAL2, x1 - 0.2, y - thickness / 2, x2 + 0.2, y + thickness / 2)
    x_right = x_spine + len(spine) * SPINE_PITCH + 3.0

    # resistors right of the spine, terminals in M2 channels beyond the MOS rows
    index = 0
    ends_below, ends_above = [], []
    pieces = {name: -(-SIZES[size][1] // RESISTOR_PIECE) for name, (_, _, size) in RESISTORS.items()}
    body = max(SIZES[RESISTORS[name][2]][1] / count for name, count in pieces.items())
    for name, (a, b, size) in RESISTORS.items():
        w, l = SIZES[size]
        count = int(pieces[name])
        for k in range(count):
            x = x_right + index * RESISTOR_PITCH
            pcell("rppd", x, 0.0, w=f"{w:g}u", l=f"{round(l / count, 2):g}u", b=0)
            if k < count - 1:
                y_link = l / count + 0.28 if k % 2 == 0 else -0.28
                box(METAL1, x + 0.02, y_link - 0.15, x + RESISTOR_PITCH + w - 0.02, y_link + 0.15)
            index += 1
        first = x_right + (index - count) * RESISTOR_PITCH + w / 2
        last = x_right + (index - 1) * RESISTOR_PITCH + w / 2
        ends_below.append((first, a, -0.28))
        if count % 2:
            ends_above.append((last, b, l / count + 0.28))
        else:
            ends_below.append((last, b, -0.28))
        index += 1
    for ends, direction, edge in ((ends_below, -1, -1.0), (ends_above, 1, max(y_top_p, body + 1.0))):
        for k, (x, net, y_pad) in enumerate(ends):
            y = edge + direction * (2.0 + k * PITCH)
            via1(x, y_pad)
            via2(x, y_pad)
            box(METAL2, x - 0.21, y_pad - 0.21, x + 0.21, y_pad + 0.21)  # M2.d area
            box(METAL3, x - 0.15, y_pad, x + 0.15, y)
            via2(x, y)
            box(METAL2, spine[net] - 0.2, y - 0.15, x + 0.2, y + 0.15)
            via2(spine[net], y)
            spans[net].append(y)

    # caps left of the MOS rows, lines in M4 below each cap row
    names = list(CAPS)
    rows = [names[i:i + CAP_COLUMNS] for i in range(0, len(names), CAP_COLUMNS)]
    columns = [max(SIZES[CAPS[row[c]][2]] for row in rows if c < len(row)) + 8.0 for c in range(CAP_COLUMNS)]
    gap = 6.0 + 2 * CAP_COLUMNS * LINE_PITCH
    y_bottom = -gap
    for row in rows:
        lines = []
        for column, name in enumerate(row):
            top_net, bottom_net, size = CAPS[name]
            side = SIZES[size]
            x = x_mos - 4.0 - sum(columns[column:])
            pcell("cmim", x, y_bottom, w=f"{side:g}u", l=f"{side:g}u")
            lines.append((x + 2.0, bottom_net, "bottom"))
            lines.append((x + 6.5, top_net, "top"))
        for k, (x, net, plate) in enumerate(lines):
            y_line = y_bottom - 3.6 - k * LINE_PITCH
            if plate == "bottom":
                box(METAL5, x - 0.5, y_bottom - 0.6, x + 0.5, y_line - 0.3)
            else:
                box(TOPMETAL1, x - 1.0, y_bottom + 3.0, x + 1.0, y_bottom - 2.53)
                box(TOPVIA1, x - 0.21, y_bottom - 2.11, x + 0.21, y_bottom - 1.69)
                box(METAL5, x - 0.5, y_bottom - 1.4, x + 0.5, y_line - 0.3)
            via4(x, y_line)
            box(METAL4, x - 0.2, y_line - 0.15, spine[net] + 0.2, y_line + 0.15)
            via3(spine[net], y_line)
            spans[net].append(y_line)
        y_bottom += max(SIZES[CAPS[name][2]] for name in row) + gap

    # spine lines and port labels
    for net, x in spine.items():
        if not spans[net]:
            continue
        y1, y2 = min(spans[net]), max(spans[net])
        y2 = max(y2, y1 + 2.0)
        box(METAL3, x - 0.15, y1 - 0.2, x + 0.15, y2 + 0.2)
        if net in PORTS:
            y_label = max(y1 + 0.5, y2 - 0.5 - 8.0 * PORTS.index(net))  # staggered to stay legible
            box(METAL3_PIN, x - 0.15, y_label - 0.5, x + 0.15, y_label + 0.5)
            top.shapes(layout.layer(*METAL3_TEXT)).insert(pya.DText(net, x, y_label))

    output = globals().get("output") or "build/gds/core.gds"
    os.makedirs(os.path.dirname(output), exist_ok=True)
    layout.write(output)


main()
