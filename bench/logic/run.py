"""logic bench: the RTL against its cycle model, clock by clock, on edge streams from the oscillator's envelope."""

import dataclasses
import itertools
import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from model import logic, ring  # noqa: E402

SOURCES = ["rtl/qt_tff.sv", "rtl/qt_logic.sv", "rtl/qt_logic_cosim.sv"]
RESET_ROWS = 3
# envelope of the oscillator rows over every corner and mismatch sample
F100 = [2.2e6, 2.55e6, 2.9e6, 3.25e6, 3.6e6]
PEDESTAL = [3e-9, 8e-9]
DUTY = [0.47, 0.53]
BEND = [-0.006, 0.006]
CURRENTS = [0.0, 10e-9, 50e-9, 90e-9, 100e-9]
# ideal checks of every finished calibration, in edges
D_TOLERANCE = 1.0
Z_TOLERANCE = 0.25


class BenchError(RuntimeError):
    """The bench could not build, run or read its harness."""


@dataclasses.dataclass
class Calibration:
    start: int
    end: int
    cal_n: int
    cal_zero: int
    cal_fail: int


class Stream:
    """Ring and cycle model run together, recording the inputs and expected outputs of every clock."""

    def __init__(self, name, envelope, current, phase=0.0, level=0, ideal=True):
        self.name = name
        self.envelope = envelope
        self.ideal = ideal
        self.ring = ring.Ring(envelope, current, phase=phase, level=level)
        self.logic = logic.Logic()
        self.rows = []
        self.calibrations = []
        self.trim = (0, 0, 0)
        self.start = None
        self.outputs = None

    def _record(self, reset_n, edge, cal_req):
        load, n_word, zero_word = self.trim
        word = (reset_n << 26) | (edge << 25) | (cal_req << 24) | (load << 23) | (n_word << 13) | zero_word
        self.rows.append((word, self.outputs.packed()))

    def reset(self, clocks=RESET_ROWS):
        self.outputs = self.logic.reset(self.trim[0])
        for _ in range(clocks):
            edge = self.ring.clock(self.outputs)
            self._record(0, edge, 0)
        self.start = len(self.rows) if not self.trim[0] else None

    def clock(self, cal_req=0, edge=None):
        ring_edge = self.ring.clock(self.outputs)
        edge = ring_edge if edge is None else edge
        busy = self.outputs.cal_busy
        load, n_word, zero_word = self.trim
        self.outputs = self.logic.step(edge, cal_req, load, n_word, zero_word)
        if cal_req and not load:
            self.start = len(self.rows)
        self._record(1, edge, cal_req)
        if busy and not self.outputs.cal_busy and not load and self.start is not None:
            out = self.outputs
            self.calibrations.append(Calibration(self.start, len(self.rows) - 1, out.cal_n, out.cal_zero, out.cal_fail))
            self.start = None

    def clocks(self, count, cal_req=0):
        for _ in range(count):
            self.clock(cal_req)

    def calibrated(self, limit=40000):
        for _ in range(limit):
            self.clock()
            if not self.outputs.cal_busy:
                return
        raise BenchError(f"{self.name}: the model's calibration did not finish in {limit} clocks")

    def frames(self, count, limit=40000):
        for _ in range(limit):
            self.clock()
            count -= self.outputs.frame
            if count <= 0:
                return
        raise BenchError(f"{self.name}: too few frames in {limit} clocks")

    def set_trim(self, load, n_word=0, zero_word=0):
        self.trim = (load, n_word, zero_word)


def cases():
    """Every case as a finished stream: the envelope sweep, then restarts, trim overrides and odd inputs."""
    typical = ring.Envelope(2.9e6, 4e-9, 0.5, 0.0)
    streams = []

    # every corner of the envelope, with start phases spread over the first half period
    for index, (f100, pedestal, duty, bend) in enumerate(itertools.product(F100, PEDESTAL, DUTY, BEND)):
        envelope = ring.Envelope(f100, pedestal, duty, bend)
        level = index % 2
        half = 2 * duty if level else 2 * (1 - duty)
        phase = half * ((0.618034 * index) % 1.0)
        stream = Stream(f"envelope{index:02d}", envelope, CURRENTS[index % len(CURRENTS)], phase, level)
        stream.reset()
        stream.calibrated()
        stream.frames(2)
        streams.append(stream)

    # points inside the envelope, with a fixed seed
    generator = random.Random(578)
    for index in range(24):
        envelope = ring.Envelope(generator.uniform(F100[0], F100[-1]), generator.uniform(*PEDESTAL),
                                 generator.uniform(*DUTY), generator.uniform(*BEND))
        level = index % 2
        phase = generator.uniform(0.0, 0.94)
        stream = Stream(f"inside{index:02d}", envelope, generator.uniform(0.0, 100e-9), phase, level)
        stream.reset()
        stream.calibrated()
        stream.frames(1)
        streams.append(stream)

    # cal_req in normal operation, in the middle of a search, and held high for several clocks
    stream = Stream("request_restarts", typical, 50e-9, 0.3)
    stream.reset()
    stream.calibrated()
    stream.frames(2)
    stream.clock(cal_req=1)
    stream.clocks(3000)
    stream.clocks(4, cal_req=1)
    stream.calibrated()
    stream.frames(2)
    streams.append(stream)

    # reset in the middle of a search
    stream = Stream("reset_restarts", ring.Envelope(3.6e6, 3e-9, 0.53, 0.006), 90e-9, 0.1)
    stream.reset()
    stream.clocks(5000)
    stream.reset(2)
    stream.calibrated()
    stream.frames(2)
    streams.append(stream)

    # trim port from reset, as the count benches use it, then held words and a fresh calibration
    stream = Stream("trim_from_reset", typical, 50e-9, 0.7)
    stream.set_trim(1, 128, 0)
    stream.reset()
    stream.frames(4)
    stream.set_trim(0, 301, 4095)
    stream.frames(2)
    stream.clock(cal_req=1)
    stream.calibrated()
    stream.frames(2)
    streams.append(stream)

    # trim port raised in the middle of a search, which it abandons
    stream = Stream("trim_aborts", ring.Envelope(2.2e6, 8e-9, 0.47, -0.006), 10e-9, 0.2)
    stream.reset()
    stream.clocks(6000)
    stream.set_trim(1, 700, 163)
    stream.clocks(1)
    stream.clock(cal_req=1)
    stream.frames(3)
    stream.set_trim(0, 0, 0)
    stream.clock(cal_req=1)
    stream.calibrated()
    stream.frames(1)
    streams.append(stream)

    # far above full scale, where the limiter holds the ring under 5 MHz and edges fall one clock apart
    stream = Stream("over_range", ring.Envelope(3.6e6, 8e-9, 0.47, 0.006), 10e-6, 0.5)
    stream.reset()
    stream.calibrated()
    stream.frames(3)
    streams.append(stream)

    # random edges and requests, which reach frames with no edge and stamps that wrap; no ideal applies
    generator = random.Random(1001)
    stream = Stream("random_edges", typical, 0.0, ideal=False)
    stream.reset()
    for density in (0.5, 0.05, 0.003):
        for _ in range(12000):
            stream.clock(int(generator.random() < 0.0003), int(generator.random() < density))
    streams.append(stream)
    return streams


def build(folder):
    """Verilate the RTL with the harness into folder, every run, so that a change in rtl/ is always seen."""
    objects = folder / "obj"
    shutil.rmtree(objects, ignore_errors=True)
    command = ["verilator", "--cc", "--exe", "--build", "-j", "2", "--Mdir", str(objects), "-o", "logic_bench",
               "--top-module", "qt_logic_cosim", "-Wno-fatal", *[str(ROOT / source) for source in SOURCES],
               str(ROOT / "bench/logic/harness.cpp")]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"verilator failed ({result.returncode}); see {folder / 'build.log'}")
    return objects / "logic_bench"


def write(streams, folder):
    index = folder / "cases.txt"
    stream_file = folder / "stream.bin"
    index.write_text("".join(f"case {stream.name} {len(stream.rows)}\n" for stream in streams))
    rows = np.array([row for stream in streams for row in stream.rows], dtype=np.uint64)
    rows.tofile(stream_file)
    return index, stream_file


LINE = {
    "case": re.compile(r"^case (\S+) rows (\d+) mismatches (\d+) final ([0-9a-f]+)$"),
    "busy_fall": re.compile(r"^busy_fall (\S+) row (\d+) cal_n (\d+) cal_zero (\d+) cal_fail ([01])$"),
    "first_mismatch": re.compile(r"^first_mismatch (\S+) row (\d+) expected ([0-9a-f]+) got ([0-9a-f]+)$"),
    "done": re.compile(r"^done cases (\d+) rows (\d+)$"),
}


@dataclasses.dataclass
class CaseResult:
    rows: int = 0
    mismatches: int = 0
    final: int = 0
    falls: list = dataclasses.field(default_factory=list)
    first_mismatch: str = ""
    closed: bool = False


def parse(text):
    """The harness's report, case by case. Any line that is not one of its four forms is an error."""
    results = {}
    done = None
    for number, line in enumerate(text.splitlines(), 1):
        kind = line.split(" ", 1)[0]
        match = LINE[kind].match(line) if kind in LINE else None
        if match is None or done is not None:
            raise BenchError(f"harness line {number} not understood: {line!r}")
        if kind == "done":
            done = (int(match[1]), int(match[2]))
            continue
        result = results.setdefault(match[1], CaseResult())
        if result.closed:
            raise BenchError(f"harness line {number} follows the end of case {match[1]}")
        if kind == "case":
            result.rows, result.mismatches, result.final = int(match[2]), int(match[3]), int(match[4], 16)
            result.closed = True
        elif kind == "busy_fall":
            result.falls.append(tuple(int(match[k]) for k in (2, 3, 4, 5)))
        else:
            result.first_mismatch = f"row {match[2]} expected {match[3]} got {match[4]}"
    if done is None:
        raise BenchError("the harness report has no closing line")
    if done[0] != len(results) or done[1] != sum(result.rows for result in results.values()):
        raise BenchError(f"the harness closed with {done[0]} cases and {done[1]} rows, which its lines do not add up to")
    if not all(result.closed for result in results.values()):
        raise BenchError("a case in the harness report has no closing line")
    return results


def ideal(envelope, cal_n, cal_zero):
    """Errors of D and Z at this N against the envelope's true frequencies, in edges, and of N against the
    N that gives D = 204 exactly, in steps."""
    reference, open_input = envelope.frequency(ring.REFERENCE), envelope.frequency(0.0)
    per_clock = 2 * ring.CLOCK
    n_exact = 204 / ((reference - open_input) * per_clock)
    difference = (reference - open_input) * per_clock * cal_n
    return difference - 204, cal_zero / 8 - open_input * per_clock * cal_n, cal_n - n_exact


def evaluate(streams, results):
    """Failures and figures of the whole run."""
    failures = 0
    figures = {"cal_frames_max": 0.0, "d_err_max": 0.0, "z_err_max": 0.0, "n_step_err_max": 0.0}
    mismatched_clocks = 0
    calibrations = 0
    if list(results) != [stream.name for stream in streams]:
        raise BenchError("the harness reported other cases than were written")
    for stream in streams:
        result = results[stream.name]
        if result.rows != len(stream.rows):
            raise BenchError(f"{stream.name}: the harness ran {result.rows} rows of {len(stream.rows)}")
        mismatched_clocks += result.mismatches
        if result.mismatches:
            print(f"{stream.name}: {result.mismatches} clocks differ from the model, first at {result.first_mismatch}")
        if result.final != stream.rows[-1][1]:
            failures += 1
            print(f"{stream.name}: final outputs {result.final:x} against the model's {stream.rows[-1][1]:x}")

        expected = [(c.end, c.cal_n, c.cal_zero, c.cal_fail) for c in stream.calibrations]
        if result.falls != expected:
            failures += 1
            print(f"{stream.name}: calibrations {result.falls} against the model's {expected}")
        for (end, cal_n, cal_zero, cal_fail), model in zip(result.falls, stream.calibrations):
            calibrations += 1
            if not stream.ideal:
                continue
            figures["cal_frames_max"] = max(figures["cal_frames_max"], (end - model.start) / cal_n)
            d_err, z_err, n_err = ideal(stream.envelope, cal_n, cal_zero)
            figures["d_err_max"] = max(figures["d_err_max"], abs(d_err))
            figures["z_err_max"] = max(figures["z_err_max"], abs(z_err))
            figures["n_step_err_max"] = max(figures["n_step_err_max"], abs(n_err))
            if cal_fail or abs(d_err) > D_TOLERANCE or abs(z_err) > Z_TOLERANCE:
                failures += 1
                print(f"{stream.name}: N {cal_n} Z {cal_zero / 8} cal_fail {cal_fail}, "
                      f"D off ideal by {d_err:+.3f}, Z by {z_err:+.3f}")
    figures["mismatched_clocks"] = mismatched_clocks
    return failures + mismatched_clocks, calibrations, figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "runs" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder)
    streams = cases()
    index, stream_file = write(streams, folder)
    result = subprocess.run([str(binary), str(index), str(stream_file)], cwd=folder, capture_output=True, text=True)
    (folder / "harness.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"the harness stopped with code {result.returncode}: {result.stderr.strip()}")
    failures, calibrations, figures = evaluate(streams, parse(result.stdout))
    if calibrations == 0:
        raise BenchError("no calibration finished")
    print(f"cases = {len(streams)}")
    print(f"calibrations = {calibrations}")
    print(f"clocks = {sum(len(stream.rows) for stream in streams)}")
    print(f"mismatched_clocks = {figures['mismatched_clocks']}")
    print(f"d_err_max = {figures['d_err_max']:.4f}")
    print(f"z_err_max = {figures['z_err_max']:.4f}")
    print(f"n_step_err_max = {figures['n_step_err_max']:.3f}")
    print(f"cal_frames_max = {figures['cal_frames_max']:.3f}")
    print(f"failures = {failures}")


if __name__ == "__main__":
    main()
