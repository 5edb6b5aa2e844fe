"""The line regulator as a first-order lag of vreg behind its target."""

import math


class Regulator:
    def __init__(self, params, vreg_v=0.0):
        self.params = params
        self.vreg_v = vreg_v

    def target_v(self, enabled, vdd_v):
        p = self.params
        if not enabled:
            return 0.0
        return p.vreg0_v + p.ldo_dc_error_v + p.ldo_rejection * (vdd_v - p.vdd0_v)

    def advance(self, dt_ps, enabled, vdd_v):
        """Move vreg over dt_ps with the target held, exactly for a first-order lag."""
        if dt_ps < 0:
            raise ValueError(f"time step {dt_ps} ps is negative")
        target = self.target_v(enabled, vdd_v)
        self.vreg_v = target + (self.vreg_v - target) * math.exp(-dt_ps / (self.params.ldo_tau_ns * 1e3))
        return self.vreg_v
