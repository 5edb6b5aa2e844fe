"""The loop around the controller, one reference edge at a time."""

from dataclasses import dataclass

import numpy as np

from .clock import CodePath, Divider
from .detectors import Activity, Bbpd, Fld
from .line import Line, Taps
from .regulator import Regulator


@dataclass
class Edge:
    """What the controller sees after one reference edge."""

    time_ps: float
    period_ps: float
    lclk: object
    bbpd: int
    fld: tuple
    act: int
    coarse: int
    fine: int
    delay_ps: float
    vreg_v: float
    alive: bool


class Loop:
    """Reference, line, regulator, detectors and divider. The controller writes codes and enables;
    everything else follows from the reference edges."""

    def __init__(self, params, reference, seed=1, dead=False, random_bbpd=False, vdd=None,
                 code=(16, 32), vreg_v=0.0, stuck=False):
        self.params = params
        self.reference = reference
        self.dead = dead
        # A stuck line (vreg lifted by the replica while the line stopped) runs again only after the
        # regulator has been switched off once.
        self.stuck = stuck
        self.ldo_was_on = False
        self.vdd = vdd if callable(vdd) else (lambda t, v=params.vdd0_v if vdd is None else vdd: v)
        self.line = Line(params)
        self.taps = Taps(self.line)
        self.bbpd = Bbpd(params, np.random.default_rng(seed), random=random_bbpd)
        self.fld = Fld(params)
        self.activity = Activity(params.act_divide)
        self.regulator = Regulator(params, vreg_v)
        self.divider = Divider(params.divide)
        self.codes = CodePath(params.code_delay_ps, code)
        self.ldo_en = 0
        self.dac_en = 0
        self.last_ps = None

    def write_code(self, t_ps, coarse, fine):
        self.codes.write(t_ps, (coarse, fine))

    def set_enables(self, ldo_en, dac_en):
        if ldo_en:
            self.ldo_was_on = True
        elif self.ldo_was_on:
            self.stuck = False
        self.ldo_en = int(ldo_en)
        self.dac_en = int(dac_en)

    def step(self):
        t, period = self.reference.next_edge()
        dt = 0.0 if self.last_ps is None else t - self.last_ps
        self.last_ps = t
        vreg = self.regulator.advance(dt, self.ldo_en, self.vdd(t))
        coarse, fine = self.codes.at(t)
        delay = self.line.delay_ps(coarse, fine, vreg)
        lclk = self.divider.edge()

        # both detectors sample before this edge enters the line
        early = self.bbpd.decide(self.taps, t)
        fld = self.fld.sample(self.taps, t)

        alive = bool(self.dac_en) and vreg >= self.params.line_alive_v and not self.dead and not self.stuck
        if alive:
            self.taps.launch(t, delay, period / 2)
            self.activity.edge()
        return Edge(t, period, lclk, early, fld, self.activity.level, coarse, fine, delay, vreg, alive)
