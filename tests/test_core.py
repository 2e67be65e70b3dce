"""Window skew of the core bench"""

import importlib.util
import os

import pytest

from humgate.measure import MeasurementError

PATH = os.path.join(os.path.dirname(os.path.dirname(__file__)), "bench", "core.py")
SPEC = importlib.util.spec_from_file_location("core_bench", PATH)
core_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(core_bench)

# edges in seconds, opening spread 12 ps and closing spread 5 ps
OPENING = [2.100e-9, 2.112e-9, 2.104e-9, 2.101e-9, 2.109e-9, 2.106e-9, 2.103e-9, 2.102e-9]
CLOSING = [2.682e-9, 2.684e-9, 2.687e-9, 2.683e-9, 2.685e-9, 2.686e-9, 2.682e-9, 2.684e-9]


def test_known_spreads_and_widths():
    print("eight pixels with a 12 ps opening spread and a 5 ps closing spread")
    skew = core_bench.window_skew(OPENING, CLOSING)
    assert skew.opening == pytest.approx(12e-12, abs=1e-15)
    assert skew.closing == pytest.approx(5e-12, abs=1e-15)
    assert skew.worst == pytest.approx(12e-12, abs=1e-15)
    assert skew.widths[0] == pytest.approx(582e-12, abs=1e-15)
    assert skew.widths[1] == pytest.approx(572e-12, abs=1e-15)
    assert len(skew.widths) == 8


def test_worst_is_the_larger_spread_in_both_orders():
    print("the larger spread on the opening, then on the closing")
    assert core_bench.window_skew(OPENING, CLOSING).worst == pytest.approx(12e-12, abs=1e-15)
    shifted = [edge + 1e-9 for edge in OPENING]
    skew = core_bench.window_skew(CLOSING, shifted)
    assert skew.opening == pytest.approx(5e-12, abs=1e-15)
    assert skew.closing == pytest.approx(12e-12, abs=1e-15)
    assert skew.worst == pytest.approx(12e-12, abs=1e-15)


def test_swapped_edges_fail():
    print("closing edges handed in as the opening ones")
    with pytest.raises(MeasurementError, match="before it opens"):
        core_bench.window_skew(CLOSING, OPENING)


def test_missing_edges_fail():
    print("a pixel short, and no pixels")
    with pytest.raises(MeasurementError, match="do not pair up"):
        core_bench.window_skew(OPENING, CLOSING[:-1])
    with pytest.raises(MeasurementError):
        core_bench.window_skew([], [])


def test_garbled_edges_fail():
    print("an edge that is no time")
    for bad in (None, "2.1n", True, float("nan"), float("inf")):
        opening = list(OPENING)
        opening[3] = bad
        with pytest.raises(MeasurementError, match="not a time"):
            core_bench.window_skew(opening, CLOSING)
