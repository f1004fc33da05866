import os

import klayout.db as db

from devices import LAYERS, Block, cover, label, mim, mos, mos_chunks, pack, read_subcircuits, resistor, resistor_unit, snap

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "ina_core.sp")
GDS = os.path.join(ROOT, "build", "gds", "ina_core.gds")

TRACK_PITCH = 0.9    # met3 track 0.5 wide
LANE_PITCH = 0.8     # margin trunks, met2 0.3 wide
CHANNEL_GAP = 1.2


SUBCIRCUITS = read_subcircuits(NETLIST)
CORE = {d["name"]: d for d in SUBCIRCUITS["ina_core"]["devices"]}
PORTS = SUBCIRCUITS["ina_core"]["ports"]
UNIT = SUBCIRCUITS["ina_core_ru"]["devices"][0]["params"]


# DRAWING

def deep_well_follower(block, x0, device, supply):
    """nfet in its own p-well over deep n-well, body tied to the source."""
    p = device["params"]
    drain, gate, source, body = device["nodes"]
    nf = int(p.get("nf", 1))
    start = x0 + 2.2
    edge = mos(block, start, "n", p["w"] / nf, p["l"], nf, drain, gate, source, body)
    wf = p["w"] / nf
    hole = (start - 0.5, -0.5, edge + 0.5, wf + 0.5)
    block.box("dnwell", hole[0] - 1.1, hole[1] - 1.1, hole[2] + 1.1, hole[3] + 1.1)
    outer = (hole[0] - 1.6, hole[1] - 1.6, hole[2] + 1.6, hole[3] + 1.6)
    for box in ((outer[0], outer[1], outer[2], hole[1]), (outer[0], hole[3], outer[2], outer[3]),
                (outer[0], hole[1], hole[0], hole[3]), (hole[2], hole[1], outer[2], hole[3])):
        block.box("nwell", *box)
    # ring contact along the bottom side
    ty = hole[1] - 1.1
    block.box("tap", hole[0], ty, hole[2] + 1.0, ty + 0.29)
    block.box("nsdm", hole[0] - 0.125, ty - 0.125, hole[2] + 1.125, ty + 0.415)
    block.cuts("licon", hole[0] + 0.12, ty + 0.06, hole[2] + 0.88, ty + 0.23, 0.17, 0.17)
    block.box("li1", hole[0], ty + 0.06, hole[2] + 1.0, ty + 0.23)
    block.cuts("mcon", hole[0] + 0.1, ty + 0.06, hole[2] + 0.9, ty + 0.23, 0.17, 0.19)
    block.box("met1", hole[0], ty, hole[2] + 1.0, ty + 0.29)
    block.box("met1", hole[2] + 0.5, ty, hole[2] + 1.0, ty + 0.6)
    block.pin(supply, hole[2] + 0.75, ty + 0.35)
    return outer[2]


def mos_device(block, x0, name, well=True):
    device = CORE[name]
    p = device["params"]
    nf = int(p.get("nf", 1))
    kind = "p" if "pfet" in device["model"] else "n"
    return mos_chunks(block, x0, kind, p["w"] / nf, p["l"], nf, device["nodes"], well)


def mos_half(block, x0, name):
    """Half the fingers of a device (the other half sits in the mirrored well)."""
    device = CORE[name]
    p = device["params"]
    nf = int(p["nf"])
    return mos_chunks(block, x0, "p", p["w"] / nf, p["l"], nf // 2, device["nodes"], False)


# GAIN STRING ARRAY

def half_resistors():
    """Plain res_high_po devices of both halves, with the instance's nets."""
    found = []
    ports = SUBCIRCUITS["ina_core_half"]["ports"]
    for side in ("P", "N"):
        rename = dict(zip(ports, CORE["XH" + side]["nodes"]))
        for device in SUBCIRCUITS["ina_core_half"]["devices"]:
            if device["model"] == "sky130_fd_pr__res_high_po":
                nodes = [rename.get(n, side + "_" + n) for n in device["nodes"]]
                found.append({"name": "XH" + side + device["name"], "nodes": nodes,
                              "model": device["model"], "params": device["params"]})
    return found


def half_chain(side):
    """Units of one RL2 half in string order, as (name, node_a, node_b)."""
    ports = SUBCIRCUITS["ina_core_half"]["ports"]
    instance = CORE["XH" + side]["nodes"]
    rename = dict(zip(ports, instance))
    chain = []
    for device in SUBCIRCUITS["ina_core_half"]["devices"]:
        if device["model"] != "ina_core_ru":
            continue
        a, b = device["nodes"][:2]
        chain.append((side + device["name"], rename.get(a, side + "_" + a), rename.get(b, side + "_" + b)))
    order = [f"{side}XM{i}" for i in range(1, 34)] + [f"{side}XH1", f"{side}XH2"]
    order += [f"{side}XT{i}" for i in range(1, 32)] + [f"{side}XS{i}" for i in range(6, 0, -1)]
    lookup = {c[0]: c for c in chain}
    assert sorted(order) == sorted(lookup), "ina_core_half changed: update the unit order"
    return [lookup[n] for n in order]


def array_rows():
    """Two rows: blocks of the P and N halves alternate, RL1 units spread symmetrically, dummies at the ends."""
    p_units, n_units = half_chain("P"), half_chain("N")
    rl1 = [(d["name"], d["nodes"][0], d["nodes"][1]) for d in CORE.values() if d["model"] == "ina_core_ru"]
    size = len(p_units) // 4
    p_blocks = [p_units[i * size:(i + 1) * size] for i in range(4)]
    n_blocks = [n_units[i * size:(i + 1) * size] for i in range(4)]
    dummy = ("DUMMY", "VSS", "VSS")
    top = [dummy] + p_blocks[0] + [rl1[0]] + n_blocks[0] + [rl1[1], rl1[2]] + p_blocks[1] + [rl1[3]] + n_blocks[1] + [dummy]
    bottom = [dummy] + n_blocks[2] + [rl1[4]] + p_blocks[2] + [rl1[5], rl1[6]] + n_blocks[3] + [rl1[7]] + p_blocks[3] + [dummy]
    return top, bottom


def orient(units):
    """Meander: a unit keeps a node shared with its neighbour on the same side."""
    placed, previous = [], {}
    for name, a, b in units:
        if a in previous:
            up, down = (a, b) if previous[a] == "up" else (b, a)
        elif b in previous:
            up, down = (b, a) if previous[b] == "up" else (a, b)
        else:
            up, down = a, b
        placed.append((name, up, down))
        previous = {down: "down", up: "up"}
    return placed


def array_row(block, units):
    """Draws one row; straps same-net heads of neighbours; returns the head groups per side."""
    width, length = UNIT["w"], UNIT["l"]
    pitch = width + 0.6
    placed = orient(units)
    heads = []
    for i, (name, up, down) in enumerate(placed):
        bottom, top = resistor_unit(block, i * pitch, 0, width, length)
        heads.append((up, top, down, bottom))
    groups = []
    for side in ("up", "down"):
        run = []
        for i, (up, top, down, bottom) in enumerate(heads):
            net, centre = (up, top) if side == "up" else (down, bottom)
            if run and run[-1][0] == net:
                run.append((net, centre))
            else:
                if run:
                    groups.append((side, run))
                run = [(net, centre)]
        groups.append((side, run))
    for side, run in groups:
        if len(run) > 1:
            y = run[0][1][1]
            block.box("met1", run[0][1][0], y - 1.0, run[-1][1][0], y + 1.0)
    return groups


# FLOORPLAN

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ina_core")

    # gain string: two rows of units
    top_units, bottom_units = array_rows()
    unit_height = 2 * 2.08 + UNIT["l"]
    row_a = Block(layout, "string_a")
    row_b = Block(layout, "string_b")
    groups_a = array_row(row_a, top_units)
    groups_b = array_row(row_b, bottom_units)
    count = {}
    for groups in (groups_a, groups_b):
        for side, run in groups:
            count[run[0][0]] = count.get(run[0][0], 0) + 1
    # nets that leave the string: devices outside it, the F-end links and the dummies
    routed = {"VSS"}
    for device in list(CORE.values()) + half_resistors():
        if device["model"] != "ina_core_ru" and not device["name"] in ("XHP", "XHN"):
            routed.update(device["nodes"])
    width = UNIT["w"]
    for block, groups in ((row_a, groups_a), (row_b, groups_b)):
        for side, run in groups:
            net = run[0][0]
            x, y = run[0][1]
            if count[net] > 1 or net in routed:
                block.pin(net, x + (-0.7 if side == "up" else 0.7), y, side=side)
            else:
                block.labels.append((net, x, y))
        cover(block, -0.6, -0.3, len(top_units) * (width + 0.6), unit_height + 0.3)

    # input quad: wells A B B A, each input with its own drain-hold device
    quad = Block(layout, "inputs")
    x = 0.0
    wf = CORE["XMIP"]["params"]["w"] / CORE["XMIP"]["params"]["nf"]
    for wells in (("XMIP", "XMHP"), ("XMIN", "XMHN"), ("XMHN", "XMIN"), ("XMHP", "XMIP")):
        start = x
        for name in wells:
            x = mos_half(quad, x + 1.2, name) + 0.6
        quad.box("nwell", start + 0.05, -0.4, x - 0.2, wf + 0.4)
        x += 1.6
    # VDD well: source-side sources, reference diodes, CMFB load
    start = x
    for name in ("XPSP", "XPSB", "XPCB", "XPCC", "XPCA", "XPSN"):
        x = mos_device(quad, x + 1.2, name, well=False) + 0.6
    quad.box("nwell", start + 0.05, -0.4, x - 0.2, 10.4)

    # NMOS row: tails, cascodes, feedback devices, references, CMFB amplifier, followers
    nmos = Block(layout, "nmos")
    x = 0.0
    for name in ("XNTP", "XNCP", "XMFP", "XNSP", "XNB0", "XNCB", "XNCB2", "XNCA", "XNCT", "XNCC",
                 "XNSN", "XMFN", "XNCN", "XNTN"):
        x = mos_device(nmos, x + 1.2, name) + 0.6
    for name in ("XNFP", "XNFN"):
        x = deep_well_follower(nmos, x + 4.0, CORE[name], "VDD") + 4.0

    # passives: degeneration and sense resistors, the F-end links, MIMs
    passive = Block(layout, "passives")
    x = 0.0
    resistors = [d for d in CORE.values() if d["model"] == "sky130_fd_pr__res_high_po"] + half_resistors()
    for device in resistors:
        a, b_, _ = device["nodes"]
        x = resistor(passive, x + 1.0, device["params"]["w"], device["params"]["l"], a, b_) + 0.6
    for name in ("XCCP", "XCCN", "XCCM"):
        device = CORE[name]
        x = mim(passive, x + 2.0, device["params"]["w"], device["params"]["l"], device["nodes"][0],
                device["nodes"][1]) + 1.0

    # stack: channel, row, channel, row ... (rows as (block, pins up to the channel above, pins down))
    # the string's lower pins and the inputs' pins get channels of their own
    spacer = Block(layout, "spacer")
    stack = [row_a, row_b, spacer, quad, nmos, passive]
    return layout, top, stack


def channel_tracks(pins, trunk_x):
    """One met3 track per net (interval packing); pins are (net, x, y); trunked nets reach the margin."""
    spans = {}
    for net, x, y in pins:
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x, trunk_x.get(net, x)), max(high, x))
    tracks, count = pack(spans)
    return tracks, spans, count


def assemble():
    layout, top, stack = build()
    shapes = lambda name: top.shapes(layout.layer(*LAYERS[name]))

    def box(name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        shapes(name).insert(db.DBox(x1, y1, x2, y2))

    # channels between rows: the channel above a row takes its "up" pins, below its "down" pins
    # build top-down: channel 0 above row 0, channel i between row i-1 and row i, last below nothing
    boundaries = []
    for i in range(len(stack) + 1):
        pins = []
        if i < len(stack):
            pins += [(p, stack[i], "up") for p in stack[i].pins if p[4] == "up"]
        if i > 0:
            pins += [(p, stack[i - 1], "down") for p in stack[i - 1].pins if p[4] == "down"]
        boundaries.append(pins)

    # global trunks in the left margin for nets found in more than one channel
    seen = {}
    for pins in boundaries:
        for net in {p[0][0] for p in pins}:
            seen[net] = seen.get(net, 0) + 1
    trunk_nets = sorted(n for n, count in seen.items() if count > 1)
    margin = min(0.0, min(b.cell.dbbox().left for b in stack if not b.cell.is_empty())) - 2.0
    trunk_x = {net: margin - i * LANE_PITCH for i, net in enumerate(trunk_nets)}

    cursor = 0.0
    channel_y = []
    row_y = []
    for i in range(len(stack) + 1):
        pins = boundaries[i]
        tracks, spans, count = channel_tracks([(p[0][0], p[0][1], 0) for p in pins], trunk_x)
        height = count * TRACK_PITCH + 2 * CHANNEL_GAP
        channel_y.append((cursor, tracks, spans, pins))
        cursor -= height
        if i < len(stack):
            block = stack[i]
            extent = block.cell.dbbox()
            if extent.empty():
                extent = db.DBox(0, 0, 0, 0)
            top_of_row = cursor
            offset = top_of_row - extent.top
            row_y.append(offset)
            top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(0, offset)))
            cursor = offset + extent.bottom - 0.0

    track_y = {}

    for index, (top_y, tracks, spans, pins) in enumerate(channel_y):
        for net, track in tracks.items():
            ty = top_y - CHANNEL_GAP - track * TRACK_PITCH - 0.25
            low, high = spans[net]
            box("met3", low - 0.25, ty - 0.25, high + 0.25, ty + 0.25)
            track_y.setdefault(net, []).append(ty)
        for (net, x, y, layer, side), block, direction in pins:
            row = stack.index(block)
            py = y + row_y[row]
            ty = top_y - CHANNEL_GAP - tracks[net] * TRACK_PITCH - 0.25
            box("met2", x - 0.15, min(py, ty) - 0.25, x + 0.15, max(py, ty) + 0.25)
            box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)
            if layer == "met1":
                box("via", x - 0.075, py - 0.075, x + 0.075, py + 0.075)
                box("met1", x - 0.16, py - 0.16, x + 0.16, py + 0.16)
            else:
                box("via2", x - 0.1, py - 0.1, x + 0.1, py + 0.1)
                box("met3", x - 0.2, py - 0.2, x + 0.2, py + 0.2)
    for index, (top_y, tracks, spans, pins) in enumerate(channel_y):
        runs = []
        for (net, x, y, layer, side), block, direction in pins:
            py = y + row_y[stack.index(block)]
            ty = top_y - CHANNEL_GAP - tracks[net] * TRACK_PITCH - 0.25
            runs.append((x, min(py, ty), max(py, ty), net))
        runs.sort()
        for i, (x, low, high, net) in enumerate(runs):
            for other in runs[i + 1:]:
                if other[0] - x >= 0.6:
                    break
                if other[3] != net and other[1] <= high and low <= other[2]:
                    raise SystemExit(f"verticals of {net} and {other[3]} collide at x={x:.2f}")

    for net, x in trunk_x.items():
        ys = track_y[net]
        box("met2", x - 0.15, min(ys) - 0.25, x + 0.15, max(ys) + 0.25)
        for ty in ys:
            box("via2", x - 0.1, ty - 0.1, x + 0.1, ty + 0.1)

    # port labels: on a track where the net has one, else on its strap
    labelled = set()
    for net, ys in track_y.items():
        if net in PORTS:
            index = [i for i, c in enumerate(channel_y) if net in c[1]][0]
            top_y, tracks, spans, pins = channel_y[index]
            ty = ys[0]
            x = spans[net][0] if net not in trunk_x else trunk_x[net]
            label(layout, top, "met3", net, x, ty)
            labelled.add(net)
    for row, block in enumerate(stack):
        for net, x, y in block.labels:
            if net in PORTS and net not in labelled:
                label(layout, top, "met1", net, x, y + row_y[row])
                labelled.add(net)
    missing = sorted(set(PORTS) - labelled)
    assert not missing, f"ports not reached: {missing}"

    top.flatten(-1, True)
    os.makedirs(os.path.dirname(GDS), exist_ok=True)
    layout.write(GDS)
    area = top.dbbox()
    print(f"ina_core: {area.width():.1f} x {area.height():.1f} um, {len(PORTS)} ports labelled")




if __name__ == "__main__":
    assemble()
