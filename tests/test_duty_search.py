"""The duty search runner on synthetic detectors, and its log reader on hand-written logs."""

import math
import shutil

import pytest

from sim.duty_search import DutySearchError, parse, search

pytestmark = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus is not installed")

MV_PER_PERCENT = 14e-3
OFFSET_V = 10.5e-3


def linear(d0, k=0.3):
    return lambda code: MV_PER_PERCENT * (d0 + k * code)


def compressed(d0, k=0.32, knee=20.0):
    return lambda code: MV_PER_PERCENT * (d0 + k * code / (1.0 + abs(code) / knee))


class Counted:
    """A mean difference that records every code it is asked for."""

    def __init__(self, function):
        self.function = function
        self.codes = []

    def __call__(self, code):
        self.codes.append(code)
        return self.function(code)


def crossing(function):
    """The real trim where the function crosses zero, by bisection over -31..31."""
    low, high = -31.0, 31.0
    for _ in range(60):
        middle = (low + high) / 2
        if (function(middle) > 0) == (function(high) > 0):
            high = middle
        else:
            low = middle
    return (low + high) / 2


def check_ordinary(result, detector, start):
    assert not result.limit
    assert len(detector.codes) == len(set(detector.codes))
    assert set(detector.codes) <= set(result.visited)
    assert result.visited[0] == start
    assert result.code in result.visited
    assert result.steps == len(result.decisions) - 2


@pytest.mark.parametrize("d0", [-1.0, 0.0, 0.45, 2.3])
def test_linear_detector_with_offset(tmp_path, d0):
    detector = Counted(linear(d0))
    result = search(tmp_path, detector, -OFFSET_V, OFFSET_V)
    check_ordinary(result, detector, 0)
    assert abs(result.code - crossing(linear(d0))) <= 1.0


def test_compressed_detector_from_a_start_trim(tmp_path):
    function = compressed(-2.5)
    detector = Counted(function)
    result = search(tmp_path, detector, -OFFSET_V, OFFSET_V, start=5)
    check_ordinary(result, detector, 5)
    # The offset's edges sit unevenly about the crossing where the steps shrink, so the result
    # is judged by its residual error, about one step here.
    assert abs(result.code - crossing(function)) <= 1.5
    assert abs(function(result.code)) / MV_PER_PERCENT <= 0.2


def test_offset_cancels(tmp_path):
    """Equal and opposite thresholds end on the code of the offset-free search."""
    function = linear(-1.3)
    plain = search(tmp_path / "plain", function, 0.0, 0.0)
    offset = search(tmp_path / "offset", function, -OFFSET_V, OFFSET_V)
    assert abs(offset.code - plain.code) <= 1


def test_detector_stuck_high_ends_at_the_start(tmp_path):
    detector = Counted(lambda code: 0.1)
    result = search(tmp_path, detector, 0.0, 0.0, start=-3)
    assert result.limit
    assert result.code == -3
    assert min(result.visited) == -31
    assert set(detector.codes) == set(range(-31, -2))


def test_nan_mean_difference_fails(tmp_path):
    with pytest.raises(DutySearchError):
        search(tmp_path, lambda code: math.nan, 0.0, 0.0)


def test_start_outside_the_range_fails(tmp_path):
    with pytest.raises(DutySearchError):
        search(tmp_path, linear(0.0), 0.0, 0.0, start=32)


DONE_LOG = """\
decision 0 0 0
decision 1 0 1
decision 1 1 1
decision 2 1 0
done 1 0 2
visited 0 1 2
"""


def test_parse_done():
    run = parse(DONE_LOG)
    assert run.need is None
    assert run.result.code == 1
    assert not run.result.limit
    assert run.result.steps == 2
    assert run.result.visited == (0, 1, 2)
    assert [(d.code, d.swap, d.dec) for d in run.result.decisions] == [
        (0, False, False), (1, False, True), (1, True, True), (2, True, False)]


def test_parse_need():
    run = parse("decision 0 0 1\nneed -1\n")
    assert run.need == -1
    assert run.result is None


@pytest.mark.parametrize("log", [
    "",
    "decision 0 0 1\n",
    DONE_LOG.replace("visited 0 1 2\n", ""),
    DONE_LOG + "need 3\n",
    DONE_LOG.replace("done 1 0 2", "done one 0 2"),
    DONE_LOG.replace("visited 0 1 2", "visited 0 2 1"),
    DONE_LOG.replace("done 1 0 2", "done 5 0 2"),
    DONE_LOG + "done 1 0 2\n",
    "need 40\n",
])
def test_parse_failures(log):
    with pytest.raises(DutySearchError):
        parse(log)
