"""Bang-bang and false-lock detectors, the activity divider, and their steady-state equations."""

import math


def frac(x):
    return x - math.floor(x)


def tap_reads_high(tap_ps, period_ps):
    """A flip-flop clocked by tap 0 reads tap k (tap_ps after tap 0) high."""
    if period_ps <= 0:
        raise ValueError(f"period {period_ps} ps is not positive")
    return 0.5 < frac(tap_ps / period_ps) < 1.0


def bbpd_early(delay_ps, period_ps, offset_ps):
    """Steady-state BBPD decision: tap 8 sampled offset_ps after tap 0 reads high, so the line is short."""
    if period_ps <= 0:
        raise ValueError(f"period {period_ps} ps is not positive")
    return frac((offset_ps - delay_ps) / period_ps) < 0.5


def fld_decision(bits):
    """The plan's table on (qa, qb, qc): a long tap reads high, or the window tap alone does, or neither."""
    if len(bits) != 3:
        raise ValueError(f"fld reads three taps, got {len(bits)}")
    qa, qb, qc = bits
    if qa or qb:
        return "long"
    return "window" if qc else "short"


class Bbpd:
    """Samples tap 8 offset_ps after each reference edge. Inside the metastable window, or always when
    random, the decision comes from the generator."""

    def __init__(self, params, rng, random=False):
        self.offset_ps = params.bbpd_offset_ps
        self.half_window_ps = params.bbpd_window_ps / 2
        self.rng = rng
        self.random = random

    def decide(self, taps, t_ps):
        level, margin = taps.sample(8, t_ps + self.offset_ps)
        if self.random or margin < self.half_window_ps:
            return int(self.rng.integers(2))
        return level


class Fld:
    """Samples the listed taps at tap 0's edge: clock and data pass through one kind of buffer,
    so the plan's table holds with no advance term."""

    def __init__(self, params):
        self.taps = params.fld_taps

    def sample(self, taps, t_ps):
        return tuple(taps.sample(k, t_ps)[0] for k in self.taps)


class Activity:
    """Tap 8 divided by act_divide: toggles once every act_divide / 2 edges through the line."""

    def __init__(self, divide=64):
        self.half = divide // 2
        self.count = 0
        self.level = 0

    def edge(self):
        self.count += 1
        if self.count % self.half == 0:
            self.level ^= 1
        return self.level
