import os

import klayout.db as db

from devices import LAYERS, Block, label, mim, mos_chunks, pack, read_subcircuits, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "srf_sw.sp")
GDS = os.path.join(ROOT, "build", "gds", "srf_sw.gds")

TRACK_PITCH = 0.9    # met3 track 0.5 wide
LANE_PITCH = 0.8     # margin trunks, met2 0.3 wide
CHANNEL_GAP = 1.2

SUBCIRCUIT = read_subcircuits(NETLIST)["srf_sw"]
DEVICES = {d["name"]: d for d in SUBCIRCUIT["devices"]}
PORTS = SUBCIRCUIT["ports"]


# DRAWING

def substrate_tap(block, x0, height, net):
    """A p+ tap strip that ties the substrate under the cell to VSS."""
    block.box("tap", x0, 0, x0 + 0.29, height)
    block.box("psdm", x0 - 0.125, -0.125, x0 + 0.415, height + 0.125)
    cx = x0 + 0.145
    y = 0.12
    while y + 0.17 <= height - 0.12 + 1e-9:
        block.box("licon", cx - 0.085, y, cx + 0.085, y + 0.17)
        y += 0.34
    block.box("li1", cx - 0.085, -0.02, cx + 0.085, height + 0.02)
    y = 0.1
    while y + 0.17 <= height - 0.1 + 1e-9:
        block.box("mcon", cx - 0.085, y, cx + 0.085, y + 0.17)
        y += 0.36
    block.box("met1", x0, -1.0, x0 + 0.29, height - 0.03)
    block.pin(net, cx, -0.75)
    return x0 + 0.29


def lift(block, part, top):
    """Places a part's cell and pins in block with its top at top."""
    rise = snap(top - part.cell.dbbox().top)
    block.cell.insert(db.DCellInstArray(part.cell.cell_index(), db.DTrans(0, rise)))
    block.pins += [(net, px, snap(py + rise), layer, side) for net, px, py, layer, side in part.pins]


def switch_row(block):
    """The switch and a substrate tap level with the top of the hold capacitor, so that their pins stay short."""
    switch = DEVICES["XMS"]
    p = switch["params"]
    nf = int(p.get("nf", 1))
    wf = p["w"] / nf
    corner = Block(block.layout, "switch")
    # drawn source and drain exchanged: OUT on the drain bar, on the side of the capacitor
    drain, gate, source, body = switch["nodes"]
    x = mos_chunks(corner, 1.2, "p", wf, p["l"], nf, (source, gate, drain, body), True)
    x = substrate_tap(corner, x + 1.8, wf, "VSS")
    cap = DEVICES["XCH"]
    mim(block, x + 3.0, cap["params"]["w"], cap["params"]["l"], cap["nodes"][0], cap["nodes"][1])
    lift(block, corner, block.cell.dbbox().top)


# ROUTING

def channel_tracks(pins, reach, order):
    """One met3 track per net, top-down in the given order; reach extends a net's span to a margin."""
    spans = {}
    for net, x in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x, reach.get(net, x)), max(high, x, reach.get(net, x)))
    if order:
        nets = [net for net in order if net in spans] + sorted(set(spans) - set(order))
        return {net: index for index, net in enumerate(nets)}, spans, len(nets)
    tracks, count = pack(spans)
    return tracks, spans, count


def assemble(name, stack, ports, gds, order=(), right=()):
    """Stacks the rows top-down with a met3 channel above each; nets in several channels meet on met2 trunks."""
    layout = stack[0].layout
    top = layout.create_cell(name)

    def box(layer, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        top.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(x1, y1, x2, y2))

    channels = [[(pin, row) for row in stack[i:i + 1] for pin in row.pins] for i in range(len(stack))]
    seen = {}
    for pins in channels:
        for net in {pin[0] for pin, _ in pins}:
            seen[net] = seen.get(net, 0) + 1
    trunk_nets = sorted(net for net, count in seen.items() if count > 1)
    margin = min(0.0, min(row.cell.dbbox().left for row in stack)) - 2.0
    trunk_x = {net: margin - i * LANE_PITCH for i, net in enumerate(trunk_nets)}
    edge = margin - len(trunk_nets) * LANE_PITCH
    reach = dict(trunk_x)
    reach.update({net: edge for net in ports})
    far = max(row.cell.dbbox().right for row in stack) + 0.25
    reach.update({net: far for net in right})

    cursor, placed = 0.0, []
    for row, pins in zip(stack, channels):
        tracks, spans, count = channel_tracks([(pin[0], pin[1]) for pin, _ in pins], reach, order)
        top_y = cursor
        cursor -= count * TRACK_PITCH + 2 * CHANNEL_GAP
        extent = row.cell.dbbox()
        offset = cursor - extent.top
        top.insert(db.DCellInstArray(row.cell.cell_index(), db.DTrans(0, offset)))
        placed.append((top_y, tracks, spans, pins, offset))
        cursor = offset + extent.bottom

    track_y = {}
    for top_y, tracks, spans, pins, offset in placed:
        level = {net: top_y - CHANNEL_GAP - track * TRACK_PITCH - 0.25 for net, track in tracks.items()}
        for net, ty in level.items():
            low, high = spans[net]
            box("met3", low - 0.25, ty - 0.25, high + 0.25, ty + 0.25)
            track_y.setdefault(net, []).append((ty, high if net in right else low))
        runs = []
        for (net, x, y, layer, side), row in pins:
            py, ty = y + offset, level[net]
            box("met2", x - 0.15, min(py, ty) - 0.25, x + 0.15, max(py, ty) + 0.25)
            box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            if layer == "met1":
                box("via", x - 0.075, py - 0.075, x + 0.075, py + 0.075)
                box("met1", x - 0.16, py - 0.16, x + 0.16, py + 0.16)
            else:
                box("via2", x - 0.1, py - 0.1, x + 0.1, py + 0.1)
                box("met3", x - 0.2, py - 0.2, x + 0.2, py + 0.2)
            runs.append((x, min(py, ty), max(py, ty), net))
        runs.sort()
        for i, (x, low, high, net) in enumerate(runs):
            for other in runs[i + 1:]:
                if other[0] - x >= 0.6:
                    break
                if other[3] != net and other[1] <= high and low <= other[2]:
                    raise SystemExit(f"verticals of {net} and {other[3]} collide at x={x:.2f}")

    for net, x in trunk_x.items():
        ys = [ty for ty, _ in track_y[net]]
        box("met2", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
        for ty in ys:
            box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

    # ports on the left edge (those in right on the right), on their topmost track
    missing = sorted(set(ports) - set(track_y))
    assert not missing, f"ports not reached: {missing}"
    for net in ports:
        ty, low = track_y[net][0]
        label(layout, top, "met3", net, low, ty)

    top.flatten(-1, True)
    area = top.dbbox()
    top.transform(db.DTrans(-area.left, -area.bottom))
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    print(f"{name}: {area.width():.2f} x {area.height():.2f} um")
    for net in ports:
        ty, x = track_y[net][0]
        print(f"  {net}: met3 ({x - area.left:.2f}, {ty - area.bottom:.2f})")


def build():
    layout = db.Layout()
    layout.dbu = 0.001
    row = Block(layout, "row")
    switch_row(row)
    # OUT leaves on the right, on the track next to the row, and IN on the left, so that their wires never run
    # side by side: the coupling from IN is a held error
    assemble("srf_sw", [row], PORTS, GDS, order=("SRF", "VDD", "IN", "VSS", "OUT"), right=("OUT",))


if __name__ == "__main__":
    build()
