"""Window model tests"""

import copy
import importlib.util
import json
import os

import numpy as np
import pytest

from humgate import model, trim
from humgate.measure import MeasurementError
from humgate.ngspice import SimulationError

HERE = os.path.dirname(__file__)
CASES = os.path.join(HERE, "cases")
SPEC = importlib.util.spec_from_file_location("model_bench", os.path.join(HERE, "..", "bench", "model.py"))
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# the case's law, W = 14400 / (16 + code) + 150 ps, gives exactly 600 ps at code 16
SLOPE, OFFSET = 14400.0, 150.0


@pytest.fixture
def parameters():
    with open(os.path.join(CASES, "model_parameters.json")) as handle:
        return json.load(handle)


def with_law(parameters, slope, offset, supply_index=None):
    """The case with another root-to-root law, at every grid point or at one supply."""
    changed = copy.deepcopy(parameters)
    for row in range(3):
        if supply_index is None or row == supply_index:
            changed["root_to_root_ps"][row] = [[slope / (16 + code) + offset for code in model.FIT_CODES]] * 3
    return changed


# interpolation
def test_interpolation_returns_the_grid_at_grid_points():
    grid = np.arange(9.0).reshape(3, 3) ** 2
    for row, supply in enumerate(model.SUPPLIES):
        for column, temperature in enumerate(model.TEMPERATURES):
            value = model.interpolate(grid, model.SUPPLIES, model.TEMPERATURES, supply, temperature)
            assert value == pytest.approx(grid[row, column])


def test_interpolation_is_exact_for_a_quadratic():
    def surface(supply, temperature):
        return (100 + 40 * supply - 12 * supply ** 2 + 0.3 * temperature + 0.002 * temperature ** 2
                + 0.1 * supply * temperature)

    grid = [[surface(supply, temperature) for temperature in model.TEMPERATURES] for supply in model.SUPPLIES]
    value = model.interpolate(grid, model.SUPPLIES, model.TEMPERATURES, 1.7, 60.0)
    assert value == pytest.approx(surface(1.7, 60.0))


def test_interpolation_keeps_arrays_per_pixel():
    grid = np.zeros((3, 3, 8))
    grid[1, 2] = np.arange(8.0)
    value = model.interpolate(grid, model.SUPPLIES, model.TEMPERATURES, 1.8, 85.0)
    assert value == pytest.approx(np.arange(8.0))


# trim law
def test_law_from_widths_matches_the_trim_fit():
    slope, offset = model.law_from_widths(SLOPE / 24 + OFFSET, SLOPE / 40 + OFFSET)
    assert (slope, offset) == pytest.approx((SLOPE, OFFSET))
    assert (slope, offset) == pytest.approx(trim.fit(8, SLOPE / 24 + OFFSET, 24, SLOPE / 40 + OFFSET))


def test_nominal_width_follows_the_case_law(parameters):
    window = model.WindowModel(parameters)
    for code in (0, 16, 31):
        assert window.width(1.8, 27.0, code) == pytest.approx([SLOPE / (16 + code) + OFFSET] * 8)


def test_core_term_adds_its_own_law(parameters):
    parameters["core_ps"] = [[[[20.0] * 8, [10.0] * 8]] * 3] * 3
    window = model.WindowModel(parameters)
    core_slope, core_offset = model.law_from_widths(20.0, 10.0)
    assert window.width(1.8, 27.0, 12) == pytest.approx([(SLOPE + core_slope) / 28 + OFFSET + core_offset] * 8)


def test_capture_offsets_widen_the_window_by_their_difference(parameters):
    # 20 ps after the closing clock at code 8 and 30 ps at code 24, 5 ps after the opening clock
    parameters["capture_open_ps"] = [[5.0] * 3] * 3
    parameters["capture_close_ps"] = [[[20.0, 30.0]] * 3] * 3
    window = model.WindowModel(parameters)
    capture_slope, capture_offset = model.law_from_widths(20.0, 30.0)
    assert window.width(1.8, 27.0, 8) == pytest.approx([SLOPE / 24 + OFFSET + 20.0 - 5.0] * 8)
    assert window.width(1.8, 27.0, 24) == pytest.approx([SLOPE / 40 + OFFSET + 30.0 - 5.0] * 8)
    assert window.width(1.8, 27.0, 12) == pytest.approx(
        [(SLOPE + capture_slope) / 28 + OFFSET + capture_offset - 5.0] * 8)


def test_trim_is_set_on_the_collection_window(parameters):
    # a window 25 ps wider than its clock edges at every code is trimmed as a die 25 ps wider
    parameters["capture_close_ps"] = [[[25.0, 25.0]] * 3] * 3
    assert model.WindowModel(parameters).trim() == trim.predicted_code(SLOPE, OFFSET + 25) > 16


def test_position_is_lead_plus_open_tree_less_photon_delay(parameters):
    assert model.WindowModel(parameters).position(1.62, 0.0) == pytest.approx([2000 + 250 - 240] * 8)


def test_position_moves_with_the_opening_capture_offset(parameters):
    parameters["capture_open_ps"] = [[6.0] * 3] * 3
    assert model.WindowModel(parameters).position(1.62, 0.0) == pytest.approx([2000 + 250 - 240 + 6] * 8)


# trim on a die
def test_trim_picks_sixteen_for_the_case_law(parameters):
    assert model.WindowModel(parameters).trim() == 16


def test_trim_of_a_slow_die_matches_the_trim_arithmetic(parameters):
    window = model.WindowModel(with_law(parameters, 1.3 * SLOPE, 1.3 * OFFSET))
    assert window.trim() == trim.predicted_code(1.3 * SLOPE, 1.3 * OFFSET) == 30


def test_trim_follows_a_measurement_error(parameters):
    window = model.WindowModel(parameters)
    # 20 ps read high at both codes is a die 20 ps wider, so a higher code is set
    high = window.trim(errors=np.array([20.0, 20.0]))
    low = window.trim(errors=np.array([-20.0, -20.0]))
    assert high == trim.predicted_code(SLOPE, OFFSET + 20) > 16
    assert low == trim.predicted_code(SLOPE, OFFSET - 20) < 16


def test_trim_reads_the_mean_over_the_pixels(parameters):
    window = model.WindowModel(parameters)
    pixel = np.zeros(8)
    pixel[3] = 160.0
    assert window.trim(pixel=pixel) == trim.predicted_code(SLOPE, OFFSET + 20)


def test_trim_refuses_a_width_that_rises_with_the_code(parameters):
    parameters["root_to_root_ps"] = [[[510.0, 750.0]] * 3] * 3
    with pytest.raises(model.ParameterError):
        model.WindowModel(parameters).trim()


# yield
def test_dies_without_mismatch_all_pass(parameters):
    assert model.WindowModel(parameters).yield_percent(1.62, 0.0, count=1000) == 100.0


def test_dies_far_off_at_the_corner_all_fail(parameters):
    window = model.WindowModel(with_law(parameters, SLOPE, OFFSET + 300, supply_index=0))
    assert window.trim() == 16
    assert window.yield_percent(1.62, 0.0, count=1000) == 0.0


def test_dies_far_off_in_one_pixel_fail(parameters):
    parameters["core_ps"][0][0] = [[0.0] * 7 + [200.0]] * 2
    assert model.WindowModel(parameters).yield_percent(1.62, 0.0, count=1000) == 0.0


def test_yield_repeats_with_its_seed(parameters):
    parameters["pixel"]["sigma_ps"] = 50.0
    window = model.WindowModel(parameters)
    first = window.yield_percent(1.62, 0.0, count=2000, seed=3)
    assert 5.0 < first < 95.0
    assert window.yield_percent(1.62, 0.0, count=2000, seed=3) == first
    assert window.yield_percent(1.62, 0.0, count=2000, seed=4) != first


def test_die_term_is_taken_at_the_condition_asked_for(parameters):
    parameters["die"]["covariance"] = np.diag([0.0, 0.0, 0.0, 100.0 ** 2]).tolist()
    window = model.WindowModel(parameters)
    die, pixel, errors = window.draw_dies(4000, 1)
    assert np.std(window.width(1.8, 27.0, 16, die, pixel)) == pytest.approx(0.0, abs=1e-9)
    assert np.std(window.width(1.62, 0.0, 16, die, pixel)[:, 0]) == pytest.approx(100.0, rel=0.05)
    with pytest.raises(model.ParameterError):
        window.width(1.98, 85.0, 16, die, pixel)


def test_correlated_draws_keep_their_covariance():
    covariance = np.array([[400.0, -150.0], [-150.0, 100.0]])
    draws = model.correlated_normal(np.random.default_rng(5), covariance, 20000)
    assert np.cov(draws, rowvar=False) == pytest.approx(covariance, rel=0.05, abs=3.0)


# garbled parameter sets
def test_the_case_file_loads():
    assert model.WindowModel.load(os.path.join(CASES, "model_parameters.json")).corner == "tt_027C_1v80"


@pytest.mark.parametrize("name", ["model_parameters_truncated.json", "no_such_parameters.json"])
def test_an_unreadable_file_fails(name):
    with pytest.raises(model.ParameterError):
        model.WindowModel.load(os.path.join(CASES, name))


@pytest.mark.parametrize("garble", [
    lambda p: p.pop("core_ps"),
    lambda p: p.pop("die"),
    lambda p: p["root_to_root_ps"].pop(),
    lambda p: p["root_to_root_ps"][1][1].append(400.0),
    lambda p: p["photon_ps"][2][0].__setitem__(3, float("nan")),
    lambda p: p["lead_ps"][0].__setitem__(0, "late"),
    lambda p: p.__setitem__("supplies", [1.8, 1.62, 1.98]),
    lambda p: p["die"]["covariance"][0].__setitem__(1, 5.0),
    lambda p: p["die"].__setitem__("covariance", np.diag([-1.0, 1.0, 1.0, 1.0]).tolist()),
    lambda p: p["die"].__setitem__("conditions", [[1.62, 0.0], [1.98, 85.0]]),
    lambda p: p["pixel"].__setitem__("sigma_ps", -1.0),
    lambda p: p["pixel"].pop("sigma_ps"),
])
def test_a_garbled_parameter_set_fails(parameters, garble):
    garble(parameters)
    with pytest.raises(model.ParameterError):
        model.WindowModel(parameters)


# bench measurements
def test_net_capacitance_sums_every_capacitor_on_a_net():
    totals = bench.net_capacitance(os.path.join(CASES, "model_core_caps.spice"), "column_core",
                                   ["win_open", "trunk", "win_close"])
    assert totals == pytest.approx({"win_open": 3e-15, "trunk": 21e-15, "win_close": 2e-15})


def test_net_capacitance_fails_without_the_net_or_the_cell():
    path = os.path.join(CASES, "model_core_caps.spice")
    with pytest.raises(MeasurementError):
        bench.net_capacitance(path, "column_core", ["win_open", "bias"])
    with pytest.raises(MeasurementError):
        bench.net_capacitance(path, "column_tree", ["win_open"])


def test_edge_shape_of_a_ramp():
    time_points = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 1.8, 1.8]
    levels = (0.1, 0.5, 0.9)
    assert bench.edge_shape(time_points, values, 1.8, levels=levels) == pytest.approx([1.1, 1.5, 1.9])


def test_edge_shape_skips_a_kick_before_the_edge():
    time_points = [0.0, 1.0, 2.0, 3.0, 4.0, 5.0]
    values = [0.0, 0.4, 0.0, 0.0, 1.8, 1.8]
    assert bench.edge_shape(time_points, values, 1.8, levels=(0.1, 0.5)) == pytest.approx([3.1, 3.5])


def test_edge_shape_fails_without_an_edge():
    with pytest.raises(MeasurementError):
        bench.edge_shape([0.0, 1.0, 2.0], [0.0, 0.5, 0.2], 1.8)


def test_replay_points_span_the_edge():
    points, levels = bench.replay_points([1.0, 2.0, 4.0], levels=(0.1, 0.5, 0.9))
    assert points == [0.0, 1.0, 2.0, 4.0, 6.0]
    assert levels == [0.0, 0.1, 0.5, 0.9, 1.0]


def test_spread_about_each_pixels_own_mean():
    # two copies, pixels offset by 10 and 30 ps by layout, each copy +-2 ps about them
    samples = [[12.0, 28.0], [8.0, 32.0]]
    assert bench.spread_about_means(samples) == pytest.approx(8.0)
    assert bench.spread_about_means(samples[::-1]) == pytest.approx(8.0)
    with pytest.raises(MeasurementError):
        bench.spread_about_means(samples[:1])


def test_largest_difference_in_both_orders_and_signs():
    assert bench.largest_difference([600.0, 610.0], [604.0, 601.0]) == pytest.approx(9.0)
    assert bench.largest_difference([610.0, 600.0], [601.0, 604.0]) == pytest.approx(9.0)
    assert bench.largest_difference([592.0, 600.0], [601.0, 604.0]) == pytest.approx(9.0)
    with pytest.raises(MeasurementError):
        bench.largest_difference([600.0], [600.0, 601.0])


def test_mismatch_header_turns_mismatch_on(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n")
    text = open(bench.mismatch_header(str(header), 7, str(tmp_path / "copy.spice"))).read()
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    assert "MC_MM_SWITCH=0" not in text and "seed=1" not in text


def test_mismatch_header_fails_without_the_switch(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.option seed=1\n")
    with pytest.raises(SimulationError):
        bench.mismatch_header(str(header), 7, str(tmp_path / "copy.spice"))


def test_timing_copy_replaces_the_core_with_its_loads():
    loads = {key: 1e-15 for key in bench.LOAD_NETS}
    full = "\n".join(bench.timing_copy("model_timing", loads)).lower()
    light = "\n".join(bench.timing_copy("model_window", loads, light=True)).lower()
    assert "column_core" not in full and "xlead " in full and "xbias " in full
    assert "model_root_load" in full and "rwin_close win_close win_close_core 6" in full
    assert "xlead " not in light and "xbias " not in light and "model_close_input" in light
    assert light.splitlines()[0].endswith(" win_open")
