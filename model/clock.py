"""Reference edges, the divide-by-8 to lclk, and the path of a code from the controller to the line."""

import bisect
import math


class Reference:
    """Rising edges of the forwarded clock, with period steps and stops scheduled in absolute time."""

    def __init__(self, period_ps, start_ps=0.0):
        self.steps = []
        self.stops = []
        self.set_period(start_ps, period_ps)
        self.next_ps = start_ps

    def set_period(self, at_ps, period_ps):
        if not period_ps > 0:
            raise ValueError(f"period {period_ps} ps is not positive")
        if self.steps and at_ps < self.steps[-1][0]:
            raise ValueError(f"period step at {at_ps} ps comes before the last one")
        self.steps.append((at_ps, period_ps))

    def stop(self, at_ps, length_ps):
        if not length_ps > 0:
            raise ValueError(f"stop of {length_ps} ps is not positive")
        if self.stops and at_ps < sum(self.stops[-1]):
            raise ValueError(f"stop at {at_ps} ps overlaps the last one")
        self.stops.append((at_ps, length_ps))

    def period_at(self, t_ps):
        index = bisect.bisect_right([at for at, _ in self.steps], t_ps) - 1
        return self.steps[max(index, 0)][1]

    def next_edge(self):
        """The next edge and the period that follows it."""
        t = self.next_ps
        period = self.period_at(t)
        following = t + period
        for at, length in self.stops:
            if at <= following < at + length or t < at <= following:
                following = max(following, at + length)
        self.next_ps = following
        return t, period


class Divider:
    """lclk from the reference: high from every eighth edge for four edges."""

    def __init__(self, ratio=8):
        self.ratio = ratio
        self.count = 0
        self.level = 0

    def edge(self):
        """The new lclk level, or None where this edge leaves it alone."""
        self.count += 1
        phase = self.count % self.ratio
        if phase == 0:
            self.level = 1
            return 1
        if phase == self.ratio // 2:
            self.level = 0
            return 0
        return None


class CodePath:
    """A code written at time t reaches the line at t + delay."""

    def __init__(self, delay_ps, code):
        self.delay_ps = delay_ps
        self.code = code
        self.pending = []
        self.written_ps = -math.inf

    def write(self, t_ps, code):
        if t_ps < self.written_ps:
            raise ValueError(f"code written at {t_ps} ps, before the write at {self.written_ps} ps")
        self.written_ps = t_ps
        self.pending.append((t_ps + self.delay_ps, code))

    def at(self, t_ps):
        while self.pending and self.pending[0][0] <= t_ps:
            self.code = self.pending.pop(0)[1]
        return self.code
