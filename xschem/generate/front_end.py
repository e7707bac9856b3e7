"""Input loop, mirror and bias leaf schematics, drawn with wires."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
from drawing import Drawing  # noqa: E402

dest = sys.argv[1] if len(sys.argv) > 1 else str(Path(__file__).parent.parent)


def mirror():
    sheet = Drawing("front_end.py")
    top, middle, bottom, vss_y = 160, 300, 440, 560

    # limiter bias diode, on the left
    m7 = sheet.mos("nmos", "M7", 100, bottom, "4u", "32u")
    sheet.wire("ilim", m7["d"], (120, bottom - 60), (60, bottom - 60), (60, bottom), m7["g"])
    sheet.port("iopin", "ilim", (0, bottom - 60))
    sheet.wire("ilim", (0, bottom - 60), (60, bottom - 60))
    sheet.note(m7, "limiter bias diode, 130 to 145 nA")

    # input stack, diode connected at x
    m2 = sheet.mos("nmos", "M2", 340, top, "10u", "2u")
    m1 = sheet.mos("nmos", "M1", 340, middle, "1u", "20u")
    m5 = sheet.mos("nmos", "M5", 340, bottom, "4u", "32u")
    sheet.wire("x", m2["d"], (360, 60), (260, 60), (260, middle), m1["g"])
    sheet.wire("x", (260, top), m2["g"])
    sheet.port("iopin", "x", (0, 60))
    sheet.wire("x", (0, 60), (260, 60))
    sheet.wire("n1", m2["s"], m1["d"])
    sheet.wire("s1", m1["s"], m5["d"])
    sheet.wire("ilim", (60, bottom), (60, bottom + 60), (240, bottom + 60), (240, bottom), m5["g"])
    sheet.note(m2, "self-cascode top, S ratio 100 puts n1 near 4 Vt;", "small, since its gate charge slows x after preset")
    sheet.note(m1, "input bottom, long and narrow so x stays", "above 4 Vt at ff 70C")
    sheet.note(m5, "limiter twin, keeps the M1 and M3 sources equal")

    # output stack, a copy of the input stack
    m4 = sheet.mos("nmos", "M4", 840, top, "10u", "2u")
    m3 = sheet.mos("nmos", "M3", 840, middle, "1u", "20u")
    m6 = sheet.mos("nmos", "M6", 840, bottom, "4u", "32u")
    sheet.wire("x", (260, 60), (760, 60), (760, middle), m3["g"])
    sheet.wire("x", (760, top), m4["g"])
    sheet.wire("n2", m4["s"], m3["d"])
    sheet.wire("s2", m3["s"], m6["d"])
    sheet.wire("ilim", (240, bottom + 60), (740, bottom + 60), (740, bottom), m6["g"])
    sheet.wire("out", m4["d"], (860, 0), (1100, 0))
    sheet.port("iopin", "out", (1100, 0), left=False)
    sheet.note(m4, "output cascode, copy of M2")
    sheet.note(m3, "output bottom, copy of M1")
    sheet.note(m6, "series limiter in moderate inversion; the long", "channel holds the limit against DIBL, and its",
               "area sets the mirror's matching")

    # ground and bulk
    for device in (m7, m5, m6):
        sheet.wire("vss", device["s"], (device["s"][0], vss_y))
    sheet.wire("vss", (0, vss_y), (860, vss_y))
    sheet.port("iopin", "vss", (0, vss_y))
    for device in (m7, m2, m1, m5, m4, m3, m6):
        sheet.body("vss", device)
    sheet.write(f"{dest}/qt_mirror.sch", ["vss", "x", "out", "ilim"])


mirror()


def rgc():
    sheet = Drawing("front_end.py")
    rail, bottom = 0, 560

    # level branch and load mirror, vdda on top
    m7 = sheet.mos("pmos", "M7", 100, 80, "1u", "80u")
    m3 = sheet.mos("pmos", "M3", 340, 80, "4u", "16u")
    m4 = sheet.mos("pmos", "M4", 600, 80, "4u", "16u")
    sheet.wire("d1", m3["d"], (360, 150))
    sheet.wire("d1", (140, 150), (560, 150))
    sheet.wire("d1", m7["g"], (60, 80), (60, 150), (140, 150))
    sheet.wire("d1", m3["g"], (300, 80), (300, 150))
    sheet.wire("d1", m4["g"], (560, 80), (560, 150))
    sheet.text("level branch, 1/20 of a load", 150, 175)
    sheet.text("load mirror, long for output resistance", 380, 175)

    # input pair on the tail
    m1 = sheet.mos("nmos", "M1", 340, 300, "8u", "8u")
    m2 = sheet.mos("nmos", "M2", 600, 300, "8u", "8u")
    m5 = sheet.mos("nmos", "M5", 60, 300, "1u", "32u")
    sheet.wire("d1", (360, 150), m1["d"])
    sheet.wire("comp", m4["d"], m2["d"])
    sheet.wire("lev", m7["d"], (120, 220), (80, 220), m5["d"])
    sheet.wire("lev", (80, 220), (20, 220), (20, 300), m5["g"])
    sheet.wire("tail", m5["s"], (80, 380), (620, 380))
    sheet.wire("tail", m1["s"], (360, 380))
    sheet.wire("tail", m2["s"], (620, 380))
    sheet.wire("tail", (480, 380), (480, 460))
    sheet.port("iopin", "tail", (480, 460))
    sheet.port("ipin", "vcm", (260, 300))
    sheet.wire("vcm", (260, 300), m1["g"])
    sheet.wire("in", m2["g"], (540, 300))
    sheet.label("in", (540, 300), left=True)
    sheet.wire("lev", (80, 220), (0, 220))
    sheet.port("iopin", "lev", (0, 220))
    sheet.text("input pair in weak inversion, 230 nA each in the", 660, 520)
    sheet.text("sensor loop for its noise, 64 um2 each for offset", 660, 535)
    sheet.text("level diode, sets the output rest near the level", 100, 340)
    sheet.text("the follower needs over the current range", 100, 355)

    # follower and cascode
    m8 = sheet.mos("nmos", "M8", 840, 240, "1u", "4u")
    m6 = sheet.mos("pmos", "M6", 1060, 360, "100u", "0.5u", ng=10)
    sheet.wire("comp", (620, 240), m8["g"])
    sheet.wire("comp", (700, 240), (700, 200))
    sheet.port("iopin", "comp", (700, 200), left=False)
    sheet.wire("vdda", m8["d"], (860, rail))
    sheet.wire("gate", m8["s"], (860, 360), m6["g"])
    sheet.wire("gate", (920, 360), (920, 440))
    sheet.port("iopin", "gate", (920, 440), left=False)
    sheet.wire("in", m6["s"], (1080, 280), (1200, 280))
    sheet.port("iopin", "in", (1200, 280), left=False)
    sheet.wire("out", m6["d"], (1080, 440), (1200, 440))
    sheet.port("iopin", "out", (1200, 440), left=False)
    sheet.text("source follower, puts the output", 880, 190)
    sheet.text("a Vgs above the cascode gate", 880, 205)
    sheet.text("cascode, own well at in,", 1100, 465)
    sheet.text("gate above 0.25 V at ss -20C", 1100, 480)

    # supplies and bulk
    sheet.wire("vdda", (0, rail), (860, rail))
    sheet.port("iopin", "vdda", (0, rail))
    for device in (m7, m3, m4):
        sheet.wire("vdda", device["s"], (device["s"][0], rail))
    sheet.wire("vss", (0, bottom), (60, bottom))
    sheet.port("iopin", "vss", (0, bottom))
    sheet.label("vss", (60, bottom))
    for device in (m3, m4):
        sheet.body("vdda", device)
    sheet.body("vdda", m7)
    for device in (m1, m2, m8):
        sheet.body("vss", device)
    m5b = m5["b"]
    sheet.wire("vss", m5b, (m5b[0] + 60, m5b[1]))
    sheet.label("vss", (m5b[0] + 60, m5b[1]))
    sheet.body("in", m6)
    sheet.write(f"{dest}/qt_rgc.sch", ["vdda", "vss", "vcm", "in", "out", "tail", "comp", "gate", "lev"])


rgc()


def bias():
    sheet = Drawing("front_end.py")
    rail, top, ibias_bus, pref_bus, low, ground = 0, 100, 360, 190, 440, 540

    def column_notes(x, y, *lines):
        for k, line in enumerate(lines):
            sheet.text(line, x - 60, y + 15 * k)

    def nmos_out(name, x, w, l, net, *notes):
        device = sheet.mos("nmos", name, x, low, w, l)
        sheet.wire("ibias", device["g"], (x - 40, low), (x - 40, ibias_bus))
        sheet.wire(net, device["d"], (x + 20, low - 50))
        sheet.port("iopin", net, (x + 20, low - 50), left=False)
        column_notes(x, ground + 30, *notes)
        return device

    def pmos_out(name, x, w, l, ng, net, *notes):
        device = sheet.mos("pmos", name, x, top, w, l, ng)
        sheet.wire("pref", device["g"], (x - 40, top), (x - 40, pref_bus))
        sheet.wire(net, device["d"], (x + 20, top + 50))
        sheet.port("iopin", net, (x + 20, top + 50), left=False)
        column_notes(x, pref_bus + 30, *notes)
        return device

    # ibias reference diode
    m1 = sheet.mos("nmos", "M1", 100, low, "2u", "4u")
    sheet.wire("ibias", m1["d"], (120, ibias_bus))
    sheet.wire("ibias", (0, ibias_bus), (1460, ibias_bus))
    sheet.wire("ibias", m1["g"], (60, low), (60, ibias_bus))
    sheet.port("iopin", "ibias", (0, ibias_bus))
    column_notes(100, ground + 30, "reference diode,", "100 nA from ibias")

    # PMOS reference and its copies
    m6 = sheet.mos("nmos", "M6", 300, low, "2u", "4u")
    sheet.wire("ibias", m6["g"], (260, low), (260, ibias_bus))
    m8 = sheet.mos("pmos", "M8", 300, top, "10u", "4u", ng=10)
    sheet.wire("pref", m8["d"], (320, pref_bus))
    sheet.wire("pref", (320, pref_bus), m6["d"])
    sheet.wire("pref", m8["g"], (260, top), (260, pref_bus), (2060, pref_bus))
    column_notes(300, ground + 30, "copy of M1, about 145 nA", "at its higher drain voltage")
    column_notes(300, pref_bus + 30, "PMOS reference,", "ten 1u/4u fingers")
    m9 = pmos_out("M9", 500, "1u", "14u", 1, "ped", "4 nA pedestal, one finger", "lengthened to 14u,", "trimmed in simulation")
    m10 = pmos_out("M10", 700, "10u", "4u", 10, "ilim", "ten fingers, 130 to", "145 nA limiter bias")

    # amplifier tails, ring and restorer biases, follower sinks
    m2 = nmos_out("M2", 500, "6.4u", "4u", "tail_s", "460 nA sensor amplifier tail,", "width trimmed in simulation", "for the narrow-width effect")
    m3 = nmos_out("M3", 700, "1u", "20u", "tail_r", "10 nA ical amplifier tail,", "low so a small MIM sets", "its bandwidth")
    m4 = nmos_out("M4", 900, "1u", "4u", "ithr", "0.5x, 50 nA", "load-inverter bias")
    m5 = nmos_out("M5", 1100, "1u", "4u", "isch", "0.5x, 50 nA", "restorer bias")
    m15 = nmos_out("M15", 1300, "1u", "10u", "fol_s", "20 nA sink of the", "sensor loop's follower")
    m16 = nmos_out("M16", 1500, "1u", "10u", "fol_r", "20 nA sink of the", "ical loop's follower")

    def replica_stack(names, x, gate, mid, *notes):
        """Ten copies of the mirror's M2 over ten of its M1, both gates on gate."""
        upper = sheet.mos("nmos", names[0], x, 280, "100u", "2u", ng=10)
        lower = sheet.mos("nmos", names[1], x, low, "10u", "20u", ng=10)
        sheet.wire(mid, upper["s"], lower["d"])
        sheet.wire(gate, (x - 60, 230), (x - 60, low), lower["g"])
        sheet.wire(gate, (x - 60, 280), upper["g"])
        column_notes(x, ground + 30, *notes)
        return upper, lower

    # vpn replica of the mirror input at ten times the pedestal, tied to x by preset
    m11 = sheet.mos("pmos", "M11", 1700, top, "10u", "14u", ng=10)
    sheet.wire("pref", m11["g"], (1660, top), (1660, pref_bus))
    m13, m12 = replica_stack(("M13", "M12"), 1700, "vpn", "mid_n", "ten copies of the mirror's M2", "over ten of its M1,",
                             "4 nA each")
    sheet.wire("vpn", m11["d"], m13["d"])
    sheet.wire("vpn", (1720, 230), (1640, 230))
    sheet.wire("vpn", (1720, 230), (1800, 230))
    sheet.port("iopin", "vpn", (1800, 230), left=False)
    column_notes(1700, pref_bus + 30, "ten copies of the", "pedestal device, so the", "replicas track it")

    # vpr, the same replica on a node of its own, which preset never ties to x
    m19 = sheet.mos("pmos", "M19", 2100, top, "10u", "14u", ng=10)
    sheet.wire("pref", m19["g"], (2060, top), (2060, pref_bus))
    m20, m21 = replica_stack(("M20", "M21"), 2100, "vpr", "mid_r", "the vpn replica again, as", "the gate of vpp's sink")
    sheet.wire("vpr", m19["d"], m20["d"])
    sheet.wire("vpr", (2120, 230), (2040, 230))
    sheet.wire("vpr", (2120, 230), (2440, 230))

    # vpp replica of the ring's bias diode, sunk by a copy of the mirror's output stack
    m14 = sheet.mos("pmos", "M14", 2500, top, "10u", "4u", ng=10)
    m17, m18 = replica_stack(("M17", "M18"), 2500, "vpr", "mid_p", "copy of the mirror's output", "stack, so M14 carries ten",
                             "times its open-input current")
    sheet.wire("vpp", m14["d"], m17["d"])
    sheet.wire("vpp", m14["g"], (2460, top), (2460, top + 60), (2520, top + 60))
    sheet.wire("vpp", (2520, 200), (2600, 200))
    sheet.port("iopin", "vpp", (2600, 200), left=False)
    column_notes(2560, pref_bus + 30, "ten copies of the ring's", "1u/4u bias diode")
    sheet.text("The replicas carry ten times the pedestal in ten unit copies, so vpn and vpp", 1700, 640)
    sheet.text("sit at the open-input voltage of x and pb at every corner.", 1700, 655)

    # supplies and bulk
    pmos = (m8, m9, m10, m11, m19, m14)
    nmos = (m1, m6, m2, m3, m4, m5, m15, m16, m12, m21, m18)
    sheet.wire("vdda", (0, rail), (2520, rail))
    sheet.port("iopin", "vdda", (0, rail))
    for device in pmos:
        sheet.wire("vdda", device["s"], (device["s"][0], rail))
        sheet.body("vdda", device)
    sheet.wire("vss", (0, ground), (2520, ground))
    sheet.port("iopin", "vss", (0, ground))
    for device in nmos:
        sheet.wire("vss", device["s"], (device["s"][0], ground))
        sheet.body("vss", device)
    for device in (m13, m20, m17):
        sheet.body("vss", device)
    sheet.write(f"{dest}/qt_bias.sch", ["vdda", "vss", "ibias", "ped", "tail_s", "tail_r", "ilim", "ithr", "isch",
                                         "vpn", "vpp", "fol_s", "fol_r"])


bias()
