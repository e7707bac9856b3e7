"""Selector leaf schematic."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import write  # noqa: E402

def N(name, d, g, s, b, w, l, ng=1, c=""):
    return ("nmos", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng), c)

def P(name, d, g, s, b, w, l, ng=1, c=""):
    return ("pmos", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng), c)

dest = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent.parent)

# qt_sel
def inv(prefix, a, y, wn="0.3u", wp="0.6u", l="0.13u", c=""):
    return [P(f"{prefix}p", y, a, "vdda", "vdda", wp, l, c=c), N(f"{prefix}n", y, a, "vss", "vss", wn, l)]

def channel(ch, sel, i):
    e, f, h, k = f"e_{ch}", f"f_{ch}", f"h_{ch}", f"k_{ch}"
    gx, gd, dump, dm = f"gx_{ch}", f"gd_{ch}", f"dump_{ch}", f"dm_{ch}"
    return (inv("A", sel, f"n_{ch}", c="input from vddd, restored on vdda")
            + inv("B", f"n_{ch}", e)
            + inv("C", e, f, l="2u", c="long channel, sets the make-before-break overlap")
            + inv("D", f, h, l="2u")
            + [P("Ep", "nor_" + ch, e, "vdda", "vdda", "1.2u", "0.13u", c="NOR of sel and delayed sel"),
               P("Fp", k, h, "nor_" + ch, "vdda", "1.2u", "0.13u"),
               N("En", k, e, "vss", "vss", "0.3u", "0.13u"),
               N("Fn", k, h, "vss", "vss", "0.3u", "0.13u")]
            + inv("G", k, gx, c="switch to x closes at once, opens late")
            + [P("Hp", gd, e, "vdda", "vdda", "0.6u", "0.13u", c="NAND, dump switch closes at once, opens late"),
               P("Ip", gd, h, "vdda", "vdda", "0.6u", "0.13u"),
               N("Hn", gd, e, "nand_" + ch, "vss", "0.6u", "0.13u"),
               N("In", "nand_" + ch, h, "vss", "vss", "0.6u", "0.13u")]
            + [N("Sx", i, gx, "x", "vss", "1u", "0.5u", c="steering switch to x"),
               N("Sd", i, gd, dump, "vss", "1u", "0.5u", c="steering switch to the dummy"),
               N("Db", dm, dump, "vss", "vss", "1u", "20u", c="dummy, same stack as the mirror input"),
               N("Dt", dump, dump, dm, "vss", "20u", "4u")])

devices = channel("s", "sel_s", "is") + channel("r", "sel_r", "ir")
devices += inv("Pa", "preset", "pn", c="preset buffer") + inv("Pb", "pn", "pp")
devices += [N("Tx", "x", "pp", "vpn", "vss", "1u", "0.13u", c="preset gate x to vpn"),
            P("Ux", "x", "pn", "vpn", "vdda", "1u", "0.13u"),
            N("Tp", "pb", "pp", "vpp", "vss", "1u", "0.13u", c="preset gate pb to vpp"),
            P("Up", "pb", "pn", "vpp", "vdda", "1u", "0.13u")]
renamed = []
for n, d in enumerate(devices, 1):
    kind, _, nets, p, c = d
    renamed.append((kind, f"M{n}", nets, p, c))
write(f"{dest}/qt_sel.sch",
      [("iopin", "vdda"), ("iopin", "vss"), ("iopin", "is"), ("iopin", "ir"), ("iopin", "x"), ("iopin", "pb"),
       ("iopin", "vpn"), ("iopin", "vpp"), ("ipin", "sel_s"), ("ipin", "sel_r"), ("ipin", "preset")],
      renamed)
