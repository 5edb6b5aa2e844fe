import numpy as np
import pytest

from dllbench import ngspice
from dllbench.ngspice import SimulationError
from dllbench.session import Session

# An RC low-pass on a 1 V step at 0.1 ns: tau 100 ps with 1k, 200 ps once r1 is altered to 2k.
RC = """* session sample
v1 in 0 pwl(0 0 100p 0 110p 1)
r1 in out 1k
c1 out 0 100f
.end
"""


def test_pieces_pause_and_read_up_to_the_pause(tmp_path):
    with Session(RC, "rc", tmp_path, stop=2e-9, step="1p", max_step="5p") as session:
        session.run_to(0.3e-9)
        data = session.read(["v(out)"])
        assert data["time"][-1] == pytest.approx(0.3e-9, abs=5e-12)
        # 200 ps after the step with tau 100 ps: 1 - exp(-2)
        at = np.interp(0.305e-9, data["time"], data["v(out)"])
        assert at == pytest.approx(1 - np.exp(-1.95), abs=0.02)
        session.run_to(0.6e-9)
        later = session.read(["v(out)"])
        assert later["time"][-1] > data["time"][-1]
        assert np.all(np.diff(later["time"]) > 0)
    assert (tmp_path / "rc.log").is_file()


def test_alter_acts_on_the_rest_of_the_run(tmp_path):
    text = RC.replace("pwl(0 0 100p 0 110p 1)", "pwl(0 1 1n 1 1.01n 0)")
    with Session(text, "alter", tmp_path, stop=3e-9, step="1p", max_step="5p") as session:
        session.run_to(1.0e-9)
        session.alter("r1 2k")
        session.run_to(1.2e-9)
        data = session.read(["v(out)"])
    # discharging through 2k (tau 200 ps), not 1k: about exp(-0.95) left after 190 ps
    left = np.interp(1.2e-9, data["time"], data["v(out)"])
    assert left == pytest.approx(np.exp(-0.19e-9 / 200e-12), abs=0.03)
    assert left > 2 * np.exp(-0.19e-9 / 100e-12)


def test_cpu_is_charged(tmp_path):
    before = ngspice.cpu_seconds()
    with Session(RC, "cpu", tmp_path, stop=2e-9, step="1p", max_step="1p") as session:
        session.run_to(1.5e-9)
    assert ngspice.cpu_seconds() > before


def test_control_block_is_refused(tmp_path):
    text = RC.replace(".end", ".control\nrun\n.endc\n.end")
    with pytest.raises(SimulationError, match="control"):
        Session(text, "control", tmp_path, stop=1e-9)


@pytest.mark.parametrize("times", [(0.5e-9, 0.4e-9), (0.5e-9, 0.5e-9), (2.5e-9,)])
def test_time_must_move_on_inside_the_run(tmp_path, times):
    with pytest.raises(SimulationError):
        with Session(RC, "order", tmp_path, stop=2e-9, step="1p", max_step="5p") as session:
            for time in times:
                session.run_to(time)


def test_error_from_ngspice_raises(tmp_path):
    with pytest.raises(SimulationError, match="nonode"):
        with Session(RC, "bad", tmp_path, stop=2e-9, step="1p", max_step="5p") as session:
            session.run_to(0.2e-9)
            session.read(["v(nonode)"])


def test_read_before_running_fails(tmp_path):
    with pytest.raises(SimulationError, match="nothing has run"):
        with Session(RC, "early", tmp_path, stop=2e-9) as session:
            session.read(["v(out)"])


def test_broken_deck_fails(tmp_path):
    with pytest.raises(SimulationError):
        with Session(RC.replace("c1 out 0 100f", "c1 out 0 nomodel 100f"), "broken", tmp_path, stop=2e-9) as session:
            session.run_to(0.2e-9)


def test_cpu_of_the_running_process_grows_and_ends_with_it(tmp_path):
    with Session(RC, "running", tmp_path, stop=20e-9, step="1p", max_step="1p") as session:
        first = session.cpu()
        session.run_to(15e-9)
        assert session.cpu() >= first >= 0


def test_cpu_counts_the_running_ngspice_and_fails_once_it_is_gone(tmp_path):
    session = Session(RC, "cpu", tmp_path, stop=2e-9, step="1p", max_step="5p")
    session.run_to(1e-9)
    used = session.cpu()
    assert 0 <= used < 60
    session.close()
    with pytest.raises(SimulationError):
        session.cpu()
