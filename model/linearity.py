"""osc_lin bench: deviation of the frequency-current curve from its best-fit line, 2 to 100 nA."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import oscillator, sim  # noqa: E402

CURRENTS = [2e-9, 5e-9, 10e-9, 20e-9, 30e-9, 40e-9, 50e-9, 60e-9, 70e-9, 80e-9, 90e-9, 100e-9]


def main():
    setting = sim.setting("osc_lin")
    points = oscillator.curve(setting, CURRENTS)
    for point in points:
        print(f"f_{point.current * 1e9:g}na_mhz = {point.frequency / 1e6:.6f}")
    deviation = oscillator.line_deviation([p.current for p in points], [p.frequency for p in points])
    print(f"dev_pct_fs = {100 * deviation:.4f}")


if __name__ == "__main__":
    main()
