import math
import os
import sys

import klayout.db as db

from devices import LAYERS, Block, label, mos, read_subcircuits, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

FINGER = 4.0         # widest finger
TRACK_PITCH = 0.9    # met3 tracks 0.5 wide
TRACK_WIDTH = 0.5
ROW_GAP = 0.85       # device met1 to the nearest track centre
COLUMN_GAP = 0.75    # tap to the next column's gate li1
CENTRE_GAP = 1.4     # between the facing taps of the two halves
CLEARANCE = 0.45     # met2 verticals of different nets, centre to centre


# NETLIST

def switches(name):
    """The four transmission gates as (nmos, pmos, input, output), in column order.

    Columns run (A, YA) (B, YA) | (A, YB) (B, YB): the right half mirrors the left with A and B exchanged and
    YA and YB exchanged, so each output's two switches sit side by side on one half.
    """
    cell = read_subcircuits(os.path.join(ROOT, "ip", name + ".sp"))[name]
    a, b, ya, yb = cell["ports"][:4]
    gates = {}
    for device in cell["devices"]:
        drain, gate, source, body = device["nodes"]
        inputs = {drain, source} & {a, b}
        outputs = {drain, source} & {ya, yb}
        assert len(inputs) == 1 and len(outputs) == 1, f"{device['name']} is not an input-to-output switch"
        kind = "p" if "pfet" in device["model"] else "n"
        gates.setdefault((inputs.pop(), outputs.pop()), {})[kind] = device
    order = [(a, ya), (b, ya), (a, yb), (b, yb)]
    assert sorted(gates) == sorted(order), f"{name}: expected one switch per input and output"
    return cell["ports"], [(gates[key]["n"], gates[key]["p"], key[0], key[1]) for key in order]


def fingers(device):
    width = device["params"]["w"]
    count = math.ceil(width / FINGER - 1e-9)
    return count, snap(width / count)


# DRAWING

def device_block(layout, name, device, kind, channel_top, channel_bottom):
    """One device at the origin; channel_top is the net on the top bar, channel_bottom on the bottom bar."""
    count, width = fingers(device)
    gate, body = device["nodes"][1], device["nodes"][3]
    block = Block(layout, name)
    edge = mos(block, 0, kind, width, device["params"]["l"], count, channel_bottom, gate, channel_top, body, well=False)
    return block, edge, width


def place(layout, top, block, trans, pins):
    top.insert(db.DCellInstArray(block.cell.cell_index(), trans))
    for net, x, y, metal, side in block.pins:
        point = trans * db.DPoint(x, y)
        pins.append((net, snap(point.x), snap(point.y)))


def draw(name):
    ports, columns = switches(name)
    a, b, ya, yb, p1, p1b, p2, p2b, vdd, vss = ports
    gds = os.path.join(ROOT, "build", "gds", name + ".gds")

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    shapes = lambda layer: top.shapes(layout.layer(*LAYERS[layer]))

    def box(layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        shapes(layer).insert(db.DBox(x1, y1, x2, y2))

    # rows, bottom up: outputs, VSS, NMOS, phase straps, PMOS (mirrored in y), VDD, inputs
    n_width = fingers(columns[0][0])[1]
    p_width = fingers(columns[0][1])[1]
    y_output = 0.0
    y_vss = y_output + TRACK_PITCH
    n_origin = y_vss + ROW_GAP + 1.0
    straps = [p1, p2, p2b, p1b]
    strap_y = {net: n_origin + n_width + 1.45 + ROW_GAP + i * TRACK_PITCH for i, net in enumerate(straps)}
    p_origin = strap_y[p1b] + ROW_GAP + p_width + 1.45
    y_vdd = p_origin + 1.0 + ROW_GAP
    input_y = {b: y_vdd + TRACK_PITCH, a: y_vdd + 2 * TRACK_PITCH}
    track_y = {vss: y_vss, vdd: y_vdd, ya: y_output, yb: y_output, **strap_y, **input_y}

    # one column: the NMOS at x = 0, the PMOS shifted until no two verticals of the column collide
    def column(offset, probe):
        nmos, pmos, source, drain = columns[0]
        pins = []
        for kind, device, trans, upper, lower in (
                ("n", nmos, db.DTrans(0, n_origin), source, drain),
                ("p", pmos, db.DTrans(db.DTrans.M0, offset, p_origin), drain, source)):
            block, _, _ = device_block(probe, f"{kind}{len(probe.top_cells())}", device, kind, upper, lower)
            for net, x, y, metal, side in block.pins:
                point = trans * db.DPoint(x, y)
                pins.append((net, point.x, point.y))
        return pins

    def verticals(pins):
        return [(x, min(y, track_y[net]) - 0.25, max(y, track_y[net]) + 0.25, net) for net, x, y in pins]

    def collisions(runs):
        runs = sorted(runs)
        found = []
        for i, (x, low, high, net) in enumerate(runs):
            for other in runs[i + 1:]:
                if other[0] - x >= CLEARANCE - 1e-6:
                    break
                if other[3] != net and other[1] <= high + 0.14 and low <= other[2] + 0.14:
                    found.append((net, other[3], round(x, 3)))
        return found

    probe = db.Layout()
    candidates = [sign * step * 0.05 for step in range(200) for sign in (1, -1)]
    offset = next((snap(c) for c in candidates if not collisions(verticals(column(c, probe)))), None)
    assert offset is not None, "no PMOS offset clears the column's verticals"

    # four columns, the right two mirroring the left two about the centre line
    blocks = [(device_block(layout, f"{name}_n{i}", nmos, "n", source, drain),
               device_block(layout, f"{name}_p{i}", pmos, "p", drain, source))
              for i, (nmos, pmos, source, drain) in enumerate(columns)]
    reach_left = min(0.0, offset) - 1.05
    reach_right = max(blocks[0][0][1], offset + blocks[0][1][1])
    origins = [-reach_left, -reach_left + reach_right - reach_left + COLUMN_GAP]
    centre = origins[1] + reach_right + CENTRE_GAP / 2
    pins = []
    for index, ((n_block, _, _), (p_block, _, _)) in enumerate(blocks):
        if index < 2:
            column_trans = db.DTrans(origins[index], 0)
        else:
            column_trans = db.DTrans(db.DTrans.M90, 2 * centre - origins[3 - index], 0)
        place(layout, top, n_block, column_trans * db.DTrans(0, n_origin), pins)
        place(layout, top, p_block, column_trans * db.DTrans(db.DTrans.M0, offset, p_origin), pins)

    clashes = collisions(verticals(pins))
    if clashes:
        raise SystemExit(f"{name}: verticals collide: {clashes}")

    # one n-well over the PMOS row, from the outer gate contacts' inner edge
    devices = top.dbbox()
    box("nwell", devices.left + 0.65, p_origin - p_width - 0.4, devices.right - 0.65, p_origin + 0.4)

    # verticals on met2, from each device pin to its track
    for net, x, y in pins:
        target = track_y[net]
        box("met2", x - 0.15, min(y, target) - 0.25, x + 0.15, max(y, target) + 0.25)
        box("via", x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        box("met1", x - 0.16, y - 0.16, x + 0.16, y + 0.16)
        box("via2", x - 0.1, target - 0.1, x + 0.1, target + 0.1)

    # tracks on met3: straps and supplies across the cell, inputs and outputs over their own pins
    left, right = devices.left - 1.0, devices.right + 1.0
    spans = {}
    for net, x, y in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    half = TRACK_WIDTH / 2
    for net in straps + [vdd, vss]:
        box("met3", left, track_y[net] - half, right, track_y[net] + half)
        label(layout, top, "met3", net, left + 0.3, track_y[net])
    for net, end in ((a, "left"), (b, "right"), (ya, "left"), (yb, "right")):
        low, high = spans[net]
        box("met3", low - 0.25, track_y[net] - half, high + 0.25, track_y[net] + half)
        label(layout, top, "met3", net, low if end == "left" else high, track_y[net])

    top.flatten(-1, True)
    corner = top.dbbox().p1
    top.transform(db.DTrans(-corner.x, -corner.y))
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    area = top.dbbox()
    print(f"{name}: {area.width():.2f} x {area.height():.2f} um, PMOS offset {offset:.2f} um, {len(ports)} ports labelled")


if __name__ == "__main__":
    draw(sys.argv[1] if len(sys.argv) > 1 else "chopper_in")
