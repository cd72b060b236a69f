import os
import sys
from collections import defaultdict

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0),
    "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "nwell": (31, 0), "via3": (49, 0), "m4": (50, 0),
    "via4": (66, 0), "m5": (67, 0), "tv1": (125, 0), "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
    "salblock": (28, 0), "extblock": (111, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = {"via1": 0.19, "via2": 0.19, "via3": 0.19, "via4": 0.19, "tv1": 0.42, "tv2": 0.9}
PADS = {"m1": 0.32, "m2": 0.4, "m3": 0.4, "m4": 0.4, "m5": 0.62, "tm1": 2.0, "tm2": 2.0}

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("comparator")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}
wires = defaultdict(list)


def um(value):
    return f"{round(value, 4):g}u"


def box(layer, x0, y0, x1, y1, net=None):
    shape = pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    top.shapes(index[layer]).insert(shape)
    if net:
        wires[layer].append((net, shape))
    return shape


def square(layer, x, y, side, net=None):
    return box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, net)


def line(layer, net, x0, y0, x1, y1, width=0.3):
    """A straight wire from one centre point to another."""
    half = width / 2
    return box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half, net)


def stack(x, y, low, high):
    """Vias from metal low up to metal high at one point, with their pads."""
    for lower, upper in zip(METALS[METALS.index(low):METALS.index(high)], METALS[METALS.index(low) + 1:METALS.index(high) + 1]):
        cut = {"m1": "via1", "m2": "via2", "m3": "via3", "m4": "via4", "m5": "tv1", "tm1": "tv2"}[lower]
        square(lower, x, y, PADS[lower])
        square(cut, x, y, CUTS[cut])
        square(upper, x, y, PADS[upper])


def label(metal, x, y, text):
    """A port: its name on the text purpose and a small pin box on the pin purpose of the same metal."""
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, pya.DTrans(x, y)))
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def pcell(name, **parameters):
    return layout.create_cell(name, "SG13_dev", parameters)


def tap(x0, y0, x1, y1, kind="p", net="vss"):
    """Substrate (p) or well (n) tie: diffusion, one row of contacts along it and a metal1 strap."""
    box("activ", x0, y0, x1, y1)
    if kind == "p":
        box("psd", x0 - 0.1, y0 - 0.1, x1 + 0.1, y1 + 0.1)
    along = (x1 - x0) > (y1 - y0)
    length = (x1 - x0) if along else (y1 - y0)
    count = int((length - 0.3) / 0.36) + 1
    start = round(((x0 if along else y0) + (x1 if along else y1)) / 0.01) * 0.005 - (count - 1) * 0.18
    for number in range(count):
        position = start + number * 0.36
        square("cont", position if along else (x0 + x1) / 2, (y0 + y1) / 2 if along else position, 0.16)
    return box("m1", x0, y0, x1, y1, net)


def row(kind, length, width, gates, strips, x, y, lines, reach, bottom_gate=None):
    """One multi-finger pcell with its gate bridges, contacts and metal2 lines.

    gates names the net of every finger and strips that of every diffusion strip. Runs of fingers on
    one gate net are bridged in poly above the row (below it for bottom_gate); a finger at a row end
    whose gate net is its outer strip's net is a dummy, tied to that strip. lines gives the height of
    each net's metal2 line over the row and reach the x that the line runs on to.
    """
    fingers, pitch = len(gates), length + 0.38
    place(pcell(kind, w=um(fingers * width), l=um(length), ng=str(fingers)), x, y)
    spans = defaultdict(list)
    start = 0
    while start < fingers:
        end = start
        while end + 1 < fingers and gates[end + 1] == gates[start]:
            end += 1
        net = gates[start]
        up = net != bottom_gate
        low, high, middle = (y + width + 0.18, y + width + 0.54, y + width + 0.36) if up else (y - 0.54, y - 0.18, y - 0.36)
        left, right = x + 0.34 + start * pitch, x + 0.34 + end * pitch + length
        dummy = start == end and (start, strips[0 if start == 0 else fingers]) in ((0, net), (fingers - 1, net))
        if start == end:
            # a short lone gate takes its contact over the source side, clear of the drain strap
            centre = (left + right) / 2 - (0.2 if length < 0.3 and not dummy else 0)
            left, right, points = min(left, centre - 0.15), max(right, centre + 0.15), [centre]
        else:
            points = [x + 0.15 + strip * pitch for strip in range(start + 1, end + 1)]
        box("poly", left, low, right, high)
        for point in points:
            square("cont", point, middle, 0.16)
            square("m1", point, middle, 0.32)
        if dummy:
            strip = x + 0.15 + (0 if start == 0 else fingers) * pitch
            box("m1", strip - 0.08, y + width - 0.1, strip + 0.08, middle + 0.16)
            box("m1", strip - 0.08, middle - 0.16, points[0], middle + 0.16)
        else:
            for point in points:
                square("via1", point, middle, 0.19)
                spans[(net, middle)].append(point)
        start = end + 1
    for strip, net in enumerate(strips):
        if net in lines:
            point, height = x + 0.15 + strip * pitch, y + lines[net]
            if height > y + width - 0.16:
                box("m1", point - 0.08, y + width - 0.1, point + 0.08, height + 0.16)
            if height < y + 0.16:
                box("m1", point - 0.08, height - 0.16, point + 0.08, y + 0.1)
            box("m1", point - 0.11, height - 0.16, point + 0.11, height + 0.16)
            square("via1", point, height, 0.19)
            spans[(net, height)].append(point)
    for (net, height), points in spans.items():
        target = reach.get(net, [])
        ends = points + (target if isinstance(target, list) else [target])
        stub = 0.15 if max(ends) - min(ends) < 0.3 else 0
        line("m2", net, min(ends) - stub, height, max(ends) + stub, height)


def join():
    """A via wherever two wires of one net cross on neighbouring metals."""
    for lower, upper, cut in (("m2", "m3", "via2"), ("m3", "m4", "via3"), ("m4", "m5", "via4")):
        placed = []
        for net, first in wires[lower]:
            for other, second in wires[upper]:
                common = first & second
                if other == net and not common.empty() and common.width() >= 0.29 and common.height() >= 0.29:
                    if not any(done.enlarged(0.3, 0.3).contains(common.center()) for done in placed):
                        placed.append(square(cut, common.center().x, common.center().y, CUTS[cut]))


def pattern(pairs, first, second, source):
    """Gate and strip nets of an input row: drain-sharing pairs in the given order, a dummy at each end."""
    gates, strips = [source], [source, source]
    for pair in pairs:
        gates += [first if pair == "A" else second] * 2
        strips += ["d" + pair, source]
    return gates + [source], strips + [source]


def preamp(x, y, tail_p, inputs_p, inputs_n, tail_n, net, rails):
    """Rows bottom up: nmos tail, nmos inputs, pmos inputs in a well on their source, pmos tail, in a ptap ring.

    x, y is the ring's lower left corner and rails the heights that the vss, pbias and vdd risers reach.
    Returns the input and output trunks and the ring's right and top edges.
    """
    rows_x = x + 5.6
    trunk = {name: rows_x - 1.6 - 0.6 * number for number, name in enumerate(["inp", "inn", "sn", "sp", "cmt", "pbias"])}
    width_p = max(fingers * 2.38 + 0.3 for fingers in tail_p) + 2.0
    width_n = (2 * len(inputs_n[0]) + 2) * 0.88 + 0.3
    trunk.update(outp=rows_x + width_n + 0.7, outn=rows_x + width_n + 1.3)
    reach = {net[name]: where for name, where in trunk.items()}
    right = rows_x + max(width_p, width_n + 1.6) + 0.9
    span = defaultdict(list)

    # nmos tail, sources strapped down to the ring
    level = y + 1.2
    strips = [net["vss" if strip % 2 == 0 else "sn"] for strip in range(tail_n + 1)]
    row("nmos", 0.3, 2.0, [net["cmt"]] * tail_n, strips, rows_x, level, {net["sn"]: 1.5}, reach)
    for strip in range(0, tail_n + 1, 2):
        point = rows_x + 0.15 + strip * 0.68
        box("m1", point - 0.08, y - 0.1, point + 0.08, level + 0.1)
    span["sn"].append(level + 1.5)
    span["cmt"].append(level + 2.36)

    # input pairs: inp gates bridged above each row, inn below
    heights = {net["sp"]: 0.35, net["sn"]: 0.35, net["outp"]: 1.0, net["outn"]: 1.65}
    for pairs in inputs_n:
        level += 3.5
        gates, strips = pattern(pairs, net["inp"], net["inn"], net["sn"])
        strips = [{"dA": net["outp"], "dB": net["outn"]}.get(strip, strip) for strip in strips]
        row("nmos", 0.5, 2.0, gates, strips, rows_x, level, heights, reach, net["inn"])
        for name, height in (("sn", 0.35), ("outp", 1.0), ("outn", 1.65), ("inp", 2.36), ("inn", -0.36)):
            span[name].append(level + height)
    tap(x + 0.5, level + 2.9, right - 0.5, level + 3.4)

    level += 4.6
    well = level - 0.6
    for pairs in inputs_p:
        gates, strips = pattern(pairs, net["inp"], net["inn"], net["sp"])
        strips = [{"dA": net["outp"], "dB": net["outn"]}.get(strip, strip) for strip in strips]
        row("pmos", 0.3, 2.0, gates, strips, rows_x, level, heights, reach, net["inn"])
        for name, height in (("sp", 0.35), ("outp", 1.0), ("outn", 1.65), ("inp", 2.36), ("inn", -0.36)):
            span[name].append(level + height)
        level += 3.5
    level -= 3.5
    width_in = (2 * len(inputs_p[0]) + 2) * 0.68 + 0.3
    box("nwell", rows_x - 1.3, well, rows_x + width_in + 0.6, level + 2.6)
    tap(rows_x - 1.0, well + 0.4, rows_x - 0.6, level + 2.2, "n", net["sp"])
    for height in span["sp"]:
        square("via1", rows_x - 0.8, height, 0.19)
    tap(x + 0.5, level + 3.25, right - 0.5, level + 3.75)

    # pmos tail in a vdd well, tied at both ends
    level += 5.1
    trunk["tail"] = level
    well = level - 0.6
    ties = [rows_x - 0.8, rows_x + width_p - 1.2]
    for fingers in tail_p:
        strips = [net["vdd" if strip % 2 == 0 else "sp"] for strip in range(fingers + 1)]
        row("pmos", 2.0, 2.0, [net["pbias"]] * fingers, strips, rows_x, level, {net["vdd"]: 0.5, net["sp"]: 1.5}, dict(reach, **{net["vdd"]: ties}))
        for point in ties:
            square("via1", point, level + 0.5, 0.19)
        span["vdd"].append(level + 0.5)
        span["sp"].append(level + 1.5)
        span["pbias"].append(level + 2.36)
        level += 3.5
    level -= 3.5
    box("nwell", rows_x - 1.3, well, rows_x + width_p, level + 2.6)
    for point in ties:
        tap(point - 0.2, well + 0.4, point + 0.2, level + 2.2, "n", net["vdd"])
    high = level + 3.5

    # guard ring
    tap(x + 0.5, y - 0.5, right - 0.5, y)
    tap(x + 0.5, high, right - 0.5, high + 0.5)
    tap(x, y - 0.5, x + 0.5, high + 0.5)
    tap(right - 0.5, y - 0.5, right, high + 0.5)

    # trunks and risers
    span["pbias"].append(rails["pbias"])
    span["cmt"].append(rails["cmt"])
    for name, heights in span.items():
        if name in trunk:
            low, top_end = min(heights), max(heights)
            line("m3", net[name], trunk[name], min(low, top_end - 0.3), trunk[name], max(top_end, low + 0.3))
    middle = rows_x + width_p / 2
    line("m3", net["vdd"], middle, min(span["vdd"]), middle, rails["vdd"])
    stack(middle, y - 0.25, "m1", "m3")
    line("m3", net["vss"], middle, y - 0.25, middle, rails["vss"])
    return trunk, right, high + 0.5


def storage(x, y, side, pitch, order, top_nets, bottom_nets, top_trunks, dummy):
    """cap_cmim units in rows, A and B where order says, with an optional ring of dummies round them.

    Top plates reach the trunks on the left by topmetal2 lines over the rows (A straight, B through topvia2
    onto a topmetal1 trunk). Bottom plates reach the trunks on the right by metal4 lines in the gaps between
    the rows, A and B in turn, so that no line runs under a plate of the other side.
    """
    unit = pcell("cmim", w=um(side), l=um(side))
    right = x + (len(order[0]) - 1) * pitch + side
    gap = pitch - side
    trunk = {"m3": right + (gap + dummy + 1.5 if dummy else 1.5)}
    trunk["m4"] = trunk["m3"] + 1.0
    rows, tops, reach = {"A": [], "B": []}, {"A": [], "B": []}, {}
    count = int((side - 3.1) / 1.96) + 1
    for number in range(len(order) + 1):
        rows["AB"[number % 2]].append(round(y + number * pitch - gap / 2, 3))
    for number, kinds in enumerate(order):
        bottom = y + number * pitch
        for kind, height in (("A", bottom + 1.5), ("B", bottom + side - 1.5)):
            columns = [x + column * pitch for column, other in enumerate(kinds) if other == kind]
            for column in columns:
                for step in range(count):
                    square("tv2", column + 1.55 + step * (side - 3.1) / max(count - 1, 1), height, 0.9)
            line("tm2", top_nets[kind == "B"], top_trunks[kind == "B"], height, max(columns) + side - 1.5, height, 2.0)
            tops[kind].append(height)
        for column, kind in enumerate(kinds):
            below = "AB"[number % 2] == kind
            lane = round(bottom - gap / 2 if below else bottom + pitch - gap / 2, 3)
            strip = bottom + 0.9 if below else bottom + side - 0.9
            left = x + column * pitch
            for step in range(5):
                square("via4", left + 1.0 + step * (side - 2.0) / 4, strip, 0.19)
            line("m4", bottom_nets[kind == "B"], left + 1.0, strip, left + side - 1.0, strip, 0.4)
            for part in (0.25, 0.75):
                line("m4", bottom_nets[kind == "B"], left + side * part, strip, left + side * part, lane, 0.4)
            reach[lane] = min(reach.get(lane, left + side * 0.25), left + side * 0.25)
            place(unit, left, bottom)
    for height in tops["B"]:
        square("tv2", top_trunks[1], height, 0.9)
    for kind in "AB":
        for height in rows[kind]:
            line("m4", bottom_nets[kind == "B"], reach[height], height, trunk["m3" if kind == "B" else "m4"], height, 0.4)
    line("m4", bottom_nets[0], trunk["m4"], min(rows["A"]), trunk["m4"], max(rows["A"]), 0.4)
    line("m3", bottom_nets[1], trunk["m3"], min(rows["B"]), trunk["m3"], max(rows["B"]))

    if dummy:
        # dummies at the units' spacing, both plates on vss through a topmetal1 tab and topvia1
        top_edge = y + (len(order) - 1) * pitch + side
        strips = [(x - gap - dummy, y - gap - dummy, x - gap, top_edge + gap + dummy),
                  (right + gap, y - gap - dummy, right + gap + dummy, top_edge + gap + dummy),
                  (x, y - gap - dummy, right, y - gap), (x, top_edge + gap, right, top_edge + gap + dummy)]
        for x0, y0, x1, y1 in strips:
            place(pcell("cmim", w=um(x1 - x0), l=um(y1 - y0)), x0, y0)
            tabs = [round(x0 + (x1 - x0) * part / 6, 2) for part in ((3,) if x1 - x0 < 10 else (1, 3, 5))]
            for middle in tabs:
                if y0 < y:
                    box("tm1", middle - 1.0, y0 - 2.3, middle + 1.0, y0 + 1.0)
                    square("tv1", middle, y0 - 1.4, 0.42)
                if y1 > top_edge:
                    box("tm1", middle - 1.0, y1 - 1.0, middle + 1.0, y1 + 2.3)
                    square("tv1", middle, y1 + 1.4, 0.42)
        outer = (x - gap - dummy - 0.6, y - gap - dummy - 3.1, right + gap + dummy + 0.6, top_edge + gap + dummy + 3.1)
        inner = (x - gap + 0.6, y - gap + 0.6, right + gap - 0.6, top_edge + gap - 0.6)
        box("m5", outer[0], outer[1], outer[2], inner[1], "vss")
        box("m5", outer[0], inner[3], outer[2], outer[3], "vss")
        box("m5", outer[0], outer[1], inner[0], outer[3], "vss")
        box("m5", inner[2], outer[1], outer[2], outer[3], "vss")
    return trunk, rows, tops


def stage(x, y, preamp_rows, length, side, storage_units, net, rails):
    """A preamplifier, its cmfb resistors and lead capacitors, and the storage capacitors after it."""
    trunk, right, high = preamp(x, y, *preamp_rows, net, rails)

    # cmfb resistors between two dummy bars, outputs at the top ends, cm at the bottom
    bars = right + 1.3
    low = trunk["tail"] - 1.53 - length
    bar = pcell("rppd", w="0.5u", l=um(length), b="0")
    centres = [bars + 0.25 + number for number in range(4)]
    for centre in centres:
        place(bar, centre - 0.25, low)
    box("psd", bars - 0.18, low - 0.61, bars + 3.68, low + length + 0.61)
    box("extblock", bars - 0.2, low - 0.61, bars + 3.7, low + length + 0.61)
    box("salblock", bars - 0.2, low, bars + 3.7, low + length)
    ends = (low - 0.28, low + length + 0.28)
    for end in ends:
        box("m1", right - 0.3, end - 0.15, centres[0] + 0.2, end + 0.15)
        box("m1", centres[3] - 0.2, end - 0.15, centres[3] + 0.75, end + 0.15)
    box("m1", centres[3] + 0.45, ends[0] - 0.15, centres[3] + 0.75, ends[1] + 0.15)
    box("m1", right - 0.3, ends[0] - 0.15, right, ends[1] + 0.15)
    stack(centres[3] + 0.6, ends[0], "m1", "m3")
    line("m3", "vss", centres[3] + 0.6, ends[0], centres[3] + 0.6, rails["vss"])
    square("via1", centres[1], ends[1], 0.19)
    line("m2", net["outp"], trunk["outp"], ends[1], centres[1], ends[1])
    stack(centres[2], ends[1], "m1", "m3")
    line("m2", net["outn"], trunk["outn"], ends[1] + 0.8, centres[2], ends[1] + 0.8)
    line("m3", net["outn"], centres[2], ends[1], centres[2], ends[1] + 0.8)
    box("m1", centres[1], ends[0] - 0.15, centres[2], ends[0] + 0.15)
    stack(centres[1] + 0.5, ends[0], "m1", "m4")

    # lead capacitors on one metal5 plate (cm) under the top-plate trunks: outn below, outp above
    lead = bars + 5.0
    bottom = y + 1.0
    cell = pcell("cmim", w=um(side), l=um(side))
    place(cell, lead, bottom)
    place(cell, lead, bottom + side + 2.0)
    box("m5", lead - 0.6, bottom - 0.6, lead + side + 0.6, bottom + 2 * side + 2.6, net["cm"])
    line("m4", net["cm"], x - 2.5, ends[0], lead + 1.0, ends[0])
    line("m4", net["cm"], lead + 1.0, ends[0], lead + 1.0, bottom + 1.0)
    top_p, top_n = lead + side / 2, lead + side + 3.0
    step = 0
    while 1.1 + step * 2.0 < side - 1.1:
        square("tv2", top_p, bottom + side + 2.0 + 1.55 + step * 2.0, 0.9)
        step += 1
    box("tm1", lead + side - 1.0, bottom + side / 2 - 1.0, top_n, bottom + side / 2 + 1.0)

    # storage capacitors, and the way down from their top-plate trunks to the output trunks
    units, pitch, order, dummy, bottom_nets = storage_units
    start = top_n + 1.0 + (pitch - units + dummy + 2.0 if dummy else 2.0)
    bus, rows, tops = storage(start, y + 6.0, units, pitch, order, (net["outp"], net["outn"]), bottom_nets, (top_p, top_n), dummy)
    drop = min(y, ends[0]) - 3.0
    stack(top_p, drop, "m4", "tm2")
    line("tm2", net["outp"], top_p, drop, top_p, max(tops["A"] + [bottom + 2 * side + 1.0]), 3.0)
    stack(top_n, drop - 2.0, "m4", "tm1")
    line("tm1", net["outn"], top_n, drop - 2.0, top_n, max(tops["B"]), 2.0)
    for name, height, where in (("outp", drop, top_p), ("outn", drop - 2.0, top_n)):
        line("m4", net[name], trunk[name], height, where, height)
        line("m3", net[name], trunk[name], height, trunk[name], ends[1] + 0.8)
    return dict(trunk=trunk, bus=bus, rows=rows, cm=ends[0], start=start)


def front_end():
    """az0, both stages with Cos1 and Cos2, az1, the az2 gates and their inverter. Returns where the latch goes."""
    rails = {"vss": -12.0, "cmt": -8.0, "pbias": 74.0, "vdd": 77.0}

    # preamp1, rows of input pairs mirrored about their centres, inp and inn centred in turn
    first = {"inp": "inp", "inn": "inn", "outp": "o1p", "outn": "o1n", "sn": "sn1", "sp": "sp1", "cmt": "cm1t",
             "pbias": "pbias", "vdd": "vdd", "vss": "vss", "cm": "cm1"}
    rows = ([13, 13, 12], ["ABABABABABA", "BABABABABAB", "BABABABABAB", "ABABABABABA"], ["BABABABABABABAB", "ABABABABABABABA"], 12)
    cos1 = (11.6, 14.6, ["ABBA", "BAAB", "BAAB", "ABBA"], 3.0, ("i2p", "i2n"))
    one = stage(0.0, 0.0, rows, 13.0, 8.0, cos1, first, rails)

    # az0: drains on the ports, source on cm1
    row("nmos", 0.3, 2.0, ["az0", "az0"], ["inp", "cm1", "inn"], -7.0, 14.0, {"inp": 0.35, "cm1": 1.0, "inn": 1.65},
        {"inp": -10.6, "inn": -10.6, "az0": -10.6, "cm1": -2.5})
    line("m3", "cm1", -2.5, 15.0, -2.5, one["cm"])
    for name, start, height, where in (("inp", 14.35, 18.0, -9.0), ("inn", 15.65, 19.0, -9.6)):
        line("m3", name, where, start, where, height)
        line("m4", name, where, height, one["trunk"][name], height)
    for name, height in (("inp", 14.35), ("inn", 15.65), ("az0", 16.36)):
        label("m2", -10.5, height, name)
    label("m4", -2.0, one["cm"], "cm1")
    label("m3", one["trunk"]["cmt"], rails["cmt"], "cm1t")

    # az1 between the cos1 trunks and preamp2
    x, y = one["bus"]["m4"] + 9.0, 8.0
    row("nmos", 0.3, 1.0, ["az1", "az1"], ["i2p", "cm2", "i2n"], x - 7.0, 20.0, {"i2p": 0.2, "i2n": 0.8, "cm2": -0.36},
        {"i2p": one["bus"]["m4"], "i2n": one["bus"]["m3"], "cm2": x - 2.5, "az1": x - 7.6})
    label("m2", x - 7.5, 21.36, "az1")
    line("m3", "i2p", one["bus"]["m4"], 19.9, one["bus"]["m4"], 20.5)

    # preamp2 with cos2 as a cross-quad
    second = {"inp": "i2p", "inn": "i2n", "outp": "o2p", "outn": "o2n", "sn": "sn2", "sp": "sp2", "cmt": "cm2t",
              "pbias": "pbias", "vdd": "vdd", "vss": "vss", "cm": "cm2"}
    rows = ([7, 6], ["ABABABA", "BABABAB"], ["ABABA", "BABAB"], 4)
    cos2 = (10.0, 13.0, ["AB", "BA"], 0, ("lp", "ln"))
    two = stage(x, y, rows, 28.0, 5.0, cos2, second, rails)
    line("m3", "cm2", x - 2.5, 19.64, x - 2.5, two["cm"])
    line("m4", "i2p", one["bus"]["m4"], 24.0, two["trunk"]["inp"], 24.0)
    link = min(one["rows"]["A"]) - 1.5
    line("m3", "i2n", one["bus"]["m3"], link, one["bus"]["m3"], min(one["rows"]["B"]))
    line("m3", "i2n", two["trunk"]["inn"], link, two["trunk"]["inn"], y + 9.0)
    line("m4", "i2n", one["bus"]["m3"], link, two["trunk"]["inn"], link)
    label("m4", x - 2.0, two["cm"], "cm2")
    label("m3", two["trunk"]["cmt"], rails["cmt"], "cm2t")

    # az2 transmission gates (nmos on az2 below, pmos on az2b above) and the inverter beside them
    x, y = two["bus"]["m4"] + 2.0, 16.0
    row("nmos", 0.13, 0.5, ["az2", "az2"], ["lp", "vlcm", "ln"], x, y, {}, {"az2": [x - 0.6, x + 2.805]}, "az2")
    row("pmos", 0.13, 0.5, ["az2b", "az2b"], ["lp", "vlcm", "ln"], x, y + 3.5, {}, {"az2b": x + 3.26})
    row("nmos", 0.13, 0.3, ["az2"], ["vss", "az2b"], x + 2.6, y, {}, {})
    row("pmos", 0.13, 0.6, ["az2"], ["vdd", "az2b"], x + 2.6, y + 3.5, {"az2b": 0.86}, {}, "az2")
    for strip in range(3):
        box("m1", x + 0.07 + strip * 0.51, y + 0.4, x + 0.23 + strip * 0.51, y + 3.6)
    box("m1", x + 3.18, y + 0.2, x + 3.34, y + 3.6)
    box("m1", x + 2.665, y + 0.5, x + 2.945, y + 3.3)
    line("m3", "az2", x + 2.805, y - 0.36, x + 2.805, y + 0.66)
    box("m1", x + 2.67, y - 1.0, x + 2.83, y + 0.1)
    box("m1", x + 2.67, y + 3.9, x + 2.83, y + 5.1)
    for name, strip, height in (("lp", 0, 1.4), ("ln", 2, 2.3), ("vlcm", 1, 3.0)):
        box("m1", x + 0.04 + strip * 0.51, y + height - 0.16, x + 0.26 + strip * 0.51, y + height + 0.16)
        square("via1", x + 0.15 + strip * 0.51, y + height, 0.19)
    line("m2", "lp", two["bus"]["m4"], y + 1.4, x + 5.0, y + 1.4)
    line("m3", "lp", two["bus"]["m4"], y + 1.1, two["bus"]["m4"], y + 1.7)
    line("m2", "ln", two["bus"]["m3"], y + 2.3, x + 5.0, y + 2.3)
    line("m3", "ln", two["bus"]["m3"], y + 2.3, two["bus"]["m3"], min(two["rows"]["B"]))
    line("m2", "vlcm", x + 0.66, y + 3.0, x + 1.9, y + 3.0)
    label("m2", x + 1.8, y + 3.0, "vlcm")
    label("m2", x - 0.5, y - 0.36, "az2")
    box("nwell", x - 0.8, y + 2.9, x + 4.0, y + 5.9)
    tap(x - 0.5, y + 5.0, x + 3.7, y + 5.4, "n", "vdd")
    tap(x - 0.5, y - 1.3, x + 3.7, y - 0.9)
    stack(x + 3.5, y + 5.2, "m1", "m3")
    line("m3", "vdd", x + 3.5, y + 5.2, x + 3.5, rails["vdd"])
    stack(x + 3.5, y - 1.1, "m1", "m3")
    line("m3", "vss", x + 3.5, y - 1.1, x + 3.5, rails["vss"])

    # cos1 dummy ring to vss, rails and pbias
    where = one["start"] + 10.0
    stack(where, -1.0, "m4", "m5")
    line("m4", "vss", where, -1.0, where, rails["vss"])
    line("m4", "pbias", one["trunk"]["pbias"], rails["pbias"], two["trunk"]["pbias"], rails["pbias"])
    label("m4", one["trunk"]["pbias"] + 1.0, rails["pbias"], "pbias")
    return dict(x=x + 7.5, y=y, lines={"lp": (x + 5.0, y + 1.4), "ln": (x + 5.0, y + 2.3)}, rails=rails)


def hook_latch(site):
    """Places the latch with its inputs towards cos2 and brings every labelled port of it out past its edge."""
    sys.path.insert(0, "layout")
    from latch import draw_latch

    cell = draw_latch(layout)
    ports = {}
    for metal in ("m1", "m2"):
        for shape in cell.shapes(layout.layer(LAYERS[metal][0], 25)).each():
            if shape.is_text():
                ports[shape.text_string] = (metal, shape.dtext.x, shape.dtext.y)
    missing = {"inp", "inn", "clk", "dec", "valid", "vdd", "vss"} - set(ports)
    if missing:
        raise RuntimeError(f"the latch labels no {', '.join(sorted(missing))} on metal1 or metal2")
    bounds = cell.dbbox()
    shift_x = site["x"] - bounds.left
    shift_y = site["y"] + 3.3 - min(ports[name][2] for name in ("inp", "inn", "vdd", "vss"))
    place(cell, shift_x, shift_y)

    # each port runs out on its own metal, clear of the latch's other shapes on that metal, then up to metal3
    ends = {}
    for name, (side, step) in {"inp": (-1, 1.0), "inn": (-1, 2.0), "vdd": (-1, 3.0), "vss": (-1, 3.0),
                               "clk": (1, 1.0), "dec": (1, 2.0), "valid": (1, 3.0)}.items():
        metal, x, y = ports[name]
        edge = (bounds.left - step) if side < 0 else (bounds.right + step)
        shapes = pya.Region(cell.begin_shapes_rec(index[metal])).merged()
        point = pya.Point(round(x / layout.dbu), round(y / layout.dbu))
        own = shapes.interacting(pya.Region(pya.Box(point, point).enlarged(1, 1)))
        half = min(max(own.bbox().height() * layout.dbu, 0.2), 0.3) / 2
        path = pya.DBox(min(x, edge) - 0.15, y - half, max(x, edge) + 0.15, y + half)
        clash = (shapes - own) & pya.Region(path.enlarged(0.21, 0.21).to_itype(layout.dbu))
        if not clash.is_empty():
            raise RuntimeError(f"the latch's {name} cannot be led out on {metal} without crossing its other shapes")
        box(metal, path.left + shift_x, path.bottom + shift_y, path.right + shift_x, path.top + shift_y)
        x, y = edge + shift_x, y + shift_y
        if metal == "m1":
            stack(x, y, "m1", "m2")
        square("via2", x, y, 0.19)
        square("m3", x, y, 0.4)
        ends[name] = (x, y)

    for name, port in (("lp", "inp"), ("ln", "inn")):
        start, height = site["lines"][name]
        x, y = ends[port]
        line("m2", name, start, height, x, height)
        line("m3", name, x, height, x, y)
    for name in ("vdd", "vss"):
        x, y = ends[name]
        line("m3", name, x, y, x, site["rails"][name])
    for port, name in (("clk", "strobe"), ("dec", "dec"), ("valid", "valid")):
        label("m3", *ends[port], name)

    # supply rails along the whole core
    for name in ("vss", "vdd"):
        line("m4", name, -10.6, site["rails"][name], bounds.right + shift_x + 4.0, site["rails"][name], 2.0)
        label("m4", -10.0, site["rails"][name], name)
    return cell


if __name__ == "__main__":
    os.makedirs("build/layout", exist_ok=True)
    hook_latch(front_end())
    join()
    layout.write("build/layout/comparator.gds")
    alone = pya.Layout()
    alone.dbu = 0.001
    alone.technology_name = "sg13g2"
    sys.modules["latch"].draw_latch(alone)
    alone.write("build/layout/latch.gds")
