"""Schmitt restorer leaf schematic."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Schematic  # noqa: E402

P = dict(lim_w="4u", lim_l="4u", in_w="0.3u", in_l="0.13u")

s = Schematic("schmitt.py", ports=(("iopin", "vdda"), ("iopin", "vss"), ("iopin", "vddd"), ("iopin", "isch"),
                                    ("ipin", "in"), ("opin", "out")))

mos = s.numbered

# bias
mos("pmos", "isch", "isch", "vdda", "vdda", "1u", "4u", "bias diode, 50 nA from isch")
mos("pmos", "ns", "isch", "vdda", "vdda", "1u", "4u")
mos("nmos", "ns", "ns", "vss", "vss", "1u", "4u", "footer bias diode")

# starved input inverter
mos("pmos", "hp", "isch", "vdda", "vdda", P["lim_w"], P["lim_l"], "header, about 100 nA")
mos("pmos", "y", "in", "hp", "vdda", P["in_w"], P["in_l"])
mos("nmos", "y", "in", "fn", "vss", P["in_w"], P["in_l"])
mos("nmos", "fn", "ns", "vss", "vss", P["lim_w"], P["lim_l"], "footer, about 100 nA")

# regenerative pair, the weak keeper gives the hysteresis
mos("pmos", "w", "y", "vdda", "vdda", "0.15u", "0.13u")
mos("nmos", "w", "y", "vss", "vss", "0.15u", "0.13u")
mos("pmos", "kp", "isch", "vdda", "vdda", "1.8u", "4u", "keeper limited to about 40 % of the input stage")
mos("pmos", "y", "w", "kp", "vdda", "0.15u", "0.13u")
mos("nmos", "y", "w", "kn", "vss", "0.15u", "0.13u")
mos("nmos", "kn", "ns", "vss", "vss", "1.8u", "4u")

# output stage on vddd
mos("pmos", "z", "w", "vddd", "vddd", "0.15u", "0.5u", "long, since w may sit 0.24 V under vddd")
mos("nmos", "z", "w", "vss", "vss", "0.3u", "0.13u")
mos("pmos", "out", "z", "vddd", "vddd", "0.3u", "0.13u")
mos("nmos", "out", "z", "vss", "vss", "0.15u", "0.13u")

s.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "qt_schmitt.sch"))
