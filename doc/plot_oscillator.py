"""Plot the oscillator's frequency-current curve and its deviation from the best-fit line.

Reads the figures that the osc_lin bench printed at every corner of a sign-off run, by default the
whole run that `make test` makes (build/signoff/quiet_tally), and writes doc/oscillator_curve.png.

    python3 doc/plot_oscillator.py [RUN_FOLDER]
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["typ_1p20V_27C", "slow_1p08V_m20C", "slow_1p32V_m20C", "fast_1p08V_70C", "fast_1p32V_70C"]


def curve(runs, corner):
    log = runs / "spec" / "osc_lin" / corner / "command.log"
    if not log.is_file():
        raise SystemExit(f"{log}: no such log; run the osc_lin bench at {corner} first")
    text = log.read_text()
    points = sorted((float(current), float(mhz)) for current, mhz in re.findall(r"(?m)^f_([\d.]+)na_mhz = (\S+)$", text))
    if len(points) < 3:
        raise SystemExit(f"{log} holds {len(points)} points of the curve")
    return np.array(points).T


def main(runs):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 6), sharex=True)
    for corner in CORNERS:
        current, mhz = curve(runs, corner)
        slope, offset = np.polyfit(current, mhz, 1)
        top.plot(current, mhz, "o-", label=corner)
        bottom.plot(current, 100 * (mhz - slope * current - offset) / (slope * 100), "o-", label=corner)
    top.set_ylabel("f (MHz)")
    top.legend(fontsize=7)
    top.grid(True)
    bottom.axhline(0.6, color="grey", linestyle="--")
    bottom.axhline(-0.6, color="grey", linestyle="--")
    bottom.set_xlabel("input current (nA)")
    bottom.set_ylabel("deviation (% of full scale)")
    bottom.grid(True)
    figure.suptitle("Front end on its schematic; ring, restorer and edge detector extracted")
    figure.tight_layout()
    figure.savefig(ROOT / "doc/oscillator_curve.png", dpi=80)


if __name__ == "__main__":
    main(Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/quiet_tally")
