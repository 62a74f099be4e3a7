#!/usr/bin/env python3
"""R-2R ladder core layout."""

import math
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
OUTPUT = ROOT / "build" / "layout" / "r2r_ladder.gds"

DIFF, TAP, POLY, POLYRES, LICON = (65, 20), (65, 44), (66, 20), (66, 13), (66, 44)
LI, MCON, MET1, VIA1, MET2, VIA2, MET3 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)
NSDM, PSDM, NPC, RPM, LVTN = (93, 44), (94, 20), (95, 20), (86, 20), (125, 44)
PIN = {MET2: (69, 16), MET3: (70, 16)}

# unit resistors
UNIT_W = 5.73
LEG_L = 174.955
SERIES_L = 175.0
PITCH = 6.8
COLUMNS = 48
HEAD = 2.08

# switches
FINGER_W = 10.0
GATE_L = 0.15
SD = 0.33
FINGER_PITCH = GATE_L + SD
REF_FINGERS = 30
GND_FINGERS = 12
GAP = 0.85

# wires
RISER_W = 4.0
TRACK_W = 3.0
NODE_PITCH = 4.6
BUS_W = 8.0
SHEET_M2, SHEET_M3 = 0.125, 0.047


def snap(value):
    return round(value * 200) / 200


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=layer[0], datatype=layer[1]))


def cuts(cell, layer, x0, y0, x1, y1, size, space):
    """Fill a region with centred square cuts."""
    pitch = size + space
    nx = max(1, math.floor((x1 - x0 - size) / pitch + 1e-6) + 1)
    ny = max(1, math.floor((y1 - y0 - size) / pitch + 1e-6) + 1)
    sx = snap(x0 + (x1 - x0 - (nx * pitch - space)) / 2)
    sy = snap(y0 + (y1 - y0 - (ny * pitch - space)) / 2)
    for i in range(nx):
        for j in range(ny):
            rect(cell, layer, sx + i * pitch, sy + j * pitch, sx + i * pitch + size, sy + j * pitch + size)


def via1(cell, x0, y0, x1, y1):
    cuts(cell, VIA1, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.15, 0.17)


def via2(cell, x0, y0, x1, y1):
    cuts(cell, VIA2, x0 + 0.085, y0 + 0.085, x1 - 0.085, y1 - 0.085, 0.2, 0.2)


def ring(cell, layer, x0, y0, x1, y1, width):
    rect(cell, layer, x0 - width, y0 - width, x1 + width, y0)
    rect(cell, layer, x0 - width, y1, x1 + width, y1 + width)
    rect(cell, layer, x0 - width, y0, x0, y1)
    rect(cell, layer, x1, y0, x1 + width, y1)


def pin(cell, layer, name, x0, y0, x1, y1):
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)), layer=PIN[layer][0], texttype=PIN[layer][1]))


def column_x(column):
    return 10.0 + column * PITCH


def unit(cell, cx, length, metal2=True):
    """One res_high_po unit, body from y 0 to length, heads on met1."""
    half = UNIT_W / 2
    rect(cell, POLY, cx - half, -HEAD, cx + half, length + HEAD)
    rect(cell, POLYRES, cx - half, 0, cx + half, length)
    rect(cell, PSDM, cx - 2.975, -2.19, cx + 2.975, length + 2.19)
    rect(cell, NPC, cx - 2.96, -2.175, cx + 2.96, length + 2.175)
    for body, outward in ((0.0, -1), (length, 1)):
        for k in range(8):
            x = cx - 2.58 + 0.71 * k
            rect(cell, LICON, x, body, x + 0.19, body + 2.0 * outward)
        rect(cell, LI, cx - half, body - 0.08 * outward, cx + half, body + HEAD * outward)
        for k in range(16):
            for j in range(6):
                x = cx - 2.785 + 0.36 * k
                y = body + (0.01 + 0.36 * j) * outward
                rect(cell, MCON, x, y, x + 0.17, y + 0.17 * outward)
        rect(cell, MET1, cx - 2.845, body - 0.025 * outward, cx + 2.845, body + 2.02 * outward)
        if metal2:
            y0, y1 = sorted((body - 0.025 * outward, body + 2.02 * outward))
            via1(cell, cx - 2.845, y0, cx + 2.845, y1)
            rect(cell, MET2, cx - 2.845, y0, cx + 2.845, y1)


def mos(cell, x0, y0, fingers, lvt, upper_odd):
    """Multi-finger nfet, gates joined by a poly bar below the diffusion, S/D strips to met2 straps."""
    width = fingers * FINGER_PITCH + SD
    rect(cell, DIFF, x0, y0, x0 + width, y0 + FINGER_W)
    rect(cell, NSDM, x0 - 0.125, y0 - 0.125, x0 + width + 0.125, y0 + FINGER_W + 0.125)
    if lvt:
        rect(cell, LVTN, x0 + SD - 0.18, y0 - 0.18, x0 + width - SD + 0.18, y0 + FINGER_W + 0.18)

    # gates and their bar
    for j in range(fingers):
        gx = x0 + SD + j * FINGER_PITCH
        rect(cell, POLY, gx, y0 - 0.2, gx + GATE_L, y0 + FINGER_W + 0.13)
        cx = gx + GATE_L / 2
        rect(cell, LICON, cx - 0.085, y0 - 0.36, cx + 0.085, y0 - 0.19)
        rect(cell, MCON, cx - 0.085, y0 - 0.36, cx + 0.085, y0 - 0.19)
    rect(cell, POLY, x0 + 0.2, y0 - 0.44, x0 + width - 0.2, y0 - 0.11)
    rect(cell, NPC, x0 + 0.12, y0 - 0.46, x0 + width - 0.12, y0 - 0.09)
    rect(cell, LI, x0 + 0.24, y0 - 0.36, x0 + width - 0.24, y0 - 0.19)
    rect(cell, MET1, x0 + 0.26, y0 - 0.39, x0 + width - 0.26, y0 - 0.16)

    # source and drain strips
    for j in range(fingers + 1):
        cx = x0 + j * FINGER_PITCH + SD / 2
        cuts(cell, LICON, cx - 0.085, y0 + 0.06, cx + 0.085, y0 + FINGER_W - 0.06, 0.17, 0.17)
        rect(cell, LI, cx - 0.085, y0 - 0.02, cx + 0.085, y0 + FINGER_W + 0.02)
        cuts(cell, MCON, cx - 0.085, y0 + 0.1, cx + 0.085, y0 + FINGER_W - 0.1, 0.17, 0.19)
        rect(cell, MET1, cx - 0.13, y0, cx + 0.13, y0 + FINGER_W)
        if (j % 2 == 1) == upper_odd:
            cuts(cell, VIA1, cx - 0.075, y0 + 5.4, cx + 0.075, y0 + 9.8, 0.15, 0.17)
        else:
            cuts(cell, VIA1, cx - 0.075, y0 + 0.2, cx + 0.075, y0 + 4.6, 0.15, 0.17)
    return width


def gate_exit(cell, x_bar, x_pad, y0, y_bottom, name, pins):
    """Carry a gate bar out on met1, then down on met2 to a pin."""
    left, right = sorted((x_bar, x_pad))
    rect(cell, MET1, left, y0 - 0.39, right, y0 - 0.16)
    rect(cell, MET1, x_pad - 0.3, y0 - 0.65, x_pad + 0.3, y0 - 0.16)
    rect(cell, VIA1, x_pad - 0.075, y0 - 0.48, x_pad + 0.075, y0 - 0.33)
    rect(cell, MET2, x_pad - 0.2, y_bottom, x_pad + 0.2, y0 - 0.2)
    pins.append((MET2, name, x_pad - 0.2, y_bottom, x_pad + 0.2, y_bottom + 1.0))


def switch_pair(cell, x0, y0, buses, bit, pins, sense):
    """VREF switch and VSS switch of one leg in a shared tap ring; LEG strap on top."""
    ref_w = mos(cell, x0, y0, REF_FINGERS, True, True)
    gnd_x = x0 + ref_w + GAP
    gnd_w = mos(cell, gnd_x, y0, GND_FINGERS, False, True)
    right = gnd_x + gnd_w
    vref_bus, vss_bus, y_bottom = buses

    # tap ring and the strip between the switches
    inner = (x0 - 0.34, y0 - 0.70, right + 0.34, y0 + FINGER_W + 0.34)
    for layer in (TAP, LI):
        ring(cell, layer, *inner, 0.17)
        rect(cell, layer, x0 + ref_w + 0.34, inner[1], x0 + ref_w + 0.51, inner[3])
    ring(cell, PSDM, inner[0] + 0.125, inner[1] + 0.125, inner[2] - 0.125, inner[3] - 0.125, 0.42)
    rect(cell, PSDM, x0 + ref_w + 0.215, inner[1] - 0.17, x0 + ref_w + 0.635, inner[3] + 0.17)
    for y in (inner[1] - 0.17, inner[3]):
        cuts(cell, LICON, inner[0] + 0.1, y, inner[2] - 0.1, y + 0.17, 0.17, 0.17)
    for x in (inner[0] - 0.17, x0 + ref_w + 0.34, inner[2]):
        cuts(cell, LICON, x, inner[1] + 0.2, x + 0.17, inner[3] - 0.2, 0.17, 0.17)

    # ring to VSS under the VSS strap
    rect(cell, MET1, gnd_x + 0.3, y0 - 0.93, right - 0.3, y0 - 0.64)
    cuts(cell, MCON, gnd_x + 0.35, y0 - 0.87, right - 0.35, y0 - 0.70, 0.17, 0.19)
    cuts(cell, VIA1, gnd_x + 0.4, y0 - 0.86, right - 0.4, y0 - 0.71, 0.15, 0.17)

    # straps: LEG on top, VREF and VSS below and down to their buses
    rect(cell, MET2, x0, y0 + 5.3, right, y0 + 9.9)
    rect(cell, MET2, x0, vref_bus[0], x0 + ref_w, y0 + 4.7)
    via2(cell, x0, vref_bus[0], x0 + ref_w, vref_bus[1])
    rect(cell, MET2, gnd_x, vss_bus[0], right, y0 + 4.7)
    via2(cell, gnd_x, vss_bus[0], right, vss_bus[1])
    # The VREF port is the sense line from the middle switch's drains. The bus itself is driven
    # from its left end, so ref_amp holds VREF at the switches and not at the end of the bus.
    if sense:
        middle = x0 + ref_w / 2
        rect(cell, MET2, middle - 0.5, y_bottom, middle + 0.5, vref_bus[0] + 1.0)
        pins.append((MET2, "VREF", middle - 0.5, y_bottom, middle + 0.5, y_bottom + 1.0))

    gate_exit(cell, x0 + 0.26, x0 - 1.3, y0, y_bottom, f"GR{bit}", pins)
    gate_exit(cell, right - 0.26, right + 1.3, y0, y_bottom, f"GG{bit}", pins)
    return right


def plan():
    """Common-centroid placement: unit index i and 45 - i always belong to one string."""
    legs = {}
    # slot s puts a leg's LEG unit at index 2 + 5 s, above its switches; the MSB leg sits in the middle
    for slot, bit in enumerate((0, 2, 4, 6, 7, 5, 3, 1, 8)):
        node = "N0" if bit == 8 else "LAD" if bit == 7 else f"N{bit}"
        legs[slot] = (bit, 43 - 5 * slot, 2 + 5 * slot, node)
    units = {}
    for slot, (bit, a, b, node) in legs.items():
        units[a] = (LEG_L, node, f"M{bit}")
        units[b] = (LEG_L, f"LEG{bit}", f"M{bit}")
    # each series element takes an outer and an inner pair
    pairs = [p for p in range(23) if p % 5 not in (2, 3)]
    nodes = [f"N{k}" for k in range(7)] + ["LAD"]
    for element in range(7):
        for string, p in enumerate((pairs[element], pairs[13 - element])):
            middle = f"S{element}{'AB'[string]}"
            units[p] = (SERIES_L, nodes[element], middle)
            units[45 - p] = (SERIES_L, nodes[element + 1], middle)
    return legs, units, nodes


def main():
    legs, units, nodes = plan()
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell = lib.new_cell("r2r_ladder")
    pins = []

    # unit array with a dummy at each end
    for column in range(COLUMNS):
        if column in (0, COLUMNS - 1):
            unit(cell, column_x(column), SERIES_L, metal2=False)
        else:
            unit(cell, column_x(column), units[column - 1][0])
    array = (column_x(0) - 3.065, -HEAD - 0.2, column_x(COLUMNS - 1) + 3.065, SERIES_L + HEAD + 0.2)
    rect(cell, RPM, *array)

    # VSS tap ring round the array, dummies tied to it
    inner = (array[0] - 1.0, array[1] - 1.0, array[2] + 1.0, array[3] + 1.0)
    for layer in (TAP, LI, MET1):
        ring(cell, layer, *inner, 0.41)
    ring(cell, PSDM, inner[0] + 0.125, inner[1] + 0.125, inner[2] - 0.125, inner[3] - 0.125, 0.66)
    for y in (inner[1] - 0.41, inner[3]):
        cuts(cell, LICON, inner[0] + 0.1, y + 0.12, inner[2] - 0.1, y + 0.29, 0.17, 0.17)
        cuts(cell, MCON, inner[0] + 0.1, y + 0.12, inner[2] - 0.1, y + 0.29, 0.17, 0.19)
    for x in (inner[0] - 0.41, inner[2]):
        cuts(cell, LICON, x + 0.12, inner[1] + 0.2, x + 0.29, inner[3] - 0.2, 0.17, 0.17)
        cuts(cell, MCON, x + 0.12, inner[1] + 0.2, x + 0.29, inner[3] - 0.2, 0.17, 0.19)
    for column, edge in ((0, inner[0] - 0.41), (COLUMNS - 1, inner[2] + 0.41)):
        cx = column_x(column)
        for y0, y1 in ((-2.02, 0.025), (SERIES_L - 0.025, SERIES_L + 2.02)):
            rect(cell, MET1, min(edge, cx), y0, max(edge, cx), y1)

    # mid-point tracks above the array; a deeper track for an inner pair keeps every string's wire resistance equal
    track_pitch = snap(PITCH * (SHEET_M3 / TRACK_W) / (SHEET_M2 / RISER_W))
    track_base = inner[3] + 1.8
    for p in range(23):
        y0 = track_base + p * track_pitch
        left, right = column_x(p + 1), column_x(46 - p)
        rect(cell, MET3, left - RISER_W / 2, y0, right + RISER_W / 2, y0 + TRACK_W)
        for cx in (left, right):
            rect(cell, MET2, cx - RISER_W / 2, SERIES_L - 0.5, cx + RISER_W / 2, y0 + TRACK_W)
            via2(cell, cx - RISER_W / 2, y0, cx + RISER_W / 2, y0 + TRACK_W)

    # node tracks below the array
    x_right = inner[2] + 0.41 + 4.0
    x_left = inner[0] - 0.41 - 6.0
    node_top = {name: inner[1] - 0.41 - 1.5 - k * NODE_PITCH for k, name in enumerate(nodes)}
    node_span = {}
    for index, (_, bottom, _) in units.items():
        if bottom in node_top:
            cx = column_x(index + 1)
            y1 = node_top[bottom]
            rect(cell, MET2, cx - RISER_W / 2, y1 - RISER_W, cx + RISER_W / 2, 0.0)
            via2(cell, cx - RISER_W / 2, y1 - RISER_W, cx + RISER_W / 2, y1)
            low, high = node_span.get(bottom, (cx, cx))
            node_span[bottom] = (min(low, cx), max(high, cx))
    for name, (low, high) in node_span.items():
        y1 = node_top[name]
        if name == "LAD":
            high = x_right - RISER_W / 2
            pins.append((MET3, "LAD", x_right - 1.0, y1 - RISER_W, x_right, y1))
        rect(cell, MET3, low - RISER_W / 2, y1 - RISER_W, high + RISER_W / 2, y1)

    # switch row and its buses
    switch_top = min(node_top.values()) - RISER_W - 2.0
    y0 = switch_top - FINGER_W - 0.51
    vref_bus = (y0 - 2.0 - BUS_W, y0 - 2.0)
    vss_bus = (vref_bus[0] - 2.0 - BUS_W, vref_bus[0] - 2.0)
    y_bottom = vss_bus[0] - 4.0
    leg_width = REF_FINGERS * FINGER_PITCH + SD + GAP / 2
    row_right = 0.0
    for slot, (bit, _, b, _) in legs.items():
        cx = column_x(b + 1)
        x0 = cx - leg_width
        rect(cell, MET2, cx - RISER_W / 2, y0 + 9.0, cx + RISER_W / 2, 0.0)
        row_right = switch_pair(cell, x0, y0, (vref_bus, vss_bus, y_bottom), bit, pins, slot == 4)
    rect(cell, MET3, x_left, vref_bus[0], row_right, vref_bus[1])
    rect(cell, MET3, x_left + 2.0, vss_bus[0], x_right, vss_bus[1])
    pins.append((MET3, "VSS", x_right - 1.0, vss_bus[0], x_right, vss_bus[1]))

    # array ring to the VSS bus, one return
    line = (inner[0] - 0.41 - 1.6, inner[0])
    rect(cell, MET2, line[0], vss_bus[0], line[1], inner[1] + 10.0)
    via1(cell, inner[0] - 0.41, inner[1] - 0.41, inner[0], inner[1] + 10.0)
    via2(cell, line[0], vss_bus[0], line[1], vss_bus[1])

    for layer, name, *box in pins:
        pin(cell, layer, name, *box)

    OUTPUT.parent.mkdir(parents=True, exist_ok=True)
    lib.write_gds(OUTPUT)
    (x_min, y_min), (x_max, y_max) = cell.bounding_box()
    print(f"wrote {OUTPUT.relative_to(ROOT)}: {x_max - x_min:.1f} x {y_max - y_min:.1f} um, {len(pins)} pins")


if __name__ == "__main__":
    main()
