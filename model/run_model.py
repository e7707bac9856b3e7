"""model bench: the oscillator curve at this corner, and the model's frequency at 50 nA against a direct run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import oscillator, sim  # noqa: E402



def main():
    setting = sim.setting("model")
    points = oscillator.curve(setting, oscillator.GRID)
    for point in points:
        print(f"f_{point.current * 1e9:g}na_mhz = {point.frequency / 1e6:.6f}")
    modelled = oscillator.interpolate(points, 50e-9)
    direct = oscillator.measure(setting, 50e-9).frequency
    print(f"f50_model_mhz = {modelled / 1e6:.6f}")
    print(f"f50_direct_mhz = {direct / 1e6:.6f}")
    print(f"f50_err_pct = {100 * abs(modelled - direct) / direct:.4f}")


if __name__ == "__main__":
    main()
