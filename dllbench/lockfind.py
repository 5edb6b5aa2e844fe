"""The lock of a bench at fixed codes, found from the bench's own run at the corner it is given."""

import math
from dataclasses import dataclass, field

import numpy as np

from . import measure
from .ngspice import SimulationError

FINE_CODES = 64
COARSE_CODES = 32
MOVES = 2
TRIES = 6


class LockError(SimulationError):
    pass


@dataclass
class Lock:
    coarse: int
    fine: int
    error: float
    probes: list = field(default_factory=list)
    moves: int = 0

    def lsb(self):
        """Change of tap 8's error a fine code (s) between the lock code and the neighbour read on
        the other side of one period."""
        read = {fine: error for coarse, fine, error in self.probes if coarse == self.coarse}
        if self.fine not in read:
            raise LockError(f"the lock code {self.coarse}/{self.fine} was never read")
        for other in (self.fine + 1, self.fine - 1):
            if other in read and read[other] * read[self.fine] <= 0 and read[other] != read[self.fine]:
                return (read[other] - read[self.fine]) / (other - self.fine)
        raise LockError(f"no reading next to {self.coarse}/{self.fine} on the other side of one period")

    def describe(self):
        read = ", ".join(f"{coarse}/{fine} {error * 1e12:+.2f} ps" for coarse, fine, error in self.probes)
        return (f"lock at coarse {self.coarse}, fine {self.fine} ({self.error * 1e12:+.2f} ps from one period) "
                f"after {len(self.probes)} readings and {self.moves} coarse moves: {read}")


class _Band:
    """The readings of one coarse code, fine code against tap 8's error from one period."""

    def __init__(self, reader, coarse, fine_codes):
        self.reader = reader
        self.coarse = coarse
        self.fine_codes = fine_codes
        self.errors = {}

    def read(self, fine, hold="fine"):
        fine = int(min(max(fine, 0), self.fine_codes - 1))
        if fine not in self.errors:
            self.errors[fine] = self.reader(self.coarse, fine, hold)
        return self.errors[fine]

    def slope(self):
        """Error a code between the two readings nearest one period, or over every reading where
        those two disagree with the band's trend (a carry that steps the wrong way)."""
        codes = sorted(self.errors)
        if len(codes) < 2:
            return None
        trend = float(np.polyfit(codes, [self.errors[code] for code in codes], 1)[0])
        first, second = sorted(codes, key=lambda code: abs(self.errors[code]))[:2]
        local = (self.errors[second] - self.errors[first]) / (second - first)
        return local if local * trend > 0 else trend

    def bracket(self):
        """The code nearer one period of two adjacent codes whose errors have opposite signs."""
        for code in sorted(self.errors):
            if code + 1 in self.errors and self.errors[code] * self.errors[code + 1] <= 0:
                return min((code, code + 1), key=lambda fine: (abs(self.errors[fine]), fine))
        return None


def _search_band(band, fine, first_slope, tries):
    """Bracket one period inside one band. Returns ("lock", fine) or ("short" or "long", error at the
    band's end that comes nearest): short when even that end leaves tap 8 early."""
    band.read(fine, "move")
    slope = first_slope
    for _ in range(tries):
        found = band.bracket()
        if found is not None:
            return "lock", found
        measured = band.slope()
        if measured is not None:
            if abs(measured) < 0.01 * abs(first_slope):
                raise LockError(f"coarse {band.coarse}: the fine code does not move tap 8 ({band.errors})")
            slope = measured
        nearest = min(band.errors, key=lambda code: abs(band.errors[code]))
        error = band.errors[nearest]
        # The end of the band that adds delay when tap 8 is early, and the other.
        toward = 1 if (error < 0) == (slope > 0) else -1
        end = band.fine_codes - 1 if toward > 0 else 0
        predicted = nearest - error / slope
        low = math.floor(predicted)
        if toward * (predicted - end) >= 0 or low < 0 or low + 1 > band.fine_codes - 1:
            end_error = band.read(end)
            if (end_error < 0) == (error < 0) and end_error != 0:
                return ("short" if end_error < 0 else "long"), end_error
            continue

        # One code each side of the prediction; where both are read and still on one side, step
        # one code beyond the nearer toward one period.
        pair = (low, low + 1)
        if all(code in band.errors for code in pair):
            pair = (nearest + toward, nearest + 2 * toward)
        for code in pair:
            band.read(code)
    found = band.bracket()
    if found is not None:
        return "lock", found
    raise LockError(f"coarse {band.coarse}: no two adjacent fine codes bracket one period after {tries} tries "
                    f"({', '.join(f'{code} {value * 1e12:+.2f} ps' for code, value in sorted(band.errors.items()))})")


def find_lock(reader, coarse, fine, lsb, fine_codes=FINE_CODES, coarse_codes=COARSE_CODES, moves=MOVES,
              tries=TRIES):
    """The codes that bring tap 8 nearest one period.

    reader(coarse, fine, hold) returns tap 8's error from one period (s, positive when the line is
    long) at those codes, read in the bench's own run once the setting has settled. hold is "fine"
    after a fine step and "move" for the first reading at a coarse code, which must wait out vbn
    and vreg. lsb (s a code, its sign the fine bank's direction) gives the first prediction only.
    A larger coarse code is a faster line. The coarse code moves by the measured band step when no
    fine code of its band reaches one period, at most moves times."""
    if not 0 <= coarse < coarse_codes or not 0 <= fine < fine_codes:
        raise LockError(f"codes {coarse}/{fine} are outside the DAC and bank")
    if not lsb or not math.isfinite(lsb):
        raise LockError(f"first LSB guess {lsb!r} is not a number")
    probes = []

    def logged(code, fine_code, hold):
        error = float(reader(code, fine_code, hold))
        if not math.isfinite(error):
            raise LockError(f"reading at {code}/{fine_code} is {error}")
        probes.append((code, fine_code, error))
        return error

    bands = {}
    slope = lsb
    for move in range(moves + 1):
        band = bands[coarse] = _Band(logged, coarse, fine_codes)
        outcome, value = _search_band(band, fine, slope, tries)
        if outcome == "lock":
            return Lock(coarse, value, band.errors[value], probes, move)
        slope = band.slope() or slope
        if move == moves:
            break

        # band step a code, from two bands read at one fine code
        step = None
        for other, known in bands.items():
            shared = set(known.errors) & set(band.errors)
            if other != coarse and shared:
                code = max(shared, key=lambda item: abs(known.errors[item] - band.errors[item]))
                step = abs(known.errors[code] - band.errors[code]) / abs(other - coarse)
        codes = max(1, math.ceil(abs(value) / step)) if step else 1
        target = coarse + (-codes if outcome == "short" else codes)
        target = min(max(target, 0), coarse_codes - 1)
        if target == coarse or target in bands:
            break
        fine = min(band.errors, key=lambda code: abs(band.errors[code]))
        coarse = target
    raise LockError(f"the line misses one period at every code tried after {len(bands) - 1} coarse moves: "
                    + ", ".join(f"{code}/{fine_code} {error * 1e12:+.2f} ps" for code, fine_code, error in probes))


def tap8_error(data, period, start, stop, least=1):
    """Mean error of tap 8 from tap 0 plus one period over both edges launched at tap 0 in [start, stop),
    with at least least edges of each polarity."""
    found = []
    for edge in measure.EDGES:
        tap0 = measure.diff_crossings(data["time"], data["v(t0p)"], data["v(t0n)"], edge)
        tap8 = measure.diff_crossings(data["time"], data["v(t8p)"], data["v(t8n)"], edge)
        late = tap8[(tap8 - period >= start) & (tap8 - period < stop)]
        if late.size < least:
            raise measure.MeasureError(f"{late.size} {edge} edges at tap 8 launched between {start * 1e9:.3f} and "
                                       f"{stop * 1e9:.3f} ns, fewer than {least}")
        found.append(measure.phase_errors(tap0, late, period))
    return float(np.mean(np.concatenate(found)))


# Holds, in clock periods unless named in seconds: a fine step settles in about 80 ps, and after a
# coarse step (or the start) vbn and vreg are followed until their cycle means stop moving.
FINE_SETTLE = 80e-12
READ_CYCLES = 2
SETTLE_CYCLES = 4
SETTLED_V = 0.5e-3
MOST_HOLDS = 12
# A fine jump of more than JUMP_CODES also loads the replica's bank enough to move vreg for a few
# ns: at tt 3.2 GHz fine 18 read +0.07 ps 80 ps after a jump from fine 8 and -0.97 ps once settled.
# Such a jump is held like a coarse move.
JUMP_CODES = 4
MARGIN = 40e-12
VECTORS = ("v(t0p)", "v(t0n)", "v(t8p)", "v(t8n)", "v(vbn)", "v(vreg)")


def most_time(period, first_settle, tries=TRIES, moves=MOVES):
    """The longest a LineReader's search can run (s), a bound for a session's stop: the first settle,
    and in every band the most holds and readings (the first, two a try and both ends), then the
    hold at the codes found."""
    hold = MOST_HOLDS * SETTLE_CYCLES * period
    reading = FINE_SETTLE + (READ_CYCLES + 1) * period + MARGIN
    return first_settle + (moves + 1) * (hold + (3 + 2 * tries) * reading) + FINE_SETTLE + hold


def longest_settle(period):
    return MOST_HOLDS * SETTLE_CYCLES * period


def code_lines(coarse, fine):
    """alter lines for the register outputs of the shared analog part (Ec*, Ef*)."""
    return ([f"ec{bit} gain={coarse >> bit & 1}" for bit in range(5)]
            + [f"ef{bit} gain={fine >> bit & 1}" for bit in range(6)])


class LineReader:
    """reader for find_lock on a running session of a deck on the shared analog part: it sets the
    codes through the register outputs, holds them and reads tap 8 against tap 0."""

    def __init__(self, session, period, coarse, fine, first_settle=0.0, log=None):
        self.session = session
        self.period = float(period)
        self.codes = (int(coarse), int(fine))
        self.first_settle = float(first_settle)
        self.log = log
        self.settle_times = []
        self.settle_cpu = []

    def set_codes(self, coarse, fine):
        if (coarse, fine) == self.codes:
            return
        old = code_lines(*self.codes)
        for line, before in zip(code_lines(coarse, fine), old):
            if line != before:
                self.session.alter(line)
        self.codes = (coarse, fine)

    def _drift(self, data):
        ends = self.session.time - self.period * np.arange(SETTLE_CYCLES)[::-1]
        moved = [np.ptp(measure.cycle_means(data["time"], data[vector], ends, self.period)) for vector in ("v(vbn)", "v(vreg)")]
        return max(moved)

    def settle(self):
        """Hold until vbn's and vreg's cycle means move less than SETTLED_V over SETTLE_CYCLES cycles."""
        begin = self.session.time
        cpu = self.session.cpu()
        if self.first_settle and not self.session.started:
            self.session.run_to(self.first_settle)
        for _ in range(MOST_HOLDS):
            self.session.run_to(self.session.time + SETTLE_CYCLES * self.period)
            drift = self._drift(self.session.read(["v(vbn)", "v(vreg)"], "lockfind_bias"))
            if drift < SETTLED_V:
                self.settle_times.append(self.session.time - begin)
                self.settle_cpu.append(self.session.cpu() - cpu)
                return drift
        raise LockError(f"vbn or vreg still moves {drift * 1e3:.2f} mV over {SETTLE_CYCLES} cycles after "
                        f"{(self.session.time - begin) * 1e9:.2f} ns at codes {self.codes}")

    def find(self, coarse, fine, lsb):
        """find_lock from these codes, and the session's CPU (s) until the lock: in all, in the first
        settle, in the holds after coarse moves and in the readings."""
        lock = find_lock(self, coarse, fine, lsb)
        total = self.session.cpu()
        cost = {"cpu": total, "first_settle": self.settle_cpu[0], "moves": sum(self.settle_cpu[1:]),
                "readings": total - sum(self.settle_cpu)}
        if self.log:
            self.log(f"# lock finder: {lock.describe()}")
            self.log(f"# lock finder: {total:.0f} CPU s, of which {cost['first_settle']:.0f} in the first settle "
                     f"({self.settle_times[0] * 1e9:.2f} ns), {cost['moves']:.0f} in the holds after coarse moves "
                     f"and {cost['readings']:.0f} in the readings; {self.session.time * 1e9:.2f} ns simulated")
        return lock, cost

    def __call__(self, coarse, fine, hold):
        jump = abs(fine - self.codes[1]) > JUMP_CODES
        self.set_codes(coarse, fine)
        if hold == "move" or jump:
            self.settle()
        start = self.session.time + FINE_SETTLE
        stop = start + READ_CYCLES * self.period
        self.session.run_to(stop + self.period + MARGIN)
        data = self.session.read(list(VECTORS[:4]), "lockfind_taps")
        error = tap8_error(data, self.period, start, stop)
        if self.log:
            self.log(f"# lock finder: coarse {coarse} fine {fine} ({hold}) tap 8 {error * 1e12:+.2f} ps from one "
                     f"period at {self.session.time * 1e9:.3f} ns")
        return error

    def hold(self, coarse, fine):
        """Set codes that a reading has found, wait out the fine step and hold until vbn and vreg
        have settled; returns their drift (V)."""
        if (coarse, fine) != self.codes:
            self.set_codes(coarse, fine)
            self.session.run_to(self.session.time + FINE_SETTLE)
        return self.settle()
