"""Collection-window edge search tests"""

import pytest

from humgate.edges import EdgeSearchError, search, middles


def threshold_probe(edges, calls=None):
    """A pixel reads early while its photon comes before its edge."""
    def probe(times):
        if calls is not None:
            calls.append(list(times))
        return [time < edge for time, edge in zip(times, edges)]
    return probe


def test_known_edges_in_picoseconds():
    edges = [2.4013e-9, 2.3871e-9, 2.3950e-9, 2.4101e-9, 2.3702e-9, 2.3999e-9, 2.4050e-9, 2.3900e-9]
    estimates = [2.395e-9] * 8
    print("searching eight edges spread over 40 ps from one estimate")
    brackets = search(threshold_probe(edges), estimates, 4e-12, 1e-12)
    for edge, bracket, middle in zip(edges, brackets, middles(brackets)):
        assert bracket.early < edge <= bracket.late
        assert bracket.late - bracket.early <= 1e-12
        assert abs(middle - edge) <= 0.5e-12


def test_edges_keep_pixel_order_in_both_orders():
    for edges in ([30.0, -20.0], [-20.0, 30.0]):
        print(f"searching edges {edges} from estimates at zero")
        found = middles(search(threshold_probe(edges), [0.0, 0.0], 4.0, 0.5, probes=20))
        assert found[0] == pytest.approx(edges[0], abs=0.25)
        assert found[1] == pytest.approx(edges[1], abs=0.25)


def test_probe_count_with_a_close_estimate():
    calls = []
    search(threshold_probe([1.3, -2.2, 3.9], calls), [0.0, 0.0, 0.0], 4.0, 1.0, probes=4)
    assert len(calls) == 4
    # every probe lights every pixel
    assert all(len(times) == 3 for times in calls)


def test_wrong_number_of_reads_fails():
    with pytest.raises(EdgeSearchError, match="reads for"):
        search(lambda times: [True], [0.0, 0.0], 4.0, 1.0)


def test_garbled_read_fails():
    with pytest.raises(EdgeSearchError, match="not a flag"):
        search(lambda times: ["1" for _ in times], [0.0, 0.0], 4.0, 1.0)


def test_edge_out_of_reach_fails():
    with pytest.raises(EdgeSearchError, match="no change of read"):
        search(threshold_probe([1000.0]), [0.0], 4.0, 1.0, probes=30, reach=100.0)


def test_too_few_probes_fails():
    with pytest.raises(EdgeSearchError, match="not within"):
        search(threshold_probe([37.0]), [0.0], 4.0, 0.1, probes=5)


def test_empty_or_bad_settings_fail():
    with pytest.raises(EdgeSearchError):
        search(threshold_probe([]), [], 4.0, 1.0)
    with pytest.raises(EdgeSearchError):
        search(threshold_probe([1.0]), [0.0], 0.0, 1.0)
    with pytest.raises(EdgeSearchError):
        search(threshold_probe([1.0]), [0.0], 4.0, -1.0)
