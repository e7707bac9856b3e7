"""Input selector leaf schematic: two steering channels, then the preset switches."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Sheet  # noqa: E402

# rows
VDD, IS, IR, E, P1, P2, OUT, N1, N2, H, X, SEL_R, PRESET, VSS = \
    0, 40, 70, 100, 170, 260, 330, 400, 490, 560, 590, 620, 650, 690
SMALL_P, SMALL_N = ("0.6u", "0.13u"), ("0.3u", "0.13u")
# The steering switches are minimum devices, since their on-resistance costs nothing at these currents.
# At fast_1p32V_70C the gate leakage of the switch that is on and the leakage of the one that is off put
# the sensor at zero input 1.1 nA above the open input with 1u/0.5u switches, and 0.3 nA with these.
SWITCH, SERIES = ("0.3u", "0.13u"), ("1u", "0.13u")

d = Sheet("selector.py", "vdda", VDD, VSS)


def channel(x0, first, ch, i, lane, note=False):
    """One channel, devices numbered from first: the make-before-break logic, then its two switches and the dummy."""
    names = iter(f"M{k}" for k in range(first, first + 22))
    net = {name: f"{name}_{ch}" for name in ("n", "e", "f", "h", "nor", "k", "gx", "gd", "nand", "dump", "dm")}
    mos = d.device

    # delay line: the long pair sets the overlap
    sel_in, n_out = d.inverter((next(names), next(names)), x0 + 100, P2, N1, f"sel_{ch}", net["n"], (SMALL_P, SMALL_N))
    e_in, e_out = d.inverter((next(names), next(names)), x0 + 260, P2, N1, net["n"], net["e"], (SMALL_P, SMALL_N))
    f_in, f_out = d.inverter((next(names), next(names)), x0 + 480, P2, N1, net["e"], net["f"],
                             (("0.6u", "2u"), ("0.3u", "2u")))
    h_in, h_out = d.inverter((next(names), next(names)), x0 + 640, P2, N1, net["f"], net["h"],
                             (("0.6u", "2u"), ("0.3u", "2u")))
    d.wire(net["n"], n_out, e_in)
    d.wire(net["e"], e_out, f_in)
    d.wire(net["f"], f_out, h_in)
    d.wire(net["e"], (x0 + 420, OUT), (x0 + 420, E))

    # NOR of e and h drives the x switch through G
    xn = x0 + 860
    ep = mos("pmos", next(names), xn, P1, dict(d=net["nor"], g=net["e"], s="vdda"), ("1.2u", "0.13u"))
    fp = mos("pmos", next(names), xn, P2, dict(d=net["k"], g=net["h"], s=net["nor"]), ("1.2u", "0.13u"))
    en = mos("nmos", next(names), xn, N1, dict(d=net["k"], g=net["e"], s="vss"), SMALL_N)
    fn = mos("nmos", next(names), xn + 160, N1, dict(d=net["k"], g=net["h"], s="vss"), SMALL_N)
    d.rail(ep["s"])
    d.rail(en["s"])
    d.rail(fn["s"])
    d.wire(net["nor"], ep["d"], fp["s"])
    d.wire(net["k"], fp["d"], en["d"])
    d.wire(net["k"], fn["d"], (xn + 180, OUT))
    d.wire(net["e"], (x0 + 420, E), (xn - 60, E), (xn - 60, P1), ep["g"])
    d.wire(net["e"], (xn - 60, P1), (xn - 60, N1), en["g"])
    d.wire(net["h"], h_out, (xn - 40, OUT), (xn - 40, P2), fp["g"])
    d.wire(net["h"], (xn - 40, OUT), (xn - 40, H))
    d.wire(net["h"], (xn - 40, 450), (xn + 140, 450), fn["g"])
    gx_in, gx_out = d.inverter((next(names), next(names)), xn + 340, P2, N1, net["k"], net["gx"], (SMALL_P, SMALL_N))
    d.wire(net["k"], (xn + 20, OUT), gx_in)

    # NAND of e and h drives the dump switch
    xa = xn + 780
    hp = mos("pmos", next(names), xa, P2, dict(d=net["gd"], g=net["e"], s="vdda"), SMALL_P)
    ip = mos("pmos", next(names), xa + 160, P2, dict(d=net["gd"], g=net["h"], s="vdda"), SMALL_P)
    hn = mos("nmos", next(names), xa, N1, dict(d=net["gd"], g=net["e"], s=net["nand"]), ("0.6u", "0.13u"))
    nn = mos("nmos", next(names), xa, N2, dict(d=net["nand"], g=net["h"], s="vss"), ("0.6u", "0.13u"))
    d.rail(hp["s"])
    d.rail(ip["s"])
    d.rail(nn["s"])
    d.wire(net["gd"], hp["d"], hn["d"])
    d.wire(net["gd"], ip["d"], (xa + 180, OUT))
    d.wire(net["gd"], (xa + 20, OUT), (xa + 180, OUT))
    d.wire(net["nand"], hn["s"], nn["d"])
    d.wire(net["e"], (xn - 60, E), (xa - 60, E), (xa - 60, P2), hp["g"])
    d.wire(net["e"], (xa - 60, P2), (xa - 60, N1), hn["g"])
    d.wire(net["h"], (xn - 40, H), (xa + 140, H), ip["g"])
    d.wire(net["h"], (xa - 40, H), (xa - 40, N2), nn["g"])

    # steering switches from the input current
    xs = xn + 560
    sx = mos("nmos", next(names), xs, P2, dict(d=i, g=net["gx"], s="x"), SWITCH)
    d.wire(net["gx"], gx_out, (xs - 60, OUT), (xs - 60, P2), sx["g"])
    d.wire(i, sx["d"], (xs + 20, lane))
    d.wire("x", sx["s"], (xs + 20, X))
    xd = xa + 400
    sd = mos("nmos", next(names), xd, P2, dict(d=i, g=net["gd"], s=net["dump"]), SWITCH)
    d.wire(net["gd"], (xa + 180, OUT), (xd - 60, OUT), (xd - 60, P2), sd["g"])
    d.wire(i, sd["d"], (xd + 20, lane))
    d.wire(i, (xs + 20, lane), (xd + 20, lane))

    # dummy load, a diode stack like the mirror input
    db = mos("nmos", next(names), xd, N2, dict(d=net["dm"], g=net["dump"], s="vss"), ("1u", "20u"))
    dt = mos("nmos", next(names), xd, N1, dict(d=net["dump"], g=net["dump"], s=net["dm"]), ("20u", "4u"))
    d.rail(db["s"])
    d.wire(net["dump"], sd["s"], dt["d"])
    d.wire(net["dump"], (xd + 20, OUT), (xd - 40, OUT), (xd - 40, N2), db["g"])
    d.wire(net["dump"], (xd - 40, N1), dt["g"])
    d.wire(net["dm"], dt["s"], db["d"])

    if note:
        d.text("input from vddd, restored on vdda", x0 + 40, -60)
        d.text("long channel, sets the", x0 + 440, -80)
        d.text("make-before-break overlap", x0 + 440, -60)
        d.text("NOR of sel and delayed sel", xn - 60, -60)
        d.text("switch to x closes at once, opens late", xn + 280, -60)
        d.text("steering switch to x, minimum", xs - 40, VSS + 40)
        d.text("for little gate and off leakage", xs - 40, VSS + 60)
        d.text("NAND, dump switch closes", xa - 60, -80)
        d.text("at once, opens late", xa - 60, -60)
        d.text("steering switch to the dummy", xd - 60, -60)
        d.text("dummy, same stack as the mirror input", xd - 60, VSS + 40)
    return sel_in, (xs + 20, X), xs + 20


# two channels, each from its own select and input current
sel_s, x_start, is_end = channel(0, 1, "s", "is", IS, note=True)
sel_r, _, ir_end = channel(2260, 23, "r", "ir", IR)
d.text("r channel, a copy of the s channel", 2300, -60)
d.wire("sel_s", (-100, OUT), sel_s)
d.port("ipin", "sel_s", -100, OUT)
d.wire("sel_r", (-100, SEL_R), (2300, SEL_R), (2300, OUT), sel_r)
d.port("ipin", "sel_r", -100, SEL_R)
d.wire("is", (-100, IS), (is_end, IS))
d.port("iopin", "is", -100, IS)
d.wire("ir", (-100, IR), (ir_end, IR))
d.port("iopin", "ir", -100, IR)

# preset: buffer, then pass gates that park x at vpn and pb at vpp
xp = 4500
preset_in, pn_out = d.inverter(("M45", "M46"), xp + 100, P2, N1, "preset", "pn", (SMALL_P, SMALL_N))
pn_in, pp_out = d.inverter(("M47", "M48"), xp + 300, P2, N1, "pn", "pp", (SMALL_P, SMALL_N))
d.wire("preset", (-100, PRESET), (xp + 40, PRESET), (xp + 40, OUT), preset_in)
d.port("ipin", "preset", -100, PRESET)
d.wire("pn", pn_out, pn_in)
d.wire("pn", (xp + 260, OUT), (xp + 260, E), (xp + 760, E))
d.wire("pp", pp_out, (xp + 460, OUT), (xp + 460, H), (xp + 760, H))
xt = xp + 560
into, out, p_gate, n_gate = d.pass_gate(("M50", "M49"), xt, OUT, "x", "vpn", ("x", "x"), ("pn", "pp"), (SERIES, SERIES))
d.wire("pn", p_gate, (xt, E))
d.wire("pp", n_gate, (xt, H))
d.wire("x", x_start, (xt - 60, X), (xt - 60, OUT), into)
d.wire("vpn", out, (xt + 60, OUT), (xt + 60, IS), (xp + 920, IS))
xt2 = xp + 760
into, out, p_gate, n_gate = d.pass_gate(("M52", "M51"), xt2, OUT, "vpp", "pb", ("pb", "pb"), ("pn", "pp"),
                                        (SERIES, SERIES))
d.wire("pn", p_gate, (xt2, E))
d.wire("pp", n_gate, (xt2, H))
d.wire("vpp", (xp + 920, IR), (xt2 - 60, IR), (xt2 - 60, OUT), into)
d.wire("pb", out, (xp + 920, OUT))
d.wire("x", (xt - 60, X), (xp + 920, X))
for net, y in (("x", X), ("pb", OUT), ("vpn", IS), ("vpp", IR)):
    d.port("iopin", net, xp + 920, y, flip=True)
d.text("preset buffer", xp + 40, -60)
d.text("preset gate x to vpn", xt - 60, VSS + 40)
d.text("preset gate pb to vpp", xt2 - 20, -60)

# rails
d.wire("vdda", (-100, VDD), (xp + 320, VDD))
d.wire("vss", (-100, VSS), (xp + 320, VSS))
d.port("iopin", "vdda", -100, VDD)
d.port("iopin", "vss", -100, VSS)
d.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "qt_sel.sch"),
        order=("vdda", "vss", "is", "ir", "x", "pb", "vpn", "vpp", "sel_s", "sel_r", "preset"))
