"""Post step of the deck benches: a run that left its DC operating point for a transient one fails."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import sim  # noqa: E402


def check(folder):
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise sim.SimulationError(f"{log}: no log to check")
    sim.check_operating_point(log.read_text(errors="replace"), log)


if __name__ == "__main__":
    try:
        check(os.environ.get("SIGNOFF_DIR", "."))
    except sim.SimulationError as error:
        sys.exit(str(error))
