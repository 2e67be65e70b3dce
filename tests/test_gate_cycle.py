"""Photon placement of the gate-cycle bench"""

import importlib.util
import os

import pytest

PATH = os.path.join(os.path.dirname(os.path.dirname(__file__)), "bench", "gate_cycle.py")
SPEC = importlib.util.spec_from_file_location("gate_cycle", PATH)
gate_cycle = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(gate_cycle)


def test_every_pixel_sees_every_case_once():
    for pixel in range(8):
        assert sorted(gate_cycle.case_of(pixel, gate) for gate in range(1, 5)) == sorted(gate_cycle.CASES)


def test_every_gate_holds_every_case_twice():
    for gate in range(1, 5):
        cases = [gate_cycle.case_of(pixel, gate) for pixel in range(8)]
        assert all(cases.count(case) == 2 for case in gate_cycle.CASES)


def test_photons_fall_in_order_around_the_window():
    # armed at 0.8 ns, clocks at 2.6 and 3.2 ns, 0.25 ns photon-to-flip-flop delay
    times = gate_cycle.photon_times(0.8e-9, 2.6e-9, 3.2e-9, 0.25e-9)
    assert times["early"] == pytest.approx(1.575e-9)
    assert times["inside"] == pytest.approx(2.65e-9)
    assert times["late"] == pytest.approx(3.25e-9)
    assert 0.8e-9 < times["early"] < 2.35e-9 < times["inside"] < 2.95e-9 < times["late"]


def test_a_longer_delay_moves_every_photon_earlier():
    short = gate_cycle.photon_times(0.8e-9, 2.6e-9, 3.2e-9, 0.2e-9)
    long = gate_cycle.photon_times(0.8e-9, 2.6e-9, 3.2e-9, 0.35e-9)
    assert long["inside"] < short["inside"]
    assert long["early"] < short["early"]
    assert long["late"] < short["late"]
