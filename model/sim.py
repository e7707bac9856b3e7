"""ngspice runs of the project's circuits, at the corner that sign-off or the caller names."""

import dataclasses
import os
import re
import subprocess
import sys
import tempfile
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ["qt_bias", "qt_rgc", "qt_sel", "qt_mirror", "qt_ring", "qt_schmitt", "qt_edge"]
KIT_CORNERS = {
    "typ_1p20V_27C": ("tt", 1.20, 27, "typ"),
    "slow_1p08V_m20C": ("ss", 1.08, -20, "wcs"),
    "slow_1p32V_m20C": ("ss", 1.32, -20, "wcs"),
    "fast_1p08V_70C": ("ff", 1.08, 70, "bcs"),
    "fast_1p32V_70C": ("ff", 1.32, 70, "bcs"),
}
# Every deck starts the same way as the bench decks (see bench/osc.sp): a conductance floor under the
# nodes that only leakage holds, and no transient fallback when the operating point fails.
START = "\n".join([".option gshunt=1e-14", ".control", "optran 1 1 1 0 1u 0", ".endc"])

# lines of an ngspice log that void its results
FATAL = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|unable to open|too (few|many) parameters for subcircuit|"
                   r"message: .*(failed to|cannot open|mismatched)", re.I | re.M)


# ngspice's note when gmin and source stepping found no DC solution and it started from a transient instead
TRANSIENT_OP = re.compile(r"transient op started", re.I)


class SimulationError(RuntimeError):
    """ngspice failed, or its log holds an error."""


def check_operating_point(log, where):
    """Raise unless the ngspice log shows a run that began at its DC operating point.

    A run that fell back to a transient operating point starts its latches and bias nodes from
    wherever that transient left them, so none of its figures count.
    """
    if "Circuit:" not in log:
        raise SimulationError(f"{where}: not an ngspice log, so its operating point can't be checked")
    if TRANSIENT_OP.search(log):
        raise SimulationError(f"{where}: no DC operating point (ngspice fell back to a transient one)")


def check_run_folder(folder):
    """The same check on the run.log that sign-off leaves in a deck bench's run folder."""
    log = Path(folder) / "run.log"
    if not log.is_file():
        raise SimulationError(f"{log}: no log to check")
    check_operating_point(log.read_text(errors="replace"), log)


@dataclasses.dataclass
class Setting:
    """Where and at which corner the runs happen, and the text that loads models and cells."""

    corner: str
    vdd: float
    vddd: float
    temp: float
    header: str
    netlist: str
    folder: Path
    environment: dict


def setting(bench, corner="typ_1p20V_27C"):
    """The corner that sign-off set in the environment, or else the named one with the kit's models."""
    environment = dict(os.environ)
    if "SIGNOFF_HEADER" in environment:
        return Setting(environment["SIGNOFF_CORNER"], float(environment["SIGNOFF_VDD"]),
                       float(environment.get("SIGNOFF_VDDD", environment["SIGNOFF_VDD"])), float(environment["SIGNOFF_TEMP"]),
                       f'.include "{environment["SIGNOFF_HEADER"]}"', f'.include "{environment["SIGNOFF_NETLIST"]}"',
                       Path(environment["SIGNOFF_DIR"]), environment)
    process, vdd, temp, passives = KIT_CORNERS[corner]
    models = Path(environment.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    header = "\n".join([f".lib {models}/cornerMOSlv.lib mos_{process}", f".lib {models}/cornerCAP.lib cap_{passives}",
                        f".lib {models}/cornerRES.lib res_{passives}", f".temp {temp}", f".param vdd={vdd} vddd={vdd}",
                        ".option reltol=1e-4 abstol=1e-15 chgtol=1e-16"])
    netlist = "\n".join(f'.include "{ROOT}/circuit/{cell}.spice"' for cell in LEAF_CELLS)
    folder = ROOT / "build" / "runs" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    environment["SPICE_USERINIT_DIR"] = str(_spiceinit(folder))
    environment["PDK"] = "ihp-sg13g2"
    return Setting(corner, vdd, vdd, temp, header, netlist, folder, environment)


def worker(setting, name):
    """The same setting with a run folder of its own, so that runs side by side share no files."""
    folder = setting.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    return dataclasses.replace(setting, folder=folder)


def jobs(default=3):
    """Runs side by side within one bench: QT_JOBS, else default. Three, with sign-off's corners in parallel, fill 8 cores."""
    return max(1, int(os.environ.get("QT_JOBS", str(default))))


def parallel(function, items, describe, workers=None):
    """function(item) for every item, a few at once (workers, else jobs()), printing each run as it starts and ends."""
    started = time.monotonic()
    lock = threading.Lock()

    def say(what, step):
        with lock:
            sys.stderr.write(f"[{time.monotonic() - started:6.0f} s] {what:6} {step}\n")
            sys.stderr.flush()

    def one(item):
        step = describe(item)
        say("start", step)
        result = function(item)
        say("done", step)
        return result

    with ThreadPoolExecutor(max_workers=workers or jobs()) as pool:
        return list(pool.map(one, items))


def _spiceinit(folder):
    """A start-up file that loads the kit's compact models and keeps ngspice on one thread."""
    osdi = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def local_copy(setting, name):
    """A copy of a hand-written level in the run folder, and of the levels that it includes, with $ROOT made absolute.

    ngspice does not expand $ROOT, which names the project for the cosimulated logic.
    """
    text = (ROOT / "circuit" / name).read_text().replace("$ROOT", str(ROOT))
    text = re.sub(r"(?m)^\.include\s+(?![\"/])(\S+)", lambda match: f'.include "{local_copy(setting, match[1])}"', text)
    path = setting.folder / name
    path.write_text(text)
    return path


# step limit of a run's last try after a stall under both integration methods
STALL_STEP = 5e-9


def run(setting, name, body):
    """Run one deck and return its log. The deck's title, models, cells and .end are added here.

    A run that stalls with 'timestep too small' is run once more with the Gear method, because
    the kit's devices stall now under one method and now under the other, and once more under the
    trapezoidal method with its step limit at STALL_STEP if both stall. Every run is made afresh,
    since benches share no results and keep no cache.
    """
    return _run_once(setting, name, body)


def stall_limited(body):
    """The deck with its transient's step limit cut to STALL_STEP, where it was longer."""
    def limit(match):
        step, stop = match[1], match[2]
        return f".tran {step} {stop} 0 {min(float(step), STALL_STEP):.3g}"
    return re.sub(r"(?m)^\.tran\s+(\S+)\s+(\S+)\s*$", limit, body)


def _run_once(setting, name, body):
    try:
        return _run(setting, name, body, "")
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    try:
        return _run(setting, name, body, ".option method=gear")
    except SimulationError as error:
        if "timestep too small" not in str(error).lower():
            raise
    return _run(setting, name, stall_limited(body), "")


def _run(setting, name, body, option):
    deck = setting.folder / f"{name}.sp"
    # rusage leaves ngspice's analysis time in the log
    deck.write_text("\n".join([f"* {name}", setting.header, START, setting.netlist, option, body,
                                ".control", "rusage time", ".endc", ".end", ""]))
    with tempfile.TemporaryFile("w+") as output:
        process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=setting.folder, env=setting.environment,
                                   stdout=output, stderr=subprocess.STDOUT, text=True)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
        output.seek(0)
        log = output.read()
    # the run's own CPU time, which unlike ngspice's analysis time leaves out waiting for a core
    log += f"\nCPU seconds of the run = {usage.ru_utime + usage.ru_stime:.2f}\n"
    done = process
    (setting.folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or FATAL.search(log):
        line = FATAL.search(log)
        raise SimulationError(f"{name}: ngspice failed ({line.group(0).strip() if line else f'exit {done.returncode}'}); see {setting.folder / name}.log")
    check_operating_point(log, setting.folder / f"{name}.log")
    return log
