import importlib.util
from pathlib import Path

import pytest

from dllbench import line, ngspice, regulator
from dllbench.ngspice import SimulationError

BENCH = Path(__file__).resolve().parents[1] / "benches" / "line.py"


def load(path=BENCH, name="line_bench"):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def slowest_lock_band(ends):
    """The slowest band whose ends meet one period of 3.2 to 4.8 GHz, whose carries the bench runs."""
    return min(coarse for coarse, (short, long) in ends.items() if short <= 1e3 / 3.2 and long >= 1e3 / 4.8)


def fake_line(scale, lsb_rise=0.4, spread=0.1, lead_spread=None):
    """chained_run on a line whose band ends are tt's first guesses times scale, with bit weights
    that add and an LSB that moves the rising edge more than the falling one."""
    bench = load()
    true = {coarse: (short * scale, long * scale) for coarse, (short, long) in line.first_guesses("tt").items()}
    calls = []
    slow = slowest_lock_band(true)

    def chained_run(settings, folder, start, name="line", stage_settings=()):
        calls.append(settings)
        delays, rise, fall = [], [], []
        for coarse, fine, frequency, longest in settings:
            short, long = true[coarse]
            delay = short + fine / 63 * (long - short)
            delays.append(delay)
            rise.append(delay + lsb_rise * (fine & 1))
            fall.append(delay - lsb_rise * (fine & 1))
        count = len(settings)
        spreads = [spread] * count
        if lead_spread is not None:
            # the first fine-0 setting after the slowest lock band's fine-63 end, the carries' lead
            first = next(index for index in range(1, count)
                         if settings[index][:2] == (slow, 0) and settings[index - 1][:2] == (slow, 63))
            spreads[first] = lead_spread
        return {"delays_ps": delays, "rise_ps": rise, "fall_ps": fall, "spreads_ps": spreads,
                "vreg_v": [0.605] * count, "supply_a": [0.8e-3] * count,
                "stage_delays_ps": {index: [20.0] + [26.0] * 7 + [27.0] for index in stage_settings},
                "vbn_ripple_v": {index: 0.0012 for index in stage_settings},
                "times": [], "stop": 40e-9, "log": "", "cpu_s": 1.0, "points": 40000}

    return bench, true, calls, chained_run


@pytest.fixture
def patched(monkeypatch, tmp_path):
    def apply(chained_run, params=None):
        monkeypatch.setattr(line, "chained_run", chained_run)
        monkeypatch.setattr(regulator, "operating_point", lambda *args, **kwargs: {"vreg": 0.6})
        monkeypatch.setattr(ngspice, "corner", lambda: ngspice.Corner("tt", 0.7, 25.0, params=params or {},
                                                                      folder=tmp_path))
    return apply


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines() if "=" in line}


def test_one_pass_when_the_guesses_hold(patched, capsys):
    bench, true, calls, chained_run = fake_line(1.0)
    patched(chained_run)
    bench.main()
    found = figures(capsys)
    assert len(calls) == 1
    assert found["f_low_ghz"] == pytest.approx(1e3 / true[0][1], rel=1e-6)
    assert found["f_high_ghz"] == pytest.approx(1e3 / true[31][0], rel=1e-6)

    # The bank adds linearly here, so every carry of the mean is one LSB of the slowest lock band. The rising
    # edge steps 0.4 ps more into an odd code and 0.4 ps less out of it, the falling edge the
    # other way round.
    slow = slowest_lock_band(true)
    lsb = (true[slow][1] - true[slow][0]) / 63
    assert found["fine_step_mean_ps"] == pytest.approx(lsb, abs=1e-6)
    assert found["fine_step_rise_ps"] == pytest.approx(lsb + 0.4, abs=1e-6)
    assert found["fine_step_fall_ps"] == pytest.approx(lsb + 0.4, abs=1e-6)
    assert found["fine_step_ps"] == pytest.approx(lsb + 0.4, abs=1e-6)
    assert found["stage8_ps"] == 27.0

    # stage 0 is left out of the spread, and one stage 1 ps slow sits 7/8 ps from the mean
    assert found["stage_spread_ps"] == pytest.approx(1.0)
    assert found["stage_deviation_ps"] == pytest.approx(0.875)
    assert found["vbn_ripple_4g8_mv"] == pytest.approx(1.2)


def test_guesses_off_by_five_percent_take_a_second_pass(patched, capsys):
    bench, true, calls, chained_run = fake_line(1.05)
    patched(chained_run)
    bench.main()
    found = figures(capsys)
    assert len(calls) == 2
    assert found["f_low_ghz"] == pytest.approx(1e3 / true[0][1], rel=1e-6)

    # the second pass clocks every band at its measured ends
    for coarse, fine, frequency, _ in calls[1]:
        if fine in (0, 63):
            assert 1e12 / frequency == pytest.approx(true[coarse][0 if fine == 0 else 1], rel=1e-6)


def test_unsettled_edges_fail_after_the_last_pass(patched):
    bench, true, calls, chained_run = fake_line(1.0, spread=9.0)
    patched(chained_run)
    with pytest.raises(SimulationError):
        bench.main()
    assert len(calls) == bench.PASSES


def test_a_spread_lead_setting_does_not_rerun_the_carries(patched, capsys):
    bench, true, calls, chained_run = fake_line(1.0, lead_spread=5.4)
    patched(chained_run)
    bench.main()
    assert len(calls) == 1
    assert "fine_step_ps" in figures(capsys)


def test_a_spread_carry_setting_reruns_them(patched, capsys):
    bench, true, calls, chained_run = fake_line(1.0, spread=5.4)
    patched(chained_run)
    with pytest.raises(SimulationError):
        bench.main()
    assert len(calls) == bench.PASSES


# a crossing row's run: the range's two ends only

@pytest.mark.parametrize("scale, passes", [(1.0, 1), (1.05, 2)])
def test_range_only_runs_bands_0_and_31_and_prints_the_range(patched, capsys, scale, passes):
    # guesses 5% off their bands take a second pass at the measured ends
    bench, true, calls, chained_run = fake_line(scale)
    patched(chained_run, {"range_only": 1.0})
    bench.main()
    found = figures(capsys)
    assert len(calls) == passes
    assert {coarse for coarse, *_ in calls[0]} == {0, 31}
    assert [(coarse, fine) for coarse, fine, *_ in calls[0][1:]] == [(0, 0), (0, 63), (31, 0), (31, 63)]
    assert set(found) == {"f_low_ghz", "f_high_ghz", "cpu_s"}
    assert found["f_low_ghz"] == pytest.approx(1e3 / true[0][1], rel=1e-6)
    assert found["f_high_ghz"] == pytest.approx(1e3 / true[31][0], rel=1e-6)


def test_range_only_fails_on_unsettled_edges(patched):
    bench, true, calls, chained_run = fake_line(1.0, spread=9.0)
    patched(chained_run, {"range_only": 1.0})
    with pytest.raises(SimulationError):
        bench.main()
    assert len(calls) == bench.PASSES


# the fine-step check: the slowest lock band's ends and carries alone

FINESTEP = Path(__file__).resolve().parents[1] / "benches" / "finestep.py"



# At 1.05 the guesses' slowest lock band, band 1, misses one period of 3.2 GHz once its ends are
# measured, so band 1 runs twice (its clocks were 5% off) and then band 2's carries once.
@pytest.mark.parametrize("scale, passes", [(1.0, 1), (1.05, 3)])
def test_finestep_runs_the_slowest_lock_band_alone(patched, capsys, scale, passes):
    _, true, calls, chained_run = fake_line(scale)
    patched(chained_run)
    load(FINESTEP, "finestep").main([])
    found = figures(capsys)
    slow = slowest_lock_band(true)
    assert len(calls) == passes
    assert {coarse for coarse, *_ in calls[-1]} == {slow}
    lsb = (true[slow][1] - true[slow][0]) / 63
    assert found["coarse"] == slow
    assert found["fine_step_mean_ps"] == pytest.approx(lsb, abs=1e-6)
    assert found["fine_step_ps"] == pytest.approx(lsb + 0.4, abs=1e-6)


def test_finestep_fails_when_every_measured_band_misses_the_lock_range(patched):
    # bands 1 to 4 all start at 315 ps, past one period of 3.2 GHz, so each band's measured ends
    # hand the carries on to the next one
    _, true, calls, chained_run = fake_line(1.0)
    for coarse in range(1, 5):
        true[coarse] = (315.0, 365.0 - 5.0 * coarse)
    patched(chained_run)
    with pytest.raises(SimulationError, match="moved after each of 3"):
        load(FINESTEP, "finestep").main([])
    assert [sorted({coarse for coarse, *_ in call}) for call in calls][-1] == [3]


def test_line_bench_takes_the_carries_of_the_measured_slowest_lock_band(patched, capsys):
    # band 1 2% long: its ends land near their clocks and are taken in the first pass, but band 1
    # then misses one period of 3.2 GHz, so its carries do not count
    bench, true, calls, chained_run = fake_line(1.0)
    true[1] = (true[1][0] * 1.02, true[1][1] * 1.02)
    patched(chained_run)
    bench.main()
    err = capsys.readouterr().err
    slow = slowest_lock_band(true)
    assert slow == 2 and slowest_lock_band({coarse: line.first_guesses("tt")[coarse] for coarse in true}) == 1
    assert f"# band {slow} carries (mean)" in err and "# band 1 carries" not in err
    assert any(coarse == slow and fine not in (0, 63) for coarse, fine, *_ in calls[-1])


def test_finestep_fails_a_step_over_the_row(patched, capsys):
    _, true, calls, chained_run = fake_line(1.0, lsb_rise=1.0)
    patched(chained_run)
    with pytest.raises(SystemExit) as stopped:
        load(FINESTEP, "finestep").main([])
    assert stopped.value.code == 1
    out = capsys.readouterr().out
    assert "fine_step missed on" in out and "against 1.5" in out


def test_finestep_fails_on_unsettled_edges(patched):
    _, true, calls, chained_run = fake_line(1.0, spread=9.0)
    patched(chained_run)
    with pytest.raises(SimulationError):
        load(FINESTEP, "finestep").main([])


def test_finestep_with_two_bits_runs_the_low_carries_alone(patched, capsys):
    _, true, calls, chained_run = fake_line(1.0)
    patched(chained_run)
    load(FINESTEP, "finestep").main(["--bits", "2"])
    found = figures(capsys)
    slow = slowest_lock_band(true)
    # the first setting held twice, the band's two ends, the leading fine-0 setting and the carries 0-1 and 1-2
    assert [fine for coarse, fine, *_ in calls[0]] == [0, 0, 63, 0, 0, 1, 0, 1, 2, 1]
    assert found["bits"] == 2 and found["coarse"] == slow
    lsb = (true[slow][1] - true[slow][0]) / 63
    assert found["fine_step_mean_ps"] == pytest.approx(lsb, abs=1e-6)
    assert found["fine_step_ps"] == pytest.approx(lsb + 0.4, abs=1e-6)


def test_finestep_with_two_bits_fails_a_heavy_bit_1(patched, capsys):
    # bit 1 weighs 2 ps more than twice the LSB, so the step from fine 1 to 2 is about 2.9 ps
    _, true, calls, base = fake_line(1.0, lsb_rise=0.0)

    def chained_run(settings, *args, **kwargs):
        result = base(settings, *args, **kwargs)
        for key in ("delays_ps", "rise_ps", "fall_ps"):
            result[key] = [delay + 2.0 * (fine >> 1 & 1) for delay, (_, fine, *_) in zip(result[key], settings)]
        return result

    patched(chained_run)
    with pytest.raises(SystemExit) as stopped:
        load(FINESTEP, "finestep").main(["--bits", "2"])
    assert stopped.value.code == 1
    out = capsys.readouterr().out
    slow = slowest_lock_band(true)
    lsb = (true[slow][1] - true[slow][0]) / 63
    assert "fine_step missed on" in out
    assert figures_from(out)["fine_step_ps"] == pytest.approx(lsb + 2.0, abs=1e-6)


def figures_from(out):
    return {line.split("=")[0].strip(): float(line.split("=")[1]) for line in out.splitlines()
            if "=" in line and " " not in line.split("=")[0].strip()}


@pytest.mark.parametrize("argv", [["--bits", "0"], ["--bits", "7"], ["--bits", "two"], ["--carries", "2"]])
def test_finestep_refuses_a_bad_bit_count(patched, argv):
    _, true, calls, chained_run = fake_line(1.0)
    patched(chained_run)
    with pytest.raises(SystemExit) as stopped:
        load(FINESTEP, "finestep").main(argv)
    assert stopped.value.code == 2
    assert calls == []
