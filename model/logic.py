"""Cycle model of qt_logic, bit-exact with rtl/qt_logic.sv at every clock.

Counts are kept in eighths of an edge, as the logic keeps them. The model's registers carry the RTL's
names, so a difference between the two can be traced line by line.
"""

import dataclasses

# calibration target and tolerances, in eighths
TARGET = 204 * 8
STOP_WINDOW = (TARGET - 4, TARGET + 3)
FAIL_MARGIN = 8

FIRST_GUARD = 128
# guards after a switch to the reference and to the open input, and the first clocks of the open guard
# for which preset is high
GUARD_REFERENCE = 80
GUARD_OPEN = 192
PRESET_CLOCKS = 48
# the decision falls this many clocks after an open frame ends, once both fractions are divided, or
# REFERENCE_DECISION clocks after the reference frame of an open-first trial ends
DECISION = 18
REFERENCE_DECISION = 10
DIVIDE_CLOCKS = 9

STAMP_MASK = 0x7FF
COUNT_MASK = 0x3FF
FRACTION_MAX = 64
ZERO_MAX = 0x1FFF
RESET_N = 700

RUN, REF_GUARD, REFERENCE, OPEN_GUARD, OPEN, ZERO, WRAP = range(7)


@dataclasses.dataclass(frozen=True)
class Outputs:
    """The logic's outputs just after a clock."""

    code: int
    frame: int
    cal_busy: int
    cal_fail: int
    sel_s: int
    sel_r: int
    preset: int
    osc_en: int
    cal_n: int
    cal_zero: int

    def packed(self):
        """All outputs in one word, in the order of the cosimulation wrapper's output vector."""
        word = self.code
        for bit in (self.frame, self.cal_busy, self.cal_fail, self.sel_s, self.sel_r, self.preset, self.osc_en):
            word = (word << 1) | bit
        return (((word << 10) | self.cal_n) << 13) | self.cal_zero


def fraction(numerator, span):
    """The divider's result in eighths: half of numerator / span, rounded half up, at most 8 edges.

    The numerator comes in doubled, so the half for rounding is one quotient step.
    """
    if numerator >= 128 * span:
        return FRACTION_MAX
    return (numerator // span + 1) >> 1


def elapsed_numerator(clocks, intervals):
    """Divider numerator of (clocks + 1/2) over the mean of some edge intervals, in doubled eighths."""
    return 8 * intervals * ((2 * clocks + 1) & 0xFFF)


def lead_numerator(clocks, intervals):
    """Divider numerator of (clocks - 1/2) over the mean of some edge intervals, in doubled eighths.

    The logic works in 12 bits here, so a lead of zero, which only a frame without edges leaves, wraps.
    """
    return 8 * intervals * ((2 * clocks - 1) & 0xFFF)


class Logic:
    """qt_logic at clock level: reset() while rst_n is low, then step() once for every rising edge of clk."""

    def __init__(self):
        self.reset()

    def reset(self, trim_load=0):
        """Registers as rst_n low leaves them. Returns the outputs while reset is held."""
        # frame counter and output
        self.count = 0
        self.edge_prev = 0
        self.timer = 0
        self.last = 0
        self.n_word = RESET_N
        self.zero_word = 0
        self.started = 0
        self.over = 0
        self.code = 0
        self.frame = 0

        # analog controls
        self.osc_en = 0
        self.preset = 1
        self.sel_s = 0
        self.sel_r = 0

        # search
        self.state = RUN
        self.busy = 1
        self.cal_fail = 0
        self.trial = 0
        self.bit_index = 0
        self.have_base = 0
        self.base_off = 0
        self.since_end = 0
        self.open_first = 0
        self.reference_pending = 0

        # edge history
        self.now = 0
        self.stamps = [0, 0, 0, 0, 0]
        self.seen = 0
        self.first = 0
        self.first_span = 0
        self.frame_start = 0

        # counts and divider
        self.n_ref = 0
        self.n_open = 0
        self.ref_start = 0
        self.ref_end = 0
        self.open_start = 0
        self.open_hold = 0
        self.held_numerator = 0
        self.held_span = 0
        self.numerator = 0
        self.span = 0

        self.trim_load = trim_load
        return self.outputs()

    def outputs(self):
        return Outputs(self.code, self.frame, self.busy & (self.trim_load ^ 1), self.cal_fail, self.sel_s,
                       self.sel_r, self.preset, self.osc_en, self.n_word, self.zero_word)

    def divider(self):
        return fraction(self.numerator, self.span)

    def step(self, edge_in, cal_req=0, trim_load=0, trim_n=0, trim_zero=0):
        """One rising clock edge with these inputs held before it. Returns the outputs after it."""
        # ripple counter and edge stamps
        fresh = edge_in & (self.edge_prev ^ 1)
        self.count = (self.count + fresh) & COUNT_MASK
        now = self.now
        if fresh:
            self.stamps = [now] + self.stamps[:4]
        self.now = (now + 1) & STAMP_MASK
        hit = edge_in & self.edge_prev
        self.edge_prev = edge_in
        self.trim_load = trim_load
        self.frame = 0

        if trim_load:
            self.busy = 0
            self.cal_fail = 0
            if self.state == RUN:
                self._run(hit, trim_load, trim_n, trim_zero)
            else:
                self._enter_run()
            return self.outputs()

        if cal_req or (self.state == RUN and self.busy):
            self._start()
            return self.outputs()

        state, timer, since_end = self.state, self.timer, self.since_end
        if state == RUN:
            self._run(hit, trim_load, trim_n, trim_zero)
            return self.outputs()

        # edges of the open frame so far, this clock's included
        if state in (OPEN, ZERO) and fresh and self.seen < 5:
            if self.seen == 0:
                self.first = now
            elif self.seen == 4:
                self.first_span = (now - self.first) & STAMP_MASK
            self.seen += 1

        if timer:
            self.timer = timer - 1
        elif state == REF_GUARD:
            self._reference_start(now)
        elif state == REFERENCE:
            self._reference_end(now)
        elif state == OPEN_GUARD:
            self._open_start(now)
        elif state in (OPEN, ZERO):
            self._open_end(now)
        if state == OPEN_GUARD and timer == GUARD_OPEN - PRESET_CLOCKS:
            self.preset = 0

        # the decision comes last, so that finishing overrides the state's own update
        if since_end:
            self._sequence(since_end)
        return self.outputs()

    # normal operation

    def _run(self, hit, trim_load, trim_n, trim_zero):
        self.osc_en, self.preset, self.sel_s, self.sel_r = 1, 0, 1, 0
        if self.timer == 0:
            n_next = trim_n if trim_load else self.n_word
            zero_next = trim_zero if trim_load else self.zero_word
            self.timer = (n_next - 1) & COUNT_MASK
            frame_count = (self.count - self.last) & COUNT_MASK
            self.last = self.count
            if self.started:
                self.code = 255 if (self.over or hit) else self._clamped(frame_count)
                self.frame = 1
            self.n_word = n_next
            self.zero_word = zero_next
            self.over = 0
            self.started = 1
        else:
            self.timer -= 1
            self.over |= hit

    def _clamped(self, frame_count):
        rounded = (8 * frame_count - self.zero_word + 4) >> 3
        return min(max(rounded, 0), 255)

    def _enter_run(self):
        self.state = RUN
        self.timer = 0
        self.started = 0
        self.since_end = 0
        self.reference_pending = 0
        self.osc_en, self.preset, self.sel_s, self.sel_r = 1, 0, 1, 0

    # calibration

    def _start(self):
        self.state = REF_GUARD
        self.timer = FIRST_GUARD - 1
        self.trial = 0b11_0000_0000
        self.bit_index = 8
        self.have_base = 0
        self.busy = 1
        self.cal_fail = 0
        self.since_end = 0
        self.open_first = 0
        self.reference_pending = 0
        self.osc_en, self.preset, self.sel_s, self.sel_r = 1, 0, 0, 1

    def _history(self, now):
        """Clocks since the last edge, and the span of the last four edge intervals."""
        stamps = self.stamps
        return (now - stamps[0]) & STAMP_MASK, (stamps[0] - stamps[4]) & STAMP_MASK

    def _reference_start(self, now):
        elapsed, span = self._history(now)
        self.numerator, self.span = elapsed_numerator(elapsed, 4), span
        self.last = self.count
        self.timer = self.trial - 1
        self.state = REFERENCE

    def _next_kept(self):
        """N of the next trial if this trial keeps its bit."""
        return self.trial | (1 << (self.bit_index - 1))

    def _reference_end(self, now):
        self.ref_start = self.divider()
        elapsed, span = self._history(now)
        self.numerator, self.span = elapsed_numerator(elapsed, 4), span
        self.n_ref = (self.count - self.last) & COUNT_MASK
        self.last = self.count
        if self.open_first:
            # the next trial's reference frame starts now, before the decision
            self.timer = (self._next_kept() - 1) & COUNT_MASK
            self.since_end = 1
            self.reference_pending = 1
        else:
            self.timer = GUARD_OPEN - 1
            self.state = OPEN_GUARD
            self.sel_r, self.preset = 0, 1

    def _open_start(self, now):
        self.last = self.count
        self.frame_start = now
        self.seen = 0
        self.timer = self.trial - 1
        self.state = OPEN

    def _open_end(self, now):
        # the open frame's own edges give both fractions, since its start can still follow reference edges
        if self.state == OPEN and not self.open_first:
            self.ref_end = self.divider()
        elapsed, span = self._history(now)
        lead = (self.first - self.frame_start) & STAMP_MASK
        if self.seen >= 5:
            intervals, lead_span = 4, self.first_span
        else:
            intervals = max(self.seen - 1, 1)
            span = lead_span = (self.stamps[0] - self.first) & STAMP_MASK
        self.numerator, self.span = lead_numerator(lead, intervals), lead_span
        self.held_numerator, self.held_span = elapsed_numerator(elapsed, intervals), span
        self.n_open = (self.count - self.last) & COUNT_MASK
        self.since_end = 1

        if self.state == ZERO:
            self.state = WRAP
        elif self.open_first:
            self.state = REF_GUARD
            self.timer = GUARD_REFERENCE - 1
            self.sel_r = 1
        elif self.bit_index:
            # the next trial's open frame starts now, before the decision
            self.timer = (self._next_kept() - 1) & COUNT_MASK
            self.last = self.count
            self.frame_start = now
            self.seen = 0
        else:
            # the zero frame at the N without the last bit starts now, in case that bit is dropped
            self.state = ZERO
            self.timer = (self.trial - 2) & COUNT_MASK
            self.last = self.count
            self.frame_start = now
            self.seen = 0

    def _sequence(self, since_end):
        if since_end == DIVIDE_CLOCKS and self.reference_pending:
            self.ref_end = self.divider()
        elif since_end == DIVIDE_CLOCKS:
            self.open_start = self.divider()
            self.numerator, self.span = self.held_numerator, self.held_span
        if self.reference_pending:
            deciding, holding = since_end == REFERENCE_DECISION, False
        else:
            deciding = since_end == DECISION and not self.open_first
            holding = since_end == DECISION and self.open_first
        if holding:
            self.open_hold = self._open_count()
        self.since_end = 0 if deciding or holding else since_end + 1
        if deciding:
            self._decide()
            self.reference_pending = 0

    def _open_count(self):
        if self.n_open >= 2:
            return 8 * (self.n_open - 1) + self.open_start + self.divider()
        return 8 * self.n_open

    def counts(self):
        """Reference count, open count and their difference, in eighths, as the decision sees them.

        An open-first trial decides on the open count held since its open frame ended.
        """
        reference = 8 * self.n_ref + self.ref_end - self.ref_start
        open_count = self.open_hold if self.reference_pending else self._open_count()
        return reference, open_count, reference - open_count

    def _decide(self):
        _, open_count, difference = self.counts()
        off_target = int(abs(difference - TARGET) > FAIL_MARGIN)
        if self.state == WRAP:
            self._finish(self.trial, open_count, int(not self.have_base or self.base_off))
            return
        stop = STOP_WINDOW[0] <= difference <= STOP_WINDOW[1]
        keep = difference <= TARGET
        if stop or (keep and self.bit_index == 0):
            self._finish(self.trial, open_count, off_target)
            return
        if self.bit_index:
            self.open_first ^= 1
        if keep:
            self.have_base, self.base_off = 1, off_target
            self.bit_index -= 1
            self.trial |= 1 << self.bit_index
        elif self.bit_index == 0:
            self.trial &= ~1
        else:
            # the frame already running was started with this bit kept
            self.timer = (self.timer - (1 << self.bit_index)) & COUNT_MASK
            self.trial &= ~(1 << self.bit_index)
            self.bit_index -= 1
            self.trial |= 1 << self.bit_index

    def _finish(self, n_word, open_count, failed):
        self.n_word = n_word
        self.zero_word = min(open_count, ZERO_MAX)
        self.cal_fail = failed
        self.busy = 0
        self._enter_run()


def calibrate(source, limit=40000):
    """A calibration from reset, fed by source.clock(outputs), which returns edge_in for each clock.

    Returns the outputs as cal_busy falls, with the words found, and the clocks from the start.
    """
    model = Logic()
    outputs = model.reset()
    for clock in range(limit):
        outputs = model.step(source.clock(outputs))
        if not outputs.cal_busy:
            return outputs, clock
    raise RuntimeError(f"the calibration did not finish in {limit} clocks")
