"""Bias, input loop, selector and mirror leaf schematics."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from schematic import write  # noqa: E402

def N(name, d, g, s, b, w, l, ng=1, c=""):
    return ("nmos", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng), c)

def P(name, d, g, s, b, w, l, ng=1, c=""):
    return ("pmos", name, dict(d=d, g=g, s=s, b=b), dict(w=w, l=l, ng=ng), c)

dest = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent.parent)

# qt_mirror
write(f"{dest}/qt_mirror.sch",
      [("iopin", "vss"), ("iopin", "x"), ("iopin", "out"), ("iopin", "ilim")],
      [N("M1", "n1", "x", "s1", "vss", "1u", "20u", c="input bottom, long and narrow so x stays above 4 Vt at ff 70C"),
       N("M2", "x", "x", "n1", "vss", "20u", "4u", c="self-cascode top, S ratio 80 puts n1 near 4 Vt"),
       N("M3", "n2", "x", "s2", "vss", "1u", "20u", c="output bottom, copy of M1"),
       N("M4", "out", "x", "n2", "vss", "20u", "4u", c="output cascode, copy of M2"),
       N("M5", "s1", "ilim", "vss", "vss", "2u", "2u", c="limiter twin, keeps M1 and M3 sources equal"),
       N("M6", "s2", "ilim", "vss", "vss", "2u", "2u", c="series limiter, saturates near 130 nA"),
       N("M7", "ilim", "ilim", "vss", "vss", "2u", "2u", c="limiter bias diode at 130 nA")])

# qt_rgc
write(f"{dest}/qt_rgc.sch",
      [("iopin", "vdda"), ("iopin", "vss"), ("ipin", "vcm"), ("iopin", "in"), ("iopin", "out"),
       ("iopin", "tail"), ("iopin", "comp")],
      [N("M1", "d1", "vcm", "tail", "vss", "1u", "16u", c="input pair, S=1/16 keeps tail low enough at ss -20C"),
       N("M2", "comp", "in", "tail", "vss", "1u", "16u", c="inverting input, matches M1"),
       P("M3", "d1", "d1", "vdda", "vdda", "4u", "4u", c="load diode"),
       P("M4", "comp", "d1", "vdda", "vdda", "4.06u", "4u", c="1.5 % wider than M3, feeds the level diode"),
       N("M5", "lev", "lev", "tail", "vss", "2u", "2u", c="level diode, output rest near tail + 0.25 V"),
       P("M6", "out", "comp", "in", "in", "100u", "0.5u", ng=10, c="cascode, own well at in, gate above 0.25 V at ss -20C"),
       ("rhigh", "R1", dict(p="comp", m="lev"), dict(w="0.5u", l="2700u", body="vss"),
        "8 MOhm sets the DC gain near 23 dB")])

# qt_bias
write(f"{dest}/qt_bias.sch",
      [("iopin", "vdda"), ("iopin", "vss"), ("iopin", "ibias"), ("iopin", "ped"), ("iopin", "tail_s"),
       ("iopin", "tail_r"), ("iopin", "ilim"), ("iopin", "ithr"), ("iopin", "isch"),
       ("iopin", "vpn"), ("iopin", "vpp")],
      [N("M1", "ibias", "ibias", "vss", "vss", "2u", "4u", c="reference diode, 100 nA from ibias"),
       N("M2", "tail_s", "ibias", "vss", "vss", "6.4u", "4u", c="460 nA sensor amplifier tail, width trimmed in simulation for the narrow-width effect"),
       N("M3", "tail_r", "ibias", "vss", "vss", "1.2u", "4u", c="0.6x, 60 nA ical amplifier tail"),
       N("M4", "ithr", "ibias", "vss", "vss", "1u", "4u", c="0.5x, 50 nA load-inverter bias"),
       N("M5", "isch", "ibias", "vss", "vss", "1u", "4u", c="0.5x, 50 nA restorer bias"),
       N("M6", "pref", "ibias", "vss", "vss", "2u", "4u", c="copy of M1, about 145 nA at its higher drain voltage"),
       N("M7", "vpp", "ibias", "vss", "vss", "0.8u", "4u", c="0.4x, 40 nA out of the vpp replica"),
       P("M8", "pref", "pref", "vdda", "vdda", "10u", "4u", ng=10, c="PMOS reference, ten 1u/4u fingers"),
       P("M9", "ped", "pref", "vdda", "vdda", "1u", "14u", c="4 nA pedestal, one finger lengthened to 14u, trimmed in simulation"),
       P("M10", "ilim", "pref", "vdda", "vdda", "10u", "4u", ng=10, c="ten fingers, 130 to 145 nA limiter bias"),
       P("M11", "vpn", "pref", "vdda", "vdda", "10u", "14u", ng=10, c="ten copies of the pedestal device, so vpn tracks the pedestal at every corner"),
       N("M12", "vpr", "vpn", "vss", "vss", "10u", "20u", ng=10, c="ten copies of the mirror's M1, 4 nA each"),
       N("M13", "vpn", "vpn", "vpr", "vss", "200u", "4u", ng=10, c="ten copies of the mirror's M2"),
       P("M14", "vpp", "vpp", "vdda", "vdda", "10u", "4u", ng=10, c="ten copies of the ring's 1u/4u bias diode")],
      notes=["The replicas carry ten times the pedestal in ten unit copies, so they sit at the open-input voltage of x and pb."])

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
