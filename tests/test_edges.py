"""Collection-window edge search tests"""

import pytest

from humgate.edges import EdgeSearchError, middles, search, shared_offset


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
        assert bracket.late - bracket.early <= 1e-12 * (1 + 1e-9)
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


def test_shared_offset_known_answer():
    estimates = [1000.0 + 10 * pixel for pixel in range(8)]
    for offset in (-13.0, 7.0, 29.5):
        edges = [estimate + offset for estimate in estimates]
        print(f"shared offset of {offset} ps from a span of 32 ps about 4 ps")
        found, spacing, _ = shared_offset(threshold_probe(edges), estimates, 4.0, 32.0)
        assert spacing == 4.0
        assert abs(found - offset) <= spacing / 2


def test_shared_offset_of_unequal_edges_in_both_orders():
    estimates = [0.0] * 8
    for edges in ([-6, -4, -2, 0, 2, 4, 6, 8], [8, 6, 4, 2, 0, -2, -4, -6]):
        found, spacing, _ = shared_offset(threshold_probe(edges), estimates, 0.0, 32.0)
        # the count places the median of the pixels' offsets
        assert abs(found - 1.0) <= spacing


def test_shared_offset_fails_without_an_edge():
    with pytest.raises(EdgeSearchError, match="no edge"):
        shared_offset(threshold_probe([1e6] * 8), [0.0] * 8, 0.0, 32.0, passes=3)
    with pytest.raises(EdgeSearchError, match="not a flag"):
        shared_offset(lambda times: [None] * len(times), [0.0] * 8, 0.0, 32.0)


def test_earlier_reads_bound_the_search():
    edges = [3.4, -2.6, 0.2, 5.9]
    seen = [(2.0, True), (-1.0, False), None, (7.0, False)]
    calls = []
    brackets = search(threshold_probe(edges, calls), [0.0] * 4, 1.0, 1.0, seen=seen)
    for edge, bracket in zip(edges, brackets):
        assert bracket.early < edge <= bracket.late
    # the first probe checks the estimates, and no later one probes a side already settled
    assert calls[0] == [0.0] * 4
    assert all(times[0] > 2.0 and times[1] < -1.0 and times[3] < 7.0 for times in calls[1:])


def test_shared_pass_reads_come_back_with_their_times():
    estimates = [10.0 * pixel for pixel in range(8)]
    edges = [estimate + 5.0 for estimate in estimates]
    offset, spacing, reads = shared_offset(threshold_probe(edges), estimates, 0.0, 16.0)
    assert len(reads) == 8
    for (time, flag), edge in zip(reads, edges):
        assert flag == (time < edge)
    with pytest.raises(EdgeSearchError, match="not a flag"):
        search(threshold_probe([1.0]), [0.0], 1.0, 1.0, seen=[(0.0, "early")])


def test_shared_offset_of_edges_wider_than_the_span():
    # pixel k's edge sits k ps after its estimate, so the span about 0 reads all early and the
    # next one all late; the edges straddle the boundary between them at 3.5 ps
    estimates = [0.0] * 8
    edges = [float(pixel) for pixel in range(8)]
    calls = []
    offset, spacing, reads = shared_offset(threshold_probe(edges, calls), estimates, 0.0, 8.0)
    assert len(calls) == 2
    assert offset == pytest.approx(3.5)
    assert min(edges) <= offset <= max(edges)
    assert [flag for _, flag in reads] == [False] * 8


def test_a_read_against_an_earlier_one_stops_the_search():
    # Pixel 0's flip-flop reads late in a band 3 to 6 ps before its 10 ps edge. The shared
    # pass read it late at 5 ps, in the band, and its estimate of 8.5 ps reads early.
    print("a band of late reads before the edge")

    def banded(times):
        return [not (4.0 <= time < 7.0) and time < 10.0 for time in times]

    with pytest.raises(EdgeSearchError, match="pixel 0: read early at 8.5, after a late read at 5"):
        search(banded, [8.5], 1.0, 0.25, seen=[(5.0, False)])
    # from an estimate beyond the band the same pixel finds its edge
    bracket, = search(banded, [9.0], 1.0, 0.25, seen=[(8.0, True)])
    assert bracket.early < 10.0 <= bracket.late


def test_a_read_against_the_shared_pass_stops_the_search():
    # the shared pass read pixel 0 early at 2 ps, and the search's look at 1 ps reads late
    print("a read that changes between two looks")
    with pytest.raises(EdgeSearchError, match="pixel 0: read early at 2, after a late read at 1"):
        search(lambda times: [time < 0.5 for time in times], [1.0], 1.0, 0.25, seen=[(2.0, True)])


def test_reads_both_ways_within_the_resolution_pass():
    # pixel 0's edge moves by 0.5 ps with the photons of the others, so it reads both ways
    # about its edge once it has converged
    print("a converged pixel that reads both ways at one time")
    looks = []

    def moving(times):
        looks.append(list(times))
        shift = 0.5 if len(looks) % 2 else 0.0
        return [times[0] < 3.0 + shift, times[1] < 7.0]

    brackets = search(moving, [0.0, 0.0], 1.0, 1.0)
    assert brackets[0].early < 3.5 and brackets[0].late >= 3.0
    assert brackets[1].early < 7.0 <= brackets[1].late
