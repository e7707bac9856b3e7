"""Transfer curve and INL of the model at one corner, from the figures that the model bench printed.

Usage: python3 doc/plot_transfer.py MODEL_BENCH_LOG OUT.png
"""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import matplotlib  # noqa: E402

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import converter  # noqa: E402

FIGURE = re.compile(r"^(\w+) = (-?[0-9.eE+-]+)\s*$", re.M)


def figures(text):
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    grid = sorted((float(name[2:-6]) * 1e-9, value * 1e6) for name, value in found.items()
                  if re.fullmatch(r"f_[0-9.]+na_mhz", name))
    needed = ["f_open_khz", "f_reference_mhz", "duty_mean", "cal_n", "cal_zero"]
    missing = [name for name in needed if name not in found]
    if missing or len(grid) < 2:
        raise SystemExit(f"the log lacks {', '.join(missing) or 'the frequency grid'}")
    return found, grid


def main():
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    found, grid = figures(Path(sys.argv[1]).read_text())
    ring = converter.Oscillator([g[0] for g in grid], [g[1] for g in grid], found["f_reference_mhz"] * 1e6,
                                found["f_open_khz"] * 1e3, found["duty_mean"])
    words = converter.Words(int(found["cal_n"]), int(round(found["cal_zero"] * 8)), 0, 0)
    sweep = np.arange(0, 105e-9, converter.LSB / 20)
    phases = np.arange(16) / 16
    codes = converter.codes(converter.frame_counts(ring, sweep, words.n, phases), words.zero)

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5.5), sharex=False)
    top.plot(sweep * 1e9, codes.mean(axis=1), lw=1, label="mean over start phases")
    top.fill_between(sweep * 1e9, codes.min(axis=1), codes.max(axis=1), alpha=0.3, lw=0, label="one frame, any start phase")
    top.plot(sweep * 1e9, converter.ideal(sweep), "k:", lw=0.8, label="255 I / 100 nA")
    top.set_xlabel("input current (nA)")
    top.set_ylabel("code")
    top.legend(fontsize=8)
    top.grid(alpha=0.3)

    for column in codes.T:
        low, high = column[0], column[-1]
        levels = np.arange(low + 1, high + 1)
        transitions = sweep[np.searchsorted(column, levels, side="left")]
        step, offset = np.polyfit(levels, transitions, 1)
        inl = (transitions - (step * levels + offset)) / step
        bottom.plot(levels, inl, lw=0.5, alpha=0.5)
    bottom.set_xlabel("code")
    bottom.set_ylabel("INL (LSB)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2], dpi=90)


if __name__ == "__main__":
    main()
