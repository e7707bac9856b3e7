"""Cycle model of the logic: divider, counting and a calibration worked by hand."""

import pytest

from model import logic


def test_divider_rounds_half_up_in_eighths():
    # 2.5 clocks over a mean interval of 5 clocks is half an edge, 4 eighths
    assert logic.fraction(logic.elapsed_numerator(2, 4), 20) == 4
    # 0.5 clocks over 4 is an eighth exactly, and 1.5 over 8 is 1.5 eighths, which rounds up
    assert logic.fraction(logic.elapsed_numerator(0, 4), 16) == 1
    assert logic.fraction(logic.elapsed_numerator(1, 4), 32) == 2
    # the lead of 32 clocks before an edge, 31.5 over 40, is 6.3 eighths
    assert logic.fraction(logic.lead_numerator(32, 4), 160) == 6


def test_divider_saturates_at_eight_edges():
    assert logic.fraction(logic.elapsed_numerator(100, 4), 40) == logic.FRACTION_MAX
    assert logic.fraction(logic.elapsed_numerator(3, 1), 0) == logic.FRACTION_MAX


def run_trim(edges_at, clocks, n_word, zero_word):
    model = logic.Logic()
    model.reset(trim_load=1)
    return [model.step(int(k in edges_at), 0, 1, n_word, zero_word) for k in range(clocks)]


def test_trim_port_counts_frames_of_n_clocks():
    # an edge every other clock, N = 8 and Z = 1 edge: each frame reads 4 - 1
    outputs = run_trim(set(range(1, 60, 2)), 30, 8, 8)
    assert [k for k, out in enumerate(outputs) if out.frame] == [8, 16, 24]
    assert all(out.code == 3 for out in outputs[8:])
    assert not any(out.cal_busy for out in outputs)
    assert outputs[0].sel_s and outputs[0].osc_en and not outputs[0].preset


def test_edges_on_consecutive_clocks_read_full_scale():
    outputs = run_trim({3, 4, 11}, 20, 8, 0)
    assert outputs[8].code == 255
    assert outputs[16].code == 1


def source(outputs, clock):
    """Reference edges every 3 clocks and open-input edges every 40, fixed to the clock count."""
    if not outputs.osc_en:
        return 0
    return int(clock % 3 == 0) if outputs.sel_r else int(clock % 40 == 0)


def test_first_trial_by_hand():
    model = logic.Logic()
    outputs = model.reset()
    for clock in range(1875):
        outputs = model.step(source(outputs, clock))
        if clock == 1855:
            assert model.trial == 768 and outputs.sel_r == 0

    # Clock 0 starts the search, so the reference frame runs from 128 to 896 and, after the 192-clock open
    # guard, the open frame from 1088 to 1856. The reference frame holds 256 edges, 2 clocks after the last
    # one at both ends. The open frame's edges fall at 1120 to 1840 (19 of them), so its lead is
    # (32 - 0.5) / 40 = 6.3 eighths and its end (16 + 0.5) / 40 = 3.3 eighths.
    assert model.counts() == (256 * 8, 18 * 8 + 6 + 3, 256 * 8 - 153)
    # D is 236.9 edges, over 204, so bit 8 is dropped and bit 7 tried
    assert model.trial == 640 and model.bit_index == 7
    assert outputs.cal_busy and not outputs.sel_r

    # The next trial counts its open frame first, from 1856 on. It started with bit 8 kept (896 clocks)
    # and was cut to 640 at the decision, so the switch to the reference comes at 2496.
    for clock in range(1875, 2497):
        outputs = model.step(source(outputs, clock))
        assert outputs.sel_r == (clock == 2496)


class Source:
    def __init__(self):
        self.clock_index = 0

    def clock(self, outputs):
        self.clock_index += 1
        return source(outputs, self.clock_index - 1)


def test_whole_search_lands_on_target():
    outputs, clocks = logic.calibrate(Source())
    assert clocks < 24 * outputs.cal_n
    # D = N (1/3 - 1/40) = 37 N / 120 reaches 204 at N = 661.6
    assert 37 * outputs.cal_n / 120 == pytest.approx(204, abs=1)
    assert outputs.cal_zero / 8 == pytest.approx(outputs.cal_n / 40, abs=0.25)
    assert not outputs.cal_fail
    assert outputs.sel_s and not outputs.sel_r


def test_request_restarts_and_trim_overrides():
    model = logic.Logic()
    outputs = model.reset()
    for clock in range(2000):
        outputs = model.step(source(outputs, clock))
    assert outputs.cal_busy and model.trial == 640

    outputs = model.step(0, cal_req=1)
    assert outputs.cal_busy and model.trial == 768 and outputs.sel_r

    outputs = model.step(0, trim_load=1, trim_n=300, trim_zero=16)
    assert not outputs.cal_busy and outputs.sel_s
    outputs = model.step(0, trim_load=1, trim_n=300, trim_zero=16)
    assert (outputs.cal_n, outputs.cal_zero) == (300, 16)
