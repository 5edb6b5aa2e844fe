"""The delay line: D(coarse, fine, vreg), the taps along it, and the edges in flight."""

import math
from collections import deque

from .params import COARSE_CODES, FINE_CODES, STAGES


class Line:
    def __init__(self, params):
        self.params = params
        mean = sum(params.stage_offsets_ps) / STAGES
        offsets = [offset - mean for offset in params.stage_offsets_ps]
        self.offset_sums = [sum(offsets[:k]) for k in range(STAGES + 1)]

    def delay_ps(self, coarse, fine, vreg=None):
        return self.params.bands.delay_ps(coarse, fine, vreg, self.params.vreg0_v)

    def tap_ps(self, k, delay_ps):
        """Delay from tap 0 to tap k."""
        if not 0 <= k <= STAGES:
            raise ValueError(f"tap {k} does not exist")
        return k * delay_ps / STAGES + self.offset_sums[k]

    def band_for(self, target_ps):
        """The band whose fine-32 delay lies nearest target_ps."""
        return min(range(COARSE_CODES), key=lambda c: abs(self.delay_ps(c, FINE_CODES // 2) - target_ps))

    def lock_code(self, target_ps, coarse=None):
        """The code whose delay lies nearest target_ps, in one band or over all of them."""
        bands = range(COARSE_CODES) if coarse is None else [coarse]
        return min(((c, f) for c in bands for f in range(FINE_CODES)),
                   key=lambda code: abs(self.delay_ps(*code) - target_ps))


class Taps:
    """Edges launched into the line, each high for half its period, kept long enough to sample any tap."""

    def __init__(self, line, depth=16):
        self.line = line
        self.edges = deque(maxlen=depth)

    def launch(self, t_ps, delay_ps, high_ps):
        self.edges.append((t_ps, delay_ps, high_ps))

    def sample(self, k, t_ps):
        """Level of tap k at t_ps, and the time to its nearest transition."""
        level, latest, margin = 0, -math.inf, math.inf
        for launched, delay, high in self.edges:
            rise = launched + self.line.tap_ps(k, delay)
            for when, value in ((rise, 1), (rise + high, 0)):
                margin = min(margin, abs(t_ps - when))
                if latest < when <= t_ps:
                    level, latest = value, when
        return level, margin
