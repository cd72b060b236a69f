import os

import pya

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "m1": (8, 0), "psd": (14, 0), "via1": (19, 0), "m2": (10, 0),
    "nwell": (31, 0),
}

# rows, bottom to top, in um
VSS_RAIL = (0.0, 0.6)
PTAP = (0.1, 0.5)
INPUTS = {"inp": 1.52, "inn": 2.04}
INPUT_SHIELDS = (1.0, 2.56)
PAIR_PADS = 2.9
NMOS_BOTTOM = 3.2
NMOS_PADS = 4.62
TRACKS = [5.15 + 0.52 * index for index in range(17)]
PMOS_PADS = 14.07
PMOS_BOTTOM = 14.42
NTAP = (16.02, 16.62)
VDD_RAIL = (15.92, 16.72)
HEIGHT = 16.92
WIDTH = 40.1

# metal2 tracks of the channel, bottom up. The core's tracks read the same from either end with p and n
# swapped (clk xp - xn tail dp dn tail xp - xn clk), so every p node and its n twin have the same neighbours
# at every distance; nmos reach the lower x tracks and pmos the upper ones, and a vdd shield keeps each xp
# track off its xn neighbour, whose coupling would count twice in regeneration. More vdd shields close the
# group, and the logic reuses tracks beyond the core
TRACK = {
    "setp": (0,), "setn": (1,), "clkb": (2,), "clk": (4, 15), "xp": (5, 12), "xn": (7, 14),
    "tail": (8, 11), "dp": (9,), "dn": (10,), "valid": (8,), "dec": (9,), "decb": (10,), "nvalid": (11,),
}
SHIELDS = (3, 6, 13, 16)
SHIELD_RISERS = (0.3, 27.0)
MATCHED = [("xp", "xn"), ("dp", "dn"), ("setp", "setn"), ("inp", "inn")]
LEFT_PINS = ("inp", "inn")
RIGHT_PINS = ("clk", "dec", "valid")

# the core is drawn left of its axis and mirrored, p nets becoming n nets
AXIS = 13.65
TWIN = {"inp": "inn", "dp": "dn", "xp": "xn", "setp": "setn"}
TWIN.update({n: p for p, n in TWIN.items()})

# devices: name, kind, origin x, total width, length, fingers, net of each strip, net of each gate, gate contacts.
# Strip nets vss and vdd go to their rail and None stays inside the device. A net marked * is tied to every
# track of that net on its way. Gate contacts are "left" or "right" (one pad beside the device for every gate),
# "split" (first gate left, second right) or "below" (a pad under each gate)
PAIR = ("xinp xinn", "nmos", 6.6, 6.5, 1.0, 10,
        ["vss", "tail", "dp", "tail", "dn", "tail", "dn", "tail", "dp", "tail", "vss"],
        ["vss", "inp", "inp", "inn", "inn", "inn", "inn", "inp", "inp", "vss"], "below")
CORE = [
    ("xsetpr xsetpn", "nmos", 1.0, 0.6, 0.13, 2, ["vss", "setp", "vss"], ["clkb", "xp*"], "split"),
    ("xcnp", "nmos", 3.75, 1.0, 0.3, 1, ["dp", "xp"], ["xn"], "left"),
    ("xtail", "nmos", 5.45, 1.0, 0.13, 1, ["vss", "tail*"], ["clk"], "left"),
    ("xsetpp", "pmos", 1.51, 0.8, 0.13, 1, ["setp", "vdd"], ["xp*"], "right"),
    ("xrdp xrxp", "pmos", 3.75, 0.6, 0.13, 2, ["dp", "vdd", "xp"], ["clk", "clk"], "right"),
    ("xcpp", "pmos", 6.5, 2.0, 0.13, 2, ["vdd", "xp", "vdd"], ["xn", "xn"], "left"),
]
LOGIC = [
    ("xclkbn", "nmos", 28.4, 0.3, 0.13, 1, ["vss", "clkb"], ["clk*"], "left"),
    ("xdecn1 xdecn2", "nmos", 30.0, 1.0, 0.13, 2, ["vss", "dec", "vss"], ["setn", "decb"], "split"),
    ("xdecbn1 xdecbn2", "nmos", 32.8, 1.0, 0.13, 2, ["vss", "decb", "vss"], ["setp", "dec"], "split"),
    ("xnvn1 xnvn2", "nmos", 35.6, 1.0, 0.13, 2, ["vss", "nvalid", "vss"], ["setp", "setn"], "split"),
    ("xvalidn", "nmos", 38.4, 0.5, 0.13, 1, ["vss", "valid"], ["nvalid"], "left"),
    ("xclkbp", "pmos", 28.4, 0.6, 0.13, 1, ["vdd", "clkb"], ["clk*"], "left"),
    ("xdecp1 xdecp2", "pmos", 30.0, 2.0, 0.13, 2, ["vdd", None, "dec"], ["setn", "decb"], "split"),
    ("xdecbp1 xdecbp2", "pmos", 32.8, 2.0, 0.13, 2, ["vdd", None, "decb"], ["setp", "dec"], "split"),
    ("xnvp1 xnvp2", "pmos", 35.6, 2.0, 0.13, 2, ["vdd", None, "nvalid"], ["setp", "setn"], "split"),
    ("xvalidp", "pmos", 38.4, 1.0, 0.13, 1, ["vdd", "valid"], ["nvalid"], "left"),
]


def twin(net):
    if net is None:
        return None
    star = "*" if net.endswith("*") else ""
    return TWIN.get(net.rstrip("*"), net.rstrip("*")) + star


def mirrored(device):
    name, kind, origin, width, length, fingers, strips, gates, contacts = device
    extent = 0.3 + fingers * (length + 0.38)
    side = {"left": "right", "right": "left", "split": "split"}[contacts]
    return (name + " twin", kind, round(2 * AXIS - origin - extent, 4), width, length, fingers,
            [twin(net) for net in reversed(strips)], [twin(net) for net in reversed(gates)], side)


DEVICES = [PAIR] + CORE + [mirrored(device) for device in CORE] + LOGIC


def um(value):
    return f"{round(value, 4):g}u"


def draw_latch(layout):
    cell = layout.create_cell("latch")
    index = {name: layout.layer(*number) for name, number in LAYERS.items()}
    points = {}
    dummies = []

    def box(layer, x0, y0, x1, y1):
        cell.shapes(index[layer]).insert(pya.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def place(name, x, y, params):
        pcell = layout.create_cell(name, "SG13_dev", params)
        cell.insert(pya.DCellInstArray(pcell.cell_index(), pya.DTrans(x, y)))

    def poly_contact(x, y):
        place("via_stack", x, y, {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1})

    def via(x, y):
        place("via_stack", x, y, {"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1})

    def nearest(net, y, every=False):
        if net in INPUTS:
            return [INPUTS[net]]
        tracks = sorted((TRACKS[number] for number in TRACK[net]), key=lambda track: abs(track - y))
        return tracks if every else tracks[:1]

    def reach(net, x, y):
        """Metal1 from (x, y) to the net's nearest track, or through all of them for a net marked *. A net
        with a twin gets a landing at each level of both, so the two carry the same metal1."""
        every = net.endswith("*")
        net = net.rstrip("*")
        tracks = nearest(net, y, every)
        levels = set(tracks)
        if net in TWIN:
            levels |= set(nearest(TWIN[net], y, every))
        end = max(levels, key=lambda track: abs(track - y))
        box("m1", x - 0.08, y, x + 0.08, end)
        for level in levels:
            box("m1", x - 0.145, level - 0.105, x + 0.145, level + 0.105)
        for track in tracks:
            via(x, track)
            points.setdefault((net, track), []).append(x)

    for name, kind, origin, width, length, fingers, strips, gates, contacts in DEVICES:
        finger = width / fingers
        pitch = length + 0.38
        nmos = kind == "nmos"
        bottom = NMOS_BOTTOM if nmos else PMOS_BOTTOM
        top = bottom + finger
        pads = NMOS_PADS if nmos else PMOS_PADS
        inner = top if nmos else bottom
        place(kind, origin, bottom, {"w": um(width), "l": um(length), "ng": fingers})

        # sources and drains
        for number, net in enumerate(strips):
            x = origin + 0.15 + number * pitch
            if net == "vss":
                box("m1", x - 0.08, VSS_RAIL[1] - 0.1, x + 0.08, bottom + 0.1)
            elif net == "vdd":
                box("m1", x - 0.08, top - 0.1, x + 0.08, VDD_RAIL[0] + 0.1)
            elif net:
                reach(net, x, inner)

        # gates: poly carried from the channel end of each finger to a contact row beside the device
        lefts = [origin + 0.34 + number * pitch for number in range(fingers)]
        if contacts == "below":
            # input pair: every gate contacted under the row, the inputs run beneath it, clear of the channel
            for left, net in zip(lefts, gates):
                x = left + length / 2
                box("poly", left, PAIR_PADS - 0.15, left + length, NMOS_BOTTOM)
                poly_contact(x, PAIR_PADS)
                if net == "vss":
                    box("m1", x - 0.13, VSS_RAIL[1] - 0.1, x + 0.13, PAIR_PADS)
                    dummies.append(x)
                else:
                    reach(net, x, PAIR_PADS)
            continue
        for left in lefts:
            box("poly", left, inner, left + length, pads)
        left_pad = origin - 0.45
        right_pad = lefts[-1] + length + 0.79
        if contacts == "left":
            box("poly", left_pad - 0.15, pads - 0.15, lefts[-1] + length, pads + 0.15)
            poly_contact(left_pad, pads)
            reach(gates[0], left_pad, pads)
        elif contacts == "right":
            box("poly", lefts[0], pads - 0.15, right_pad + 0.15, pads + 0.15)
            poly_contact(right_pad, pads)
            reach(gates[0], right_pad, pads)
        else:
            box("poly", left_pad - 0.15, pads - 0.15, lefts[0] + length, pads + 0.15)
            poly_contact(left_pad, pads)
            reach(gates[0], left_pad, pads)
            box("poly", lefts[1], pads - 0.15, right_pad + 0.15, pads + 0.15)
            poly_contact(right_pad, pads)
            reach(gates[1], right_pad, pads)

    # metal2 tracks: twins over one span, clk over the span of xp and xn, ports out to the cell edge
    spans = {key: [min(xs) - 0.145, max(xs) + 0.145] for key, xs in points.items()}
    for group in MATCHED:
        keys = [key for key in spans if key[0] in group]
        span = [min(spans[key][0] for key in keys), max(spans[key][1] for key in keys)]
        for key in keys:
            spans[key] = list(span)
    nodes = spans[("xp", TRACKS[TRACK["xp"][0]])]
    for track in TRACK["clk"]:
        clock = spans[("clk", TRACKS[track])]
        clock[0], clock[1] = min(clock[0], nodes[0]), max(clock[1], nodes[1])
    for (net, track), (left, right) in spans.items():
        if net in LEFT_PINS:
            left = 0.0
        if net in RIGHT_PINS and track == max(TRACKS[number] for number in TRACK[net]):
            right = WIDTH
        box("m2", left, track - 0.12, right, track + 0.12)

    # vss shields either side of the inputs, held by the dummy gates
    for shield in INPUT_SHIELDS:
        box("m2", 0.0, shield - 0.12, max(dummies) + 0.5, shield + 0.12)
        for x in dummies:
            via(x, shield)

    # vdd shields closing the core's tracks, fed from the vdd rail down the left edge
    for number in SHIELDS:
        box("m2", 0.15, TRACKS[number] - 0.12, WIDTH, TRACKS[number] + 0.12)
        for x in SHIELD_RISERS:
            via(x, TRACKS[number])
    for x in SHIELD_RISERS:
        box("m1", x - 0.08, TRACKS[min(SHIELDS)], x + 0.08, VDD_RAIL[0] + 0.1)

    # rails on metal1 and metal2, ties underneath
    for rail in (VSS_RAIL, VDD_RAIL):
        box("m1", 0.0, rail[0], WIDTH, rail[1])
        box("m2", 0.0, rail[0], WIDTH, rail[1])
        middle = (rail[0] + rail[1]) / 2
        for step in range(int((WIDTH - 0.6) / 0.6)):
            x = 0.5 + 0.6 * step
            box("via1", x - 0.095, middle - 0.095, x + 0.095, middle + 0.095)
    place("ptap1", 0.4, PTAP[0], {"w": um(WIDTH - 0.8), "l": um(PTAP[1] - PTAP[0])})
    place("ntap1", 0.4, NTAP[0], {"w": um(WIDTH - 0.8), "l": um(NTAP[1] - NTAP[0])})

    # one well and one p implant for the whole pmos row
    box("nwell", 0.2, PMOS_PADS - 0.3, WIDTH - 0.2, HEIGHT)
    pmos = [device for device in DEVICES if device[1] == "pmos"]
    left = min(device[2] for device in pmos)
    right = max(origin + 0.3 + fingers * (device_length + 0.38)
                for _, _, origin, _, device_length, fingers, _, _, _ in pmos)
    box("psd", left - 0.2, PMOS_BOTTOM - 0.3, right + 0.2, PMOS_BOTTOM + 1.3)

    # ports
    pins = {net: (0.25, INPUTS[net], "m2") for net in LEFT_PINS}
    pins.update({net: (WIDTH - 0.25, TRACKS[max(TRACK[net])], "m2") for net in RIGHT_PINS})
    pins["vss"] = (0.25, sum(VSS_RAIL) / 2, "m2")
    pins["vdd"] = (0.25, sum(VDD_RAIL) / 2, "m2")
    for net, (x, y, metal) in pins.items():
        number = LAYERS[metal][0]
        cell.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
        cell.shapes(layout.layer(number, 25)).insert(pya.DText(net, pya.DTrans(x, y)))
    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw_latch(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "layout"), exist_ok=True)
    layout.write(os.path.join(root, "build", "layout", "latch.gds"))
