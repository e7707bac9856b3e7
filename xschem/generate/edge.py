"""Edge detector leaf schematics: the flip-flop, the XOR and the edge detector around them."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Sheet  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
SHEETS = sys.argv[1] if len(sys.argv) > 1 else os.path.join(HERE, "..")


def flip_flop():
    vdd, lane, ckp_top, ckn_top, top, middle, bottom, back, ckn_bottom, ckp_bottom, vss = \
        0, 40, 70, 100, 200, 260, 320, 440, 470, 500, 540
    d = Sheet("edge.py", "vddd", vdd, vss)

    def clocked(names, x, left, right, drains, gates):
        """A pass gate with its gates on the clock buses."""
        buses = {("ckp", "top"): ckp_top, ("ckn", "top"): ckn_top, ("ckp", "bottom"): ckp_bottom, ("ckn", "bottom"): ckn_bottom}
        into, out, p_gate, n_gate = d.pass_gate(names, x, middle, left, right, drains, gates)
        d.wire(gates[0], p_gate, (x, buses[gates[0], "top"]))
        d.wire(gates[1], n_gate, (x, buses[gates[1], "bottom"]))
        return into, out

    # local clock pair
    clk_in, ckn_out = d.inverter(("M1", "M2"), 120, top, bottom, "clk", "ckn")
    ckn_in, ckp_out = d.inverter(("M3", "M4"), 360, top, bottom, "ckn", "ckp")
    d.wire("clk", (0, middle), clk_in)
    d.port("ipin", "clk", 0, middle)
    d.wire("ckn", ckn_out, ckn_in)
    d.wire("ckn", (270, ckn_top), (270, middle), (270, ckn_bottom))
    d.wire("ckp", ckp_out, (510, middle))
    d.wire("ckp", (510, ckp_top), (510, ckp_bottom))
    d.wire("ckp", (510, ckp_top), (1940, ckp_top))
    d.wire("ckn", (270, ckn_top), (1380, ckn_top))
    d.wire("ckn", (270, ckn_bottom), (1940, ckn_bottom))
    d.wire("ckp", (510, ckp_bottom), (1380, ckp_bottom))
    d.text("local clock pair", 60, -60)

    def latch(x, names, source, source_path, node, out, back_net, clocks):
        """A pass gate into node, two inverters to out and back_net, and a feedback pass gate on the other
        clock phase, so the latch is open while its input gate conducts."""
        into, gate_out = clocked(names[0], x, source, node, (node, source), clocks)
        d.wire(source, *source_path, into)
        node_in, out_drive = d.inverter(names[1], x + 160, top, bottom, node, out)
        d.wire(node, gate_out, node_in)
        out_in, back_drive = d.inverter(names[2], x + 400, top, bottom, out, back_net)
        d.wire(out, out_drive, out_in)
        into, gate_out = clocked(names[3], x + 560, back_net, node, (node, back_net), clocks[::-1])
        d.wire(back_net, back_drive, into)
        d.wire(node, gate_out, (x + 620, middle), (x + 620, back), (x + 80, back), (x + 80, middle))

    # master and slave, the same latch on opposite clock phases
    d.port("ipin", "d", 0, lane)
    latch(620, (("M5", "M6"), ("M7", "M8"), ("M9", "M10"), ("M11", "M12")), "d", [(0, lane), (570, lane), (570, middle)],
          "m", "mb", "mf", ("ckp", "ckn"))
    d.text("master, open while clk is low", 560, -60)
    latch(1380, (("M13", "M14"), ("M15", "M16"), ("M17", "M18"), ("M19", "M20")), "mb",
          [(930, middle), (930, lane), (1320, lane), (1320, middle)], "s", "q", "sf", ("ckn", "ckp"))
    d.wire("q", (1690, middle), (1690, lane), (2100, lane), (2100, middle))
    d.port("opin", "q", 2100, middle)
    d.text("slave, open while clk is high", 1300, -60)
    d.text("gated feedback, so the loops never fight a write", 1080, vss + 40)

    # rails
    d.wire("vddd", (0, vdd), (2020, vdd))
    d.wire("vss", (0, vss), (2020, vss))
    d.port("iopin", "vddd", 0, vdd)
    d.port("iopin", "vss", 0, vss)
    d.text("every device at minimum width (nmos 0.15u, pmos 0.3u): the clock nets dominate vddd power,", 0, -120)
    d.text("and a 62.5 ns period leaves ample margin for the slow edges", 0, -100)
    d.write(os.path.join(SHEETS, "qt_dff.sch"), order=("vddd", "vss", "d", "clk", "q"))


def xor():
    vdd, lane_a, p1, up, p2, out, n1, n2, lane_b, lane_an, lane_bn, vss = \
        0, 50, 140, 200, 260, 330, 400, 520, 590, 620, 650, 700
    d = Sheet("edge.py", "vddd", vdd, vss)

    # input inverters
    a_in, an_out = d.inverter(("M1", "M2"), 200, p2, n1, "a", "an")
    b_in, bn_out = d.inverter(("M3", "M4"), 460, p2, n1, "b", "bn")
    d.text("input inverters,", 140, -70)
    d.text("minimum width", 140, -50)

    # inputs and their complements on vertical buses between the two halves of the gate
    bus = {"a": 820, "b": 850, "an": 880, "bn": 910}
    d.wire("a", (0, out), a_in)
    d.wire("a", (100, out), (100, lane_a), (bus["a"], lane_a), (bus["a"], n1))
    d.wire("b", (0, lane_b), (bus["b"], lane_b), (bus["b"], p1))
    d.wire("b", (380, lane_b), (380, out), b_in)
    d.wire("an", an_out, (350, out), (350, lane_an), (bus["an"], lane_an), (bus["an"], p2))
    d.wire("bn", bn_out, (600, out), (600, lane_bn), (bus["bn"], lane_bn), (bus["bn"], p2))
    d.port("ipin", "a", 0, out)
    d.port("ipin", "b", 0, lane_b)

    # complementary gate: the left half faces the buses, so every gate tap is short
    left, right = 760, 980
    wide_p, wide_n = ("0.6u", "0.13u"), ("0.3u", "0.13u")
    m5 = d.device("pmos", "M5", left, p1, dict(d="up", g="a", s="vddd"), wide_p, flip=1)
    m6 = d.device("pmos", "M6", right, p1, dict(d="up", g="b", s="vddd"), wide_p)
    m7 = d.device("pmos", "M7", left, p2, dict(d="y", g="an", s="up"), wide_p, flip=1)
    m8 = d.device("pmos", "M8", right, p2, dict(d="y", g="bn", s="up"), wide_p)
    m9 = d.device("nmos", "M9", left, n1, dict(d="y", g="a", s="dn1"), wide_n, flip=1)
    m10 = d.device("nmos", "M10", left, n2, dict(d="dn1", g="b", s="vss"), wide_n, flip=1)
    m11 = d.device("nmos", "M11", right, n1, dict(d="y", g="an", s="dn2"), wide_n)
    m12 = d.device("nmos", "M12", right, n2, dict(d="dn2", g="bn", s="vss"), wide_n)
    for device, net in ((m5, "a"), (m7, "an"), (m9, "a"), (m10, "b")):
        d.wire(net, device["g"], (bus[net], device["g"][1]))
    for device, net in ((m6, "b"), (m8, "bn"), (m11, "an"), (m12, "bn")):
        d.wire(net, (bus[net], device["g"][1]), device["g"])
    for device in (m5, m6, m10, m12):
        d.rail(device["s"])
    d.wire("up", m5["d"], m7["s"])
    d.wire("up", m6["d"], m8["s"])
    d.wire("up", (left - 20, up), (right + 20, up))
    d.wire("dn1", m9["s"], m10["d"])
    d.wire("dn2", m11["s"], m12["d"])
    d.wire("y", m7["d"], m9["d"])
    d.wire("y", m8["d"], m11["d"])
    d.wire("y", (left - 20, out), (right + 20, out), (1180, out))
    d.port("opin", "y", 1180, out)
    d.text("complementary XOR, y = a.bn + an.b", 720, -90)
    d.text("two devices in series each way, so twice", 720, -70)
    d.text("the inverter widths keep the output edges alike", 720, -50)

    # rails
    d.wire("vddd", (0, vdd), (right + 20, vdd))
    d.wire("vss", (0, vss), (right + 20, vss))
    d.port("iopin", "vddd", 0, vdd)
    d.port("iopin", "vss", 0, vss)
    d.write(os.path.join(SHEETS, "qt_xor.sch"), order=("vddd", "vss", "a", "b", "y"))


def edge_detector():
    vdd, lane, top, middle, bottom, clock, vss = 0, 40, 120, 180, 240, 300, 360
    d = Sheet("edge.py", "vddd", vdd, vss)

    def block(symbol, name, x, nets):
        """One of our cells, its supply pins taken up to vddd and down to vss."""
        pins = d.subcircuit(f"xschem/{symbol}.sym", name, x, middle, nets, os.path.join(HERE, "..", f"{symbol}.sym"))
        d.wire("vddd", pins["vddd"], (x - 80, pins["vddd"][1]), (x - 80, vdd))
        d.wire("vss", pins["vss"], (x - 100, pins["vss"][1]), (x - 100, vss))
        return pins

    # clock buffer
    clk_in, clkb_out = d.inverter(("M1", "M2"), 120, top, bottom, "clk", "clkb")
    clkb_in, ck_out = d.inverter(("M3", "M4"), 300, top, bottom, "clkb", "ck")
    d.wire("clk", (0, middle), clk_in)
    d.port("ipin", "clk", 0, middle)
    d.wire("clkb", clkb_out, clkb_in)
    d.wire("ck", ck_out, (450, middle), (450, clock), (880, clock))
    d.text("clock buffer at minimum width,", 60, -80)
    d.text("it drives only the two local clock inverters", 60, -60)

    # two flip-flops in a row, then the XOR of their outputs
    x1 = block("qt_dff", "x1", 700, dict(vddd="vddd", vss="vss", d="in", clk="ck", q="q1"))
    x2 = block("qt_dff", "x2", 1000, dict(vddd="vddd", vss="vss", d="q1", clk="ck", q="q2"))
    x3 = block("qt_xor", "x3", 1300, dict(vddd="vddd", vss="vss", a="q1", b="q2", y="edge"))
    d.wire("in", (0, lane), (560, lane), (560, middle), x1["d"])
    d.port("ipin", "in", 0, lane)
    d.wire("ck", (580, clock), (580, x1["clk"][1]), x1["clk"])
    d.wire("ck", (880, clock), (880, x2["clk"][1]), x2["clk"])
    d.wire("q1", x1["q"], x2["d"])
    d.wire("q1", (820, middle), (820, lane), (1210, lane), (1210, middle), x3["a"])
    d.wire("q2", x2["q"], (1100, middle), (1100, x3["b"][1]), x3["b"])
    d.wire("edge", x3["y"], (1440, middle))
    d.port("opin", "edge", 1440, middle)
    d.text("q1 samples the restorer output, q2 is q1 one clock later,", 660, -80)
    d.text("so edge is high for the clock after each change of in", 660, -60)

    # rails
    d.wire("vddd", (0, vdd), (1220, vdd))
    d.wire("vss", (0, vss), (1200, vss))
    d.port("iopin", "vddd", 0, vdd)
    d.port("iopin", "vss", 0, vss)
    d.write(os.path.join(SHEETS, "qt_edge.sch"), order=("vddd", "vss", "in", "clk", "edge"))


flip_flop()
xor()
edge_detector()
