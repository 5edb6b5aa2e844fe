"""cocotb cases for dll_ctrl around a behavioural line, the same loop as loop_tb.sv."""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]

CTRL, PRESET, WAIT = 0x00, 0x04, 0x08
STATUS, CODES = 0x10, 0x14
RESET, START, SEARCH, TRACK, LOCKED = range(5)


@dataclass
class Line:
    """D = d0 - coarse * band + fine * lsb, all in ps."""

    d0_ps: float = 438.0
    band_ps: float = 9.0
    lsb_ps: float = 0.375

    def delay_ps(self, coarse, fine):
        return self.d0_ps - coarse * self.band_ps + fine * self.lsb_ps

    def lock_fine(self, coarse, period_ps):
        return (period_ps - self.d0_ps + coarse * self.band_ps) / self.lsb_ps


def tap_high(k, delay_ps, period_ps):
    phase = k * delay_ps / (8.0 * period_ps)
    return phase - math.floor(phase) > 0.5


class Loop:
    """Reference edges driving lclk, the line, the BBPD, the FLD and act."""

    # a new code reaches the detector five reference edges late, as in loop_tb.sv
    CODE_DELAY = 5

    def __init__(self, dut, period_ps, line, ldo_start_ps=100e3, broken=False):
        self.dut = dut
        self.period_ps = period_ps
        self.line = line
        self.ldo_start_ps = ldo_start_ps
        self.broken = broken
        self.delays = [0.0] * (self.CODE_DELAY + 1)
        self.launched_ps = 0.0
        self.ldo_rise_ps = None
        self.lock_fine = []
        self.lock_coarse = []
        self.test_fine = []
        self.states = []

    def now_ps(self):
        return get_sim_time("ps")

    async def run(self):
        dut = self.dut
        edges = 0
        act_count = 0
        act = 0
        while True:
            period_fs = round(self.period_ps * 1000)
            await Timer(period_fs - 30_000, unit="fs")
            edges += 1
            coarse = int(dut.coarse.value)
            fine = int(dut.fine.value)
            if int(dut.ldo_en.value) and self.ldo_rise_ps is None:
                self.ldo_rise_ps = self.now_ps()
            if not int(dut.ldo_en.value):
                self.ldo_rise_ps = None
            alive = (int(dut.ldo_en.value) and int(dut.dac_en.value) and not self.broken
                     and self.ldo_rise_ps is not None
                     and self.now_ps() - self.ldo_rise_ps >= self.ldo_start_ps)

            self.delays = [self.line.delay_ps(coarse, fine)] + self.delays[:-1]
            delay = self.delays[-1]

            # lclk 10 ps after the edge, detector outputs 30 ps after it
            await Timer(10, unit="ps")
            if edges % 8 == 0:
                dut.lclk.value = 1
            elif edges % 8 == 4:
                dut.lclk.value = 0
            await Timer(20, unit="ps")
            if alive:
                dut.bbpd.value = int(self.launched_ps < self.period_ps)
                dut.fld.value = (tap_high(2, delay, self.period_ps) << 2
                                 | tap_high(3, delay, self.period_ps) << 1
                                 | tap_high(5, delay, self.period_ps))
                act_count += 1
                if act_count % 32 == 0:
                    act ^= 1
                    dut.act.value = act
            else:
                dut.bbpd.value = 0
                dut.fld.value = 0
            self.launched_ps = delay

    async def monitor(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.lclk)
            state = int(dut.state.value)
            self.states.append(state)
            if int(dut.testing.value):
                self.test_fine.append(int(dut.fine.value))
            if state == LOCKED:
                self.lock_fine.append(int(dut.fine.value))
                self.lock_coarse.append(int(dut.coarse.value))


async def apb_write(dut, address, data):
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 1
    dut.paddr.value = address
    dut.pwdata.value = data
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await RisingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0


async def apb_read(dut, address):
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = 0
    dut.paddr.value = address
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await Timer(1, unit="ns")
    data = int(dut.prdata.value)
    await RisingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    return data


async def start_loop(dut, period_ps, line, **options):
    for name in ("lclk", "bbpd", "fld", "act", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    cocotb.start_soon(Clock(dut.pclk, 10, unit="ns").start())
    dut.rst_n.value = 0
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    await Timer(20, unit="ns")
    loop = Loop(dut, period_ps, line, **options)
    cocotb.start_soon(loop.run())
    cocotb.start_soon(loop.monitor())
    return loop


async def wait_for(signal, limit_ns):
    for _ in range(int(limit_ns)):
        if int(signal.value):
            return True
        await Timer(1, unit="ns")
    return False


def check_sign_test(loop):
    # one sign test, 4 LSB either side of the code that LOCKED starts from, within the rails
    assert loop.test_fine, "no sign test before LOCKED"
    centre = loop.lock_fine[0]
    assert (min(loop.test_fine), max(loop.test_fine)) == (max(centre - 4, 0), min(centre + 4, 63)), \
        f"sign test on fine {min(loop.test_fine)}..{max(loop.test_fine)}, LOCKED from {centre}"


def check_dither(loop, coarse, period_ps):
    lock_point = loop.line.lock_fine(coarse, period_ps)
    fines = loop.lock_fine
    assert fines, "never LOCKED"
    assert set(loop.lock_coarse) == {coarse}, f"coarse {sorted(set(loop.lock_coarse))}, expected {coarse}"
    assert max(fines) - min(fines) <= 1, f"dither spans {min(fines)}..{max(fines)}"
    assert min(fines) >= math.floor(lock_point) and max(fines) <= math.ceil(lock_point), \
        f"dither {min(fines)}..{max(fines)} does not bracket {lock_point:.2f}"


async def warm_start(dut, period_ps, coarse, offset):
    line = Line()
    loop = await start_loop(dut, period_ps, line, ldo_start_ps=20e3)
    fine = round(line.lock_fine(coarse, period_ps)) + offset
    await apb_write(dut, PRESET, fine << 8 | coarse)
    await apb_write(dut, WAIT, 20)
    await apb_write(dut, CTRL, 0x3)
    assert await wait_for(dut.locked, 2000), "no lock within 2 us"

    # START for exactly WAIT cycles, then TRACK without a search
    assert loop.states.count(START) == 20, f"START held {loop.states.count(START)} cycles"
    assert SEARCH not in loop.states, "warm start went through SEARCH"
    await RisingEdge(dut.lclk)
    check_sign_test(loop)
    loop.lock_fine.clear()
    loop.lock_coarse.clear()
    await Timer(400, unit="ns")
    check_dither(loop, coarse, period_ps)
    assert not int(dut.lol.value) and not int(dut.cal_fail.value)


async def cold_start(dut, period_ps, coarse, d0_ps=438.0):
    line = Line(d0_ps=d0_ps)
    loop = await start_loop(dut, period_ps, line)
    await apb_write(dut, CTRL, 0x1)
    assert await wait_for(dut.locked, 2000), "no lock within 2 us of enable"
    await RisingEdge(dut.lclk)
    check_sign_test(loop)
    loop.lock_fine.clear()
    loop.lock_coarse.clear()
    await Timer(400, unit="ns")
    check_dither(loop, coarse, period_ps)
    status = await apb_read(dut, STATUS)
    assert status & 0x3F == 0x0C, f"STATUS {status:#x}"
    codes = await apb_read(dut, CODES)
    assert codes & 0x1F == coarse, f"CODES {codes:#x}"


@cocotb.test()
async def warm_4g8_plus6(dut):
    await warm_start(dut, 208.333, 27, 6)


@cocotb.test()
async def warm_3g2_minus6(dut):
    await warm_start(dut, 312.5, 16, -6)


@cocotb.test()
async def cold_3g2(dut):
    await cold_start(dut, 312.5, 15)


@cocotb.test()
async def cold_4g0(dut):
    await cold_start(dut, 250.0, 22)


@cocotb.test()
async def cold_4g8(dut):
    await cold_start(dut, 208.333, 26)


@cocotb.test()
async def end_slow_4g8_code31(dut):
    await cold_start(dut, 208.333, 31, d0_ps=486.43)


@cocotb.test()
async def dead_line(dut):
    loop = await start_loop(dut, 250.0, Line(), broken=True)
    await apb_write(dut, CTRL, 0x1)
    assert await wait_for(dut.cal_fail, 4000), "cal_fail not raised within 4 us"
    assert TRACK not in loop.states and LOCKED not in loop.states


def main():
    from cocotb_tools.runner import get_results, get_runner

    # the runner hands sys.path to the simulator as PYTHONPATH
    here = str(Path(__file__).resolve().parent)
    if here not in sys.path:
        sys.path.insert(0, here)

    # LOGIC_BUILD moves the build out of the checkout
    build = Path(os.environ.get("LOGIC_BUILD", ROOT / "build" / "logic" / "cocotb"))
    runner = get_runner("icarus")
    runner.build(
        sources=[ROOT / "rtl" / "dll_sync.sv", ROOT / "rtl" / "dll_ctrl.sv"],
        hdl_toplevel="dll_ctrl",
        build_args=["-g2012"],
        build_dir=build,
        timescale=("1ps", "1fs"),
        always=True,
    )
    results = runner.test(
        test_module="test_dll_ctrl",
        hdl_toplevel="dll_ctrl",
        build_dir=build,
        test_dir=build,
        seed=1,
    )
    tests, failed = get_results(results)
    if tests == 0:
        failed = 1
    print(f"failures = {failed}")
    return 1 if failed else 0


def test_dll_ctrl():
    assert main() == 0


if __name__ == "__main__":
    sys.exit(main())
