#!/usr/bin/env python3
"""CleanDot drawn core"""

import math
import os
import sys
import types

import klayout.db as db
import numpy

OUTPUT = "build/layout/cleandot_core.gds"

# GDS layers of the kit
LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "hvi": (75, 20), "npc": (95, 20), "psdm": (94, 20), "nsdm": (93, 44), "met1res": (68, 13),
}
LABELS = {"met1": ((68, 5), (68, 16)), "met2": ((69, 5), (69, 16)),
          "met3": ((70, 5), (70, 16)), "met4": ((71, 5), (71, 16))}

# Cuts: size, pitch, and margins to the enclosing shapes
CUTS = {"licon": (0.17, 0.34), "mcon": (0.17, 0.36), "via1": (0.15, 0.32),
        "via2": (0.2, 0.4), "via3": (0.2, 0.4)}

# Sheet ohms and ohms a cut, the kit's nominal values
SHEET = {"met1": 0.124, "met2": 0.124, "met3": 0.046, "met4": 0.046}
VIA = {"via1": 4.5}
STACK = 1 / (1 / SHEET["met2"] + 1 / SHEET["met3"])

# Source unit: two 15 um fingers around a shared drain
SOURCE_L, SOURCE_W, SOURCE_SD = 2.5, 15.0, 0.8
SOURCE_PITCH = 2 * (SOURCE_L + SOURCE_SD)
ROW_PITCH = 30.0
ROWS, COLUMNS = 8, 36

# Drain tracks under each source row, nearest the row first, and their widths
# X0 and X1 run the array's full width between spines on both sides. At 1.8 um a row's track costs about
# 0.4 mV at the channel's share of 2.5 mA. Wider tracks would push the row pitch past 30 um, where Magic finds
# the bottom of each row too far from the channel taps above and below (LU.3).
DRAIN_TRACKS = [("XM", 1.0), ("X1", 1.8), ("X0", 1.8)]

# Channel drain spines, met2 and met3 in parallel, mirrored on both sides of the array
# 6 um keeps the spine's share of the drop near 1 mV with 1.25 mA down each side.
SPINE_WIDTH = 6.0
MASTER_SPINE_WIDTH = 2.0

# VDDA straps on met4, one a unit pitch, centred on each source strip
# The 0.8 um gap lies over the drain strip, so both fingers of every unit are covered whole.
STRAP_WIDTH = SOURCE_PITCH - 0.8

# Cascode unit: one 20 um finger
CASCODE_L, CASCODE_W, CASCODE_SD = 1.0, 20.0, 0.7
CASCODE_PITCH = CASCODE_L + CASCODE_SD
CASCODE_ROW_PITCH = 29.0
CASCODE_UNITS = 125

# Mirror devices and trim switches beside the arrays
# name, type, W, L, fingers, drain, gate, source; {c} is the channel, {b} the trim bit
DEVICES = [
    ("XMIRROR.XBIASP", "p", 15, 2.5, 1, "NB", "VGP", "VDDA"),
    ("XMIRROR.XVCPA1", "p", 20, 4.4, 1, "VY1", "VCP", "VDDA"),
    ("XMIRROR.XVCPA2", "p", 20, 4.4, 1, "VY2", "VCP", "VY1"),
    ("XMIRROR.XVCPA3", "p", 20, 4.4, 1, "VY", "VCP", "VY2"),
    ("XMIRROR.XVCPB", "p", 20, 1.0, 1, "VCP", "VCP", "VY"),
    ("XMIRROR.XSENSE", "p", 30, 2.5, 1, "DET", "VGP", "VDDA"),
    ("XMIRROR.XKICKP", "p", 2, 0.5, 1, "KICK", "DET", "VDDA"),
    ("XMIRROR.XBIASN", "n", 4, 4, 1, "NB", "NB", "VSS"),
    ("XMIRROR.XBIASM", "n", 4, 4, 1, "VCP", "NB", "VSS"),
    ("XMIRROR.XWEAK1", "n", 1, 20, 1, "DET", "VDDA", "W1"),
    ("XMIRROR.XWEAK2", "n", 1, 20, 1, "W1", "VDDA", "W2"),
    ("XMIRROR.XWEAK3", "n", 1, 20, 1, "W2", "VDDA", "W3"),
    ("XMIRROR.XWEAK4", "n", 1, 20, 1, "W3", "VDDA", "VSS"),
    ("XMIRROR.XKICKN", "n", 1, 0.5, 1, "KICK", "DET", "VSS"),
    ("XMIRROR.XPULLG", "n", 2, 1, 1, "VGP", "KICK", "VSS"),
    ("XMIRROR.XPULLC", "n", 2, 1, 1, "VCP", "KICK", "VSS"),
    ("XCH{c}.XINV{b}P", "p", 1, 0.5, 1, "PTB{c}_{b}", "PT{c}_{b}", "VDDA"),
    ("XCH{c}.XPASS{b}P", "p", 1, 0.5, 1, "GATE{c}_{b}", "PTB{c}_{b}", "VGP"),
    ("XCH{c}.XPARK{b}", "p", 1, 0.5, 1, "GATE{c}_{b}", "PT{c}_{b}", "VDDA"),
    ("XCH{c}.XINV{b}N", "n", 1, 0.5, 1, "PTB{c}_{b}", "PT{c}_{b}", "VSS"),
    ("XCH{c}.XPASS{b}N", "n", 1, 0.5, 1, "GATE{c}_{b}", "PT{c}_{b}", "VGP"),
]
# Bias devices whose W and L may still change, and their largest sizes, for which the band keeps room
ADJUSTABLE = {"XMIRROR.XBIASP", "XMIRROR.XBIASN", "XMIRROR.XBIASM", "XMIRROR.XVCPA1", "XMIRROR.XVCPA2", "XMIRROR.XVCPA3"}
ADJUSTABLE_LIMIT = (30.0, 20.0)

# name, top plate, area in um2 (the schematic's w times l)
CAPACITORS = [("XMIRROR.XCVGP", "VGP", 70.7 * 70.7), ("XMIRROR.XCVCP", "VCP", 137.8 * 137.8)]

PORTS = "VDDA VSS IREF VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 ID0 ID1".split()
TRIM_UNITS = [2, 4, 8, 16]
MAIN_UNITS = 109
MASTER_UNITS = 4
UNIT_CURRENT = 20e-6


def grid(value):
    return int(round(value * 200)) * 5


class Canvas:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("cleandot_core")
        self.index = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))

    def cuts(self, layer, x1, y1, x2, y2, margin_x=0.0, margin_y=0.0):
        size, pitch = CUTS[layer]
        starts = []
        for low, high, margin in ((x1, x2, margin_x), (y1, y2, margin_y)):
            room = high - low - 2 * margin
            count = int((room - size) / pitch + 1e-6) + 1 if room >= size - 1e-9 else 0
            first = low + margin + (room - (count - 1) * pitch - size) / 2
            starts.append((math.ceil(first * 200 - 1e-6) / 200, count))
        (first_x, count_x), (first_y, count_y) = starts
        for i in range(count_x):
            for j in range(count_y):
                x, y = first_x + i * pitch, first_y + j * pitch
                self.box(layer, x, y, x + size, y + size)
        return count_x * count_y

    def label(self, layer, text, x1, y1, x2, y2, upright=False, size=6.0):
        (text_layer, pin_layer) = LABELS[layer]
        self.box(layer, x1, y1, x2, y2)
        self.cell.shapes(self.layout.layer(*pin_layer)).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))
        place = db.Trans(db.Trans.R90 if upright else db.Trans.R0, grid((x1 + x2) / 2), grid((y1 + y2) / 2))
        label = db.Text(text, place)
        label.size = grid(size)
        self.cell.shapes(self.layout.layer(*text_layer)).insert(label)


def via1(canvas, x1, y1, x2, y2):
    """Via1 cuts in the overlap of a met1 and a met2 shape, 0.085 on the long axis and 0.055 on the other."""
    wide = x2 - x1 >= y2 - y1
    return canvas.cuts("via1", x1, y1, x2, y2, 0.09 if wide else 0.06, 0.06 if wide else 0.09)


def via2(canvas, x1, y1, x2, y2):
    return canvas.cuts("via2", x1, y1, x2, y2, 0.09, 0.09)


def via3(canvas, x1, y1, x2, y2):
    return canvas.cuts("via3", x1, y1, x2, y2, 0.1, 0.1)


def strip(canvas, x, y1, y2):
    """Contacts of a diffusion strip centred on x, up to a met1 column 0.4 wide."""
    canvas.cuts("licon", x - 0.085, y1 + 0.15, x + 0.085, y2 - 0.15)
    canvas.box("li", x - 0.165, y1 + 0.07, x + 0.165, y2 - 0.07)
    canvas.cuts("mcon", x - 0.085, y1 + 0.15, x + 0.085, y2 - 0.15)
    canvas.box("met1", x - 0.2, y1 + 0.1, x + 0.2, y2 - 0.1)


def gate_contact(canvas, x, y):
    """Poly contact up to a met1 pad, on poly that the caller draws."""
    canvas.box("licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("npc", x - 0.185, y - 0.185, x + 0.185, y + 0.185)
    canvas.box("li", x - 0.165, y - 0.165, x + 0.165, y + 0.165)
    canvas.box("mcon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    canvas.box("met1", x - 0.15, y - 0.18, x + 0.15, y + 0.18)


def stub(canvas, x, y_from, y_to):
    """Met2 from a via1 at y_from to a via1 at y_to, both centred on x."""
    canvas.box("met2", x - 0.15, min(y_from, y_to) - 0.16, x + 0.15, max(y_from, y_to) + 0.16)
    for y in (y_from, y_to):
        canvas.box("via1", x - 0.075, y - 0.075, x + 0.075, y + 0.075)


def tap_strip(canvas, x1, y1, x2, y2, kind):
    """Well or substrate tap with its contacts up to li; kind n sits in the n-well."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    canvas.cuts("licon", x1, y1, x2, y2, 0.13, 0.13)
    canvas.box("li", x1, y1, x2, y2)


# Source array

def source_unit(canvas, x, y, dummy=False):
    """One source unit: left source strip, two fingers and the shared drain, the gate contact on top, the channel tap."""
    canvas.box("diff", x, y, x + SOURCE_PITCH, y + SOURCE_W)
    for left in (x + SOURCE_SD, x + 2 * SOURCE_SD + SOURCE_L):
        canvas.box("poly", left, y - 0.3, left + SOURCE_L, y + SOURCE_W + 0.9)
    canvas.box("poly", x + SOURCE_SD, y + SOURCE_W + 0.3, x + SOURCE_PITCH, y + SOURCE_W + 0.9)
    source_strip(canvas, x, y)
    drain = x + 1.5 * SOURCE_SD + SOURCE_L
    strip(canvas, drain, y, y + SOURCE_W)
    canvas.box("met1", drain - 0.2, y - 1.1, drain + 0.2, y + SOURCE_W - 0.1)
    gate = x + SOURCE_SD + SOURCE_L / 2
    gate_contact(canvas, gate, y + SOURCE_W + 0.6)
    for spot in (gate, drain, drain + SOURCE_SD / 2 + SOURCE_L / 2):
        canvas.box("licon", spot - 0.085, y + 16.665, spot + 0.085, y + 16.835)
    canvas.box("tap", x, y + 16.5, x + SOURCE_PITCH, y + 17.0)
    canvas.box("li", x, y + 16.5, x + SOURCE_PITCH, y + 17.0)
    if dummy:
        canvas.box("met1", x + 0.2, y + 0.1, drain + 0.2, y + SOURCE_W + 0.78)
    return gate, drain


def source_strip(canvas, x, y):
    """A VDDA source strip from diffusion to met3, its met1 carried up to the channel tap."""
    centre = x + SOURCE_SD / 2
    canvas.box("diff", x, y, x + SOURCE_SD, y + SOURCE_W)
    strip(canvas, centre, y, y + SOURCE_W)
    canvas.box("met1", centre - 0.2, y + 0.1, centre + 0.2, y + 17.05)
    canvas.box("licon", centre - 0.085, y + 16.665, centre + 0.085, y + 16.835)
    canvas.box("mcon", centre - 0.085, y + 16.665, centre + 0.085, y + 16.835)
    canvas.box("tap", x, y + 16.5, x + SOURCE_SD, y + 17.0)
    canvas.box("li", x, y + 16.5, x + SOURCE_SD, y + 17.0)
    canvas.cuts("via1", centre - 0.075, y + 0.15, centre + 0.075, y + SOURCE_W - 0.15)
    canvas.box("met2", centre - 0.2, y + 0.1, centre + 0.2, y + SOURCE_W - 0.1)
    canvas.cuts("via2", centre - 0.1, y + 0.2, centre + 0.1, y + SOURCE_W - 0.2)


def channel_of(cell):
    """Channel of a cell in the ABBA pattern, mirrored between row pairs.

    The pattern starts one column in, so the mirror about the array's vertical axis swaps the two channels.
    """
    row, column = cell
    return int(((column + 1) % 4 in (0, 3)) == (row % 4 in (1, 2)))


def mirrored(cell):
    return cell[0], COLUMNS - 1 - cell[1]


def source_groups():
    """Group of every cell of the array, by (row, column): master, dummies, and each channel's main and trim units.

    Channel 0 takes its cells in quads that are symmetric about both axes of the array, so every group of four or
    more units has its centroid on the centre. Channel 1 takes the mirror image of channel 0, group by group.
    """
    centre = ((ROWS - 1) / 2, (COLUMNS - 1) / 2)

    def distance(cells):
        return sum(math.hypot((row - centre[0]) * ROW_PITCH, (column - centre[1]) * SOURCE_PITCH)
                   for row, column in cells) / len(cells)

    groups = {}
    for row in (ROWS // 2 - 1, ROWS // 2):
        for column in (COLUMNS // 2 - 1, COLUMNS // 2):
            groups[row, column] = "master"

    # Quads of channel 0: a pair about the horizontal axis in an ABBA row, and its image across the vertical
    # axis in the neighbouring BAAB row
    quads, spare = [], []
    for row in (0, ROWS // 2 - 1):
        partner_row = 1 if row == 0 else ROWS // 2 - 2
        for column in range(COLUMNS):
            if channel_of((row, column)) != 0:
                continue
            pair = [(row, column), (ROWS - 1 - row, column)]
            image = [(partner_row, COLUMNS - 1 - column), (ROWS - 1 - partner_row, COLUMNS - 1 - column)]
            if any(cell in groups for cell in pair):
                spare = image
            else:
                quads.append(pair + image)
    quads.sort(key=distance)

    # The pair left over by the master is the smallest trim bit; the innermost quad holds the odd main unit
    labels = {tuple(spare): "bit0_0"}
    odd, *quads = quads
    labels[tuple(odd[:1])] = "main0"
    labels[tuple(odd[1:])] = "dummy"

    # Deal the trim quads out over the radius, the rest to the main source
    needed = (MAIN_UNITS - 1) // 4 + sum(TRIM_UNITS[1:]) // 4
    for quad in quads[needed:]:
        labels[tuple(quad)] = "dummy"
    quads = quads[:needed]
    dealt = [None] * needed
    for bit in (3, 2, 1):
        count = TRIM_UNITS[bit] // 4
        for k in range(count):
            spot = int((k + 0.5) * needed / count)
            while dealt[spot] is not None:
                spot = (spot + 1) % needed
            dealt[spot] = f"bit0_{bit}"
    for quad, label in zip(quads, dealt):
        labels[tuple(quad)] = label or "main0"

    # Channel 1 is the mirror image of channel 0
    for cells, label in labels.items():
        for cell in cells:
            groups[cell] = label
            groups[mirrored(cell)] = label.replace("0", "1", 1) if label != "dummy" else label
    if len(groups) != ROWS * COLUMNS or any(channel_of(cell) != group_channel(label)
                                            for cell, label in groups.items() if label not in ("master", "dummy")):
        sys.exit("the source groups do not fill the array by channel")
    return groups


def group_channel(group):
    return int(group[4] if group.startswith("main") else group[3])


def group_nets(group):
    """Gate and drain nets of a source group."""
    if group == "master":
        return "VGP", "XM"
    if group.startswith("main"):
        return "VGP", "X" + group[4:]
    number, bit = group[3:].split("_")
    return f"GATE{number}_{bit}", "X" + number



# Cascode array

def cascode_island(canvas, x, y, units, taps, plate):
    """A row of cascode units with a dummy finger at each end, tied to its end strip.

    Strips alternate between the source (odd) and the drain (even, met1 down to the drain bus). With a plate the
    sources rise by via1 to a met2 plate over the whole row, which the caller draws; without one they run up on met1
    to a source bus. Returns the x of the source strips, the drain strips and the gate contacts, and the right end.
    """
    right = x + (units + 2) * CASCODE_PITCH + CASCODE_SD
    canvas.box("diff", x, y, right, y + CASCODE_W)
    canvas.box("psdm", x - 0.125, y - 0.125, right + 0.125, y + CASCODE_W + 0.125)
    centres = [x + k * CASCODE_PITCH + CASCODE_SD / 2 for k in range(units + 3)]
    for finger in range(units + 2):
        left = x + finger * CASCODE_PITCH + CASCODE_SD
        canvas.box("poly", left, y - 0.3, left + CASCODE_L, y + CASCODE_W + 0.9)
        if finger in (0, units + 1):
            gate_contact(canvas, left + CASCODE_L / 2, y + CASCODE_W + 0.6)
    canvas.box("poly", x + CASCODE_PITCH + CASCODE_SD, y + CASCODE_W + 0.3,
               x + units * CASCODE_PITCH + CASCODE_SD + CASCODE_L, y + CASCODE_W + 0.9)
    sources, drains, gates = [], [], []
    for k, centre in enumerate(centres):
        strip(canvas, centre, y, y + CASCODE_W)
        if k in (0, units + 2):
            continue
        if k % 2:
            if plate:
                canvas.cuts("via1", centre - 0.075, y + 0.35, centre + 0.075, y + CASCODE_W - 0.35)
            else:
                canvas.box("met1", centre - 0.2, y + 0.1, centre + 0.2, y + CASCODE_W + 2.6)
            sources.append(centre)
        else:
            canvas.box("met1", centre - 0.2, y - 2.1, centre + 0.2, y + CASCODE_W - 0.1)
            drains.append(centre)
            if k <= units:
                gate_contact(canvas, centre, y + CASCODE_W + 0.6)
                gates.append(centre)

    # Tie each dummy finger, its outer strip and the end strip together
    canvas.box("met1", centres[0] - 0.2, y + 0.1, centres[1] + 0.2, y + CASCODE_W + 0.78)
    canvas.box("met1", centres[-2] - 0.2, y + 0.1, centres[-1] + 0.2, y + CASCODE_W + 0.78)

    # Taps above and below for latch-up, as long as the source array above
    tap_strip(canvas, taps[0], y + CASCODE_W + 4.2, taps[1], y + CASCODE_W + 4.7, "n")
    tap_strip(canvas, taps[0], y - 3.2, taps[1], y - 2.7, "n")
    return sources, drains, gates, right


# Mirror devices and switches

def expand_devices():
    devices = []
    for name, kind, width, length, fingers, *nets in DEVICES:
        if "{c}" in name:
            for channel in (0, 1):
                for bit in range(4):
                    devices.append((name.format(c=channel, b=bit), kind, width, length, fingers,
                                    *(net.format(c=channel, b=bit) for net in nets)))
        else:
            devices.append((name, kind, width, length, fingers, *nets))
    return devices


def band_device(canvas, x, y, device):
    """A device of the table with a tap on its left. Returns its terminals as (x, y, net) and its right end."""
    name, kind, width, length, fingers, drain, gate, source = device
    sd = 0.7
    height = max(width, 1.0)
    tap_strip(canvas, x, y, x + 0.5, y + height, "n" if kind == "p" else "p")
    left = x + 1.1
    right = left + fingers * (length + sd) + sd
    canvas.box("diff", left, y, right, y + width)
    canvas.box("psdm" if kind == "p" else "nsdm", left - 0.125, y - 0.125, right + 0.125, y + width + 0.125)
    terminals = []
    for k in range(fingers + 1):
        centre = left + k * (length + sd) + sd / 2
        strip(canvas, centre, y, y + width)
        canvas.box("met1", centre - 0.2, y - 1.1, centre + 0.2, y + 0.1)
        terminals.append((centre, y - 0.9, source if k % 2 == 0 else drain))
    for k in range(fingers):
        finger = left + sd + k * (length + sd)
        canvas.box("poly", finger, y - 0.3, finger + length, y + width + 0.9)
    if fingers > 1:
        canvas.box("poly", left + sd, y + width + 0.3, right - sd, y + width + 0.9)
    centre = left + sd + length / 2
    gate_contact(canvas, centre, y + width + 0.6)
    terminals.append((centre, y + width + 0.6, gate))
    return terminals, right


def band_nets(devices):
    nets = []
    for device in devices:
        for net in device[5:]:
            if net not in nets:
                nets.append(net)
    return nets


def band_height(devices):
    return max(device[2] for device in devices) + 0.9


# VDDA mesh

def mesh_drops(groups, straps, entry_strap, column_x, top_length):
    """Drop from the VDDA entry at every unit, at pixel code 8, from the sheet resistance of the met3 and the met4 columns.

    Each real unit takes half its current from each of its two source strips. Returns the mean drop of each group.
    """
    rows, columns = ROWS + 2, COLUMNS + 3
    along = ROW_PITCH / (SHEET["met3"] * SOURCE_PITCH)

    def overlap(x, strap):
        return max(0.0, min(x + SOURCE_PITCH / 2, strap[1]) - max(x - SOURCE_PITCH / 2, strap[0]))

    across = [SOURCE_PITCH / (SHEET["met3"] * ROW_PITCH) + sum(overlap(x, strap) for strap in straps) / (SHEET["met4"] * ROW_PITCH)
              for x in column_x]
    feed = [overlap(x, entry_strap) / (SHEET["met4"] * top_length) for x in column_x]
    load = [[0.0] * columns for _ in range(rows)]
    conducting = {"master", "main0", "main1", "bit0_3", "bit1_3"}
    for (row, column), group in groups.items():
        if group in conducting:
            for j in (column + 1, column + 2):
                load[row + 1][j] += UNIT_CURRENT / 2

    drop = [[0.0] * columns for _ in range(rows)]
    for sweep in range(20000):
        change = 0.0
        for i in range(rows):
            for j in range(columns):
                conductance, current = 0.0, -load[i][j]
                for di, dj, g in ((0, -1, along), (0, 1, along), (-1, 0, across[j]), (1, 0, across[j])):
                    if 0 <= i + di < rows and 0 <= j + dj < columns and g:
                        conductance += g
                        current += g * drop[i + di][j + dj]
                if i == rows - 1:
                    conductance += feed[j]
                value = current / conductance if conductance else 0.0
                new = drop[i][j] + 1.9 * (value - drop[i][j])
                change = max(change, abs(new - drop[i][j]))
                drop[i][j] = new
        if change < 1e-12:
            break

    means = {}
    for (row, column), group in groups.items():
        unit = (drop[row + 1][column + 1] + drop[row + 1][column + 2]) / 2
        means.setdefault(group, []).append(-unit)
    return {group: sum(values) / len(values) for group, values in means.items()}, sweep


# Drain paths

def cut_count(layer, width, height, margin_x, margin_y):
    size, pitch = CUTS[layer]
    count = 1
    for room in (width - 2 * margin_x, height - 2 * margin_y):
        count *= int((room - size) / pitch + 1e-6) + 1 if room >= size - 1e-9 else 0
    return count


class Network:
    """Resistors and injected currents, solved by nodal analysis."""

    def __init__(self):
        self.nodes, self.edges, self.current = {}, [], {}

    def node(self, key):
        return self.nodes.setdefault(key, len(self.nodes))

    def wire(self, a, b, ohms):
        self.edges.append((self.node(a), self.node(b), 1.0 / ohms))

    def inject(self, key, amps):
        self.current[self.node(key)] = self.current.get(self.node(key), 0.0) + amps

    def solve(self, reference):
        """Node voltages against the current-weighted mean of the reference nodes, which sink the current."""
        size = len(self.nodes)
        matrix, right = numpy.zeros((size, size)), numpy.zeros(size)
        for a, b, g in self.edges:
            matrix[a, a] += g
            matrix[b, b] += g
            matrix[a, b] -= g
            matrix[b, a] -= g
        for index, amps in self.current.items():
            right[index] = amps

        # Pin node 0, since the injected currents add up to zero
        matrix[0, :], matrix[0, 0], right[0] = 0.0, 1.0, 0.0
        volts = numpy.linalg.solve(matrix, right)
        weights = {self.nodes[key]: -self.current[self.nodes[key]] for key in reference}
        offset = sum(volts[i] * w for i, w in weights.items()) / sum(weights.values())
        return {key: volts[i] - offset for key, i in self.nodes.items()}


def strip_currents(units, sources, x_first):
    """Current of each cascode source strip: each real finger takes one unit, half from the strip on either side."""
    currents = []
    for centre in sources:
        k = round((centre - x_first) / CASCODE_PITCH)
        currents.append(sum(UNIT_CURRENT for finger in (k - 1, k) if 1 <= finger <= units))
    return currents


def drain_paths(plan, groups):
    """Drop from each source unit's drain to its cascodes at pixel code 8, from the drawn widths and via counts.

    Each conducting unit injects its current into its row's track, and the cascode source strips sink it in
    proportion to their fingers, since a cascode finger's 1/gm of some kilohms dwarfs the wiring. Drops are taken
    against the current-weighted mean of those strips. Returns the mean drop of every group, in volts.
    """
    offsets = drain_offsets()
    conducting = {"master", "main0", "main1", "bit0_3", "bit1_3"}
    drops = {}
    for net in ("X0", "X1", "XM"):
        network, units = Network(), []
        width = offsets[net][1]
        rows = {}
        for (row, column), group in groups.items():
            if group != "dummy" and group_nets(group)[1] == net:
                drain_x = plan.array_x + (column + 1) * SOURCE_PITCH + 1.5 * SOURCE_SD + SOURCE_L
                rows.setdefault(row + 1, []).append((drain_x, group, column))

        # Stub from the drain strip down to the track: the strip's met1, two single vias and the met2 between
        stub_ohms = (SHEET["met1"] * (SOURCE_W / 3 + 1.0) / 0.4 + 2 * VIA["via1"]
                     + SHEET["met2"] * (-0.9 - offsets[net][0] + 0.32) / 0.3)

        # Row tracks, joined to the spines at both ends or, for the master, at the left
        sides = {"left": plan.spines[net]} if net == "XM" else {"left": plan.spines[net], "right": plan.right_spines[net]}
        spine_width = sides["left"][2] - sides["left"][1]
        joint_ohms = VIA["via1"] / cut_count("via1", spine_width, width, 0.09, 0.06)
        for i, members in rows.items():
            y = plan.row_y[i] + offsets[net][0]
            points = [((sides["left"][1] + sides["left"][2]) / 2, ("spine", "left", y))]
            if "right" in sides:
                points.append(((sides["right"][1] + sides["right"][2]) / 2, ("spine", "right", y)))
            points += [(x, ("unit", i, column)) for x, _, column in members]
            points.sort()
            previous = None
            for x, key in points:
                track = ("track",) + key[1:] if key[0] == "spine" else key
                if key[0] == "spine":
                    network.wire(track, key, joint_ohms)
                if previous:
                    network.wire(previous[1], track, SHEET["met1"] * (x - previous[0]) / width)
                previous = (x, track)
            for x, group, column in members:
                amps = UNIT_CURRENT if group in conducting else 0.0
                network.inject(("unit", i, column), amps)
                units.append((group, ("unit", i, column), amps * stub_ohms))

        # Spines down to the cascode plate, or to the master's source bus
        sources, plate = plan.plates[net]
        if net == "XM":
            bottom = plate
            sheet = SHEET["met2"]
        else:
            bottom = (plate[0] + plate[1]) / 2
            sheet = STACK
        for side in sides:
            levels = sorted({key[2] for key in network.nodes if key[:2] == ("spine", side)})
            for low, high in zip([bottom] + levels, levels):
                network.wire(("spine", side, low), ("spine", side, high), sheet * (high - low) / spine_width)

        # Cascode sources along the plate, or along the master's met1 bus
        x_first = sources[0] - CASCODE_PITCH
        currents = strip_currents(MASTER_UNITS if net == "XM" else CASCODE_UNITS, sources, x_first)
        if net == "XM":
            entry = (sides["left"][1] + sides["left"][2]) / 2
            network.wire(("spine", "left", bottom), ("bus", entry), VIA["via1"] / cut_count("via1", spine_width, 1.0, 0.09, 0.06))
            points = [(entry, ("bus", entry))] + [(x, ("bus", x)) for x in sources]
            for (x1, a), (x2, b) in zip(points, points[1:]):
                network.wire(a, b, SHEET["met1"] * (x2 - x1) / 1.0)
            strip_ohms = SHEET["met1"] * 2.1 / 0.4
        else:
            height = plate[1] - plate[0]
            points = [((sides["left"][1] + sides["left"][2]) / 2, ("spine", "left", bottom))]
            points += [(x, ("bus", x)) for x in sources]
            points += [((sides["right"][1] + sides["right"][2]) / 2, ("spine", "right", bottom))]
            for (x1, a), (x2, b) in zip(points, points[1:]):
                network.wire(a, b, SHEET["met2"] * (x2 - x1) / height)
            strip_ohms = VIA["via1"] / cut_count("via1", 0.15, CASCODE_W - 0.7, 0.0, 0.0)
        for x, amps in zip(sources, currents):
            network.wire(("bus", x), ("strip", x), strip_ohms)
            network.inject(("strip", x), -amps)
        volts = network.solve([("strip", x) for x in sources])

        for group, key, own in units:
            drops.setdefault(group, []).append(volts[key] + own)
    return {group: sum(values) / len(values) for group, values in drops.items()}


def picture(canvas, placed, path):
    """Render the core with every unit shaded by its group, on layers that are never written to the GDS."""
    import struct
    import zlib
    import klayout.lay as lay

    shades = [("dummy", "#9a9a9a", "dummy"), ("master", "#d62728", "master"), ("main0", "#1f5fbf", "channel 0 main"),
              ("bit0", "#7fb2ff", "channel 0 trim"), ("main1", "#e07b00", "channel 1 main"), ("bit1", "#ffc46b", "channel 1 trim")]
    index = {name: canvas.layout.layer(200 + k, 0) for k, (name, _, _) in enumerate(shades)}
    for group, x1, y1, x2, y2 in placed:
        canvas.cell.shapes(index[group.split("_")[0]]).insert(db.Box(grid(x1), grid(y1), grid(x2), grid(y2)))

    # Legend to the right of the core, its texts held in the frame by a box that is not shown
    box = canvas.cell.dbbox()
    legend = canvas.layout.layer(210, 0)
    for k, (name, _, title) in enumerate(shades):
        x, y = box.right + 8.0, box.top - 20.0 - 12.0 * k
        canvas.cell.shapes(index[name]).insert(db.Box(grid(x), grid(y), grid(x + 8.0), grid(y + 8.0)))
        text = db.Text(title, db.Trans(grid(x + 11.0), grid(y + 2.0)))
        text.size = grid(5.0)
        canvas.cell.shapes(legend).insert(text)
        canvas.cell.shapes(canvas.layout.layer(211, 0)).insert(db.Box(grid(x), grid(y), grid(x + 80.0), grid(y + 8.0)))

    view = lay.LayoutView()
    view.show_layout(canvas.layout, False)
    view.clear_layers()
    styles = [(f"{200 + k}/0", colour, True) for k, (_, colour, _) in enumerate(shades)]
    styles += [("64/20", "#3a7d3a", False), ("71/20", "#a0a0ff", False), ("89/44", "#c040c0", False), ("69/20", "#404040", False)]
    styles += [(f"{text[0]}/{text[1]}", "#000000", False) for text, _ in LABELS.values()] + [("210/0", "#000000", False)]
    for source, colour, fill in styles:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.frame_color = node.fill_color = int(colour[1:], 16)
        node.dither_pattern = 0 if fill else 1
        if not fill:
            node.transparent = True
        view.insert_layer(view.end_layers(), node)
    view.set_config("text-font", "2")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = canvas.cell.dbbox()
    width = 1600
    view.save_image(path, width, int(width * box.height() / box.width()))

    # Say in the file which script drew it
    data = open(path, "rb").read()
    text = b"Comment\0Drawn by scripts/layout_core.py --picture from the core's own geometry"
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text + struct.pack(">I", zlib.crc32(b"tEXt" + text))
    with open(path, "wb") as file:
        file.write(data[:33] + chunk + data[33:])
    print(f"  drew {path}, {os.path.getsize(path) // 1024} kB")


def floorplan(groups, pmos, nmos):
    """Spines and the place of every block, from the left edge and the bottom edge up."""
    plan = types.SimpleNamespace()
    row_nets = set()
    for group in groups.values():
        if group != "dummy":
            row_nets.update(group_nets(group))
    regions = [row_nets, {"X0", "ID0", "VCP", "XM", "IREF", "X1", "ID1"}, set(band_nets(pmos)), set(band_nets(nmos)),
               {cap[1] for cap in CAPACITORS}]
    plan.ports = [port for port in PORTS if port not in ("VDDA", "VSS")]
    order = ["ID1", "ID0", "IREF", "VGP", "VCP", *[p for p in plan.ports if p.startswith("PT")], "XM"]
    order += sorted({net for region in regions for net in region} - set(order) - {"VSS", "X0", "X1"}) + ["X1", "X0"]

    # Spines: the two outputs on met3, the channel drains on met2 and met3 nearest the array, the rest on met2
    # Ports keep 3 um apart so that their labels can be read on the picture.
    plan.spines, x = {}, 7.0
    for net in order:
        if net not in plan.ports and sum(net in region for region in regions) < 2:
            continue
        layer = "met3" if net in ("ID0", "ID1") else "stack" if net in ("X0", "X1") else "met2"
        width = {"met3": 4.0, "stack": SPINE_WIDTH}.get(layer, MASTER_SPINE_WIDTH if net == "XM" else 0.4)
        plan.spines[net] = [layer, x, x + width, None, None]
        x += width + (1.0 if width >= 2.0 else 2.6 if net in plan.ports else 0.5)
        if net == "ID0":
            x += 1.0
    plan.array_x = x + 4.0
    plan.array_right = plan.array_x + (COLUMNS + 2) * SOURCE_PITCH + SOURCE_SD
    plan.centre_x = (plan.array_x + plan.array_right) / 2

    # The channel spines again on the right, mirrored about the array's centre
    plan.right_spines = {}
    for net in ("X0", "X1"):
        layer, low, high = plan.spines[net][:3]
        plan.right_spines[net] = [layer, 2 * plan.centre_x - high, 2 * plan.centre_x - low, None, None]

    # Heights, bottom to top
    plan.nmos_track_y = {net: 3.5 + 0.6 * k for k, net in enumerate(band_nets(nmos))}
    plan.nmos_y = max(plan.nmos_track_y.values()) + 1.8
    plan.well_y = plan.nmos_y + band_height(nmos) + 2.0
    plan.pmos_track_y = {net: plan.well_y + 2.5 + 0.6 * k for k, net in enumerate(band_nets(pmos))}
    plan.pmos_y = max(plan.pmos_track_y.values()) + 1.8
    plan.cascode_y = [plan.pmos_y + band_height(pmos) + 4.5 + CASCODE_ROW_PITCH * k for k in range(3)]
    plan.row_y = [plan.cascode_y[2] + 26.7 + ROW_PITCH * i for i in range(ROWS + 2)]
    plan.top = plan.row_y[-1] + 21.5
    return plan


def drain_offsets():
    """Centre of each drain track, below the bottom of its row."""
    offsets, top = {}, -1.5
    for net, width in DRAIN_TRACKS:
        offsets[net] = (top - width / 2, width)
        top -= width + 0.4
    return offsets


def draw_sources(canvas, plan, groups, tracks, placed):
    """Source array with its dummy ring; every gate and drain goes up or down its column to its row's track.

    The channel drain tracks run between the spines on both sides, the master's from the left spine to its units.
    """
    gate_order = ["VGP"] + [f"GATE{c}_{b}" for c in (0, 1) for b in range(4)]
    offsets = drain_offsets()
    counts = {}
    for i, y in enumerate(plan.row_y):
        ends = {}
        for column in range(COLUMNS + 2):
            x = plan.array_x + column * SOURCE_PITCH
            real = 0 < i <= ROWS and 0 < column <= COLUMNS
            group = groups[i - 1, column - 1] if real else "dummy"
            counts[group] = counts.get(group, 0) + 1
            gate, drain = source_unit(canvas, x, y, dummy=group == "dummy")
            placed.append((group, x, y, x + SOURCE_PITCH + SOURCE_SD, y + SOURCE_W))
            if group == "dummy":
                continue
            gate_net, drain_net = group_nets(group)
            gate_y = y + 17.6 + 0.6 * gate_order.index(gate_net)
            drain_y = y + offsets[drain_net][0]
            stub(canvas, gate, y + SOURCE_W + 0.6, gate_y)
            stub(canvas, drain, y - 0.9, drain_y)
            ends[gate_net, gate_y, 0.3] = max(ends.get((gate_net, gate_y, 0.3), 0), gate + 0.3)
            key = (drain_net, drain_y, offsets[drain_net][1])
            ends[key] = max(ends.get(key, 0), drain + 0.4) if drain_net == "XM" else None
        source_strip(canvas, plan.array_x + (COLUMNS + 2) * SOURCE_PITCH, y)
        canvas.box("psdm", plan.array_x - 0.125, y - 0.125, plan.array_right + 0.125, y + SOURCE_W + 0.125)
        canvas.box("nsdm", plan.array_x - 0.125, y + 16.375, plan.array_right + 0.125, y + 17.125)
        for (net, track_y, width), end in ends.items():
            tracks.append((net, track_y, None, end, width))
    return counts


def draw_cascodes(canvas, plan, tracks, placed):
    """Cascode islands of channel 1, the master and channel 0, each with its drain bus and VCP track.

    A channel's island sits centred under the array, its sources on a met2 plate that meets the spines at both
    ends. Fed from both ends, the plate's drop is symmetric about the array's centre as a feed at its middle would
    be, and no met2 collector has to cross the other islands to reach the middle. The master's island sits at the
    left end, its sources on a met1 bus from its spine.
    """
    right_end = plan.array_x
    plan.plates = {}
    islands = ((CASCODE_UNITS, "X1", "ID1", "main1"), (MASTER_UNITS, "XM", "IREF", "master"),
               (CASCODE_UNITS, "X0", "ID0", "main0"))
    for y, (units, source_net, drain_net, group) in zip(plan.cascode_y, islands):
        channel = units == CASCODE_UNITS
        x = plan.array_x
        if channel:
            x = round((plan.centre_x - ((units + 2) * CASCODE_PITCH + CASCODE_SD) / 2) * 200) / 200
        sources, drains, gates, right = cascode_island(canvas, x, y, units, (plan.array_x, plan.array_right), channel)
        placed.append((group, x, y, right, y + CASCODE_W))
        right_end = max(right_end, right)
        for gate in gates:
            stub(canvas, gate, y + CASCODE_W + 0.6, y + CASCODE_W + 3.35)
        if channel:
            low, high = plan.spines[source_net][1], plan.right_spines[source_net][2]
            plate = (y + 0.3, y + CASCODE_W - 0.3)
            canvas.box("met2", low, plate[0], high, plate[1])
            for spine in (plan.spines[source_net], plan.right_spines[source_net]):
                via2(canvas, spine[1], plate[0], spine[2], plate[1])
                reach(spine, *plate)
            plan.plates[source_net] = (sources, plate)
        else:
            tracks.append((source_net, y + CASCODE_W + 2.1, None, sources[-1] + 0.2, 1.0))
            plan.plates[source_net] = (sources, y + CASCODE_W + 2.1)
        tracks.append((drain_net, y - 1.6, None, drains[-1] + 0.2, 1.0))
        tracks.append(("VCP", y + CASCODE_W + 3.35, None, gates[-1] + 0.3, 0.3))
    return right_end


def draw_bands(canvas, plan, pmos, nmos, tracks):
    """Mirror devices and switches in two rows, each terminal down its column to the track of its net."""
    right_end = plan.array_x
    for band, base, track_y in ((pmos, plan.pmos_y, plan.pmos_track_y), (nmos, plan.nmos_y, plan.nmos_track_y)):
        x, reach, columns = plan.array_x, {}, []
        for device in band:
            terminals, x = band_device(canvas, x, base, device)
            for tx, ty, net in terminals:
                stub(canvas, tx, ty, track_y[net])
                columns.append(tx)
                low, high = reach.get(net, (tx, tx))
                reach[net] = (min(low, tx), max(high, tx))
            x += 1.0
        right_end = max(right_end, x)
        growth = sum(ADJUSTABLE_LIMIT[1] - device[3] for device in band if device[0] in ADJUSTABLE)
        plan.band_room = min(getattr(plan, "band_room", math.inf), plan.array_right - x - growth)
        if plan.band_room < 0:
            sys.exit("the mirror band leaves no room for its bias devices to grow")

        # Run VDDA of the PMOS to the n-tap ring and VSS to the p-tap ring
        for net, (low, high) in reach.items():
            start = {"VDDA": 4.4 if band is pmos else None, "VSS": 0.9}.get(net, low - 0.3)
            end = plan.array_right + 1.0 if net == "VDDA" and band is pmos else high + 0.3
            tracks.append((net, track_y[net], start, end, 0.3))

        # Lift the PMOS band's VDDA to the met3 sheet at both ends of the band, clear of the capacitors above
        if band is pmos:
            y = track_y["VDDA"]
            plan.band_stacks = []
            for x in (plan.array_x, plan.array_right):
                canvas.box("met2", x - 0.9, y - 0.225, x + 0.9, y + 0.225)
                count = canvas.cuts("via1", x - 0.9, y - 0.15, x + 0.9, y + 0.15, 0.085, 0.075)
                count += canvas.cuts("via2", x - 0.9, y - 0.225, x + 0.9, y + 0.225, 0.085, 0.0)
                plan.band_stacks.append(count)
    return right_end


def draw_tracks(canvas, plan, tracks):
    """Met1 tracks, each joined to its spine where it has one; a track with no end runs on to the right spine."""
    for net, y, x1, x2, width in tracks:
        if net in plan.spines:
            x1 = plan.spines[net][1] - 0.1 if x1 is None else min(x1, plan.spines[net][1] - 0.1)
            joint(canvas, plan.spines[net], y, width)
        if x2 is None:
            x2 = plan.right_spines[net][2] + 0.1
            joint(canvas, plan.right_spines[net], y, width)
        canvas.box("met1", x1, y - width / 2, x2, y + width / 2)


def joint(canvas, spine, y, width):
    """Vias from a met1 track to the spine that it crosses."""
    layer, low, high = spine[:3]
    reach(spine, y - width / 2, y + width / 2)
    if layer == "met3":
        canvas.box("met2", low, y - width / 2, high, y + width / 2)
    if layer in ("met3", "stack"):
        via2(canvas, low, y - width / 2, high, y + width / 2)
    via1(canvas, low, y - width / 2, high, y + width / 2)


def reach(spine, low, high):
    spine[3] = high if spine[3] is None else max(spine[3], high)
    spine[4] = low if spine[4] is None else min(spine[4], low)


def draw_capacitors(canvas, plan):
    """MIM capacitors over the cascodes and the PMOS row, on a met3 bottom plate that is part of the VDDA sheet."""
    plate_top = plan.row_y[0] - 5.0
    cap_top = plate_top - 2.0
    x = plan.array_x + 3.0
    plate_bottom = cap_top
    for name, net, area in CAPACITORS:
        side = round(math.sqrt(area), 2)
        x1, y1, x2, y2 = x, cap_top - side, x + side, cap_top
        canvas.box("capm", x1, y1, x2, y2)
        canvas.box("met4", x1, y1, x2, y2)
        step = 4.0
        for i in range(int((x2 - x1 - 1.0) / step) + 1):
            for j in range(int((y2 - y1 - 1.0) / step) + 1):
                vx, vy = x1 + 0.5 + i * step, y1 + 0.5 + j * step
                canvas.box("via3", vx, vy, vx + 0.2, vy + 0.2)
        plate_bottom = min(plate_bottom, y1 - 2.0)
        x = x2 + 3.0

        # Lead the top plate on met4 to its spine, below the first capacitor for the second
        low, high = plan.spines[net][1:3]
        lead_y = y1 + (side / 2 if net == CAPACITORS[0][1] else 3.0)
        canvas.box("met4", low - 1.0, lead_y - 2.5, x1 + 2.0, lead_y + 2.5)
        canvas.box("met3", low - 0.6, lead_y - 1.5, high + 0.6, lead_y + 1.5)
        via2(canvas, low, lead_y - 1.4, high, lead_y + 1.4)
        via3(canvas, low - 0.6, lead_y - 1.5, high + 0.6, lead_y + 1.5)
        reach(plan.spines[net], lead_y - 1.5, lead_y + 1.5)
    if x - 3.0 > plan.array_right - 3.0:
        sys.exit("the capacitors do not fit over the arrays")
    plate_bottom = min(plate_bottom, plan.pmos_track_y["VDDA"] - 1.0)
    canvas.box("met3", plan.array_x - 1.0, plate_bottom, plan.array_right + 1.0, plate_top + 1.0)


def draw_mesh(canvas, plan):
    """VDDA on a met3 sheet and met4 straps on the unit grid, entering at the top of the array's centre."""
    strips = [plan.array_x + SOURCE_SD / 2 + j * SOURCE_PITCH for j in range(COLUMNS + 3)]
    straps = [(x - STRAP_WIDTH / 2, x + STRAP_WIDTH / 2) for x in strips]
    bottom, top = plan.row_y[0] - 5.0, plan.row_y[-1] + 21.0
    sheet = (plan.array_x - 1.0, plan.array_right + 1.0)
    canvas.box("met3", sheet[0], bottom, sheet[1], top)
    for low, high in straps:
        canvas.box("met4", low, bottom, high, top)
        for y in plan.row_y:
            via3(canvas, max(low, sheet[0]), y + 6.0, min(high, sheet[1]), y + 9.0)
    entry = (plan.centre_x - 24.0, plan.centre_x + 24.0)
    canvas.box("met4", entry[0], plan.row_y[-1] + 8.0, entry[1], plan.top)
    canvas.label("met4", "VDDA", entry[0], plan.top - 1.0, entry[1], plan.top)
    return straps, entry


def draw_rings(canvas, plan):
    """The n-well with its n-tap ring at VDDA, the p-tap ring at VSS outside, and the high-voltage marker over all."""
    left, right, top, well_y, ring_right = 4.5, plan.right_edge, plan.top, plan.well_y, plan.ring_right
    ring_top = plan.row_y[-1] + 16.5
    canvas.box("nwell", 4.0, well_y, ring_right + 1.1, ring_top + 1.0)
    canvas.box("hvi", 0.5, 0.5, right - 0.5, top - 0.5)
    for x1, y1, x2, y2 in ((left, well_y + 0.5, left + 0.6, ring_top + 0.5), (ring_right, well_y + 0.5, ring_right + 0.6, ring_top + 0.5),
                           (left + 0.6, well_y + 0.5, ring_right, well_y + 1.1)):
        tap_strip(canvas, x1, y1, x2, y2, "n")
        canvas.cuts("mcon", x1, y1, x2, y2, 0.2, 0.2)
        canvas.box("met1", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)

    # Close the ring on the top row's channel tap, and join it on met1 to that row's source strips
    for x1, x2 in ((left + 0.6, plan.array_x), (plan.array_right, ring_right)):
        tap_strip(canvas, x1, ring_top, x2, ring_top + 0.5, "n")
        canvas.cuts("mcon", x1, ring_top, x2, ring_top + 0.5, 0.2, 0.1)
    canvas.box("nsdm", left - 0.125, ring_top - 0.125, ring_right + 0.725, ring_top + 0.625)
    canvas.box("met1", left - 0.1, ring_top - 0.1, ring_right + 0.7, ring_top + 0.6)

    for x1, y1, x2, y2 in ((1.0, 1.0, 1.6, top - 1.0), (right - 1.6, 1.0, right - 1.0, top - 1.0),
                           (1.6, 1.0, right - 1.6, 1.6), (1.6, top - 1.6, right - 1.6, top - 1.0)):
        tap_strip(canvas, x1, y1, x2, y2, "p")
        canvas.cuts("mcon", x1, y1, x2, y2, 0.2, 0.2)
        canvas.box("met1", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    canvas.label("met1", "VSS", right - 40.0, 0.9, right - 20.0, 1.7)


def draw_ports(canvas, plan):
    """Spines down to the bottom edge for the ports, and the met1 tie from IREF to VGP."""
    tie_y = 2.6
    iref, vgp = plan.spines["IREF"], plan.spines["VGP"]
    canvas.box("met1", iref[1], tie_y - 0.25, vgp[2], tie_y + 0.25)
    middle = (iref[2] + vgp[1]) / 2
    canvas.box("met1res", middle - 0.5, tie_y - 0.25, middle + 0.5, tie_y + 0.25)
    for net in ("IREF", "VGP"):
        via1(canvas, plan.spines[net][1], tie_y - 0.25, plan.spines[net][2], tie_y + 0.25)
        reach(plan.spines[net], tie_y - 0.25, tie_y + 0.25)
    for net, (layer, low, high, upper, lower) in [*plan.spines.items(), *plan.right_spines.items()]:
        if net in plan.ports:
            canvas.label(layer, net, low, 0.0, high, 0.5, upright=True, size=2.4)
            lower = 0.0
        for name in ("met2", "met3") if layer == "stack" else (layer,):
            canvas.box(name, low, lower - 0.2, high, upper + 0.2)


def metal_net_count(canvas, probes):
    """Number of distinct nets among probe points (layer, x, y), joined through metal and vias alone.

    Via3 inside a capacitor reaches its top plate only, so it joins nothing here.
    """
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(canvas.layout, canvas.cell, []))
    layers = {name: l2n.make_layer(canvas.index[name], name) for name in ("met1", "via1", "met2", "via2", "met3", "met4")}
    layers["via3"] = l2n.make_layer(canvas.index["via3"], "via3_drawn") - l2n.make_layer(canvas.index["capm"], "capm")
    l2n.register(layers["via3"], "via3")
    for lower, cut, upper in (("met1", "via1", "met2"), ("met2", "via2", "met3"), ("met3", "via3", "met4")):
        for name in (lower, cut, upper):
            l2n.connect(layers[name])
        l2n.connect(layers[lower], layers[cut])
        l2n.connect(layers[cut], layers[upper])
    l2n.extract_netlist()
    nets = set()
    for layer, x, y in probes:
        net = l2n.probe_net(layers[layer], db.DPoint(x, y))
        nets.add(net.cluster_id if net else None)
    return len(nets)


def report(canvas, groups, counts, devices, plan, straps, entry):
    dummies = counts["dummy"]
    fingers = 2 * sum(counts.values()) + 2 * CASCODE_UNITS + MASTER_UNITS + 6 + sum(device[4] for device in devices)
    print(f"  source units: master {counts['master']}, main {counts['main0']} + {counts['main1']}, "
          f"trim {sum(counts.get(f'bit0_{b}', 0) for b in range(4))} + {sum(counts.get(f'bit1_{b}', 0) for b in range(4))}, "
          f"dummies {dummies}")
    print(f"  cascode units: {2 * CASCODE_UNITS} + {MASTER_UNITS}, dummy fingers 6")
    print(f"  MOS fingers drawn: {fingers} ({2 * dummies + 6} of them dummies), capacitors {len(CAPACITORS)}")
    matched = ["master", "main0", "main1"] + [f"bit{c}_{b}" for b in range(4) for c in (0, 1)]

    # Centroid and second moment of each group
    print("  placement from the array's centre, um: centroid x, y and second moment x2, y2 in um2")
    middle = ((COLUMNS - 1) / 2, (ROWS - 1) / 2)
    for group in matched:
        cells = [cell for cell, name in groups.items() if name == group]
        xs = [(column - middle[0]) * SOURCE_PITCH for _, column in cells]
        ys = [(row - middle[1]) * ROW_PITCH for row, _ in cells]
        print(f"    {group:7s} {len(cells):3d} units  x {sum(xs) / len(xs):+7.3f}  y {sum(ys) / len(ys):+7.3f}"
              f"  x2 {sum(v * v for v in xs) / len(xs):7.0f}  y2 {sum(v * v for v in ys) / len(ys):7.0f}")

    # Met4 over the gates of each group
    met4 = db.Region(canvas.cell.begin_shapes_rec(canvas.index["met4"]))
    print("  met4 over the gates:", end="")
    for group in matched:
        gates = db.Region()
        for (row, column), name in groups.items():
            if name == group:
                x, y = plan.array_x + (column + 1) * SOURCE_PITCH, plan.row_y[row + 1]
                for left in (x + SOURCE_SD, x + 2 * SOURCE_SD + SOURCE_L):
                    gates.insert(db.Box(grid(left), grid(y), grid(left + SOURCE_L), grid(y + SOURCE_W)))
        print(f" {group} {100.0 * (gates & met4).area() / gates.area():.1f} %", end="")
    print()

    # Drain paths against the VDDA mesh
    current = (MAIN_UNITS + TRIM_UNITS[3]) * UNIT_CURRENT
    master_current = MASTER_UNITS * UNIT_CURRENT
    drops = drain_paths(plan, groups)
    print(f"  drain paths, source units to their cascodes at pixel code 8 ({current * 1e3:.1f} mA a channel, "
          f"{master_current * 1e6:.0f} uA in the master):")
    for group in matched:
        amps = master_current if group == "master" else current
        print(f"    {group:7s} {drops[group] * 1e3:6.3f} mV, {drops[group] / amps:6.3f} ohm at {amps * 1e3:.2f} mA")
    against_master = max(abs(drops[group] - drops["master"]) for group in matched[1:])
    within = max(max(values) - min(values) for values in
                 ([drops[group] for group in matched[1:] if group_channel(group) == c] for c in (0, 1)))
    print(f"    worst difference against the master {against_master * 1e3:.3f} mV, between one channel's groups "
          f"{within * 1e3:.3f} mV (budget 3 mV)")
    weighted = {c: (MAIN_UNITS * drops[f"main{c}"] + TRIM_UNITS[3] * drops[f"bit{c}_3"]) / (MAIN_UNITS + TRIM_UNITS[3])
                for c in (0, 1)}
    # A unit loses 0.04 to 0.07 % of its current a mV of Vds at the slow corner.
    for c in (0, 1):
        excess = (weighted[c] - drops["master"]) * 1e3
        print(f"    channel {c} over IREF moves by {-0.04 * excess:+.3f} to {-0.07 * excess:+.3f} % "
              f"({excess:+.3f} mV more drop than the master)")
    if against_master > 3e-3 or within > 3e-3:
        sys.exit("the drain paths exceed their 3 mV budget")

    column_x = [plan.array_x + SOURCE_SD / 2 + j * SOURCE_PITCH for j in range(COLUMNS + 3)]
    mesh, sweeps = mesh_drops(groups, straps, entry, column_x, plan.top - plan.row_y[-1] - 8.0)
    print(f"  VDDA mesh, entry to the centroid at pixel code 8 ({sweeps} sweeps):")
    for group, title in (("main0", "channel 0"), ("main1", "channel 1"), ("master", "master")):
        print(f"    {title:10s} {mesh[group] * 1e3:.3f} mV, {mesh[group] / current * 1e3:.1f} mohm at {current * 1e3:.1f} mA")
    probes = [("met1", plan.array_x + 2.0, plan.pmos_track_y["VDDA"]), ("met1", 4.8, plan.well_y + 10.0),
              ("met1", plan.ring_right + 0.3, plan.well_y + 10.0), ("met4", plan.centre_x, plan.top - 0.5),
              ("met3", plan.centre_x, plan.row_y[ROWS // 2] + 7.5)]
    joined = metal_net_count(canvas, probes) == 1
    print(f"  VDDA on metal alone: mirror band, both sides of the n-well ring and the entry "
          f"{'form one net' if joined else 'are apart'}")
    if not joined:
        sys.exit("VDDA does not reach the mirror band and the n-well ring on metal")
    print(f"  mirror band: VDDA lifted to met3 at both ends ({' and '.join(map(str, plan.band_stacks))} cuts), {plan.band_room:.1f} um spare "
          f"with every adjustable bias device at {ADJUSTABLE_LIMIT[0]:.0f} x {ADJUSTABLE_LIMIT[1]:.0f} um")


def main():
    canvas = Canvas()
    groups = source_groups()
    devices = expand_devices()
    pmos = [device for device in devices if device[1] == "p"]
    nmos = [device for device in devices if device[1] == "n"]
    plan = floorplan(groups, pmos, nmos)
    placed = []  # (group, box) of every unit, for the picture
    tracks = []  # (net, y, x1, x2, width) of every met1 track; x1 is None where it starts at its spine, x2 where it
                 # runs on to the right spine

    print(f"cleandot_core: source array of {ROWS} x {COLUMNS} units and a ring of dummies")
    counts = draw_sources(canvas, plan, groups, tracks, placed)
    print(f"  cascode array: {CASCODE_UNITS} units a channel and {MASTER_UNITS} for the master")
    cascode_right = draw_cascodes(canvas, plan, tracks, placed)
    print(f"  mirror devices and trim switches: {len(pmos)} PMOS over {len(plan.pmos_track_y)} tracks, "
          f"{len(nmos)} NMOS over {len(plan.nmos_track_y)} tracks")
    band_right = draw_bands(canvas, plan, pmos, nmos, tracks)
    plan.right_edge = max(plan.array_right, plan.right_spines["X1"][2], cascode_right, band_right) + 6.6
    plan.ring_right = plan.right_edge - 5.1
    draw_tracks(canvas, plan, tracks)
    print("  capacitors, VDDA mesh, rings and ports")
    draw_capacitors(canvas, plan)
    straps, entry = draw_mesh(canvas, plan)
    draw_rings(canvas, plan)
    draw_ports(canvas, plan)

    os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
    canvas.layout.write(OUTPUT)
    report(canvas, groups, counts, devices, plan, straps, entry)
    print(f"  wrote {OUTPUT}, {plan.right_edge:.1f} x {plan.top:.1f} um")
    if len(sys.argv) > 2 and sys.argv[1] == "--picture":
        picture(canvas, placed, sys.argv[2])


if __name__ == "__main__":
    main()
