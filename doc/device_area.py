"""Device area of each block from its netlist in circuit/: MOS channels (W times L), MIM plates and
rhigh resistor bodies. The front end is not drawn, so the datasheet gives this sum for it as the least
area that its drawing can take.

    python3 doc/device_area.py
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCALE = {"u": 1e-6, "n": 1e-9, "m": 1e-3, "": 1.0}
VALUE = re.compile(r"\b(w|l)=([0-9.]+)([unm]?)\b")

# instances of each leaf inside the converter
USES = {"qt_bias": 1, "qt_rgc": 2, "qt_sel": 1, "qt_mirror": 1, "qt_ring": 1, "qt_schmitt": 1, "qt_edge": 1,
        "qt_dff": 0, "qt_xor": 0}


def areas(text):
    """(MOS, MIM, resistor) area in um2 of the device lines of one netlist; an unreadable device line fails."""
    totals = {"mos": 0.0, "mim": 0.0, "res": 0.0}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0][0] not in "xX" or len(words) < 3:
            continue
        kind = next((word for word in words if word in ("sg13_lv_nmos", "sg13_lv_pmos", "cap_cmim", "rhigh")), None)
        if kind is None:
            continue
        sizes = {name: float(number) * SCALE[unit] / 1e-6 for name, number, unit in VALUE.findall(line)}
        if set(sizes) != {"w", "l"}:
            raise ValueError(f"no W and L in {line!r}")
        key = {"cap_cmim": "mim", "rhigh": "res"}.get(kind, "mos")
        totals[key] += sizes["w"] * sizes["l"]
    return totals


def main():
    rows = {}
    for cell, uses in USES.items():
        if uses:
            totals = areas((ROOT / "circuit" / f"{cell}.spice").read_text())
            rows[cell] = {key: value * uses for key, value in totals.items()}
    rows["qt_frontend"] = areas((ROOT / "circuit" / "qt_frontend.spice").read_text())
    # qt_edge holds two flip-flops and one XOR, drawn inside it
    edge = areas((ROOT / "circuit" / "qt_edge.spice").read_text())
    for cell, count in (("qt_dff", 2), ("qt_xor", 1)):
        for key, value in areas((ROOT / "circuit" / f"{cell}.spice").read_text()).items():
            edge[key] += count * value
    rows["qt_edge"] = edge

    print("| Block | Uses | MOS um2 | MIM um2 | Resistor um2 | Sum um2 |")
    print("|---|---|---|---|---|---|")
    for cell, totals in rows.items():
        total = sum(totals.values())
        print(f"| {cell} | {USES.get(cell, 1)} | {totals['mos']:.0f} | {totals['mim']:.0f} | {totals['res']:.0f} | {total:.0f} |")


if __name__ == "__main__":
    sys.exit(main())
