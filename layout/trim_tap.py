import os

import klayout.db as db

from devices import LAYERS, Block, label, mim, mos, pack, read_subcircuits, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "trim_tap.sp")
GDS = os.path.join(ROOT, "build", "gds", "trim_tap.gds")

TAP_PITCH = 3.45     # the core's tap pitch
ROW_PITCH = 2.5      # tree levels
STRIP = 0.29         # contact strip across a mux diffusion
TRACK_PITCH = 0.9    # met3 track 0.5 wide
CLEAR = 0.65         # between met2 verticals of different nets
LEVELS = 5


SUBCIRCUITS = read_subcircuits(NETLIST)
TOP = {d["name"]: d for d in SUBCIRCUITS["trim_tap"]["devices"]}
PORTS = SUBCIRCUITS["trim_tap"]["ports"]
MUX = SUBCIRCUITS["trim_tap_mux2"]["devices"][0]["params"]


def stage_devices(instance):
    """Devices of one select stage instance, nets renamed to the top cell's."""
    model = TOP[instance]["model"]
    ports = SUBCIRCUITS[model]["ports"]
    rename = dict(zip(ports, TOP[instance]["nodes"]))
    found = {}
    for device in SUBCIRCUITS[model]["devices"]:
        nodes = [rename.get(n, f"{instance}_{n}") for n in device["nodes"]]
        found[device["name"]] = {"nodes": nodes, "model": device["model"], "params": device["params"]}
    return found


# MUX TREE

def tap_x(index):
    return index * TAP_PITCH


def mux_centre(level, side, index):
    """A mux sits midway between its leaves; side 0 takes TN0..31, side 1 TP0..31."""
    first = side * 32 + index * 2 ** (level + 1)
    return tap_x(first + (2 ** (level + 1) - 1) / 2)


def mux_inputs(level, side, index):
    if level == 0:
        first = side * 32 + index * 2
        return tap_x(first), tap_x(first + 1)
    return mux_centre(level - 1, side, 2 * index), mux_centre(level - 1, side, 2 * index + 1)


def contact_rows(y0):
    length = MUX["l"]
    return [y0 + STRIP / 2 + i * (STRIP + length) for i in range(3)]


def via_stack(block, x, y):
    """met1 to met2 at (x, y)."""
    block.box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    block.box("met1", x - 0.16, y - 0.13, x + 0.16, y + 0.13)


def mux(block, centre, y0, a_x, b_x):
    """Two PMOS on one diffusion across the row's select lines: A below S, Y between, B above SB."""
    width = MUX["w"]
    left, right = centre - width / 2, centre + width / 2
    rows = contact_rows(y0)
    top = rows[2] + STRIP / 2
    block.box("diff", left, y0, right, top)
    block.box("psdm", left - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    for yc in rows:
        block.cuts("licon", left + 0.06, yc - 0.085, right - 0.06, yc + 0.085, 0.17, 0.17)
        block.box("li1", left, yc - 0.085, right, yc + 0.085)
        block.cuts("mcon", left + 0.06, yc - 0.085, right - 0.06, yc + 0.085, 0.17, 0.19)
    ya, yy, yb = rows
    block.box("met1", min(a_x - 0.16, left), ya - 0.13, right, ya + 0.13)
    block.box("met1", left, yy - 0.13, right, yy + 0.13)
    block.box("met1", left, yb - 0.13, max(b_x + 0.16, right), yb + 0.13)
    for x, y in ((a_x, ya), (centre, yy), (b_x, yb)):
        via_stack(block, x, y)
    return ya, yy, yb


def poly_contact(block, x, y_low, y_high):
    """Poly pad from y_low to y_high with one contact up to a met2 landing."""
    yc = (y_low + y_high) / 2
    block.box("poly", x - 0.175, y_low, x + 0.175, y_high)
    block.box("licon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    block.box("npc", x - 0.185, yc - 0.185, x + 0.185, yc + 0.185)
    block.box("li1", x - 0.085, yc - 0.165, x + 0.085, yc + 0.165)
    block.box("mcon", x - 0.085, yc - 0.085, x + 0.085, yc + 0.085)
    block.box("via", x - 0.075, yc - 0.075, x + 0.075, yc + 0.075)
    block.box("met1", x - 0.16, yc - 0.16, x + 0.16, yc + 0.16)
    return yc


def tree(block, y_base, select_x, vdd_x):
    """Both trees, level by level; returns the pins of the selects, VDD and outputs, and the top of the tree."""
    length = MUX["l"]
    right_taps = tap_x(63)
    pins = []
    outputs = {}
    wires = []   # met2 from a child's output up to its parent
    for level in range(LEVELS):
        y0 = y_base + level * ROW_PITCH

        # well tap stripe below the row
        ty = y0 - 0.8
        x1, x2 = -0.6, right_taps + 0.6
        block.box("tap", x1, ty, x2, ty + 0.29)
        block.box("nsdm", x1 - 0.125, ty - 0.125, x2 + 0.125, ty + 0.415)
        block.box("li1", x1, ty + 0.06, x2, ty + 0.23)
        x = x1 + 0.2
        while x + 0.17 <= x2 - 0.12:
            block.box("licon", x, ty + 0.06, x + 0.17, ty + 0.23)
            block.box("mcon", x, ty + 0.06, x + 0.17, ty + 0.23)
            x += 1.0
        block.box("met1", vdd_x - 0.16, ty + 0.015, x2, ty + 0.275)
        block.box("via", vdd_x - 0.075, ty + 0.07, vdd_x + 0.075, ty + 0.22)
        pins.append(("VDD", vdd_x, ty + 0.145, "met2"))

        # select lines in poly across the row, contacts at the right end. Each line is ~70 kOhm end to end
        # into ~40 fF of gates, a few ns, which is harmless because the selects only move between codes.
        s_low, sb_low = y0 + STRIP, y0 + 2 * STRIP + length
        xs, xsb = select_x[level]
        block.box("poly", -0.6, s_low, xs + 0.175, s_low + length)
        block.box("poly", -0.6, sb_low, xsb + 0.175, sb_low + length)
        pins.append((f"S{level}", xs, poly_contact(block, xs, s_low + length - 0.35, s_low + length), "met2"))
        pins.append((f"SB{level}", xsb, poly_contact(block, xsb, sb_low, sb_low + 0.35), "met2"))

        for side in (0, 1):
            for index in range(2 ** (LEVELS - 1 - level)):
                centre = mux_centre(level, side, index)
                a_x, b_x = mux_inputs(level, side, index)
                ya, yy, yb = mux(block, centre, y0, a_x, b_x)
                if level == 0:
                    wires.append((a_x, None, ya))
                    wires.append((b_x, None, yb))
                else:
                    wires.append((a_x, outputs[(side, 2 * index)], ya))
                    wires.append((b_x, outputs[(side, 2 * index + 1)], yb))
                outputs[(side, index)] = yy
                if level == LEVELS - 1:
                    pins.append(("ON" if side == 0 else "OP", centre, yy, "met2"))
    for x, low, high in wires:
        low = 0.26 if low is None else low
        block.box("met2", x - 0.15, low - 0.16, x + 0.15, high + 0.16)

    # tap inputs on met3 at the bottom edge
    for side, name in ((0, "TN"), (1, "TP")):
        for k in range(32):
            x = tap_x(side * 32 + k)
            block.box("via2", x - 0.1, 0.2, x + 0.1, 0.4)
            block.box("met3", x - 0.3, 0.0, x + 0.3, 0.6)
            block.labels.append((f"{name}{k}", x, 0.3))

    top = y_base + (LEVELS - 1) * ROW_PITCH + contact_rows(0)[2] + STRIP / 2
    block.box("nwell", -1.0, y_base - 1.3, right_taps + 1.0, top + 0.4)
    return pins, top


# SELECT STAGES

def place_row(block, x, devices, kind, taken):
    """Devices of one row left to right, each moved on until its pins clear the verticals already taken."""
    for device in devices:
        p = device["params"]
        drain, gate, source, body = device["nodes"]
        right = p["l"] + 2 * 0.29
        while True:
            spots = ((gate, x - 0.75), (source, x + 0.15), (drain, x + right + 0.7), (body, x + right + 1.745))
            if all(clear(taken, net, px) for net, px in spots):
                break
            x += 0.25
        edge = mos(block, x, kind, p["w"], p["l"], 1, drain, gate, source, body, well=False)
        taken += [(pin[0], pin[1]) for pin in block.pins[-4:]]
        x = edge + 1.3
    return x


def clear(taken, net, x):
    """Outputs keep a wider berth: their pads share the top edge with the TRIM pads."""
    def apart(other, other_x):
        room = CLEAR + (0.15 if other in ("OP", "ON") or net in ("OP", "ON") else 0)
        return abs(other_x - x) >= room or (other == net and snap(other_x) == snap(x))
    return all(apart(other, other_x) for other, other_x in taken)


def stages(layout, taken):
    """MIMs spread over the tree first, then the NMOS and PMOS rows of the five select stages around their pins."""
    nrow, prow, caps = Block(layout, "nrow"), Block(layout, "prow"), Block(layout, "caps")
    pitch = tap_x(64) / LEVELS
    for k in range(LEVELS):
        device = stage_devices(f"XID{k}")["XC"]
        p = device["params"]
        top_net, bottom_net = device["nodes"]
        x = 2.0 + k * pitch
        while not (clear(taken, top_net, x + 1.5) and clear(taken, bottom_net, x + p["w"] - 0.9)):
            x += 0.25
        mim(caps, x, p["w"], p["l"], top_net, bottom_net)
        taken += [(pin[0], pin[1]) for pin in caps.pins[-2:]]
    x_n = x_p = 2.0
    for k in range(LEVELS):
        first = stage_devices(f"XIB{k}")
        delay = stage_devices(f"XID{k}")
        second = stage_devices(f"XIS{k}")
        x_n = place_row(nrow, x_n, [first["XN"], delay["XN"], delay["XNR"], second["XN"]], "n", taken)
        x_p = place_row(prow, max(x_p, x_n - 30), [first["XP"], delay["XP"], delay["XPR"], second["XP"]], "p", taken)
    return nrow, prow, caps


# ROUTING

def assemble():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("trim_tap")

    def box(name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        top.shapes(layout.layer(*LAYERS[name])).insert(db.DBox(x1, y1, x2, y2))

    # tree, selects entering at its right end (level 0 outermost)
    vdd_x = -1.5
    select_x = {}
    for level in range(LEVELS):
        base = tap_x(63) + 2.0 + (LEVELS - 1 - level) * 1.6
        select_x[level] = (base, base + 0.8)
    tree_block = Block(layout, "tree")
    tree_pins, tree_top = tree(tree_block, 1.5, select_x, vdd_x)
    top.insert(db.DCellInstArray(tree_block.cell.cell_index(), db.DTrans()))
    for net, x, y in tree_block.labels:
        label(layout, top, "met3", net, x, y)

    # outputs run straight up to the top edge
    taken = [(net, x) for net, x, y, layer in tree_pins if net in ("OP", "ON")]
    taken += [(net, x) for net, x, y, layer in tree_pins if net.startswith("S") or net == "VDD"]
    nrow, prow, caps = stages(layout, taken)

    # stack: MIMs over the tree, NMOS row, channel, PMOS row
    caps_y = 2.2
    n_y = max(caps_y + caps.cell.dbbox().top, tree_top) + 2.0 - nrow.cell.dbbox().bottom
    channel_low = n_y + nrow.cell.dbbox().top + 1.2
    pins = [(net, x, y, layer) for net, x, y, layer in tree_pins]
    pins += [(p[0], p[1], p[2] + caps_y, "met3") for p in caps.pins]
    pins += [(p[0], p[1], p[2] + n_y, "met1") for p in nrow.pins]
    top.insert(db.DCellInstArray(caps.cell.cell_index(), db.DTrans(0, caps_y)))
    top.insert(db.DCellInstArray(nrow.cell.cell_index(), db.DTrans(0, n_y)))

    left_edge = vdd_x - 1.0
    spans = {}
    for net, x, y, layer in pins + [(p[0], p[1], 0, "met1") for p in prow.pins]:
        if net in ("OP", "ON"):
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    for net in ("VDD", "VSS"):
        spans[net] = (left_edge, spans[net][1])
    tracks, count = pack(spans)
    track_y = {net: channel_low + 0.25 + index * TRACK_PITCH for net, index in tracks.items()}
    p_y = channel_low + count * TRACK_PITCH + 1.2 - prow.cell.dbbox().bottom
    top.insert(db.DCellInstArray(prow.cell.cell_index(), db.DTrans(0, p_y)))
    pins += [(p[0], p[1], p[2] + p_y, "met1") for p in prow.pins]
    nwell = prow.cell.dbbox()
    box("nwell", nwell.left - 0.3, p_y - 0.4, nwell.right + 0.3, p_y + 1.24)
    top_edge = p_y + prow.cell.dbbox().top + 1.0

    # ports at the top edge: outputs and the TRIM inputs (over their first inverter's PMOS gate)
    edge_pins = [(net, x) for net, x, y, layer in tree_pins if net in ("OP", "ON")]
    edge_pins += [(p[0], p[1]) for p in prow.pins if p[0].startswith("TRIM")]
    for net, x in edge_pins:
        pins.append((net, x, top_edge - 0.3, "met3"))
        box("met3", x - 0.2, top_edge - 0.6, x + 0.2, top_edge)
        label(layout, top, "met3", net, x, top_edge - 0.3)

    # verticals from every pin to its track (outputs to the edge)
    verticals = {}
    for net, x, y, layer in pins:
        x = snap(x)
        end = track_y.get(net, top_edge - 0.3)
        low, high = verticals.get((net, x), (end, end))
        verticals[(net, x)] = (min(low, y), max(high, y))
        if layer == "met1":
            box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
            box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        elif layer == "met3":
            box("via2", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
            box("met3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    for (net, x), (low, high) in verticals.items():
        box("met2", x - 0.15, low - 0.25, x + 0.15, high + 0.25)
        if net in track_y:
            box("via2", x - 0.1, track_y[net] - 0.1, x + 0.1, track_y[net] + 0.1)
    runs = sorted((x, low, high, net) for (net, x), (low, high) in verticals.items())
    for i, (x, low, high, net) in enumerate(runs):
        for other in runs[i + 1:]:
            if other[0] - x >= 0.6:
                break
            if other[3] != net and other[1] <= high + 0.5 and low <= other[2] + 0.5:
                raise SystemExit(f"verticals of {net} and {other[3]} collide at x={x:.2f}")
    for net, y in track_y.items():
        low, high = spans[net]
        box("met3", low - 0.25, y - 0.25, high + 0.25, y + 0.25)
    for net in ("VDD", "VSS"):
        label(layout, top, "met3", net, left_edge + 0.2, track_y[net])
    labelled = {shape.text.string for shape in top.shapes(layout.layer(*LAYERS["met3.label"])).each()}
    missing = sorted(set(PORTS) - labelled)
    assert not missing, f"ports not reached: {missing}"

    top.flatten(-1, True)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    area = top.dbbox()
    print(f"trim_tap: {area.width():.2f} x {area.height():.2f} um, {len(PORTS)} ports labelled, "
          f"taps at x = {tap_x(0):.2f} + {TAP_PITCH} k, y = 0")


if __name__ == "__main__":
    assemble()
