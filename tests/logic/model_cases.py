"""cocotb cases: dll_ctrl with its loops closed around the model."""

import json
import os
from collections import Counter

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import First, RisingEdge, Timer, ValueChange
from cocotb.utils import get_sim_time

from model import Line, Loop, LoopParams, Reference, params_from_dict

CTRL, PRESET, WAIT, STATUS = 0x00, 0x04, 0x08, 0x10


def load_params():
    """A fit from the bench (MODEL_PARAMS names its JSON file), else the typical defaults."""
    path = os.environ.get("MODEL_PARAMS")
    if not path:
        return LoopParams()
    with open(path) as source:
        return params_from_dict(json.load(source))


PARAMS = load_params()
LINE = Line(PARAMS)

# lclk follows the reference edge, and the detector outputs follow lclk
LCLK_DELAY_FS = 10_000
DETECTOR_DELAY_FS = 30_000


def now_ps():
    return get_sim_time("fs") / 1000


def period_of(ghz):
    return 1000.0 / ghz


def lock_target(period_ps):
    return period_ps + PARAMS.bbpd_offset_ps


async def until_fs(t_fs):
    wait = t_fs - round(get_sim_time("fs"))
    if wait > 0:
        await Timer(wait, unit="fs")


class Case:
    def __init__(self, name):
        self.name = name
        self.errors = []
        self.figures = {}

    def check(self, ok, message):
        if not ok:
            self.errors.append(message)
        return ok

    def note(self, text):
        print(f"  {self.name}: {text}")

    def finish(self):
        for error in self.errors:
            self.note(error)
        print(f"case {self.name}: {'FAIL' if self.errors else 'PASS'}")
        path = os.environ.get("MODEL_FIGURES")
        if path:
            with open(path, "a") as log:
                log.write(json.dumps({"case": self.name, "passed": not self.errors, **self.figures}) + "\n")
        assert not self.errors, "; ".join(self.errors)


class Harness:
    """Drives lclk and the detector outputs from the model, and hands the RTL's codes and enables back."""

    def __init__(self, dut, loop):
        self.dut = dut
        self.loop = loop
        self.code = None
        self.lclk_rise_ps = 0.0
        self.codes = []
        self.locked_codes = Counter()
        self.events = {"locked": [], "lol": [], "cal_fail": [], "ldo_en": []}
        self.reset_ps = None

    async def drive(self):
        dut = self.dut
        while True:
            edge = self.loop.step()
            t_fs = round(edge.time_ps * 1000)
            if edge.lclk is not None:
                await until_fs(t_fs + LCLK_DELAY_FS)
                dut.lclk.value = edge.lclk
                if edge.lclk:
                    self.lclk_rise_ps = now_ps()
            await until_fs(t_fs + DETECTOR_DELAY_FS)
            dut.bbpd.value = edge.bbpd
            dut.fld.value = sum(bit << (len(edge.fld) - 1 - j) for j, bit in enumerate(edge.fld))
            dut.act.value = edge.act
            if edge.lclk:
                self.observe()

    def observe(self):
        dut = self.dut
        code = (int(dut.coarse.value), int(dut.fine.value))
        if code != self.code:
            self.loop.write_code(self.lclk_rise_ps, *code)
            self.codes.append((self.lclk_rise_ps, *code))
            self.code = code
        self.loop.set_enables(int(dut.ldo_en.value), int(dut.dac_en.value))
        if int(dut.locked.value):
            self.locked_codes[code] += 1

    async def watch(self, name):
        signal = getattr(self.dut, name)
        while True:
            await ValueChange(signal)
            self.events[name].append((now_ps(), int(signal.value)))

    def rose(self, name, after_ps=0.0):
        return [t for t, value in self.events[name] if value and t >= after_ps]

    def fell(self, name, after_ps=0.0):
        return [t for t, value in self.events[name] if not value and t >= after_ps]


async def apb(dut, address, data=None):
    """One APB transfer; a read when data is None."""
    await RisingEdge(dut.pclk)
    dut.psel.value = 1
    dut.penable.value = 0
    dut.pwrite.value = int(data is not None)
    dut.paddr.value = address
    dut.pwdata.value = data or 0
    await RisingEdge(dut.pclk)
    dut.penable.value = 1
    await Timer(100, unit="ps")
    value = int(dut.prdata.value)
    await RisingEdge(dut.pclk)
    dut.psel.value = 0
    dut.penable.value = 0
    dut.pwrite.value = 0
    return value


async def start(dut, period_ps, pclk_ns=10.0, **options):
    """Reset the RTL, start pclk and the model, release reset."""
    for name in ("lclk", "bbpd", "fld", "act", "psel", "penable", "pwrite", "paddr", "pwdata"):
        getattr(dut, name).value = 0
    dut.rst_n.value = 0
    Clock(dut.pclk, pclk_ns, unit="ns").start()
    await Timer(20, unit="ns")
    loop = Loop(PARAMS, Reference(period_ps, start_ps=now_ps() + 1000.0), **options)
    harness = Harness(dut, loop)
    cocotb.start_soon(harness.drive())
    for name in harness.events:
        cocotb.start_soon(harness.watch(name))
    await Timer(20, unit="ns")
    dut.rst_n.value = 1
    harness.reset_ps = now_ps()
    return harness


async def wait_high(signal, limit_ns):
    """The time at which signal is seen high, or None after limit_ns."""
    if not int(signal.value):
        await First(RisingEdge(signal), Timer(limit_ns, unit="ns"))
    return now_ps() if int(signal.value) else None


async def relock(harness, after_ps, limit_ns=2000):
    """The time at which locked rises again after falling, both after after_ps."""
    fell = harness.fell("locked", after_ps)
    if not fell:
        return None
    rose = harness.rose("locked", fell[0])
    return rose[0] if rose else await wait_high(harness.dut.locked, limit_ns)


async def warm_enable(dut, coarse, fine, wait_cycles=20):
    await apb(dut, PRESET, fine << 8 | coarse)
    await apb(dut, WAIT, wait_cycles)
    await apb(dut, CTRL, 0x3)


def warm_codes(period_ps, offset=0):
    target = lock_target(period_ps)
    coarse = LINE.band_for(target)
    return coarse, LINE.lock_code(target, coarse)[1] + offset


async def check_dither(case, harness, period_ps, span_ns=400):
    """Watch LOCKED for a while: one band, and dither codes whose delays straddle the threshold."""
    harness.locked_codes.clear()
    await Timer(span_ns, unit="ns")
    codes = harness.locked_codes
    if not case.check(codes, "no code seen in LOCKED"):
        return
    bands = {coarse for coarse, _ in codes}
    case.check(len(bands) == 1, f"coarse moved in LOCKED: {sorted(bands)}")
    target = lock_target(period_ps)
    delays = sorted(LINE.delay_ps(*code) for code in codes)
    slack = PARAMS.bbpd_window_ps / 2 + 1e-6
    lsb = PARAMS.bands.lsb_ps(min(bands))
    case.check(delays[0] <= target + slack and delays[-1] >= target - slack,
               f"dither {delays[0]:.2f} to {delays[-1]:.2f} ps does not straddle {target:.2f} ps")
    case.check(delays[-1] - delays[0] <= 3 * lsb + PARAMS.bbpd_window_ps,
               f"dither spans {delays[-1] - delays[0]:.2f} ps")
    fines = sorted(fine for _, fine in codes)
    case.note(f"LOCKED at coarse {min(bands)}, fine {fines[0]}..{fines[-1]}, line {delays[0]:.2f} to "
              f"{delays[-1]:.2f} ps for a threshold at {target:.2f} ps")


async def warm_start(dut, name, ghz, offset):
    case = Case(name)
    period = period_of(ghz)
    harness = await start(dut, period)
    coarse, fine = warm_codes(period, offset)
    await warm_enable(dut, coarse, fine)
    enabled = now_ps()
    locked = await wait_high(dut.locked, 2000)
    if case.check(locked, "no lock within 2 us of enable"):
        case.note(f"preset ({coarse}, {fine}), LOCKED {(locked - enabled) / 1e3:.1f} ns after enable")

    # after the preset load the band never changes, and the first move is toward lock
    loaded = [k for k, (_, c, f) in enumerate(harness.codes) if (c, f) == (coarse, fine)]
    if case.check(loaded, "preset codes never reached the outputs"):
        after = harness.codes[loaded[0]:]
        case.check({c for _, c, _ in after} == {coarse}, f"coarse left the preset band: {sorted({c for _, c, _ in after})}")
        if case.check(len(after) > 1, "fine never moved"):
            move = after[1][2] - fine
            case.check(move == (-1 if offset > 0 else 1), f"first fine move {move:+d} from a preset {offset:+d} off")
    await check_dither(case, harness, period)
    case.check(not int(dut.lol.value) and not int(dut.cal_fail.value), "lol or cal_fail raised")
    case.finish()


async def cold_start(dut, name, ghz):
    case = Case(name)
    period = period_of(ghz)
    harness = await start(dut, period)
    await apb(dut, CTRL, 0x1)
    locked = await wait_high(dut.locked, 4000)
    if case.check(locked, "no lock within 4 us of enable"):
        lock_time = (locked - harness.reset_ps) / 1e6
        case.figures["lock_time_us"] = lock_time
        case.figures["ghz"] = ghz
        case.note(f"lock_time_us = {lock_time:.3f} from reset")
        case.check(lock_time <= 2.0, f"lock time {lock_time:.3f} us over 2 us")
        await check_dither(case, harness, period)
        status = await apb(dut, STATUS)
        case.check(status & 0x3F == 0x0C, f"STATUS reads {status:#x}")
    case.check(not int(dut.lol.value) and not int(dut.cal_fail.value), "lol or cal_fail raised")
    case.finish()


async def stuck_line(dut, name, ghz):
    """A line held dead until the regulator has been off once: the search ends dead, the
    controller switches the regulator and the DAC off, starts again and locks."""
    case = Case(name)
    harness = await start(dut, period_of(ghz), stuck=True)
    await apb(dut, CTRL, 0x1)
    locked = await wait_high(dut.locked, 4000)
    if case.check(locked, "no lock within 4 us of enable"):
        case.note(f"locked {(locked - harness.reset_ps) / 1e3:.1f} ns after reset")
    case.check(len(harness.fell("ldo_en", harness.reset_ps)) == 1, "ldo_en did not fall exactly once")
    case.check(not int(dut.cal_fail.value), "cal_fail raised")
    case.finish()


async def calibration_fails(dut, name, ghz, dead=False):
    case = Case(name)
    if not dead:
        shortest, longest = LINE.delay_ps(31, 0), LINE.delay_ps(0, 63)
        case.check(not shortest <= period_of(ghz) <= longest,
                   f"the line reaches {ghz} GHz ({shortest:.1f} to {longest:.1f} ps), so nothing can fail")
    harness = await start(dut, period_of(ghz), dead=dead)
    await apb(dut, CTRL, 0x1)
    failed = await wait_high(dut.cal_fail, 4000)
    if case.check(failed, "cal_fail not raised within 4 us"):
        case.note(f"cal_fail {(failed - harness.reset_ps) / 1e3:.1f} ns after reset")
    await Timer(1, unit="us")
    case.check(int(dut.cal_fail.value), "cal_fail fell")
    case.check(not harness.rose("locked"), "LOCKED was reached")
    if dead:
        fines = {fine for _, _, fine in harness.codes}
        case.check(fines == {32}, f"fine moved on a dead line: {sorted(fines)}")
    case.finish()











async def frequency_step(dut, name):
    case = Case(name)
    harness = await start(dut, period_of(4.8))
    await warm_enable(dut, *warm_codes(period_of(4.8)))
    if case.check(await wait_high(dut.locked, 2000), "no lock at 4.8 GHz"):
        await Timer(200, unit="ns")
        step = now_ps()
        harness.loop.reference.set_period(step, period_of(4.0))
        lol = await wait_high(dut.lol, 1000)
        if case.check(lol, "lol not raised within 1 us of the step"):
            case.note(f"lol {(lol - step) / 1e3:.1f} ns after the step")
        relocked = await relock(harness, step)
        if case.check(relocked and relocked - step <= 2e6, "no relock within 2 us of the step"):
            case.note(f"relocked {(relocked - step) / 1e3:.1f} ns after the step")
            await check_dither(case, harness, period_of(4.0))
    case.finish()


async def reference_stop(dut, name, pclk_ns):
    case = Case(name)
    period = period_of(4.0)
    harness = await start(dut, period, pclk_ns=pclk_ns)
    await warm_enable(dut, *warm_codes(period))
    if case.check(await wait_high(dut.locked, 2000), "no lock before the stop"):
        await Timer(100, unit="ns")

        # the stop begins after the next edge, which the model has already scheduled
        reference = harness.loop.reference
        stop = reference.next_ps + period
        reference.stop(stop - period / 2, 1e6)
        await until_fs(round((stop + 600e3) * 1000))
        fell = harness.fell("locked", stop)
        lol = harness.rose("lol", stop)
        if case.check(fell and fell[0] - stop <= 500e3, "locked still high 500 ns after the stop"):
            case.note(f"locked fell {(fell[0] - stop) / 1e3:.1f} ns after the stop")
        if case.check(lol and lol[0] - stop <= 500e3, "lol not raised within 500 ns of the stop"):
            case.note(f"lol rose {(lol[0] - stop) / 1e3:.1f} ns after the stop")

        back = stop - period / 2 + 1e6
        await until_fs(round(back * 1000))
        relocked = await relock(harness, stop)
        if case.check(relocked and back < relocked <= back + 2e6, "no relock within 2 us of the clock's return"):
            case.note(f"relocked {(relocked - back) / 1e3:.1f} ns after the clock returned")
            await check_dither(case, harness, period)
    case.finish()





async def harmonic_warm(dut, name):
    case = Case(name)
    period = period_of(4.8)
    harness = await start(dut, period)
    coarse, fine = warm_codes(2 * period)
    case.note(f"preset ({coarse}, {fine}), line {LINE.delay_ps(coarse, fine):.1f} ps for a period of {period:.1f} ps")
    await warm_enable(dut, coarse, fine)
    locked = await wait_high(dut.locked, 4000)
    case.check(harness.rose("lol"), "the guard never raised lol")
    if case.check(locked, "no lock within 4 us"):
        await check_dither(case, harness, period)
        status = await apb(dut, STATUS)
        case.check(status >> 8 & 0xF >= 1, f"no harmonic event counted, STATUS {status:#x}")
    case.finish()


async def random_detector(dut, name, seed):
    case = Case(name)
    period = period_of(4.8)
    harness = await start(dut, period, seed=seed, random_bbpd=True)
    await warm_enable(dut, *warm_codes(period))
    await Timer(4, unit="us")
    locked = harness.rose("locked")
    if not case.check(not locked, "LOCKED on a random detector"):
        case.note(f"LOCKED {(locked[0] - harness.reset_ps) / 1e3:.1f} ns after reset")

    # the controller must have tracked the detector, or the case proves nothing
    moves = len(harness.codes)
    case.check(moves > 20, f"only {moves} code changes in 4 us")
    case.note(f"{moves} code changes, never LOCKED" if not locked else f"{moves} code changes")
    case.finish()




async def reset_locked(dut, name):
    case = Case(name)
    period = period_of(4.0)
    harness = await start(dut, period)
    await warm_enable(dut, *warm_codes(period))
    if case.check(await wait_high(dut.locked, 2000), "no lock before the reset"):
        await Timer(100, unit="ns")
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        case.check(not int(dut.locked.value), "locked still high 1 ns into reset")
        await Timer(100, unit="ns")
        case.check(not any(int(getattr(dut, name).value) for name in ("ldo_en", "dac_en", "lol", "cal_fail")),
                   "an enable or flag is high in reset")
        dut.rst_n.value = 1
        harness.reset_ps = now_ps()
        await apb(dut, CTRL, 0x1)
        relocked = await wait_high(dut.locked, 2000)
        if case.check(relocked, "no lock within 2 us of the second reset"):
            case.note(f"relocked {(relocked - harness.reset_ps) / 1e3:.1f} ns after reset")
            await check_dither(case, harness, period)
    case.finish()


# With the typical bands the line reaches about 2.2 to 7.3 GHz, so the calibration cases lie outside it on
# each side. Each entry is a case name, the coroutine that runs it and its arguments after the name.
CASES = {
    "warm_4g8_plus6": (warm_start, 4.8, 6),
    "warm_4g8_minus6": (warm_start, 4.8, -6),
    "warm_3g2_plus6": (warm_start, 3.2, 6),
    "warm_3g2_minus6": (warm_start, 3.2, -6),
    "cold_3g2": (cold_start, 3.2),
    "cold_4g0": (cold_start, 4.0),
    "cold_4g8": (cold_start, 4.8),
    "cal_fail_2g0": (calibration_fails, 2.0),
    "cal_fail_8g0": (calibration_fails, 8.0),
    "dead_line": (calibration_fails, 4.0, True),
    "stuck_line_4g8": (stuck_line, 4.8),
    "step_4g8_to_4g0": (frequency_step,),
    "stop_pclk50": (reference_stop, 20.0),
    "stop_pclk100": (reference_stop, 10.0),
    "stop_pclk400": (reference_stop, 2.5),
    "harmonic_warm_4g8": (harmonic_warm,),
    "random_bbpd_seed1": (random_detector, 1),
    "random_bbpd_seed2": (random_detector, 2),
    "reset_while_locked": (reset_locked,),
}
CASE_NAMES = tuple(CASES)


def register(name, run, *args):
    async def body(dut):
        await run(dut, name, *args)

    return cocotb.test(name=name, timeout_time=20, timeout_unit="us")(body)


# cocotb finds its tests among the module's names
for _name, _entry in CASES.items():
    globals()[_name] = register(_name, *_entry)
