import os

import klayout.db as db

from devices import Block, mim, mos, mos_chunks, read_subcircuits, resistor
from srf_sw import assemble, lift

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
NETLIST = os.path.join(ROOT, "ip", "srf_buf.sp")
GDS = os.path.join(ROOT, "build", "gds", "srf_buf.gds")

SUBCIRCUIT = read_subcircuits(NETLIST)["srf_buf"]
DEVICES = {d["name"]: d for d in SUBCIRCUIT["devices"]}
PORTS = SUBCIRCUIT["ports"]


# DRAWING

def finger(name):
    p = DEVICES[name]["params"]
    nf = int(p.get("nf", 1))
    return p["w"] / nf, p["l"], nf


def mos_device(block, x0, name, well=True):
    device = DEVICES[name]
    wf, length, nf = finger(name)
    kind = "p" if "pfet" in device["model"] else "n"
    return mos_chunks(block, x0, kind, wf, length, nf, device["nodes"], well)


def interleave(block, x0, first, second, size, well=True):
    """Two like devices in chunks of size fingers, A B B A A B B A ...: one centroid, alike surroundings."""
    wf, length, nf = finger(first)
    assert finger(second) == (wf, length, nf) and nf % (2 * size) == 0, f"{first} and {second} must stay alike"
    kind = "p" if "pfet" in DEVICES[first]["model"] else "n"
    x = x0
    for index in range(2 * nf // size):
        name = first if index % 4 in (0, 3) else second
        x = mos(block, x + 1.2, kind, wf, length, size, *DEVICES[name]["nodes"], well=well) + 0.6
    return x


def input_pair(block):
    """The pair, then the resistor and both capacitors beside it, all level at the top for short pins."""
    pair = Block(block.layout, "pair_devices")
    x = interleave(pair, 0.0, "XM1", "XM2", 2)
    rest = Block(block.layout, "pair_passives")
    passives(rest, x + 2.0)
    top = max(part.cell.dbbox().top for part in (pair, rest))
    for part in (pair, rest):
        lift(block, part, top)


def pmos_row(block):
    """One n-well: cascode, mirror diode, the top sources interleaved, cascode."""
    x = mos_device(block, 1.2, "XMC1", well=False) + 0.6
    x = mos_device(block, x + 1.2, "XMA", well=False) + 0.6
    x = interleave(block, x, "XMS1", "XMS2", 4, well=False)
    x = mos_device(block, x + 1.2, "XMC2", well=False) + 0.6
    height = max(finger(n)[0] for n in ("XMC1", "XMS1", "XMA"))
    block.box("nwell", 0.05, -0.4, x - 0.2, height + 0.4)


def nmos_row(block):
    x = mos_device(block, 1.2, "XMN1C") + 0.6
    x = interleave(block, x, "XMN1", "XMN2", 1)
    x = mos_device(block, x + 1.2, "XMN2C") + 0.6
    for name in ("XMB0", "XMBS", "XMT"):
        x = mos_device(block, x + 1.2, name) + 0.6


def passives(block, x0):
    res = DEVICES["XRLS"]
    a, b, _ = res["nodes"]
    resistors = Block(block.layout, "resistor")
    x = resistor(resistors, x0 + 1.0, res["params"]["w"], res["params"]["l"], a, b) + 0.6
    for name in ("XCC", "XCIN"):
        cap = DEVICES[name]
        x = mim(block, x + 2.0, cap["params"]["w"], cap["params"]["l"], cap["nodes"][0], cap["nodes"][1])
    lift(block, resistors, block.cell.dbbox().top)


# ASSEMBLY (rows and channels as in srf_sw)

def build():
    layout = db.Layout()
    layout.dbu = 0.001
    rows = []
    for name, draw in (("pmos", pmos_row), ("pair", input_pair), ("nmos", nmos_row)):
        block = Block(layout, name)
        draw(block)
        rows.append(block)
    assemble("srf_buf", rows, PORTS, GDS)


if __name__ == "__main__":
    build()
