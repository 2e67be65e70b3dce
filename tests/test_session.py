"""ngspice session tests on small decks"""

import math
import os

import pytest

from humgate.measure import crossing
from humgate.ngspice import Session, SimulationError

CASES = os.path.join(os.path.dirname(__file__), "cases")


@pytest.fixture(scope="module")
def session():
    return Session()


def test_rc_step_crosses_half_at_tau_ln2(session):
    session.load(os.path.join(CASES, "rc_step.sp"))
    session.checked("tran 1p 5n 0 5p")
    time = session.vector("time")
    half = crossing(time, session.vector("v(out)"), 0.5, after=1e-9)
    assert half - 1e-9 == pytest.approx(1e-9 * math.log(2), abs=5e-12)


def test_parameter_change_moves_the_edge(session):
    session.load(os.path.join(CASES, "rc_step.sp"))
    session.checked("alter c1 2p")
    session.checked("tran 1p 5n 0 5p")
    half = crossing(session.vector("time"), session.vector("v(out)"), 0.5, after=1e-9)
    assert half - 1e-9 == pytest.approx(2e-9 * math.log(2), abs=10e-12)


def test_missing_subcircuit_fails(session):
    with pytest.raises(SimulationError):
        session.load(os.path.join(CASES, "unknown_subcircuit.sp"))
        session.checked("tran 1p 1n")


def test_missing_vector_fails(session):
    session.load(os.path.join(CASES, "rc_step.sp"))
    session.checked("tran 1p 2n")
    with pytest.raises(SimulationError):
        session.vector("v(nowhere)")
