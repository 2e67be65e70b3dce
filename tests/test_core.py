"""Window skew of the core bench"""

import importlib.util
import os

import pytest

from humgate.column import Column, Window, probes, slave_presets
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


def threshold_column(opening_edges, closing_edges):
    """A column whose flip-flops read 1 for a photon before their pixel's edge, counting its transients."""
    column = Column.__new__(Column)
    column.transients = []

    def edge_reads(times, pin, clocks):
        column.transients.append(pin)
        edges = opening_edges if pin == "q_open" else closing_edges
        return [time < edge for time, edge in zip(times, edges)]

    column.edge_reads = edge_reads
    return column


def window_of(opening, closing, delays):
    return Window(0.0, opening, closing, delays, None, None)


def test_collection_window_finds_known_edges():
    print("eight pixels with the closing edge 22 ps after the closing clock less the opening offset")
    clocks = [2.500e-9 + pixel * 1.5e-12 for pixel in range(8)]
    closing_clocks = [clock + 600e-12 for clock in clocks]
    delays = [250e-12 - pixel * 2e-12 for pixel in range(8)]
    opening_edges = [clock - delay + 3.3e-12 for clock, delay in zip(clocks, delays)]
    closing_edges = [clock - delay + 25.3e-12 for clock, delay in zip(closing_clocks, delays)]
    window = window_of(clocks, closing_clocks, delays)

    plain = threshold_column(opening_edges, closing_edges)
    found = plain.collection_window("test", window)
    for edge, middle in zip(opening_edges + closing_edges, found.opening + found.closing):
        assert middle == pytest.approx(edge, abs=0.5e-12)
    assert found.probes == len(plain.transients)

    print(f"both edges found in {len(plain.transients)} transients from the default offsets")

    # a first guess 40 ps off costs transients but finds the same edges
    wrong = threshold_column(opening_edges, closing_edges)
    again = wrong.collection_window("test", window, closing_offset=-15e-12)
    for edge, middle in zip(closing_edges, again.closing):
        assert middle == pytest.approx(edge, abs=0.5e-12)
    print(f"and in {len(wrong.transients)} transients from a closing guess 40 ps off")
    assert len(wrong.transients) > len(plain.transients)


def test_core_deck_wraps_the_core_and_lights_every_anode(tmp_path):
    print("core deck written for an extracted netlist")
    core = core_bench.Core.__new__(core_bench.Core)
    core.workdir = str(tmp_path)
    core.extracted = True
    core.gates = 1
    core.gate_period = 40e-9
    core._write("header.spice", "column_core.spice", False)
    deck = (tmp_path / "core.sp").read_text()
    assert deck.splitlines()[0] == "column core collection window"
    assert "xcore win_open win_close quench_b bias anode0" in deck
    assert "vdd 0 core_bench" in deck
    for pixel in range(8):
        assert f"xspad{pixel} anode{pixel} cathode photon{pixel} spad" in deck
        assert f"vphoton{pixel} photon{pixel} 0 pwl(" in deck
        assert f"v(xdut.xcore.xpix{pixel}_det)" in deck
        assert f"v(xdut.xcore.clk_close{pixel})" in deck
        assert f"cq_open{pixel} q_open{pixel} 0 20f" in deck
        for edge in ("open", "close"):
            assert f".ic v(xdut.xcore.xpix{pixel}_xff_{edge}_slave)=1.6" in deck


def test_core_deck_refuses_column_options(tmp_path):
    core = core_bench.Core.__new__(core_bench.Core)
    core.workdir = str(tmp_path)
    core.extracted = True
    with pytest.raises(MeasurementError):
        core._write("header.spice", "column_core.spice", True)


def test_slave_presets_start_both_flip_flops_of_every_pixel():
    print("slave presets for a schematic core")
    lines = slave_presets(False)
    assert len(lines) == 16
    assert ".ic v(xdut.xcore.xpix0.xff_open.slave)=1.6" in lines
    assert ".ic v(xdut.xcore.xpix7.xff_close.slave)=1.6" in lines


def latched_column(extracted, supply, master, slave):
    """A column whose last run ended with every master and every slave at the levels given."""
    column = Column.__new__(Column)
    column.extracted = extracted
    column.supply = supply
    column.waves = {}
    for pixel in range(8):
        for node, level in (("master", master), ("slave", slave)):
            for edge in ("open", "close"):
                column.waves[probes(pixel, extracted)[f"{node}_{edge}"]] = [supply / 2, level]
    return column


def test_latches_settle_only_at_the_rails():
    print("flip-flop latches at the end of a run")
    column = latched_column(True, 1.8, 1.79, 0.01)
    assert column.latches_settled("open") and column.latches_settled("close")
    # one master half-way at the end of the run
    column.waves["v(xdut.xcore.xpix5_xff_close_master)"] = [1.79, 0.95]
    assert column.latches_settled("open")
    assert not column.latches_settled("close")


def test_a_dark_gate_must_leave_the_slaves_at_their_presets():
    print("slaves after a dark gate against their presets")
    column = latched_column(False, 1.62, 0.0, 1.62)
    column.check_presets()
    column.waves["v(xdut.xcore.xpix2.xff_open.slave)"] = [1.6, 0.01]
    with pytest.raises(MeasurementError, match="pixel 2"):
        column.check_presets()
