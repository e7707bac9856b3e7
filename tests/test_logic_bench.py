"""Measurement code of the logic and reset benches."""

import importlib.util
import shutil
from pathlib import Path

import pytest

from model import ring

ROOT = Path(__file__).resolve().parent.parent


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench = load("logic_bench", "bench/logic/run.py")
reset = load("reset_bench", "bench/reset/run.py")

REPORT = """busy_fall first row 7000 cal_n 700 cal_zero 160 cal_fail 0
case first rows 9000 mismatches 0 final 1f
first_mismatch second row 12 expected 3a got 3b
case second rows 100 mismatches 4 final 2
done cases 2 rows 9100
"""


def test_report_is_read_case_by_case():
    results = bench.parse(REPORT)
    assert list(results) == ["first", "second"]
    assert results["first"].falls == [(7000, 700, 160, 0)]
    assert (results["first"].rows, results["first"].final) == (9000, 0x1F)
    assert results["second"].mismatches == 4
    assert results["second"].first_mismatch == "row 12 expected 3a got 3b"


@pytest.mark.parametrize("text", [
    REPORT.replace("cal_fail 0", "cal_fail 2"),
    REPORT.replace("mismatches 4", "mismatches four"),
    REPORT.replace("done cases 2 rows 9100\n", ""),
    REPORT.replace("rows 9100", "rows 9000"),
    REPORT + "case third rows 1 mismatches 0 final 0\n",
    REPORT.replace("case second rows 100 mismatches 4 final 2\n", ""),
    REPORT.replace("busy_fall", "busy fall"),
    "",
])
def test_garbled_report_fails(text):
    with pytest.raises(bench.BenchError):
        bench.parse(text)


def test_ideal_of_a_known_envelope():
    envelope = ring.Envelope(f100=2.6e6, pedestal=0.0)
    # 80 nA runs at 2.08 MHz and the open input not at all, so D = 2 x 2.08 MHz x N x 62.5 ns = 0.26 N
    d_err, z_err, n_err = bench.ideal(envelope, 800, 8)
    assert d_err == pytest.approx(0.26 * 800 - 204)
    assert z_err == pytest.approx(1.0)
    assert n_err == pytest.approx(800 - 204 / 0.26)


class Fake:
    """A finished stream with one calibration, as cases() leaves it."""

    def __init__(self, name, start, end, cal_n, cal_zero=0, cal_fail=0):
        self.name = name
        self.envelope = ring.Envelope(f100=2.6e6, pedestal=0.0)
        self.ideal = True
        self.rows = [(0, 5)] * (end + 10)
        self.calibrations = [bench.Calibration(start, end, cal_n, cal_zero, cal_fail)]


def results_of(streams):
    return {stream.name: bench.CaseResult(len(stream.rows), 0, 5, [(c.end, c.cal_n, c.cal_zero, c.cal_fail)
                                                                    for c in stream.calibrations], "", True)
            for stream in streams}


@pytest.mark.parametrize("order", [1, -1])
def test_worst_calibration_time_in_either_order(order):
    # 785 is the N that puts D nearest 204 here; the second stream takes twice as long
    streams = [Fake("short", 3, 3 + 10 * 785, 785), Fake("long", 3, 3 + 20 * 785, 785)][::order]
    failures, calibrations, figures = bench.evaluate(streams, results_of(streams))
    assert (failures, calibrations) == (0, 2)
    assert figures["cal_frames_max"] == pytest.approx(20.0)


def test_flagged_or_wrong_calibration_fails():
    streams = [Fake("flagged", 3, 8000, 785, cal_fail=1), Fake("off", 3, 8000, 700), Fake("good", 3, 8000, 785)]
    failures, _, figures = bench.evaluate(streams, results_of(streams))
    assert failures == 2
    assert figures["d_err_max"] == pytest.approx(abs(0.26 * 700 - 204))


def test_differing_outputs_fail():
    streams = [Fake("good", 3, 8000, 785)]
    results = results_of(streams)
    results["good"].mismatches = 3
    results["good"].final = 6
    assert bench.evaluate(streams, results)[0] == 3 + 1


def test_reset_report_must_be_complete():
    assert reset.unknown_outputs("unknown_outputs = 3\nreset test finished\n") == 3
    for text in ["unknown_outputs = 3\n", "reset test finished\n", "unknown_outputs = x\nreset test finished\n",
                 "unknown_outputs = 1\nunknown_outputs = 2\nreset test finished\n"]:
        with pytest.raises(reset.ResetTestError):
            reset.unknown_outputs(text)


def test_reset_test_passes_the_logic(tmp_path):
    assert reset.run(ROOT / "rtl", tmp_path) == 0


def test_reset_test_catches_an_output_left_unknown(tmp_path):
    # a copy whose code register is left out of the reset, so its 8 bits stay X until the first strobe
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    source = (rtl / "qt_logic.sv").read_text()
    line = "      code           <= 8'd0;\n"
    assert source.count(line) == 1
    (rtl / "qt_logic.sv").write_text(source.replace(line, ""))
    assert reset.run(rtl, tmp_path / "out") == 8
