"""Post step of the deck benches: a run that left its DC operating point for a transient one fails."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sim  # noqa: E402


if __name__ == "__main__":
    try:
        sim.check_run_folder(os.environ.get("SIGNOFF_DIR", "."))
    except sim.SimulationError as error:
        sys.exit(str(error))
