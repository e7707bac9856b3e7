"""Ring oscillator leaf schematic."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Drawing  # noqa: E402

UNIT = ("1u", "4u")
P = dict(
    k=3, nb_units=4,
    swp_w="0.5u", swn_w="0.3u", sw_l="0.13u",
    cap_w="2.7u", cap_l="2.7u",
    hdr_w="6u", hdr_l="4u",
    inp_w="0.8u", inn_w="0.2u", in_l="0.13u",
    bufp_w="0.6u", bufn_w="0.15u", buf_l="0.13u", nandp_w="0.3u",
)

# rows
VDD, PB, TOP, T, SWP, NODE, SWN, U, BOT, NB, VSS = 0, 60, 140, 200, 260, 320, 380, 440, 500, 580, 640
STAGE_X, STAGE_W = 800, 1300

d = Drawing("ring.py")
count = 0


def mos(kind, x, y, nets, w, l, note=None, note_at=None):
    global count
    count += 1
    body = "vdda" if kind == "pmos" else "vss"
    pins = d.mos(kind, f"M{count}", x, y, dict(nets, b=body), w, l, note, note_at)
    d.label(*pins["b"], body, left=False)
    return pins


def to_rail(pin, rail):
    d.wire("vdda" if rail == VDD else "vss", pin, (pin[0], rail))


def gate_to_bus(pin, bus, net):
    d.wire(net, pin, (pin[0], bus))


# bias: pb diode and the nb reference
def diode_unit(name, x, y, drain, source):
    pins = d.mos("pmos", name, x, y, dict(d=drain, g="pb", s=source, b="vdda"), *UNIT)
    d.label(*pins["b"], "vdda", left=False)
    return pins


# M1B to M1D stay out of the numbering, so the stage devices keep their names
count += 1
for x, upper, lower, middle in ((100, "M1", "M1B", "pbm1"), (200, "M1C", "M1D", "pbm2")):
    top = diode_unit(upper, x, TOP, middle, "vdda")
    bottom = diode_unit(lower, x, TOP + 90, "pb", middle)
    to_rail(top["s"], VDD)
    d.wire(middle, top["d"], bottom["s"])
    d.wire("pb", bottom["d"], (x + 20, TOP + 150), (x - 20, TOP + 150), bottom["g"])
    d.wire("pb", bottom["g"], top["g"])
    gate_to_bus(top["g"], PB, "pb")
d.text("pb diode: two strings of two 1u/4u units,", 20, -110)
d.text("the copies' W/L on four times their area,", 20, -90)
d.text("so its mismatch is half of one unit's", 20, -70)
for unit in range(P["nb_units"]):
    x = 320 + 100 * unit
    p = mos("pmos", x, TOP, dict(d="nb", g="pb", s="vdda"), *UNIT)
    to_rail(p["s"], VDD)
    gate_to_bus(p["g"], PB, "pb")
    n = mos("nmos", x, BOT, dict(d="nb", g="nb", s="vss"), *UNIT)
    to_rail(n["s"], VSS)
    d.wire("nb", p["d"], n["d"])
    d.wire("nb", n["g"], (x - 20, BOT - 50), (x + 20, BOT - 50))
    gate_to_bus(n["g"], NB, "nb")
d.text("nb reference: four repeated", 320, -110)
d.text("units at 4 iosc, for matching", 320, -90)

last = None
for stage in (1, 2, 3):
    X = STAGE_X + (stage - 1) * STAGE_W
    node, top, bot, head, foot, y = (f"{name}{stage}" for name in ("n", "t", "u", "h", "f", "y"))
    a_in = f"a{stage}"

    # starving copies
    for copy in range(P["k"]):
        x = X + 100 * copy
        p = mos("pmos", x, TOP, dict(d=top, g="pb", s="vdda"), *UNIT)
        to_rail(p["s"], VDD)
        gate_to_bus(p["g"], PB, "pb")
        d.wire(top, p["d"], (x + 20, T))
        n = mos("nmos", x, BOT, dict(d=bot, g="nb", s="vss"), *UNIT)
        to_rail(n["s"], VSS)
        gate_to_bus(n["g"], NB, "nb")
        d.wire(bot, n["d"], (x + 20, U))
    if stage == 1:
        d.text("k = 3 copies of the pb diode, each", X - 20, -110)
        d.text("its own instance for its own mismatch", X - 20, -90)
        d.text("k = 3 copies of the nb units", X - 20, VSS + 40)

    # switches
    xs = X + 320
    sp = mos("pmos", xs, SWP, dict(d=node, g=a_in, s=top), P["swp_w"], P["sw_l"])
    sn = mos("nmos", xs, SWN, dict(d=node, g=a_in, s=bot), P["swn_w"], P["sw_l"])
    d.wire(top, (X + 20, T), (xs + 20, T), sp["s"])
    d.wire(bot, (X + 20, U), (xs + 20, U), sn["s"])
    d.wire(a_in, sp["g"], sn["g"])
    d.wire(node, sp["d"], sn["d"])
    if last is None:
        d.wire(a_in, (X + 240, NODE), (xs - 20, NODE))
        d.label(X + 240, NODE, a_in)
    else:
        d.wire(a_in, last, (xs - 20, NODE))

    # stage capacitance
    d.mim(f"C{stage}", X + 520, NODE + 30, node, "vss", P["cap_w"], P["cap_l"], flip=1)
    d.wire("vss", (X + 520, NODE + 60), (X + 520, VSS))
    if stage == 1:
        d.text("2.7u MIM, about 11 fF, puts f100 mid-window;", X + 400, VSS + 40)
        d.text("the drawn node adds 13 to 27 fF of wiring and 3 fF of devices", X + 400, VSS + 60)

    # load stage, every current a copy of iosc
    xl = X + 980
    h = mos("pmos", xl, TOP, dict(d=head, g="pb", s="vdda"), P["hdr_w"], P["hdr_l"])
    ip = mos("pmos", xl, SWP, dict(d=y, g=node, s=head), P["inp_w"], P["in_l"])
    inn = mos("nmos", xl, SWN, dict(d=y, g=node, s=foot), P["inn_w"], P["in_l"])
    f = mos("nmos", xl, BOT, dict(d=foot, g="nb", s="vss"), P["hdr_w"], P["hdr_l"])
    to_rail(h["s"], VDD)
    to_rail(f["s"], VSS)
    gate_to_bus(h["g"], PB, "pb")
    gate_to_bus(f["g"], NB, "nb")
    d.wire(head, h["d"], ip["s"])
    d.wire(foot, inn["s"], f["d"])
    d.wire(node, (xs + 20, NODE), (xl - 20, NODE))
    d.wire(node, ip["g"], inn["g"])
    d.wire(y, ip["d"], inn["d"])
    if stage == 1:
        d.text("header and footer at 6 iosc, so the", xl - 20, -110)
        d.text("load delay scales as 1/iosc", xl - 20, -90)
        d.text("strong inputs, no series diode", xl - 20, VSS + 40)

    # buffer, or the osc_en NAND in stage 3
    xb = X + 1140
    bp = mos("pmos", xb, SWP, dict(d="a1" if stage == 3 else f"a{stage + 1}", g=y, s="vdda"),
             P["nandp_w"] if stage == 3 else P["bufp_w"], P["buf_l"])
    to_rail(bp["s"], VDD)
    d.wire(y, (xl + 20, NODE), (xb - 20, NODE))
    out = "a1" if stage == 3 else f"a{stage + 1}"
    if stage < 3:
        bn = mos("nmos", xb, SWN, dict(d=out, g=y, s="vss"), P["bufn_w"], P["buf_l"])
        to_rail(bn["s"], VSS)
        if stage == 1:
            d.text("0.6u PMOS: the drive's trip nearer mid-supply", xb - 40, VSS + 80)
            d.text("and its fixed delay shorter, at some crowbar current", xb - 40, VSS + 100)
    else:
        bn = mos("nmos", xb, SWN, dict(d=out, g=y, s="x3"), P["bufn_w"], P["buf_l"])
        en = mos("nmos", xb, SWN + 90, dict(d="x3", g="osc_en", s="vss"), P["bufn_w"], P["buf_l"])
        d.wire("x3", bn["s"], en["d"])
        to_rail(en["s"], VSS)
        ep = mos("pmos", xb + 140, SWP, dict(d="a1", g="osc_en", s="vdda"), "0.3u", "0.5u")
        to_rail(ep["s"], VDD)
        d.wire("osc_en", en["g"], (xb - 20, SWN + 160), (xb + 200, SWN + 160))
        d.wire("osc_en", (xb + 120, SWN + 160), ep["g"])
        d.port("ipin", "osc_en", xb + 200, SWN + 160, flip=True)
        d.wire("a1", ep["d"], (xb + 160, NODE))
        d.text("osc_en NAND: low holds a1 high,", xb - 40, VSS + 40)
        d.text("so the ring starts from a known state", xb - 40, VSS + 60)
        d.text("long osc_en device, which may sit", xb + 100, -110)
        d.text("0.24 V under vdda", xb + 100, -90)
    d.wire(y, bp["g"], bn["g"])
    d.wire(out, bp["d"], bn["d"])
    last = (xb + 20, NODE)

# decoupling inverter
xo = STAGE_X + 2 * STAGE_W + 1460
op = mos("pmos", xo, SWP, dict(d="out", g="a1", s="vdda"), "0.3u", "0.13u")
on = mos("nmos", xo, SWN, dict(d="out", g="a1", s="vss"), "0.15u", "0.13u")
to_rail(op["s"], VDD)
to_rail(on["s"], VSS)
d.wire("a1", last, (xo - 20, NODE))
d.wire("a1", op["g"], on["g"])
d.wire("out", op["d"], on["d"])
d.wire("out", (xo + 20, NODE), (xo + 120, NODE))
d.port("opin", "out", xo + 120, NODE)
d.wire("a1", (xo - 80, NODE), (xo - 80, NODE + 100))
d.label(xo - 80, NODE + 100, "a1")
d.text("decoupling inverter", xo - 20, VSS + 40)

# rails, buses and ports
right = xo + 20
d.wire("vdda", (0, VDD), (right, VDD))
d.wire("vss", (0, VSS), (right, VSS))
d.wire("pb", (0, PB), (STAGE_X + 2 * STAGE_W + 960, PB))
d.wire("nb", (300, NB), (STAGE_X + 2 * STAGE_W + 960, NB))
d.port("iopin", "vdda", 0, VDD)
d.port("iopin", "vss", 0, VSS)
d.port("iopin", "pb", 0, PB)
d.port("iopin", "ithr", -100, VSS + 140)
d.text("ithr is not used: every load-stage current is a copy of iosc", 40, VSS + 130)

d.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "qt_ring.sch"),
        order=("vdda", "vss", "pb", "ithr", "osc_en", "out"))
