"""reset bench: qt_logic in Icarus, with every output bit checked for X and Z around reset."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = ["qt_tff.sv", "qt_logic.sv"]
FIGURE = re.compile(r"^unknown_outputs = (\d+)$")
FINISHED = "reset test finished"


class ResetTestError(RuntimeError):
    """Icarus could not build or run the test, or its report is incomplete."""


def unknown_outputs(text):
    """The count of unknown output bits from the testbench's report, which must be complete."""
    lines = [line for line in text.splitlines() if line.strip()]
    figures = [FIGURE.match(line) for line in lines]
    found = [match for match in figures if match]
    if len(found) != 1 or FINISHED not in lines:
        raise ResetTestError(f"the reset test's report is incomplete or garbled: {text!r}")
    return int(found[0][1])


def run(rtl, folder):
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset_tb.vvp"
    image.unlink(missing_ok=True)
    build = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "bench/reset/reset_tb.sv"),
                            *[str(rtl / source) for source in SOURCES]], capture_output=True, text=True)
    (folder / "build.log").write_text(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        raise ResetTestError(f"iverilog failed ({build.returncode}): {build.stderr.strip()}")
    result = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=300)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ResetTestError(f"vvp stopped with code {result.returncode}: {result.stderr.strip()}")
    return unknown_outputs(result.stdout)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl")
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/runs/reset")))
    arguments = parser.parse_args()
    print(f"unknown_outputs = {run(arguments.rtl, arguments.out)}")


if __name__ == "__main__":
    sys.exit(main())
