"""cocotb: one warm start of the settling run's harness around the model, recorded as a code trace."""

import json
import os

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer

from model import Loop, Reference
from model_cases import PARAMS, Harness, now_ps, until_fs

# the settling deck's sources: pclk from 0.125 ns, the reference from 0.5 ns, rst_n rising at 1.01 ns
PCLK_START_PS = 125.0
REFERENCE_START_PS = 500.0
RESET_RELEASE_PS = 1010.0


class FldBus:
    """loop_harness brings the FLD bus out as three ports, MSB first."""

    def __init__(self, dut):
        self.ports = (dut.fld2, dut.fld3, dut.fld5)

    @property
    def value(self):
        return sum(int(port.value) << (2 - j) for j, port in enumerate(self.ports))

    @value.setter
    def value(self, bits):
        for j, port in enumerate(self.ports):
            port.value = bits >> (2 - j) & 1


class Ports:
    def __init__(self, dut):
        self.dut = dut
        self.fld = FldBus(dut)

    def __getattr__(self, name):
        return getattr(self.dut, name)


class RecordedLoop(Loop):
    """The model's loop, keeping tap 8's arrival and its error from one period at every edge through the line."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self.arrivals_ps = []
        self.errors_ps = []

    def step(self):
        edge = super().step()
        if edge.alive:
            self.arrivals_ps.append(edge.time_ps + edge.delay_ps)
            self.errors_ps.append(edge.delay_ps - edge.period_ps)
        return edge


class Recorder(Harness):
    """The logic bench's harness, keeping every change of the codes, the state, locked and the sign test's flag."""

    def __init__(self, dut, loop, alive_from_reset):
        super().__init__(dut, loop)
        self.alive_from_reset = alive_from_reset
        self.samples = []
        if alive_from_reset:
            loop.set_enables(1, 1)

    def observe(self):
        super().observe()
        if self.alive_from_reset:
            self.loop.set_enables(1, 1)
        self.sample(self.lclk_rise_ps)

    def sample(self, t_ps):
        signals = [self.dut.fine, self.dut.coarse, self.dut.state, self.dut.locked, self.dut.ctrl.testing]
        if not all(signal.value.is_resolvable for signal in signals):
            return
        values = [int(signal.value) for signal in signals]
        if not self.samples or self.samples[-1][1:] != values:
            self.samples.append([t_ps, *values])

    def trace(self, stop_ps):
        self.sample(stop_ps)
        if not self.samples:
            return None
        if self.samples[-1][0] < stop_ps:
            self.samples.append([stop_ps, *self.samples[-1][1:]])
        columns = list(zip(*self.samples))
        return {"time": [t * 1e-12 for t in columns[0]], "fine": columns[1], "coarse": columns[2],
                "state": columns[3], "locked": [bool(v) for v in columns[4]], "testing": [bool(v) for v in columns[5]],
                "cycle_time": [t * 1e-12 for t in self.loop.arrivals_ps], "cycle_error_ps": self.loop.errors_ps}


@cocotb.test()
async def warm_start(dut):
    period_ps = float(os.environ["WARM_PERIOD_PS"])
    pclk_mhz = float(os.environ["WARM_PCLK_MHZ"])
    stop_ps = float(os.environ["WARM_STOP_NS"]) * 1e3
    alive_from_reset = os.environ["WARM_ALIVE_FROM_RESET"] == "1"

    for name in ("lclk", "bbpd", "fld2", "fld3", "fld5", "act"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    loop = RecordedLoop(PARAMS, Reference(period_ps, start_ps=REFERENCE_START_PS),
                        vreg_v=PARAMS.vreg0_v if alive_from_reset else 0.0)
    harness = Recorder(Ports(dut), loop, alive_from_reset)
    cocotb.start_soon(harness.drive())

    await until_fs(round(PCLK_START_PS * 1000))
    Clock(dut.pclk, 2 * round(0.5e9 / pclk_mhz), unit="fs").start()
    await until_fs(round(RESET_RELEASE_PS * 1000))
    dut.rst_n.value = 1

    await until_fs(round(stop_ps * 1000))
    trace = harness.trace(now_ps())
    assert trace, "the outputs never left X"
    with open(os.environ["MODEL_TRACE"], "w") as output:
        json.dump(trace, output)
