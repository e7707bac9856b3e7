"""Schmitt restorer leaf schematic."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Drawing  # noqa: E402

P = dict(
    hdr_w="9.5u", ftr_w="8u", kp_w="6u", kn_w="3.15u", bias_l="4u",
    inp_w="1u", inp_l="0.13u", inn_w="0.15u", inn_l="1u",
    invp_w="1u", invn_w="0.3u", sw_w="0.15u", short="0.13u",
    lsp_w="0.3u", lsp_l="0.5u", lsn_w="0.3u", outp_w="0.3u", outn_w="0.15u",
)

# rows
VDD, ISCH, PM, PS, Y, NS, NM, NSBUS, VSS = 0, 60, 140, 280, 350, 420, 560, 640, 700
# columns
A, B, C, D, E, F, G = 160, 300, 500, 720, 900, 1080, 1240

d = Drawing("schmitt.py")


def mos(kind, name, x, y, nets, w, l, body=None, note=None, note_at=None):
    body = body or ("vdda" if kind == "pmos" else "vss")
    pins = d.mos(kind, name, x, y, dict(nets, b=body), w, l, note, note_at)
    d.label(*pins["b"], body, left=False)
    return pins


def up(pin, net, to):
    d.wire(net, pin, (pin[0], to))


# bias: isch diode and the ns diode for the NMOS copies
m1 = mos("pmos", "M1", A, PM, dict(d="isch", g="isch", s="vdda"), "1u", P["bias_l"],
         note="isch diode, the unit of the PMOS copies", note_at=(A - 60, -110))
up(m1["s"], "vdda", VDD)
d.wire("isch", m1["d"], (A + 20, PM + 60), (A - 20, PM + 60), m1["g"])
up(m1["g"], "isch", ISCH)
m2 = mos("pmos", "M2", B, PM, dict(d="ns", g="isch", s="vdda"), "1u", P["bias_l"],
         note="one unit into ns", note_at=(B + 30, PM + 60))
up(m2["s"], "vdda", VDD)
up(m2["g"], "isch", ISCH)
m3 = mos("nmos", "M3", B, NM, dict(d="ns", g="ns", s="vss"), "1u", P["bias_l"],
         note="ns diode, the unit of the NMOS copies", note_at=(B - 60, VSS + 40))
d.wire("ns", m2["d"], m3["d"])
d.wire("ns", m3["g"], (B - 20, NM - 60), (B + 20, NM - 60))
up(m3["g"], "ns", NSBUS)
up(m3["s"], "vss", VSS)

# starved input inverter
m4 = mos("pmos", "M4", C, PM, dict(d="hp", g="isch", s="vdda"), P["hdr_w"], P["bias_l"],
         note="header, its drain charge lifts y at once", note_at=(C - 60, -130))
m5 = mos("pmos", "M5", C, PS, dict(d="y", g="in", s="hp"), P["inp_w"], P["inp_l"],
         note="wide, so it stays on", note_at=(C + 30, PS - 65))
m6 = mos("nmos", "M6", C, NS, dict(d="y", g="in", s="fn"), P["inn_w"], P["inn_l"],
         note="narrow and long, both", note_at=(C + 30, NS + 35))
m7 = mos("nmos", "M7", C, NM, dict(d="fn", g="ns", s="vss"), P["ftr_w"], P["bias_l"],
         note="footer, above header plus keeper at every corner", note_at=(C - 60, VSS + 80))
d.text("at the 1.08 V trips", C + 30, PS - 50)
d.text("trips sit on its curve", C + 30, NS + 50)
up(m4["s"], "vdda", VDD)
up(m4["g"], "isch", ISCH)
d.wire("hp", m4["d"], m5["s"])
d.wire("y", m5["d"], m6["d"])
d.wire("fn", m6["s"], m7["d"])
up(m7["g"], "ns", NSBUS)
up(m7["s"], "vss", VSS)
d.wire("in", m5["g"], m6["g"])
d.wire("in", (C - 120, Y), (C - 20, Y))
d.port("ipin", "in", C - 120, Y)

# keeper, starved by its own copies
m10 = mos("pmos", "M10", D, PM, dict(d="kp", g="isch", s="vdda"), P["kp_w"], P["bias_l"],
          note="raises the upper trip", note_at=(D - 60, -90))
m11 = mos("pmos", "M11", D, PS, dict(d="y", g="w", s="kp"), P["sw_w"], P["short"],
          note="minimum switch", note_at=(D + 30, PS - 65))
m12 = mos("nmos", "M12", D, NS, dict(d="y", g="w", s="kn"), P["sw_w"], P["short"])
m13 = mos("nmos", "M13", D, NM, dict(d="kn", g="ns", s="vss"), P["kn_w"], P["bias_l"],
          note="lowers the lower trip, kept under", note_at=(D - 60, VSS + 40))
d.text("three quarters of M4, 0.74 at ss, -20 C", D - 60, VSS + 60)
up(m10["s"], "vdda", VDD)
up(m10["g"], "isch", ISCH)
d.wire("kp", m10["d"], m11["s"])
d.wire("y", m11["d"], m12["d"])
d.wire("kn", m12["s"], m13["d"])
up(m13["g"], "ns", NSBUS)
up(m13["s"], "vss", VSS)
d.wire("y", (C + 20, Y), (D + 20, Y))
d.wire("w", m11["g"], m12["g"])

# regenerating inverter
m8 = mos("pmos", "M8", E, PS, dict(d="w", g="y", s="vdda"), P["invp_w"], P["short"],
         note="strong, so y must rise far", note_at=(E - 60, -110))
d.text("before w falls; evens the duty", E - 60, -90)
m9 = mos("nmos", "M9", E, NS, dict(d="w", g="y", s="vss"), P["invn_w"], P["short"],
         note="w carries 11 fF", note_at=(E + 30, NS + 35))
d.text("of wiring", E + 30, NS + 50)
up(m8["s"], "vdda", VDD)
up(m9["s"], "vss", VSS)
d.wire("y", (D + 20, Y), (E - 20, Y))
d.wire("y", m8["g"], m9["g"])
d.wire("w", m8["d"], m9["d"])
d.wire("w", (E + 20, Y), (F - 20, Y))
d.wire("w", m12["g"], (D - 20, NS + 70), (E + 60, NS + 70), (E + 60, Y))

# output stages on vddd
m14 = mos("pmos", "M14", F, PS, dict(d="z", g="w", s="vddd"), P["lsp_w"], P["lsp_l"], body="vddd",
          note="long, since w may sit 0.24 V under vddd", note_at=(F - 20, -130))
m15 = mos("nmos", "M15", F, NS, dict(d="z", g="w", s="vss"), P["lsn_w"], P["short"])
m16 = mos("pmos", "M16", G, PS, dict(d="out", g="z", s="vddd"), P["outp_w"], P["short"], body="vddd",
          note="drives the edge detector", note_at=(G - 40, -90))
m17 = mos("nmos", "M17", G, NS, dict(d="out", g="z", s="vss"), P["outn_w"], P["short"])
up(m14["s"], "vddd", VDD)
up(m16["s"], "vddd", VDD)
up(m15["s"], "vss", VSS)
up(m17["s"], "vss", VSS)
d.wire("w", m14["g"], m15["g"])
d.wire("z", m14["d"], m15["d"])
d.wire("z", (F + 20, Y), (G - 20, Y))
d.wire("z", m16["g"], m17["g"])
d.wire("out", m16["d"], m17["d"])
d.wire("out", (G + 20, Y), (G + 120, Y))
d.port("opin", "out", G + 120, Y)

# names of the inner nets
for net, point in (("y", (C + 20, Y)), ("w", (E + 20, Y)), ("z", (F + 20, Y)), ("hp", m4["d"]), ("fn", m7["d"]),
                   ("kp", m10["d"]), ("kn", m13["d"]), ("ns", m2["d"])):
    d.label(*point, net, left=False)

# rails, buses and ports
d.wire("vdda", (0, VDD), (E + 20, VDD))
d.wire("vddd", (F + 20, VDD), (G + 120, VDD))
d.wire("vss", (0, VSS), (G + 20, VSS))
d.wire("isch", (0, ISCH), (D - 20, ISCH))
d.wire("ns", (B - 20, NSBUS), (D - 20, NSBUS))
d.port("iopin", "vdda", 0, VDD)
d.port("iopin", "vss", 0, VSS)
d.port("iopin", "isch", 0, ISCH)
d.port("iopin", "vddd", G + 120, VDD, flip=True)

d.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "qt_schmitt.sch"),
        order=("vdda", "vss", "vddd", "isch", "in", "out"))
