"""Post step of the startup bench: restored edges in the 64 us after enable."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import edges, sim  # noqa: E402

ENABLE = 12e-6
WINDOW = 64e-6


def count(path):
    time, (restored, half) = edges.read_table(path, 2)
    if time[-1] < ENABLE + WINDOW:
        raise edges.MeasureError(f"{path} ends at {time[-1]:.3g} s, before the window closes")
    rising, falling = edges.crossings(time, restored - half, 0.0)
    return edges.edges_in_window(list(rising) + list(falling), ENABLE, ENABLE + WINDOW)


if __name__ == "__main__":
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        sim.check_run_folder(folder)
    except sim.SimulationError as error:
        sys.exit(str(error))
    print(f"edges = {count(folder / 'startup.dat')}")
