"""Photon collection model and its bench helpers"""

import importlib.util
import math
import os

import pytest

from humgate import collection
from humgate.collection import ModelError, Parameters
from humgate.measure import MeasurementError

BENCH = os.path.join(os.path.dirname(os.path.dirname(__file__)), "bench", "collection", "collection.py")
SPEC = importlib.util.spec_from_file_location("collection_bench", BENCH)
collection_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(collection_bench)

# typical figures of the drawn core, in volts and seconds
TYPICAL = {
    "start": 1.8,
    "settled": 0.0,
    "delay": 20e-12,
    "time_constant": 230e-12,
    "threshold": 0.5,
    "detector_delay": 1e-9,
    "setup": 90e-12,
    "opening_lead": 230e-12,
    "width": 600e-12,
    "excess": 1.5,
}


def parameters(**changes):
    return Parameters(**{**TYPICAL, **changes})


def test_edge_known_answer():
    # 20 ps + 230 ps * ln(1.8 / 0.5) + 1 ns from the bias edge to det low, then 230 ps - 90 ps
    expected = 230e-12 - 90e-12 - (20e-12 + 230e-12 * math.log(1.8 / 0.5) + 1e-9)
    assert collection.latest_bias_edge(parameters()) == pytest.approx(expected, abs=0.1e-12)
    assert expected == pytest.approx(-1.1746e-9, abs=0.1e-12)


def test_fully_armed_anode_collects_every_photon():
    for law in collection.LAWS:
        assert collection.share(parameters(), -3e-9, law) == pytest.approx(1.0, abs=1e-5)


def test_bias_edge_after_the_window_collects_nothing():
    for law in collection.LAWS:
        assert collection.share(parameters(), 0.7e-9, law) == 0.0


def test_bias_edge_just_past_the_edge_collects_nothing():
    edge = collection.latest_bias_edge(parameters())
    assert collection.share(parameters(), edge - 1e-12) == 1.0
    assert collection.share(parameters(), edge + 1e-12) == 0.0


def test_proportional_law_at_half_excess_gives_half():
    assert collection.proportional_law(0.5) == 0.5
    # an anode that settles at half of vex leaves half the excess bias
    half = parameters(settled=0.75, threshold=0.9)
    assert collection.share(half, -3e-9, "proportional") == pytest.approx(0.5, abs=1e-4)
    assert collection.share(half, -3e-9, "step") == 1.0


def test_laws_at_their_ends():
    assert collection.step_law(1e-6) == 1.0
    assert collection.step_law(0.0) == 0.0
    assert collection.proportional_law(-0.2) == 0.0
    assert collection.proportional_law(1.3) == 1.0


def test_photons_before_the_anode_passes_vex_are_lost():
    # det low 113 ps after the bias edge, so a bias edge at the opening is armed in time, but
    # the anode stays above vex until 20 ps + 230 ps * ln(1.8 / 1.5) = 61.9 ps into the window
    early = parameters(threshold=1.2, detector_delay=0.0)
    step = collection.share(early, 0.0, "step")
    assert step == pytest.approx(359 / 400)
    assert collection.share(early, 0.0, "proportional") < step


def test_share_falls_monotonically_as_the_bias_edge_moves_later():
    early = parameters(threshold=1.2, detector_delay=0.0)
    edges = [index * 10e-12 for index in range(-300, 71)]
    for model in (parameters(), early):
        for law in collection.LAWS:
            shares = [collection.share(model, edge, law) for edge in edges]
            assert shares[0] == pytest.approx(1.0, abs=1e-5)
            assert shares[-1] == 0.0
            assert all(later <= earlier for earlier, later in zip(shares, shares[1:]))


def test_longer_setup_moves_the_edge_earlier():
    short = collection.latest_bias_edge(parameters(setup=50e-12))
    long = collection.latest_bias_edge(parameters(setup=150e-12))
    assert short - long == pytest.approx(100e-12)


def test_missing_parameter_fails():
    mapping = dict(TYPICAL)
    del mapping["setup"]
    with pytest.raises(ModelError, match="setup"):
        Parameters.from_mapping(mapping)


@pytest.mark.parametrize("name, value", [
    ("width", "6oo"),
    ("time_constant", "nan"),
    ("time_constant", -230e-12),
    ("threshold", 1.9),
    ("excess", 0.0),
    ("opening_lead", None),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(ModelError):
        Parameters.from_mapping({**TYPICAL, name: value})


def test_unknown_parameter_and_law_fail():
    with pytest.raises(ModelError, match="unknown"):
        Parameters.from_mapping({**TYPICAL, "lift": 1.0})
    with pytest.raises(ModelError):
        collection.share(parameters(), 0.0, "linear")


def test_parameters_read_from_strings():
    mapping = {name: repr(value) for name, value in TYPICAL.items()}
    assert Parameters.from_mapping(mapping) == parameters()


def discharge(start, settled, begin, time_constant):
    time = [index * 5e-12 for index in range(801)]
    voltage = [start if instant < begin else settled + (start - settled) * math.exp(-(instant - begin) / time_constant)
               for instant in time]
    return time, voltage


def test_discharge_fit_known_answer():
    time, voltage = discharge(1.8, 0.002, 1.017e-9, 232e-12)
    delay, constant = collection.fit_discharge(time, voltage, 1e-9, 4e-9, 1.8, 0.002)
    assert delay == pytest.approx(17e-12, abs=0.5e-12)
    assert constant == pytest.approx(232e-12, rel=0.01)


def test_discharge_fit_ignores_samples_after_the_end():
    time, voltage = discharge(1.8, 0.002, 1.017e-9, 232e-12)
    lifted = [value if instant < 2e-9 else 0.8 for instant, value in zip(time, voltage)]
    delay, constant = collection.fit_discharge(time, lifted, 1e-9, 1.99e-9, 1.8, 0.002)
    assert constant == pytest.approx(232e-12, rel=0.01)


def test_discharge_fit_refuses_bad_input():
    time, voltage = discharge(1.8, 0.002, 1.017e-9, 232e-12)
    with pytest.raises(MeasurementError):
        collection.fit_discharge(time[:-1], voltage, 1e-9, 4e-9, 1.8, 0.002)
    with pytest.raises(MeasurementError):
        collection.fit_discharge(time, [1.8 - value for value in voltage], 1e-9, 4e-9, 1.8, 0.002)
    with pytest.raises(MeasurementError):
        collection.fit_discharge(time, voltage, 1e-9, 1.02e-9, 1.8, 0.002)
    with pytest.raises(MeasurementError):
        collection.fit_discharge(time, voltage, 1e-9, 4e-9, 0.002, 1.8)


EXTRACTED = """\
.subckt column_core anode0 anode1 bias quench_b q_open1 clk_open1 vdd vss
X0 xpix1_det clk_open1 xpix1_master vss sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1 as=0.1 ps=1 w=0.42 l=0.15
X1 anode1 quench_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X2 xpix1_tail anode1 sky130_fd_pr__res_generic_po w=2 l=25
X3 anode0 quench_b vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X4 clk_open1 xtree_stem vdd vdd sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
Cw0 xpix1_det bias 3e-16
Cw1 xpix1_det xpix0_det 1e-16
Cw2 clk_open1 vss 1.6e-15
Cw3 bias vss 9e-15
Cw4 anode0 vss 4e-15
.ends column_core
"""


def test_carved_pixel_keeps_its_own_devices_and_loads():
    carved = collection_bench.carve_pixel(EXTRACTED, 1).splitlines()
    assert carved[0].startswith(".subckt drawn_pixel anode quench_b bias clk_open")
    assert "X0 xpix1_det clk_open xpix1_master vss" in carved[1]
    assert any(line.startswith("X1 anode quench_b vdd vdd") for line in carved)
    assert any(line.startswith("X2 xpix1_tail anode sky130") for line in carved)
    assert not any(line.split()[0] in ("X3", "X4", "Cw3", "Cw4") for line in carved if line.strip())
    assert "Cw0 xpix1_det bias 3e-16" in carved
    assert "Cw1 xpix1_det vss 1e-16" in carved
    assert "Cw2 clk_open vss 1.6e-15" in carved
    assert carved[-1] == ".ends drawn_pixel"


def test_carving_refuses_a_missing_pixel_or_a_resistive_extraction():
    with pytest.raises(MeasurementError):
        collection_bench.carve_pixel(EXTRACTED, 5)
    with pytest.raises(MeasurementError):
        collection_bench.carve_pixel(EXTRACTED + "Rw0 xpix1_det xpix1_det__1 12\n", 1)
    with pytest.raises(MeasurementError):
        collection_bench.carve_pixel(EXTRACTED + "Cw9 xpix1_det\n", 1)


def test_fall_bracket_finds_the_step_through_half():
    points = [(-2e-9, 1.0), (-1.2e-9, 0.875), (-1.1e-9, 0.25), (0.0, 0.0)]
    assert collection_bench.fall_bracket(points) == (-1.2e-9, -1.1e-9)
    points = [(-2e-9, 1.0), (-1.2e-9, 0.5), (-1.1e-9, 0.375), (0.0, 0.0)]
    assert collection_bench.fall_bracket(points) == (-1.2e-9, -1.1e-9)
    with pytest.raises(MeasurementError):
        collection_bench.fall_bracket([(-2e-9, 1.0), (0.0, 0.75)])
