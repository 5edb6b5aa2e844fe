import numpy as np
import pytest

from dllbench import lockfind
from dllbench.lockfind import LockError, find_lock, tap8_error
from dllbench.measure import MeasureError

PERIOD = 208.333e-12


def table(lock_coarse=10, lock_fine=26.3, band_step=12e-12, lsb=0.5e-12, sign=1, curve=0.0):
    """Tap 8's error from one period with the lock at (lock_coarse, lock_fine): each coarse code
    band_step faster, each fine code lsb slower (sign -1 for a falling table), with a bow of curve
    times the LSB at mid-band."""
    def error(coarse, fine):
        bow = curve * lsb * (fine * (63 - fine)) / (31.5 ** 2)
        return sign * (fine - lock_fine) * lsb - (coarse - lock_coarse) * band_step + bow
    return error


class Reader:
    def __init__(self, error):
        self.error = error
        self.calls = []

    def __call__(self, coarse, fine, hold):
        self.calls.append((coarse, fine, hold))
        return self.error(coarse, fine)


def nearest_code(error, coarse):
    return min(range(64), key=lambda fine: abs(error(coarse, fine)))


@pytest.mark.parametrize("guess", [0, 6, 20, 27, 34, 45, 63])
def test_lock_from_guesses_on_either_side(guess):
    error = table(lock_fine=26.3, lsb=0.47e-12)
    lock_code = nearest_code(error, 10)
    reader = Reader(error)
    lock = find_lock(reader, 10, guess, 0.4e-12)
    assert (lock.coarse, lock.fine) == (10, lock_code)
    assert abs(lock.error - error(10, lock_code)) < 1e-18
    assert lock.moves == 0
    assert len(reader.calls) <= 6
    assert reader.calls[0][2] == "move" and all(hold == "fine" for _, _, hold in reader.calls[1:])


def test_lock_is_the_nearer_of_the_bracketing_pair():
    # fine 20 is 0.1 ps long and fine 19 0.4 ps early: the lock is 20, not the lower code
    error = lambda coarse, fine: (fine - 19.8) * 0.5e-12
    lock = find_lock(Reader(error), 5, 40, 0.5e-12)
    assert lock.fine == 20
    error = lambda coarse, fine: (fine - 19.2) * 0.5e-12
    assert find_lock(Reader(error), 5, 0, 0.5e-12).fine == 19


def test_falling_table_is_followed_by_its_measured_slope():
    error = table(lock_coarse=5, lock_fine=40.6, sign=-1)
    lock_code = nearest_code(error, 5)
    lock = find_lock(Reader(error), 5, 50, 0.5e-12)
    assert (lock.coarse, lock.fine) == (5, lock_code)


def test_bowed_band_still_brackets():
    error = table(lock_fine=37.5, lsb=0.45e-12, curve=3.0)
    lock = find_lock(Reader(error), 10, 60, 0.45e-12)
    fine = lock.fine
    assert error(10, fine) * error(10, fine + 1) <= 0 or error(10, fine - 1) * error(10, fine) <= 0


def test_guessed_band_too_fast_moves_down_one_band():
    # band 9 reaches at most 208.3 - 0.7 ps, band 8 brackets one period
    error = table(lock_coarse=9, lock_fine=63 + 0.7 / 0.5)
    assert error(9, 63) < 0 < error(8, 63)
    reader = Reader(error)
    lock = find_lock(reader, 9, 40, 0.5e-12)
    assert lock.coarse == 8 and lock.moves == 1
    assert lock.fine == nearest_code(error, 8)
    assert [hold for _, _, hold in reader.calls].count("move") == 2


def test_guessed_band_too_slow_moves_up():
    error = table(lock_coarse=5, lock_fine=10.0)
    # band 3 at fine 0 is already long; the lock lies in band 5 or above
    assert error(3, 0) > 0
    lock = find_lock(Reader(error), 3, 10, 0.5e-12)
    assert lock.coarse > 3
    assert error(lock.coarse, 0) <= 0 <= error(lock.coarse, 63)
    assert lock.fine == nearest_code(error, lock.coarse)


def test_coarse_move_by_measured_band_step():
    # band steps of 4 ps and a band 31 ps wide: from band 2 the lock is several codes up, reached in
    # the second move by the step measured in the first
    error = table(lock_coarse=6, lock_fine=20.0, band_step=4e-12)
    target = next(code for code in range(32) if error(code, 0) <= 0 <= error(code, 63))
    lock = find_lock(Reader(error), 0, 63, 0.5e-12)
    assert lock.coarse >= target and lock.moves <= 2
    assert error(lock.coarse, 0) <= 0 <= error(lock.coarse, 63)


def test_line_that_never_reaches_one_period_fails():
    error = table(lock_coarse=-4, lock_fine=30.0)  # band 0 tops out 48 ps short
    with pytest.raises(LockError, match="misses one period"):
        find_lock(Reader(error), 0, 32, 0.5e-12)


def test_moves_are_limited_to_two():
    # the first band step (10 ps) promises far more than the later ones (0.5 ps) give
    def error(coarse, fine):
        return 60e-12 - 10e-12 * min(coarse, 1) - 0.5e-12 * max(coarse - 1, 0) + (fine - 63) * 0.1e-12
    reader = Reader(error)
    with pytest.raises(LockError):
        find_lock(reader, 0, 32, 0.1e-12)
    assert len({coarse for coarse, _, _ in reader.calls}) == 3


def test_flat_fine_code_fails():
    with pytest.raises(LockError, match="does not move"):
        find_lock(Reader(lambda coarse, fine: 3e-12), 4, 32, 0.5e-12)


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_garbled_reading_fails(bad):
    with pytest.raises(LockError):
        find_lock(Reader(lambda coarse, fine: bad), 4, 32, 0.5e-12)


@pytest.mark.parametrize("codes", [(32, 10), (4, 64), (-1, 3)])
def test_codes_outside_fail(codes):
    with pytest.raises(LockError):
        find_lock(Reader(table()), *codes, 0.5e-12)


def test_missing_lsb_guess_fails():
    with pytest.raises(LockError):
        find_lock(Reader(table()), 4, 10, 0.0)


def test_describe_names_every_reading():
    lock = find_lock(Reader(table()), 10, 20, 0.5e-12)
    text = lock.describe()
    assert f"coarse {lock.coarse}, fine {lock.fine}" in text and text.count(" ps") == len(lock.probes) + 1



@pytest.mark.parametrize("sign", [1, -1])
def test_lsb_is_the_step_across_one_period(sign):
    lock = find_lock(Reader(table(lock_fine=26.3, lsb=0.47e-12, sign=sign)), 10, 40, 0.4e-12)
    assert lock.lsb() == pytest.approx(sign * 0.47e-12, rel=1e-9)


def test_lsb_needs_the_bracketing_reading():
    lock = lockfind.Lock(10, 26, 0.1e-12, [(10, 26, 0.1e-12), (10, 28, 1.0e-12), (9, 25, -0.3e-12)])
    with pytest.raises(LockError):
        lock.lsb()
    with pytest.raises(LockError):
        lockfind.Lock(10, 26, 0.1e-12, []).lsb()


# tap 8's error from its waveforms

def waves(delay, period=PERIOD, cycles=12, step=0.5e-12, edge=15e-12):
    t = np.arange(0, cycles * period, step)

    def square(shift):
        phase = ((t - shift) % period) / period
        up = np.clip(phase * period / edge, 0, 1) * (phase < 0.5) + np.clip((period - phase * period) / edge, 0, 1) * (phase >= 0.5)
        return up * 0.6

    tap0 = square(50e-12)
    tap8 = square(50e-12 + delay)
    return {"time": t, "v(t0p)": tap0, "v(t0n)": 0.6 - tap0, "v(t8p)": tap8, "v(t8n)": 0.6 - tap8}


@pytest.mark.parametrize("error_ps", [-3.0, 0.0, 2.5])
def test_tap8_error_known_answer(error_ps):
    data = waves(PERIOD + error_ps * 1e-12)
    found = tap8_error(data, PERIOD, 2 * PERIOD, 8 * PERIOD)
    assert found == pytest.approx(error_ps * 1e-12, abs=0.05e-12)


def test_tap8_error_swapped_taps_changes_sign():
    data = waves(PERIOD + 3e-12)
    swapped = dict(data, **{"v(t0p)": data["v(t8p)"], "v(t0n)": data["v(t8n)"], "v(t8p)": data["v(t0p)"],
                            "v(t8n)": data["v(t0n)"]})
    assert tap8_error(swapped, PERIOD, 2 * PERIOD, 8 * PERIOD) == pytest.approx(-3e-12, abs=0.05e-12)


def test_tap8_error_needs_edges_in_the_window():
    data = waves(PERIOD + 1e-12)
    with pytest.raises(MeasureError):
        tap8_error(data, PERIOD, 20 * PERIOD, 22 * PERIOD)


def test_tap8_error_missing_vector_fails():
    data = waves(PERIOD)
    del data["v(t8n)"]
    with pytest.raises(KeyError):
        tap8_error(data, PERIOD, 2 * PERIOD, 8 * PERIOD)


def test_module_limits():
    assert lockfind.MOVES == 2 and lockfind.FINE_CODES == 64 and lockfind.COARSE_CODES == 32


def test_kinked_bank_converges_on_its_local_step():
    # 0.5 ps a code up to the 31 to 32 carry and 0.7 ps above it, one period near fine 44.6
    def error(coarse, fine):
        delay = 0.5e-12 * min(fine, 32) + 0.7e-12 * max(fine - 32, 0)
        return delay - (0.5e-12 * 32 + 0.7e-12 * 12.6)
    reader = Reader(error)
    lock = find_lock(reader, 3, 10, 0.45e-12)
    assert lock.fine == nearest_code(error, 3) == 45
    assert len(reader.calls) <= 6


# LineReader on a session stand-in

class FakeSession:
    """Pauses and reads like Session, with taps from table's error at the codes last altered in and
    vreg ramping by drift volts a second."""

    def __init__(self, error, coarse, fine, drift=0.0):
        self.error = error
        self.bits = {f"ec{bit}": coarse >> bit & 1 for bit in range(5)} | {f"ef{bit}": fine >> bit & 1 for bit in range(6)}
        self.drift = drift
        self.time = 0.0
        self.started = False
        self.runs = 0

    def codes(self):
        coarse = sum(self.bits[f"ec{bit}"] << bit for bit in range(5))
        return coarse, sum(self.bits[f"ef{bit}"] << bit for bit in range(6))

    def alter(self, line):
        name, level = line.split(" gain=")
        self.bits[name] = int(level)

    def run_to(self, time):
        assert time > self.time
        self.time, self.started = time, True
        self.runs += 1

    def cpu(self):
        return 10.0 * self.runs

    def read(self, vectors, name=None):
        data = waves(PERIOD + self.error(*self.codes()), cycles=int(self.time / PERIOD) + 2)
        keep = data["time"] <= self.time + 1e-12
        data = {key: value[keep] for key, value in data.items()}
        data["v(vbn)"] = np.full_like(data["time"], 0.33)
        data["v(vreg)"] = 0.6 + self.drift * data["time"]
        return data


def test_line_reader_finds_the_lock_and_counts_its_cpu():
    error = table(lock_coarse=10, lock_fine=26.3, lsb=0.5e-12)
    session = FakeSession(error, 10, 20)
    reader = lockfind.LineReader(session, PERIOD, 10, 20, first_settle=3e-9)
    lock, cost = reader.find(10, 20, 0.45e-12)
    assert (lock.coarse, lock.fine) == (10, nearest_code(error, 10))
    assert reader.settle_times[0] == pytest.approx(3e-9 + lockfind.SETTLE_CYCLES * PERIOD)
    assert cost["cpu"] == session.cpu()
    assert cost["first_settle"] == 20.0
    assert cost["cpu"] == pytest.approx(cost["first_settle"] + cost["moves"] + cost["readings"])
    assert cost["readings"] == pytest.approx(10.0 * len(lock.probes))


def test_large_fine_jump_is_held_like_a_move():
    error = table(lock_coarse=10, lock_fine=40.3, lsb=0.5e-12)
    session = FakeSession(error, 10, 10)
    reader = lockfind.LineReader(session, PERIOD, 10, 10, first_settle=1e-9)
    lock, _ = reader.find(10, 10, 0.5e-12)
    assert lock.fine == nearest_code(error, 10)
    # the first settle, then one for the jump from 10 to about 40; the steps of one code are read at once
    assert len(reader.settle_times) == 2


def test_hold_settles_at_the_codes_and_returns_the_drift():
    session = FakeSession(table(), 10, 26)
    reader = lockfind.LineReader(session, PERIOD, 10, 26, first_settle=1e-9)
    assert reader.hold(10, 26) == pytest.approx(0.0, abs=1e-9)
    assert session.runs == 2
    reader.hold(10, 31)
    assert session.codes() == (10, 31) and session.runs == 4
    assert len(reader.settle_times) == 2


def test_settle_fails_when_vreg_keeps_moving():
    # 1 mV over 4 cycles, twice the settled limit
    session = FakeSession(table(), 10, 26, drift=1e-3 / (lockfind.SETTLE_CYCLES * PERIOD) * 4 / 3)
    reader = lockfind.LineReader(session, PERIOD, 10, 26, first_settle=1e-9)
    with pytest.raises(LockError, match="still moves"):
        reader.hold(10, 26)
    assert session.runs == 1 + lockfind.MOST_HOLDS


def test_most_time_covers_every_hold_and_reading():
    period = 1 / 4.8e9
    hold = lockfind.MOST_HOLDS * lockfind.SETTLE_CYCLES * period
    reading = lockfind.FINE_SETTLE + (lockfind.READ_CYCLES + 1) * period + lockfind.MARGIN
    bound = lockfind.most_time(period, 3e-9)
    assert bound == pytest.approx(3e-9 + 3 * (hold + 15 * reading) + lockfind.FINE_SETTLE + hold)
    assert lockfind.most_time(2 * period, 3e-9) > bound
