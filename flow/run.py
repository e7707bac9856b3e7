"""flow bench: qt_logic through the kit's stock OpenROAD flow, then timed at the slow and fast Liberty corners."""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_DIR = ROOT / "flow"
DESIGN = "qt_logic"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
CORES = 2
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300


class FlowError(RuntimeError):
    """The flow or its timing did not give a figure that can be trusted."""


# Report parsing

def route_violations(metrics_text, drc_text):
    """Violations left after detailed routing, from the route step's metrics and its DRC report, which must agree."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from error
    if not isinstance(metrics, dict):
        raise FlowError("route metrics are not a JSON object")
    value = metrics.get("detailedroute__route__drc_errors")
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise FlowError(f"route metrics give no violation count: {value!r}")

    markers = 0
    for line in drc_text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if stripped.startswith("violation type:"):
            markers += 1
        elif not re.match(r"(srcs:|bbox\s*=|comment:)", stripped):
            raise FlowError(f"unexpected line in the DRC report: {stripped!r}")
    if markers != value:
        raise FlowError(f"the DRC report lists {markers} violations and the route metrics {value}")
    return value


SLACK_LINE = re.compile(r"^worst slack (max|min) (\S+)\s*$")


def slacks(sta_text):
    """Worst setup and hold slack in ns from one OpenSTA run, each reported exactly once."""
    found = {"max": [], "min": []}
    for line in sta_text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError as error:
            raise FlowError(f"unreadable slack in {line.strip()!r}") from error
        if not math.isfinite(value) or abs(value) >= 1e29:
            raise FlowError(f"no constrained path behind {line.strip()!r}")
        found[match.group(1)].append(value)
    for kind, values in found.items():
        if len(values) != 1:
            raise FlowError(f"expected one 'worst slack {kind}' line, found {len(values)}")
    return found["max"][0], found["min"][0]


def worst(corner_slacks):
    """Worst setup and hold slack over the corners, from {corner: (setup, hold)}."""
    if not corner_slacks:
        raise FlowError("no corner was timed")
    setup = min(value[0] for value in corner_slacks.values())
    hold = min(value[1] for value in corner_slacks.values())
    return setup, hold


# Runs

def read(path):
    if not path.is_file():
        raise FlowError(f"missing flow output {path}")
    return path.read_text()


def run_logged(command, log_path, timeout, environment):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, cwd=log_path.parent,
                                    env=environment, timeout=timeout, check=False)
        except subprocess.TimeoutExpired as error:
            raise FlowError(f"{command[0]} stopped after {timeout} s, see {log_path}") from error
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log_path}")


def main():
    started = time.monotonic()
    run_dir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    platform_dir = flow_home / "platforms" / PLATFORM

    for tool in ("make", "yosys", "openroad", "sta", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD flow scripts in {flow_home}")

    # Fresh run folder
    run_dir.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(run_dir / folder, ignore_errors=True)

    # Yosys's abc can hang with a long TMPDIR.
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    run_logged(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW_DIR / 'config.mk'}",
                f"WORK_HOME={run_dir}", f"FLOW_HOME={flow_home}", f"NUM_CORES={CORES}", "finish"],
               run_dir / "flow.log", FLOW_TIMEOUT_S, environment)
    flow_seconds = time.monotonic() - started

    results = run_dir / "results" / PLATFORM / DESIGN / "base"
    logs = run_dir / "logs" / PLATFORM / DESIGN / "base"
    reports = run_dir / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))

    # One Liberty corner in each OpenSTA session
    corner_slacks = {}
    for corner, liberty in CORNERS.items():
        timing_environment = dict(environment, QT_LIBERTY=str(platform_dir / "lib" / liberty),
                                  QT_NETLIST=str(results / "6_final.v"), QT_SPEF=str(results / "6_final.spef"),
                                  QT_SDC=str(FLOW_DIR / "constraint.sdc"))
        log_path = run_dir / f"timing_{corner}.log"
        run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW_DIR / "timing.tcl")],
                   log_path, STA_TIMEOUT_S, timing_environment)
        corner_slacks[corner] = slacks(read(log_path))
    setup, hold = worst(corner_slacks)

    # Run notes on stderr, figures on stdout
    finish = json.loads(read(logs / "6_report.json"))
    for corner, (corner_setup, corner_hold) in corner_slacks.items():
        print(f"flow: {corner}: setup {corner_setup:.4f} ns, hold {corner_hold:.4f} ns", file=sys.stderr)
    print(f"flow: {finish.get('finish__design__instance__count__stdcell')} cells without fill, "
          f"{finish.get('finish__design__instance__area__stdcell')} um2 of cells, "
          f"core {finish.get('finish__design__core__area')} um2", file=sys.stderr)
    print(f"flow: {flow_seconds:.0f} s in the flow, {time.monotonic() - started:.0f} s in all", file=sys.stderr)

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
