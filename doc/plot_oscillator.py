"""Plot the oscillator's frequency-current curve and its deviation from the best-fit line.

Reads the figures that the osc_lin bench printed in a sign-off run folder, for example after
`signoff sim signoff/quiet_tally.toml osc_lin --corner fast_1p08V_70C,typ_1p20V_27C`, and writes
doc/oscillator_curve.png.
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
RUNS = ROOT / "build/signoff/quiet_tally.sim.osc_lin/spec/osc_lin"


def curve(corner):
    text = (RUNS / corner / "command.log").read_text()
    points = sorted((float(current), float(mhz)) for current, mhz in re.findall(r"(?m)^f_([\d.]+)na_mhz = (\S+)$", text))
    if len(points) < 3:
        raise SystemExit(f"{RUNS / corner}/command.log holds {len(points)} points of the curve")
    return np.array(points).T


def main(corners):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in corners:
        current, mhz = curve(corner)
        slope, offset = np.polyfit(current, mhz, 1)
        top.plot(current, mhz, "o-", label=corner)
        bottom.plot(current, 100 * (mhz - slope * current - offset) / (slope * 100), "o-", label=corner)
    top.set_ylabel("f (MHz)")
    top.legend()
    top.grid(True)
    bottom.axhline(0.6, color="grey", linestyle="--")
    bottom.axhline(-0.6, color="grey", linestyle="--")
    bottom.set_xlabel("input current (nA)")
    bottom.set_ylabel("deviation (% of full scale)")
    bottom.grid(True)
    figure.suptitle("Front end, ring and restorer, schematic")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/oscillator_curve.png", dpi=80)


if __name__ == "__main__":
    main(sys.argv[1:] or ["typ_1p20V_27C", "fast_1p08V_70C"])
