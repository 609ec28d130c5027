import math
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import ngpipe  # noqa: E402
import ngshared  # noqa: E402

DECK = os.path.join(ROOT, "tests", "cases", "rc_step.sp")
TAU = 1e-6


def final(session):
    return session.values("print v(b)[length(v(b))-1]", ["v(b)[length(v(b))-1]"])["v(b)[length(v(b))-1]"]


@pytest.fixture
def paused(tmp_path):
    session = ngshared.Session(DECK, str(tmp_path))
    session.command("save v(b)")
    session.run_to(1e-6, "tran 10n 3u 0 10n")
    yield session
    session.close()


def test_pause_is_where_asked(paused):
    assert final(paused) == pytest.approx(1 - math.exp(-1), abs=0.01)


def test_branches_start_from_the_pause(paused):
    # the source steps from 1 V to 2 V just after the pause in one branch, and to 0 V in the other
    def branch(level):
        def run(session):
            session.command(f"alter @v1[pwl] = [ 0 0 1n 1 1.01u 1 1.02u {level} ]")
            session.run_to(2e-6)
            return final(session)
        return run
    at_pause = 1 - math.exp(-1)
    up, down = paused.branch(branch(2)), paused.branch(branch(0))
    assert up == pytest.approx(2 + (at_pause - 2) * math.exp(-1), abs=0.02)
    assert down == pytest.approx(at_pause * math.exp(-1), abs=0.02)

    # the parent is still paused where the branches started, and goes on with its own source
    paused.run_to(2e-6)
    assert final(paused) == pytest.approx(1 - math.exp(-2), abs=0.01)


def test_failing_branch_raises(paused):
    def broken(session):
        session.command("alter @nosuchsource[pwl] = [ 0 0 ]")
    with pytest.raises(ngpipe.SimulationError):
        paused.branch(broken)


def test_pause_beyond_the_run_fails(paused):
    with pytest.raises(ngpipe.SimulationError):
        paused.run_to(5e-6)


def test_long_line_is_refused(paused):
    with pytest.raises(ngpipe.SimulationError):
        paused.command("print " + " + ".join(["1"] * 600))


def test_missing_deck(tmp_path):
    with pytest.raises(FileNotFoundError):
        ngshared.Session(str(tmp_path / "none.sp"), str(tmp_path))


def test_session_parses_in_the_decks_mode(paused):
    assert paused.mode.startswith("Compatibility modes selected: hs a")


def test_default_mode_fails():
    with pytest.raises(ngpipe.SimulationError):
        ngshared.Session._mode("stdout Note: No compatibility mode selected!")
    with pytest.raises(ngpipe.SimulationError):
        ngshared.Session._mode("stdout nothing about the mode")
