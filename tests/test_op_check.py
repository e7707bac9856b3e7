"""The operating-point check that every bench applies to its ngspice logs, and the last try after a stall."""

import subprocess
import sys
from pathlib import Path

import pytest

from model import sim

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "bench" / "op_check.py"

# heads of ngspice logs as ngspice 45 writes them, one from a DC start and one after the fallback
DC_START = """
Circuit: * run at ss, 1.32 v, -20 c

Doing analysis at TEMP = -20.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

Initial Transient Solution
"""
FALLBACK = """
Circuit: * run at ss, 1.32 v, -20 c

Using SPARSE 1.3 as Direct Linear Solver
Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

Initial Transient Solution
"""


def test_a_dc_start_passes():
    sim.check_operating_point(DC_START, "run.log")


def test_a_transient_start_fails():
    with pytest.raises(sim.SimulationError, match="transient"):
        sim.check_operating_point(FALLBACK, "run.log")


def test_a_log_that_is_not_ngspice_fails():
    with pytest.raises(sim.SimulationError):
        sim.check_operating_point("", "run.log")
    with pytest.raises(sim.SimulationError):
        sim.check_operating_point("f100_mhz = 2.7\n", "run.log")


def post(folder):
    return subprocess.run([sys.executable, str(SCRIPT)], env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def test_post_step_passes_a_dc_start_and_fails_the_rest(tmp_path):
    (tmp_path / "run.log").write_text(DC_START)
    assert post(tmp_path).returncode == 0
    (tmp_path / "run.log").write_text(FALLBACK)
    done = post(tmp_path)
    assert done.returncode != 0 and "transient" in done.stderr


def test_post_step_fails_without_a_log(tmp_path):
    assert post(tmp_path).returncode != 0


def test_last_try_after_a_stall_limits_the_step():
    body = "x\n.tran 2e-08 6.96429e-05\n.control\n"
    assert ".tran 2e-08 6.96429e-05 0 5e-09\n" in sim.stall_limited(body)
    # a step already under the limit stays the limit, and a transient with its own limit is left alone
    assert ".tran 2e-09 5e-06 0 2e-09" in sim.stall_limited(".tran 2e-09 5e-06\n")
    assert sim.stall_limited(".tran 1n 4e-05 0 2e-09\n") == ".tran 1n 4e-05 0 2e-09\n"
