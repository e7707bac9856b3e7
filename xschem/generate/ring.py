"""Ring oscillator leaf schematic."""

import os
import sys

sys.path.insert(0, os.path.dirname(__file__))
from schematic import Schematic  # noqa: E402

P = dict(
    k=3,
    src_w="1u", src_l="4u",
    swp_w="0.5u", swp_l="0.13u", swn_w="0.3u", swn_l="0.13u",
    cap_w="4.4u", cap_l="4.4u",
    hdr_w="4u", hdr_l="4u",
    ldp_w="0.15u", ldp_l="0.13u", ldn_w="0.15u", ldn_l="1u",
    bufp_w="0.15u", bufn_w="0.15u",
)


s = Schematic("ring.py", ports=(("iopin", "vdda"), ("iopin", "vss"), ("iopin", "pb"), ("iopin", "ithr"),
                                 ("ipin", "osc_en"), ("opin", "out")))

mos = s.numbered

# bias diodes
mos("pmos", "pb", "pb", "vdda", "vdda", "1u", "4u", "pb diode, reference size for the preset replica")
mos("pmos", "nb", "pb", "vdda", "vdda", P["src_w"], P["src_l"], "iosc copy for the NMOS starving bias")
mos("nmos", "nb", "nb", "vss", "vss", P["src_w"], P["src_l"], "NMOS starving diode")
mos("pmos", "ithr", "ithr", "vdda", "vdda", "1u", "4u", "load inverter bias diode, 50 nA")
mos("pmos", "nt", "ithr", "vdda", "vdda", "1u", "4u")
mos("nmos", "nt", "nt", "vss", "vss", "1u", "4u", "footer bias diode")

buffer_in = {1: "a1", 2: "a2", 3: "a3"}
for stage in (1, 2, 3):
    node, a = f"n{stage}", f"a{stage}"
    top, bot, hdr, y = f"t{stage}", f"u{stage}", f"h{stage}", f"y{stage}"
    for copy in range(P["k"]):
        mos("pmos", top, "pb", "vdda", "vdda", P["src_w"], P["src_l"],
            "k copies of the pb diode, repeated for own mismatch" if copy == 0 else None)
    mos("pmos", node, a, top, "vdda", P["swp_w"], P["swp_l"], "switch next to the node")
    mos("nmos", node, a, bot, "vss", P["swn_w"], P["swn_l"])
    for copy in range(P["k"]):
        mos("nmos", bot, "nb", "vss", "vss", P["src_w"], P["src_l"],
            "k copies of the nb diode" if copy == 0 else None)
    c = stage
    s.cap(f"C{c}", node, "vss", P["cap_w"], P["cap_l"], "stage MIM, 30 fF of the node's 35 fF")
    s.wire(f"CW{c}", node, "vss", "2.5f", "estimated wiring of the stage node, dropped once the ring is extracted")
    # load inverter: header limits the crowbar, weak NMOS sets the trip
    mos("pmos", hdr, "ithr", "vdda", "vdda", P["hdr_w"], P["hdr_l"], "header and footer cap the crowbar near 170 nA")
    mos("pmos", y, node, hdr, "vdda", P["ldp_w"], P["ldp_l"])
    mos("nmos", y, node, f"s{stage}", "vss", P["ldn_w"], P["ldn_l"], "diode under the input NMOS lifts the trip to mid supply")
    mos("nmos", f"s{stage}", f"s{stage}", f"f{stage}", "vss", P["ldn_w"], P["ldn_l"])
    mos("nmos", f"f{stage}", "nt", "vss", "vss", P["hdr_w"], P["hdr_l"])
    nxt = f"a{stage % 3 + 1}"
    if stage < 3:
        mos("pmos", nxt, y, "vdda", "vdda", P["bufp_w"], "0.13u")
        mos("nmos", nxt, y, "vss", "vss", P["bufn_w"], "0.13u")
    else:
        # osc_en gate, NAND
        mos("pmos", "a1", y, "vdda", "vdda", P["bufp_w"], "0.13u")
        mos("pmos", "a1", "osc_en", "vdda", "vdda", "0.3u", "0.5u", "long, since osc_en may sit 0.24 V under vdda")
        mos("nmos", "a1", y, "x3", "vss", P["bufn_w"], "0.13u")
        mos("nmos", "x3", "osc_en", "vss", "vss", P["bufn_w"], "0.13u")

# decoupling inverter
mos("pmos", "out", "a1", "vdda", "vdda", "0.3u", "0.13u", "decoupling inverter")
mos("nmos", "out", "a1", "vss", "vss", "0.15u", "0.13u")

s.write(sys.argv[1] if len(sys.argv) > 1 else os.path.join(os.path.dirname(__file__), "..", "qt_ring.sch"))
