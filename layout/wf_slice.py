#!/usr/bin/env python3
"""wf_slice layout"""

import argparse
import math
import os
import sys

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44),
    "met2_label": (69, 5),
}

# Rule values (um)
SD = 0.29          # source/drain column with one licon
CONTACT = 0.17     # licon and mcon
TRACK_PITCH = 0.46
TRACK_WIDTH = 0.2
DEVICE_GAP = 0.3
GROUP_GAP = 1.4
TAP_HEIGHT = 0.41
BALANCE = 2.0


def snap(value):
    return int(round(value * 200)) * 5


def grid(value):
    return snap(value) / 1000


class Sheet:
    """One cell and the pins that its devices leave for the channel."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)
        self.index = {key: layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = []

    def box(self, layer, x1, y1, x2, y2):
        self.cell.shapes(self.index[layer]).insert(
            db.Box(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def square(self, layer, x, y, size):
        half = snap(size / 2)
        self.cell.shapes(self.index[layer]).insert(
            db.Box(snap(x) - half, snap(y) - half, snap(x) + half, snap(y) + half))

    def label(self, text, x, y):
        self.cell.shapes(self.index["met2_label"]).insert(db.Text(text, db.Trans(snap(x), snap(y))))

    def pin(self, x, y, net):
        self.pins.append((x, y, net))


def count(length, size, space, margin):
    return max(1, int((length - 2 * margin + space) // (size + space)))


def column_contacts(sheet, x, y_low, y_high):
    """Licons, li and mcons up a column centred on x, returning the lowest mcon's centre."""
    length = y_high - y_low
    n = count(length, CONTACT, 0.17, 0.06)
    first = grid((y_low + y_high) / 2 - (n - 1) * 0.34 / 2)
    for k in range(n):
        sheet.square("licon", x, first + k * 0.34, CONTACT)
    li_low, li_high = first - 0.085 - 0.085, first + (n - 1) * 0.34 + 0.085 + 0.085
    sheet.box("li", x - 0.085, li_low, x + 0.085, li_high)
    m = count(li_high - li_low, CONTACT, 0.19, 0.0)
    start = grid((li_low + li_high) / 2 - (m - 1) * 0.36 / 2)
    for k in range(m):
        sheet.square("mcon", x, start + k * 0.36, CONTACT)
    return start, li_low


class Reflected:
    """Draws through to a sheet, reflected about x = axis."""

    def __init__(self, sheet, axis):
        self.sheet, self.axis = sheet, axis

    def box(self, layer, x1, y1, x2, y2):
        self.sheet.box(layer, 2 * self.axis - x1, y1, 2 * self.axis - x2, y2)

    def square(self, layer, x, y, size):
        self.sheet.square(layer, 2 * self.axis - x, y, size)

    def pin(self, x, y, net):
        self.sheet.pin(2 * self.axis - x, y, net)


def mos(sheet, x0, model, width, length, columns, gates, mirror=False):
    """MOS fingers with their diffusion top at y = 0; returns the right edge used.

    columns holds the source/drain net of each column and gates the gate net of
    each finger. Gates on different nets are joined by stacked poly bars above
    the diffusion, inner spans lowest, and each bar leaves on li to its own
    exit: a second gate net leaves on the left, so a differential pair of gates
    is drawn symmetrically. A mirrored device is drawn reflected in its place.
    """
    nf = len(gates)
    pitch = SD + length

    # Order the gate nets by span, inner first
    spans = {}
    for k, net in enumerate(gates):
        low, high = spans.get(net, (k, k))
        spans[net] = (min(low, k), max(high, k))
    order = sorted(spans, key=lambda net: spans[net][1] - spans[net][0])
    for level, net in enumerate(order):
        low, high = spans[net]
        for other in order[level + 1:]:
            assert not any(low <= k <= high for k, g in enumerate(gates) if g == other), "crossing gate bars"
    assert len(order) <= 2, "at most two gate nets a device"

    # Lay out exits and diffusion
    start = x0 + (0.465 if len(order) == 2 else 0)
    right = start + (nf + 1) * SD + nf * length
    exits = [start - 0.35, right + 0.35] if len(order) == 2 else [right + 0.35]
    extent = exits[-1] + 0.115 - x0
    if mirror:
        sheet = Reflected(sheet, x0 + extent / 2)
    sheet.box("diff", start, -width, right, 0)
    finger_x = [start + SD + k * pitch for k in range(nf)]

    # Contact each column
    for k, net in enumerate(columns):
        x = start + k * pitch + SD / 2
        bottom, _ = column_contacts(sheet, x, -width, 0)
        sheet.pin(x, bottom, net)

    # Draw bars, fingers and exits
    contacts = []
    for level, net in enumerate(order):
        low, high = spans[net]
        bar_low = 0.2 + 0.5 * level
        bar_left, bar_right = finger_x[low], finger_x[high] + length
        if bar_right - bar_left < 0.33:
            middle = (bar_left + bar_right) / 2
            bar_left, bar_right = middle - 0.165, middle + 0.165
        sheet.box("poly", bar_left, bar_low, bar_right, bar_low + 0.27)
        for k, g in enumerate(gates):
            if g == net:
                sheet.box("poly", finger_x[k], -width - 0.13, finger_x[k] + length, bar_low + 0.27)
        x = (bar_left + bar_right) / 2
        y = bar_low + 0.135
        exit_x = exits[level]
        sheet.square("licon", x, y, CONTACT)
        sheet.box("li", min(x, exit_x) - 0.165, y - 0.085, max(x, exit_x) + 0.165, y + 0.085)
        sheet.square("mcon", exit_x, y, CONTACT)
        sheet.pin(exit_x, y, net)
        contacts.append((x, y))
    xs, ys = [c[0] for c in contacts], [c[1] for c in contacts]
    sheet.box("npc", min(xs) - 0.185, min(ys) - 0.185, max(xs) + 0.185, max(ys) + 0.185)

    # Mark implants for the device
    if model.endswith("_lvt"):
        sheet.box("lvtn", start - 0.18, -width - 0.18, right + 0.18, 0.18)
    return x0 + extent


def trim_side(sheet, x0, tiles, gate, load, mirror=False):
    """One side's trim capacitors, each in a tile with its switch and shorting pfet.

    A tile holds the capacitor (fingers of 0.5 um on the gate net, whose
    columns form the tile's own node) and its switch (node, line, VSS) on one
    island that shares the last node column, a substrate tap under them and,
    over the switch in a small well on the gate net, the pfet (node, line,
    gate net) that shares the switch's poly. The node stays inside the tile,
    on a met1 strap under the islands, because it loads the gate net whenever
    its capacitor is out. tiles holds (capacitor width, fingers, switch width,
    node, line); load is the width of the always-on capacitor, drawn last
    with its channel side on VSS. Returns the right edge used.
    """
    deepest = max([width for width, *_ in tiles] + [switch for _, _, switch, *_ in tiles] + [load])
    ptap_top = -deepest - 0.4
    strap = -deepest - 0.2

    # Stack each pfet and its well tap over the capacitor bar
    # The pfet keeps 0.15 um from the bar's npc.
    pfet_low, pfet_high = 1.17, 1.59
    tap_low, tap_high = pfet_high + 0.27, pfet_high + 0.27 + TAP_HEIGHT

    # Lay the tiles out, then the load
    places, x = [], x0 + 0.9
    for width, nf, switch, node, line in tiles:
        places.append(x)
        x += (nf + 2) * SD + nf * 0.5 + 0.085 + 0.15 + 0.35 + 0.115 + DEVICE_GAP
    load_x = x
    load_nf = split(load)
    right = load_x + (load_nf + 1) * SD + load_nf * 0.15
    exit_x = right + 0.35
    extent = exit_x + 0.5 - x0
    if mirror:
        sheet = Reflected(sheet, x0 + extent / 2)

    # Draw each tile
    # Magic's latch-up rule did not count a substrate tap beyond the wells, so
    # each tile taps the substrate between its switch and the next tile.
    bar_left = places[0] + 0.05
    gates = [start + (nf + 1) * SD + nf * 0.5 + 0.085 for start, (_, nf, *_) in zip(places, tiles)]
    for number, (start, (width, nf, switch, node, line)) in enumerate(zip(places, tiles)):
        end = start + (nf + 1) * SD + nf * 0.5
        sheet.box("diff", start, -width, end, 0)
        columns = [start + k * (SD + 0.5) + SD / 2 for k in range(nf + 1)]
        for k in range(nf):
            sheet.box("poly", start + SD + k * (SD + 0.5), -width - 0.13, start + SD + k * (SD + 0.5) + 0.5, 0.97)
        # The switch gate keeps 0.085 um clear of the shared column, which runs
        # deeper than the switch along the capacitor (poly.4).
        gate_x = end + 0.085
        sheet.box("diff", end - SD, -switch, gate_x + 0.15 + SD, 0)
        for x in columns:
            column_contacts(sheet, x, -max(width, switch), 0)
            sheet.box("met1", x - 0.115, strap - 0.115, x + 0.115, 0.09)
        sheet.box("met1", columns[0] - 0.115, strap - 0.115, columns[-1] + 0.115, strap + 0.115)

        # Ground the switch and leave on its line
        vss_x = gate_x + 0.15 + SD / 2
        low, _ = column_contacts(sheet, vss_x, -switch, 0)
        sheet.pin(vss_x, low, "VSS")
        end_x = gates[number + 1] - 0.45 if number + 1 < len(gates) else exit_x - 0.3
        middle = tap_strip(sheet, gate_x + 0.35, end_x, ptap_top, "VSS", "psdm")
        sheet.box("met1", vss_x - 0.115, middle - 0.145, vss_x + 0.115, low + 0.145)
        sheet.box("met1", vss_x - 0.115, middle - 0.145, gate_x + 0.8, middle + 0.145)
        sheet.box("poly", gate_x, -switch - 0.13, gate_x + 0.15, pfet_high + 0.13)
        sheet.box("poly", gate_x + 0.085 - 0.165, 0.2, gate_x + 0.085 + 0.165, 0.47)
        line_x = gate_x + 0.15 + SD + 0.35
        sheet.square("licon", gate_x + 0.085, 0.335, CONTACT)
        sheet.box("npc", gate_x + 0.085 - 0.185, 0.15, gate_x + 0.085 + 0.185, 0.7)
        sheet.box("li", gate_x + 0.085 - 0.165, 0.25, line_x + 0.165, 0.42)
        sheet.square("mcon", line_x, 0.335, CONTACT)
        sheet.pin(line_x, 0.335, line)

        # Short the node to the gate net through the pfet above
        # The pfet sits over the switch, between the capacitor bar and the
        # channel, so its source and well tap join the bar on li and the gate
        # net needs no rail along the array.
        sheet.box("diff", gate_x - SD, pfet_low, gate_x + 0.15 + SD, pfet_high)
        node_x, source_x = gate_x - SD / 2, gate_x + 0.15 + SD / 2
        low, _ = column_contacts(sheet, node_x, pfet_low, pfet_high)
        sheet.box("met1", columns[-1] - 0.115, 0, node_x + 0.115, low + 0.145)
        sheet.square("licon", source_x, (pfet_low + pfet_high) / 2, CONTACT)
        sheet.box("psdm", gate_x - SD - 0.125, pfet_low - 0.125, gate_x + 0.15 + SD + 0.125, pfet_high + 0.125)

        # Keep the well on the gate net to this pfet and its tap
        # The well's junction to the substrate loads the gate net, so every
        # tile has a well of its own.
        sheet.box("nwell", gate_x - SD - 0.18, pfet_low - 0.18, gate_x + 0.15 + SD + 0.18, tap_high + 0.18)
        sheet.box("tap", gate_x - SD, tap_low, gate_x + 0.15 + SD, tap_high)
        sheet.box("nsdm", gate_x - SD - 0.125, tap_low - 0.125, gate_x + 0.15 + SD + 0.125, tap_high + 0.125)
        sheet.square("licon", gate_x + 0.075, (tap_low + tap_high) / 2, CONTACT)
        sheet.box("li", gate_x - SD + 0.05, (tap_low + tap_high) / 2 - 0.165, gate_x + 0.15 + SD - 0.05,
                  (tap_low + tap_high) / 2 + 0.165)
        sheet.box("li", source_x - 0.085, 0.75, source_x + 0.085, (tap_low + tap_high) / 2)

    # Draw the always-on capacitor
    sheet.box("diff", load_x, -load / load_nf, right, 0)
    for k in range(load_nf + 1):
        x = load_x + k * (SD + 0.15) + SD / 2
        low, _ = column_contacts(sheet, x, -load / load_nf, 0)
        sheet.pin(x, low, "VSS")
    for k in range(load_nf):
        x = load_x + SD + k * (SD + 0.15)
        sheet.box("poly", x, -load / load_nf - 0.13, x + 0.15, 0.97)

    # Join the capacitor gates on li and leave
    # Each finger ends in its own contact, because a poly bar along the array
    # cost DP and DN about 3 fF of fringe to the substrate.
    sheet.box("poly", load_x + SD + 0.035, 0.7, load_x + SD + 0.365, 0.97)
    sheet.box("li", bar_left, 0.75, exit_x + 0.165, 0.92)
    for start, (_, nf, *_) in zip(places + [load_x], tiles + [(load, 1)]):
        for k in range(nf):
            sheet.square("licon", start + SD + k * (SD + 0.5) + 0.2, 0.835, CONTACT)
    sheet.box("npc", bar_left - 0.1, 0.65, right + 0.05, 1.02)
    sheet.square("mcon", exit_x, 0.835, CONTACT)
    sheet.pin(exit_x, 0.835, gate)

    # Implant the islands
    sheet.box("psdm", places[0] - 0.2, ptap_top - TAP_HEIGHT - 0.125, exit_x, ptap_top + 0.2)
    sheet.box("nsdm", x0 + 0.7, -deepest - 0.125, right + 0.125, 0.18)
    return x0 + extent


def tap_strip(sheet, left, right, top, net, implant):
    """A substrate or well tap under a group, with its met1 rail and one pin."""
    bottom = top - TAP_HEIGHT
    middle = (top + bottom) / 2
    sheet.box("tap", left, bottom, right, top)
    sheet.box(implant, left - 0.125, bottom - 0.125, right + 0.125, top + 0.2)
    n = count(right - left, CONTACT, 0.17, 0.12)
    first = grid((left + right) / 2 - (n - 1) * 0.34 / 2)
    for k in range(n):
        sheet.square("licon", first + k * 0.34, middle, CONTACT)
    sheet.box("li", left + 0.05, middle - 0.085 - 0.08, right - 0.05, middle + 0.085 + 0.08)
    m = count(right - left, CONTACT, 0.19, 0.12)
    start = grid((left + right) / 2 - (m - 1) * 0.36 / 2)
    for k in range(m):
        sheet.square("mcon", start + k * 0.36, middle, CONTACT)
    sheet.box("met1", start - 0.115, middle - 0.145, start + (m - 1) * 0.36 + 0.115, middle + 0.145)
    return middle


def row(sheet, groups, depth, x=0.0):
    """Place groups of one device type side by side, each over its own tap.

    A group is (type, devices) or (type, devices, x), where type is "n" or "p",
    x is the least left edge of the group, and a device is (model, finger
    width, length, columns, gates[, mirrored]). Returns each device's left edge
    and where the next group may start.
    """
    tap_top = -depth - 0.4
    places = []
    for group in groups:
        kind, devices = group[:2]
        left = max(x, group[2] - 0.9) if len(group) > 2 else x
        first = left + 0.9
        x = first
        for device in devices:
            places.append(x)
            x = mos(sheet, x, *device) + DEVICE_GAP
        right = x - DEVICE_GAP

        # Implant the devices and tap the group
        implant, tap_implant, net = ("nsdm", "psdm", "VSS") if kind == "n" else ("psdm", "nsdm", "VDD")
        sheet.box(implant, first - 0.2, tap_top + 0.2, right, 0.18)
        middle = tap_strip(sheet, left + 0.3, right, tap_top, net, tap_implant)
        sheet.pin(left + 0.45, middle, net)
        if kind == "p":
            sheet.box("nwell", left + 0.12, tap_top - TAP_HEIGHT - 0.18, right + 0.18, 0.18)
        x = right + GROUP_GAP
    return places, x


def mim(sheet, x, y, side, bottom_y, top_x, top_y):
    """cap_mim_m3_1 with its capm corner at (x, y). The bottom plate reaches its
    met2 track at bottom_y through a tab on the left, and the top plate leaves
    on met4 for the met2 track at (top_x, top_y)."""
    sheet.box("capm", x, y, x + side, y + side)
    sheet.box("met3", x - 1.0, y - 0.2, x + side + 0.2, y + side + 0.2)
    sheet.box("met3", x - 1.0, min(y - 0.2, bottom_y - 0.35), x - 0.2, max(y + side + 0.2, bottom_y + 0.35))
    drop(sheet, x - 0.6, bottom_y, False)
    n = count(side - 0.28, 0.2, 0.2, 0.065)
    first = grid(x + side / 2 - (n - 1) * 0.2)
    lowest = grid(y + side / 2 - (n - 1) * 0.2)
    for i in range(n):
        for j in range(n):
            sheet.square("via3", first + 0.4 * i, lowest + 0.4 * j, 0.2)
    sheet.box("met4", x + 0.14, y + 0.14, x + side - 0.14, y + side - 0.14)
    sheet.box("met4", x + side / 2 - 0.3, y + side / 2 - 0.3, top_x + 0.9, y + side / 2 + 0.3)
    sheet.box("met4", top_x + 0.3, min(y + side / 2, top_y) - 0.3, top_x + 0.9, max(y + side / 2, top_y) + 0.3)
    drop(sheet, top_x, top_y, True)


def drop(sheet, x, y, top):
    """Stack from met2 at (x, y) to met3, and to met4 when top is set."""
    sheet.square("via2", x, y, 0.2)
    sheet.box("met2", x - 0.185, y - 0.14, x + 0.185, y + 0.14)
    sheet.box("met3", x - 0.35, y - 0.35, x + 0.35 + (0.6 if top else 0), y + 0.35)
    if top:
        sheet.square("via3", x + 0.6, y, 0.2)
        sheet.box("met4", x + 0.3, y - 0.3, x + 0.9, y + 0.3)


def pack(spans, order, taken):
    """Put each net on the first track whose span is free; returns track indices."""
    where = {}
    for net in order:
        low, high = spans[net]
        for k, used in enumerate(taken):
            if all(high + 0.6 < start or end + 0.6 < low for start, end in used):
                used.append((low, high))
                where[net] = k
                break
        else:
            where[net] = len(taken)
            taken.append([(low, high)])
    return where


def span_of(points):
    spans = {}
    for x, net in points:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    return spans


def channel(sheet, lower, upper, extra, pairs, first, fixed=(), extra_up=()):
    """Route the nets of the lower and upper rows on met2 tracks between them.

    lower and upper hold the (x, y, net) pins of each row, upper ones with y
    measured down from the upper row's diffusion edge. Stubs of the lower row
    rise on met1 to a lower band of tracks, those of the upper row fall to an
    upper band, and a net in both rows is joined across the gap between the
    bands by a met2 jog between the nearest lower and upper pins, whose stubs
    run on to it. In the lower band each matched pair takes adjacent tracks of
    equal length between VSS shields, and the first net's stubs rise to the
    second's track, so both see the same wiring. The first two pairs also
    take upper tracks of equal length. extra and extra_up hold
    further (x, net) points that a lower or upper track must reach, and the
    nets in fixed take the tracks right after the pairs', so that channels
    side by side can share them. Returns the track heights of both bands and
    the upper row's edge.
    """
    base = 1.3
    low_spans = span_of([(x, n) for x, _, n in lower] + list(extra))
    up_spans = span_of([(x, n) for x, _, n in upper] + list(extra_up))
    pairs_here = [(one, other) for one, other in pairs if one in low_spans and other in low_spans]

    # Match the lengths of each pair, and of the latch's pairs in the upper band
    for spans, matched in ((low_spans, pairs), (up_spans, pairs[:2])):
        for one, other in matched:
            if one not in spans or other not in spans:
                continue
            (low_1, high_1), (low_2, high_2) = spans[one], spans[other]
            grow = (high_2 - low_2) - (high_1 - low_1)
            if grow > 0:
                spans[one] = (low_1 - grow, high_1) if low_1 < low_2 else (low_1, high_1 + grow)
            else:
                spans[other] = (low_2, high_2 - grow) if high_2 > high_1 else (low_2 + grow, high_2)

    # Reserve the shielded tracks, then pack the lower band
    # A pair with one net here keeps both tracks, so that channels side by side
    # still agree.
    present = [[net for net in pair if net in low_spans] for pair in pairs]
    unions = [(min(low_spans[n][0] for n in nets), max(low_spans[n][1] for n in nets)) if nets else None
              for nets in present]
    taken = [[low_spans["VSS"]]]
    low_track = {"VSS": 0}
    shields = []
    for k, (one, other) in enumerate(pairs):
        if unions[k] is None:
            taken += [[], [], []]
            continue
        if k > 0 and unions[k - 1] is None:
            taken[-1].append(unions[k])
            shields.append((len(taken) - 1, unions[k]))
        for net in present[k]:
            low_track[net] = len(taken) + (one, other).index(net)
        cover = [union for union in unions[k: k + 2] if union]
        shield = (min(c[0] for c in cover), max(c[1] for c in cover))
        taken += [[low_spans[net]] if net in low_spans else [] for net in (one, other)] + [[shield]]
        shields.append((len(taken) - 1, shield))
    for net in fixed:
        if net in low_spans:
            low_track[net] = len(taken)
        taken.append([low_spans[net]] if net in low_spans else [])
    reserved = set(low_track)
    order = [net for net in first if net in low_spans and net not in reserved]
    order += sorted((n for n in low_spans if n not in first and n not in reserved), key=lambda n: low_spans[n][0])
    low_track.update(pack(low_spans, order, taken))

    # Pair each net of both rows with its nearest lower and upper pins
    candidates = {}
    for net in sorted(set(low_spans) & set(up_spans)):
        starts = [a for a, _, n in lower if n == net] or [a for a, n in extra if n == net]
        pins = [(abs(a - b), a, b) for a in starts for b, _, m in upper if m == net]
        candidates[net] = [(a, b) for _, a, b in sorted(pins)]
    choice = {net: 0 for net in candidates}

    # Stack the jogs so that no rising stub meets a falling one
    # Where two jogs would each have to lie below the other, the next nearest
    # pins of one of them are tried.
    for attempt in range(50):
        jogs = {net: candidates[net][choice[net]] for net in candidates}
        below = {net: set() for net in jogs}
        for net, (a, _) in jogs.items():
            for other, (_, b) in jogs.items():
                if other != net and abs(a - b) < 0.4:
                    below[other].add(net)
        jog_track, jog_taken = {}, []
        for _ in range(len(jogs)):
            for net in sorted(jogs):
                if net in jog_track or not below[net] <= set(jog_track):
                    continue
                floor = max([jog_track[n] + 1 for n in below[net]] + [0])
                low, high = min(jogs[net]), max(jogs[net])
                k = floor
                while k < len(jog_taken) and not all(high + 0.6 < s or e + 0.6 < low for s, e in jog_taken[k]):
                    k += 1
                if k == len(jog_taken):
                    jog_taken.append([])
                jog_taken[k].append((low, high))
                jog_track[net] = k
        stuck = sorted(set(jogs) - set(jog_track))
        if not stuck:
            break
        for net in stuck[:1]:
            choice[net] = (choice[net] + 1) % len(candidates[net])
    else:
        raise RuntimeError(f"jogs cross for {stuck}")

    # Pack the upper band, nearest the upper row first
    order = [net for net in first if net in up_spans]
    order += sorted((n for n in up_spans if n not in first), key=lambda n: up_spans[n][0])
    up_taken = []
    up_track = pack(up_spans, order, up_taken)
    low_y = {net: base + TRACK_PITCH * k for net, k in low_track.items()}
    jog_base = base + TRACK_PITCH * len(taken)
    jog_y = {net: jog_base + TRACK_PITCH * k for net, k in jog_track.items()}
    up_base = jog_base + TRACK_PITCH * len(jog_taken)
    up_y = {net: up_base + TRACK_PITCH * (len(up_taken) - 1 - k) for net, k in up_track.items()}
    edge = up_base + TRACK_PITCH * (len(up_taken) - 1) + base

    # Tie the shields to VSS at a VSS pin under their left ends
    # A shield with no VSS pin under it reaches back to the nearest one.
    ties = {}
    for number, (k, (low, high)) in enumerate(shields):
        under = [x for x, _, n in lower if n == "VSS" and low <= x <= high]
        tie = min(under) if under else max(x for x, _, n in lower if n == "VSS" and x < low)
        shields[number] = (k, (min(low, tie), high))
        ties.setdefault(tie, []).append(base + TRACK_PITCH * k)

    # Draw tracks and jogs
    for net, (low, high) in low_spans.items():
        sheet.box("met2", low - 0.2, low_y[net] - TRACK_WIDTH / 2, high + 0.2, low_y[net] + TRACK_WIDTH / 2)
    for k, (low, high) in shields:
        y = base + TRACK_PITCH * k
        sheet.box("met2", low - 0.2, y - TRACK_WIDTH / 2, high + 0.2, y + TRACK_WIDTH / 2)
    for net, (low, high) in up_spans.items():
        sheet.box("met2", low - 0.2, up_y[net] - TRACK_WIDTH / 2, high + 0.2, up_y[net] + TRACK_WIDTH / 2)
    for net, (a, b) in jogs.items():
        sheet.box("met2", min(a, b) - 0.2, jog_y[net] - TRACK_WIDTH / 2, max(a, b) + 0.2, jog_y[net] + TRACK_WIDTH / 2)

    # Draw stubs and vias
    placed = []

    def via(x, y):
        # Pins of one net that nearly line up share the via already placed.
        for x2, y2 in placed:
            if abs(x - x2) < 0.4 and abs(y - y2) < 0.01:
                sheet.box("met1", min(x, x2) - 0.13, y - 0.16, max(x, x2) + 0.13, y + 0.16)
                return
        placed.append((x, y))
        sheet.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        sheet.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
        sheet.square("via1", x, y, 0.15)

    rise = {one: low_y[other] for one, other in pairs_here}

    # Join a net with no lower pin to its jog at its extra point
    for net, (a, _) in jogs.items():
        if not any(n == net for _, _, n in lower):
            sheet.box("met1", a - 0.115, low_y[net], a + 0.115, jog_y[net])
            via(a, low_y[net])
            via(a, jog_y[net])
    for x, y, net in lower:
        stops = [low_y[net]] + (ties.get(x, []) if net == "VSS" else [])
        if net in jogs and jogs[net][0] == x:
            stops.append(jog_y[net])
        sheet.box("met1", x - 0.115, y - 0.145, x + 0.115, max(stops + [rise.get(net, 0) + 0.13]))
        for stop in stops:
            via(x, stop)
    for x, y, net in upper:
        stops = [up_y[net]]
        if net in jogs and jogs[net][1] == x:
            stops.append(jog_y[net])
        sheet.box("met1", x - 0.115, min(stops), x + 0.115, edge - y + 0.145)
        for stop in stops:
            via(x, stop)
    return low_y, up_y, edge


# Device lists
# A device is (model, finger width, length, columns, gates). Widths follow the
# cells' netlists; a netlist device of nf fingers is split into nf equal fingers.

def fingers(model, width, length, nf, drain, gate, source):
    columns = [drain if k % 2 == 0 else source for k in range(nf + 1)]
    return (model, width / nf, length, columns, [gate] * nf)


def split(width):
    return 1 + math.floor(width / 4.5)


def dummy(model, width, length):
    return (model, width, length, ["VSS", "VSS"], ["VSS"])


def calsw_devices():
    lvt_n, lvt_p = "nfet_01v8_lvt", "pfet_01v8_lvt"
    n = [fingers("nfet_01v8", 1, 0.15, 1, "CALB", "CAL_EN", "VSS"),
         fingers(lvt_n, 20, 0.15, 5, "VIN", "CALB", "INP"),
         fingers(lvt_n, 20, 0.15, 5, "TAP", "CAL_EN", "INP")]
    p = [fingers("pfet_01v8", 2, 0.15, 1, "CALB", "CAL_EN", "VDD"),
         fingers(lvt_p, 40, 0.35, 10, "VIN", "CAL_EN", "INP"),
         fingers(lvt_p, 40, 0.35, 10, "TAP", "CALB", "INP")]
    return n, p


def clock_devices():
    n = [fingers("nfet_01v8", 4, 0.15, 1, "CLKB", "CLKC", "VSS"),
         fingers("nfet_01v8", 1, 0.15, 1, "CLKD", "CLKB", "VSS"),
         fingers("nfet_01v8", 4, 0.15, 1, "CLKP", "CLKD", "VSS")]
    p = [fingers("pfet_01v8", 2, 0.15, 1, "CLKB", "CLKC", "VDD"),
         fingers("pfet_01v8", 2, 0.15, 1, "CLKD", "CLKB", "VDD"),
         fingers("pfet_01v8", 3, 0.15, 1, "CLKP", "CLKD", "VDD")]
    return n, p


def core_devices(kick):
    """Preamplifier, latch and release devices.

    The release devices and the latch come first, next to the trim. The latch
    pfets sit over the latch nfets, and the precharge pfets over the release
    devices, so that every net of the latch crosses straight. The cascodes
    (two 2 um devices a side) and the input pair (split into 2 um fingers,
    AABBBBAA, so that XP and XN have the same drain columns) are common
    centroid between grounded dummies on their own diffusion, and the right
    half of each is drawn mirrored. The reset devices of XN and XP flank the
    cascodes, and the kick cancellers flank the pair's dummies."""
    lvt = "nfet_01v8_lvt"
    cascode_p = fingers("nfet_01v8", 2, 0.15, 1, "DP", "CLKC", "XP")
    cascode_n = fingers("nfet_01v8", 2, 0.15, 1, "DN", "CLKC", "XN")
    n = [fingers("nfet_01v8", 2, 0.3, 1, "QP", "DP", "VSS"),
         ("nfet_01v8", 2, 0.3, ["QP", "VSS", "QN"], ["QN", "QP"]),
         fingers("nfet_01v8", 2, 0.3, 1, "QN", "DN", "VSS") + (True,),
         fingers("nfet_01v8", 0.42, 0.15, 1, "LT", "CLKB", "VSS"),
         fingers("nfet_01v8", 0.42, 0.15, 1, "XN", "CLKB", "VSS") + (True,),
         dummy("nfet_01v8", 2, 0.15),
         cascode_p + (True,), cascode_n, cascode_n + (True,), cascode_p,
         dummy("nfet_01v8", 2, 0.15) + (True,),
         fingers("nfet_01v8", 0.42, 0.15, 1, "XP", "CLKB", "VSS"),
         fingers(lvt, kick, 0.3, split(kick), "CLKB", "INP", "CLKB"),
         dummy(lvt, 2, 0.3),
         (lvt, 2, 0.3, ["VS", "XP", "VS", "XN", "VS", "XN", "VS", "XP", "VS"],
          ["INP", "INP", "TAP", "TAP", "TAP", "TAP", "INP", "INP"]),
         dummy(lvt, 2, 0.3) + (True,),
         fingers(lvt, kick, 0.3, split(kick), "CLKB", "TAP", "CLKB") + (True,),
         fingers("nfet_01v8", 3, 0.15, 1, "VSS", "CLKB", "VS")]
    tail = fingers("pfet_01v8", 1, 0.15, 1, "VDD", "CLKB", "LT")
    p = [fingers("pfet_01v8", 2, 0.15, 1, "DP", "CLKC", "VDD") + (True,),
         ("pfet_01v8", 4, 0.3, ["QP", "LT", "QN"], ["QN", "QP"]),
         fingers("pfet_01v8", 2, 0.15, 1, "DN", "CLKC", "VDD"),
         tail, tail + (True,)]
    return n, p


def output_devices():
    n = [fingers("nfet_01v8", 1.5, 0.15, 1, "QB", "QP", "VSS"),
         fingers("nfet_01v8", 1.5, 0.15, 1, "Q", "QN", "VSS"),
         fingers("nfet_01v8", 0.5, 0.15, 1, "QB", "Q", "VSS"),
         fingers("nfet_01v8", 0.5, 0.15, 1, "Q", "QB", "VSS"),
         fingers("nfet_01v8", 0.75, 0.15, 1, "OUT", "QB", "VSS"),
         fingers("nfet_01v8", 0.75, 0.15, 1, "QD", "Q", "VSS")]
    p = [fingers("pfet_01v8", 0.75, 0.15, 1, "QB", "Q", "VDD"),
         fingers("pfet_01v8", 0.75, 0.15, 1, "Q", "QB", "VDD"),
         fingers("pfet_01v8", 1.5, 0.15, 1, "OUT", "QB", "VDD"),
         fingers("pfet_01v8", 1.5, 0.15, 1, "QD", "Q", "VDD")]
    return n, p


def trim_devices(unit, load):
    """Trim tiles of DP and DN, and the decode of every weight, whose nfets
    and pfets are listed in the same order where they pair up."""
    weights = [("W3", 8, "TRIM_M3", True), ("W2", 4.3, "TRIM_M2", True), ("W1", 2, "TRIM_M1", False),
               ("W0", 1, "TRIM_M0", False), ("WH", 0.5, "RUN", False)]
    decode_n = [[fingers("nfet_01v8", 0.42, 0.15, 1, "SB", "TRIM_S", "VSS"),
                 fingers("nfet_01v8", 0.42, 0.15, 1, "RUN", "CAL_EN", "VSS")]]
    decode_p = [[fingers("pfet_01v8", 0.42, 0.15, 1, "SB", "TRIM_S", "VDD"),
                 fingers("pfet_01v8", 0.42, 0.15, 1, "RUN", "CAL_EN", "VDD")]]
    tiles = {"DP": [], "DN": []}
    for name, weight, bit, large in weights:
        net = {key: f"{name}_{key}" for key in ("BB", "PP", "PN", "CP", "CN")}
        base = 0.16 if large else 0.42
        parts = [("H", (0.4 if large else base) + 0.51 * unit * weight, 0.1), ("M", base + 0.255 * unit * weight, 0.05)]
        if not large:
            parts.append(("L", 0.42, 0))
        for side, towards, away in (("DP", "CP", "CN"), ("DN", "CN", "CP")):
            for part, width, switch in parts:
                line = net[{"H": towards, "M": "BB", "L": away}[part]]
                tiles[side].append((width / split(width), split(width), 0.42 + switch * unit * weight,
                                    f"{name}_G{side}{part}", line))
        decode_n.append([fingers("nfet_01v8", 0.42, 0.15, 1, net["BB"], bit, "VSS"),
                         fingers("nfet_01v8", 0.42, 0.15, 1, net["BB"], "TRIM_S", net["PP"]),
                         fingers("nfet_01v8", 0.42, 0.15, 1, net["BB"], "SB", net["PN"]),
                         fingers("nfet_01v8", 0.42, 0.15, 1, net["CP"], net["PP"], "VSS"),
                         fingers("nfet_01v8", 0.42, 0.15, 1, net["CN"], net["PN"], "VSS")])
        decode_p.append([fingers("pfet_01v8", 0.42, 0.15, 1, net["BB"], bit, "VDD"),
                         fingers("pfet_01v8", 0.42, 0.15, 1, net["BB"], "SB", net["PP"]),
                         fingers("pfet_01v8", 0.42, 0.15, 1, net["BB"], "TRIM_S", net["PN"]),
                         fingers("pfet_01v8", 0.42, 0.15, 1, net["CP"], net["PP"], "VDD"),
                         fingers("pfet_01v8", 0.42, 0.15, 1, net["CN"], net["PN"], "VDD"),
                         fingers("pfet_01v8", 0.42, 0.15, 1, net["PP"], "TRIM_S", "VDD"),
                         fingers("pfet_01v8", 0.42, 0.15, 1, net["PN"], "SB", "VDD")])
    return tiles["DP"], tiles["DN"], 0.42 + load, decode_n, decode_p


PORTS = ["VDD", "VSS", "VIN", "TAP", "CLKC", "CAL_EN", "TRIM_S", "TRIM_M3", "TRIM_M2", "TRIM_M1", "TRIM_M0", "OUT"]


CRITICAL = ["QB", "Q", "CLKD", "CLKP", "CLKB", "VS", "LT", "CLKC", "OUT", "QD", "VDD"]
PAIRS = [("QP", "QN"), ("DP", "DN"), ("XP", "XN"), ("INP", "TAP")]


def draw_slice(layout, name, unit, load, reservoir, kick):
    sheet = Sheet(layout, name)
    upper = Sheet(layout, name + "_p")
    trim_upper = Sheet(layout, name + "_trim_p")
    tiles_dp, tiles_dn, load_width, decode_n, decode_p = trim_devices(unit, load)
    calsw_n, calsw_p = calsw_devices()
    clock_n, clock_p = clock_devices()
    core_n, core_p = core_devices(kick)
    output_n, output_p = output_devices()

    # Place the trim, nfets below the tracks and pfets above
    # Both trim sides sit between their decode and the core, so their control
    # lines stay short and out of the core's channel. The DN side is drawn in
    # the upper row over the DP side, so both leave right at the core.
    depth = max(device[1] for device in core_n + core_p + calsw_n + calsw_p)
    scratch = Sheet(db.Layout(), "scratch")
    places, x_trim = row(trim_upper, [("p", group) for group in decode_p], depth)
    starts = [sum(len(group) for group in decode_p[:k]) for k in range(len(decode_p))]
    _, x = row(sheet, [("n", group, places[start]) for group, start in zip(decode_n, starts)], depth)
    start = max(x, x_trim)
    right = max(trim_side(sheet, start, tiles_dp, "DP", load_width),
                trim_side(trim_upper, start, tiles_dn, "DN", load_width))
    boundary = right + 0.6
    # Place the core, the clock chain and the output stage
    # The release devices face the trim exit, flanked by the output pulldowns
    # on QP and QN, so DP, DN, QP and QN stay short. The clock chain and the
    # rest of the output stage take the upper row over the cascodes, nfets
    # included, next to the loads of CLKB and CLKC.
    pulls = [output_n[0], output_n[1] + (True,)]
    places, x = row(sheet, [("n", pulls[:1] + core_n[:3] + pulls[1:] + core_n[3:])], depth, boundary + 0.6)
    latch = places[2] - mos(scratch, 0, *core_p[0]) - DEVICE_GAP
    _, x_upper = row(upper, [("p", core_p + clock_p, latch), ("n", clock_n[::-1] + output_n[2:]),
                             ("p", output_p)], depth)
    places, x = row(sheet, [("n", calsw_n)], depth, x)
    row(upper, [("p", calsw_p, places[0])], depth, x_upper)

    # Place the VS capacitors over the input pair
    pump = snap(4.8 * math.sqrt(reservoir)) / 1000
    ballast = snap(10.5 * math.sqrt(reservoir)) / 1000
    sources = [x for x, _, net in sheet.pins if net == "VS"]
    drop_x = grid(sum(sources) / len(sources))
    pump_x = drop_x + 0.95 + 1.3 + 1.0
    ballast_x = drop_x - 0.35 - 1.3 - 0.2 - ballast
    extra = [(pump_x - 0.6, "CLKP"), (drop_x, "VS"), (ballast_x - 0.6, "VSS")]

    # Route the trim and the core in channels of their own, which share the
    # VSS, DP, DN and fixed tracks across their common edge
    lower_trim = [pin for pin in sheet.pins if pin[0] < boundary]
    lower_core = [pin for pin in sheet.pins if pin[0] >= boundary]
    shared = ({n for _, _, n in lower_trim + trim_upper.pins} & {n for _, _, n in lower_core + upper.pins}) - {"VDD"}
    fixed = sorted(shared - {"VSS", "DP", "DN"})
    # DN leaves the trim on the upper tracks, so it does not climb the trim's
    # taller channel.
    joins = [(boundary, "VDD"), (boundary + 0.45, "DN")]
    edge_points = [(boundary, net) for net in sorted(shared - {"DN"})]
    trim_y, trim_up_y, trim_edge = channel(sheet, lower_trim, trim_upper.pins, edge_points,
                                           PAIRS, ["DN"] + CRITICAL, fixed, joins)
    low_y, up_y, edge = channel(sheet, lower_core, upper.pins, extra + edge_points, PAIRS, CRITICAL,
                                fixed, joins)
    assert all(abs(trim_y[net] - low_y[net]) < 0.001 for net in shared - {"DN"}), "shared tracks differ"

    # Balance DN's longer way through the upper band with a stub on DP's exit
    # Without it DN carried 0.1 fF to 0.2 fF more than DP in the extraction.
    exit_x = max(x for x, y, net in lower_trim if net == "DP" and y > 0)
    sheet.box("met1", exit_x - 0.115, trim_y["DP"], exit_x + 0.115, trim_y["DP"] + BALANCE)
    for part, at in ((upper, edge), (trim_upper, trim_edge)):
        sheet.cell.insert(db.CellInstArray(part.cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(0, snap(at)))))

    # Join the upper tracks of VDD and DN at the common edge
    for x, net in joins:
        sheet.box("met1", x - 0.115, min(up_y[net], trim_up_y[net]), x + 0.115, max(up_y[net], trim_up_y[net]))
        for y in (up_y[net], trim_up_y[net]):
            sheet.box("met1", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            sheet.box("met2", x - 0.13, y - 0.16, x + 0.13, y + 0.16)
            sheet.square("via1", x, y, 0.15)
    mim(sheet, pump_x, 1.6, pump, low_y["CLKP"], drop_x, low_y["VS"])
    mim(sheet, ballast_x, 1.6, ballast, low_y["VSS"], drop_x, low_y["VS"])

    # Fill the notches between via pads and tracks of one net
    # Pads that fall 0.03 um apart on one track leave a slot that fails the
    # met2 spacing rule, so met2 is closed by less than half the rule.
    index = sheet.index["met2"]
    metal = db.Region(sheet.cell.shapes(index)).merged()
    sheet.cell.shapes(index).clear()
    sheet.cell.shapes(index).insert(metal.sized(60).sized(-60))

    # Label the ports on their tracks
    for port in PORTS:
        points = [(x, (trim_y if x < boundary else low_y)[port]) for x, _, net in sheet.pins if net == port]
        points += [(x, up_y[port]) for x, _, net in upper.pins if net == port]
        points += [(x, trim_up_y[port]) for x, _, net in trim_upper.pins if net == port]
        sheet.label(port, *min(points))
    return sheet


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/layout")
    args = parser.parse_args()
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells"))
    from wf_slices import TAPS

    os.makedirs(args.out, exist_ok=True)
    for tap, values in sorted(TAPS.items()):
        layout = db.Layout()
        layout.dbu = 0.001
        name = f"wf_slice{tap}"
        draw_slice(layout, name, **values)
        path = os.path.join(args.out, name + ".gds")
        layout.write(path)
        print(f"wf_slice: wrote {path}")


if __name__ == "__main__":
    main()
