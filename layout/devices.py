import math

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "dnwell": (64, 18), "diff": (65, 20), "tap": (65, 44),
    "psdm": (94, 20), "nsdm": (93, 44), "poly": (66, 20), "licon": (66, 44),
    "npc": (95, 20), "li1": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44), "rpm": (86, 20),
    "polyres": (66, 13),
    "met1.label": (68, 5), "met3.label": (70, 5), "met1.pin": (68, 16), "met3.pin": (70, 16),
}


def snap(value):
    return round(value / 0.005) * 0.005


# NETLIST

def read_subcircuits(path):
    lines = []
    for raw in open(path):
        raw = raw.split(" $")[0].rstrip()
        if raw.startswith("*") or not raw.strip():
            continue
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    subcircuits, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = subcircuits.setdefault(words[1], {"ports": words[2:], "devices": []})
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0] in "Xx":
            params = dict(w.split("=") for w in words[1:] if "=" in w)
            nodes = [w for w in words[1:] if "=" not in w]
            current["devices"].append({"name": words[0], "nodes": nodes[:-1], "model": nodes[-1],
                                       "params": {k: float(v) for k, v in params.items()}})
    return subcircuits


# DRAWING

class Block:
    """Shapes in local coordinates, with pins that face the channel above or below."""

    def __init__(self, layout, name):
        self.cell = layout.create_cell(name)
        self.layout = layout
        self.pins = []       # (net, x, y, layer, side)
        self.labels = []     # (net, x, y)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    def cuts(self, layer, x1, y1, x2, y2, size, space):
        count_x = max(1, int((x2 - x1 + space) // (size + space)))
        count_y = max(1, int((y2 - y1 + space) // (size + space)))
        start_x = x1 + (x2 - x1 - count_x * size - (count_x - 1) * space) / 2
        start_y = y1 + (y2 - y1 - count_y * size - (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x = start_x + i * (size + space)
                y = start_y + j * (size + space)
                self.box(layer, x, y, x + size, y + size)

    def pin(self, net, x, y, layer="met1", side="up"):
        self.pins.append((net, snap(x), snap(y), layer, side))


def mos(block, x0, kind, wf, length, nf, drain, gate, source, body, well=True):
    """Vertical fingers on a diffusion from y=0 to y=wf; returns the right edge."""
    strip = 0.29
    pitch = length + strip
    right = nf * pitch + strip
    implant, tap_implant = ("psdm", "nsdm") if kind == "p" else ("nsdm", "psdm")
    b = block
    b.box("diff", x0, 0, x0 + right, wf)
    b.box(implant, x0 - 0.125, -0.125, x0 + right + 0.125, wf + 0.125)

    # gates and the poly bar above the diffusion
    bar_y = wf + 0.3
    for i in range(nf):
        gx = x0 + strip + i * pitch
        b.box("poly", gx, -0.13, gx + length, bar_y + 0.35)
    bar_left, bar_right = x0 + strip, x0 + nf * pitch
    count = max(1, int((bar_right - bar_left - 0.16 + 0.17) // 0.34))
    first = bar_left + (bar_right - bar_left - (count * 0.34 - 0.17)) / 2
    last = first + (count - 1) * 0.34 + 0.17
    # one short finger: the head grows to enclose its contact
    b.box("poly", min(bar_left, first - 0.05), bar_y, max(bar_right, last + 0.05), bar_y + 0.35)
    for i in range(count):
        b.box("licon", first + i * 0.34, bar_y + 0.09, first + i * 0.34 + 0.17, bar_y + 0.26)
    b.box("npc", first - 0.1, bar_y - 0.01, first + (count - 1) * 0.34 + 0.27, bar_y + 0.36)
    b.box("li1", x0 - 1.05, bar_y + 0.01, max(bar_right, last), bar_y + 0.34)
    b.box("mcon", x0 - 0.835, bar_y + 0.09, x0 - 0.665, bar_y + 0.26)
    b.box("met1", x0 - 1.05, wf + 0.2, x0 - 0.45, wf + 0.75)
    b.pin(gate, x0 - 0.75, wf + 0.475)

    # source and drain strips, sources up to the top bar, drains down to the bottom bar
    def strip_contacts(cx, top_end, bottom_end, diffusion):
        end = 0.06 if diffusion else 0.12
        y = end
        while y + 0.17 <= wf - end + 1e-9:
            b.box("licon", cx - 0.085, y, cx + 0.085, y + 0.17)
            y += 0.34
        b.box("li1", cx - 0.085, -0.02, cx + 0.085, wf + 0.02)
        y = 0.1
        while y + 0.17 <= wf - 0.1 + 1e-9 or y == 0.1:
            b.box("mcon", cx - 0.085, y, cx + 0.085, y + 0.17)
            y += 0.36
        b.box("met1", cx - 0.13, bottom_end, cx + 0.13, top_end)

    for j in range(nf + 1):
        cx = x0 + j * pitch + strip / 2
        if j % 2 == 0:
            strip_contacts(cx, wf + 1.45, 0.03, True)
        else:
            strip_contacts(cx, wf - 0.03, -1.0, True)
    b.box("met1", x0, wf + 0.95, x0 + right, wf + 1.45)
    b.pin(source, x0 + 0.15, wf + 1.2)
    b.box("met1", x0 + strip, -1.0, x0 + right + 1.0, -0.5)
    b.pin(drain, x0 + right + 0.7, -0.75)

    # body tap on the right
    tx = x0 + right + 1.6
    b.box("tap", tx, 0, tx + 0.29, wf)
    b.box(tap_implant, tx - 0.125, -0.125, tx + 0.415, wf + 0.125)
    strip_contacts(tx + 0.145, wf - 0.03, -1.0, False)
    b.box("met1", tx, -1.0, tx + 0.29, -0.5)
    b.pin(body, tx + 0.145, -0.75)
    edge = tx + 0.29
    if kind == "p" and well:
        b.box("nwell", x0 - 0.4, -0.4, edge + 0.4, wf + 0.4)
    return edge


def resistor_unit(block, x0, y0, width, length, height=None):
    """One res_high_po body with contact heads; returns the two head centres (bottom, top)."""
    head = 2.08
    total = 2 * head + length
    b = block
    b.box("poly", x0, y0, x0 + width, y0 + total)
    b.box("polyres", x0, y0 + head, x0 + width, y0 + head + length)
    slots = max(int(math.floor(0.5 + (width - 0.33) / 0.36)), 1)
    span = slots * 0.19 + (slots - 1) * 0.17
    for end in (y0, y0 + head + length):
        for i in range(slots):
            sx = x0 + (width - span) / 2 + i * 0.36
            b.box("licon", sx, end + (0.08 if end == y0 else 0), sx + 0.19, end + (2.08 if end == y0 else 2.0))
        b.box("li1", x0, end, x0 + width, end + 2.16 if end == y0 else end + 2.08)
    for low in (y0, y0 + head + length - 0.08):
        b.box("li1", x0, low, x0 + width, low + 2.16)
        columns = max(1, int((width - 0.18 + 0.19) // 0.36))
        for i in range(columns):
            cx = x0 + (width - (columns * 0.36 - 0.19)) / 2 + i * 0.36
            for j in range(6):
                cy = low + 0.095 + j * 0.36
                b.box("mcon", cx, cy, cx + 0.17, cy + 0.17)
        b.box("met1", x0 + 0.05, low + 0.03, x0 + width - 0.05, low + 2.135)
    bottom = (x0 + width / 2, y0 + 1.08)
    top = (x0 + width / 2, y0 + head + length + 1.0)
    if height is not None and top[1] < y0 + height - 1.08:
        riser = y0 + height - 2.16 + 0.03
        b.box("met1", x0 + 0.05, top[1], x0 + width - 0.05, riser + 2.105)
        top = (top[0], y0 + height - 1.08)
    return bottom, top


def cover(block, x1, y1, x2, y2):
    """One implant, NPC and RPM region over a group of poly resistors."""
    block.box("psdm", x1, y1, x2, y2)
    block.box("npc", x1, y1, x2, y2)
    block.box("rpm", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


def resistor(block, x0, width, length, node_a, node_b, segment=25.0):
    """A long res_high_po as straight segments in series; terminals tabbed out to the sides."""
    count = max(1, math.ceil(length / segment - 1e-9))
    piece = snap(length / count)
    pieces = [piece] * (count - 1) + [snap(length - piece * (count - 1))]
    pitch = width + 0.6
    heads = []
    for i, part in enumerate(pieces):
        heads.append(resistor_unit(block, x0 + 1.2 + i * pitch, 0, width, part, height=2 * 2.08 + max(pieces)))
    for i in range(count - 1):
        y = heads[i][1][1] if i % 2 == 0 else heads[i][0][1]
        block.box("met1", heads[i][0][0], y - 1.0, heads[i + 1][0][0], y + 1.0)
    a = heads[0][0]
    b = heads[-1][1] if count % 2 == 1 else heads[-1][0]
    block.box("met1", a[0] - 1.2, a[1] - 0.3, a[0], a[1] + 0.3)
    block.pin(node_a, a[0] - 0.95, a[1])
    right = x0 + 1.2 + (count - 1) * pitch + width
    block.box("met1", b[0], b[1] - 0.3, right + 1.2, b[1] + 0.3)
    block.pin(node_b, right + 0.95, b[1])
    cover(block, x0 + 0.9, -0.3, right + 0.3, 2 * 2.08 + max(pieces) + 0.3)
    return right + 1.2


def mim(block, x0, width, length, top_net, bottom_net):
    b = block
    b.box("capm", x0, 0, x0 + width, length)
    b.box("met3", x0 - 0.2, -0.2, x0 + width + 0.2, length + 0.2)
    b.box("met4", x0 + 0.2, 0.2, x0 + width - 0.2, length - 0.2)
    y = 0.6
    while y + 0.2 <= length - 0.5:
        x = x0 + 0.6
        while x + 0.2 <= x0 + width - 0.5:
            b.box("via3", x, y, x + 0.2, y + 0.2)
            x += 2.0
        y += 2.0
    # top plate out through met4 to a met3 landing above the plate
    b.box("met4", x0 + 1.0, length - 1.0, x0 + 2.0, length + 2.5)
    b.box("met3", x0 + 0.9, length + 1.5, x0 + 2.1, length + 2.6)
    b.box("via3", x0 + 1.4, length + 1.9, x0 + 1.6, length + 2.1)
    b.pin(top_net, x0 + 1.5, length + 2.25, layer="met3")
    # bottom plate tab
    b.box("met3", x0 + width - 2.0, length, x0 + width + 0.2, length + 2.6)
    b.pin(bottom_net, x0 + width - 0.9, length + 2.0, layer="met3")
    return x0 + width + 0.2


def mos_chunks(block, x0, kind, wf, length, nf, nodes, well):
    """Fingers in chunks narrow enough that every diffusion lies within 15 um of a tap."""
    drain, gate, source, bulk = nodes
    pitch = length + 0.29
    chunks = math.ceil(nf / max(1, int(11.5 // pitch)))
    sizes = [nf // chunks + (1 if i < nf % chunks else 0) for i in range(chunks)]
    x = x0
    for count in sizes:
        x = mos(block, x, kind, wf, length, count, drain, gate, source, bulk, well=well) + 1.8
    return x - 1.8


def label(layout, cell, metal, net, x, y):
    x, y = snap(x), snap(y)
    cell.shapes(layout.layer(*LAYERS[metal + ".pin"])).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    cell.shapes(layout.layer(*LAYERS[metal + ".label"])).insert(db.DText(net, db.DTrans(x, y)))


def pack(spans):
    """One met3 track per net (interval packing): the track index of each net, and the track count."""
    tracks, ends = {}, []
    for net, (low, high) in sorted(spans.items(), key=lambda item: item[1][0]):
        for index, end in enumerate(ends):
            if end + 1.5 < low:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)
