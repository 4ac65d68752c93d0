# =============================================================================
# test_search.py: threshold bisection and trim code search
# =============================================================================
import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("search", Path(__file__).parents[1] / "benches" / "search.py")
search = importlib.util.module_from_spec(spec)
spec.loader.exec_module(search)


# -----------------------------------------------------------------------------
# Threshold
# -----------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [12.3, -17.8, 0.2])
def test_threshold_keeps_its_sign(offset):
    found = search.threshold(lambda split: split > offset, -60, 60)
    assert abs(found - offset) <= search.RESOLUTION_MV / 2


@pytest.mark.parametrize("offset", [9.0, -9.0])
def test_threshold_of_a_falling_decision(offset):
    found = search.threshold(lambda split: split < offset, -60, 60)
    assert abs(found - offset) <= search.RESOLUTION_MV / 2


def test_threshold_is_not_off_by_a_factor_of_two():
    found = search.threshold(lambda split: split > 20, -60, 60)
    assert found == pytest.approx(20, abs=0.5)
    assert found != pytest.approx(10, abs=2) and found != pytest.approx(40, abs=2)


def test_threshold_needs_a_change_in_range():
    with pytest.raises(search.SearchError, match="both"):
        search.threshold(lambda split: split > 80, -60, 60)


def test_threshold_fails_when_the_decision_fails():
    def decide(split):
        if split > 5:
            raise RuntimeError("ngspice failed")
        return split > 0
    with pytest.raises(search.SearchError, match="failed"):
        search.threshold(decide, -60, 60)


@pytest.mark.parametrize("low, high, answer", [(60, -60, True), ("a", 60, True), (-60, 60, None), (-60, float("nan"), True)])
def test_threshold_rejects_garbled_input(low, high, answer):
    with pytest.raises(search.SearchError):
        search.threshold(lambda split: answer if answer is None else split > 0, low, high)


# -----------------------------------------------------------------------------
# Trim
# -----------------------------------------------------------------------------
def test_trim_picks_the_first_code_that_passes():
    splits = {0: 60.0, 1: 85.0, 2: 130.0, 3: 170.0}
    assert search.trim([0, 1, 2, 3], splits.get) == (2, 130.0)


def test_trim_ignores_a_later_code_that_falls_back():
    splits = {0: 80.0, 1: 120.0, 2: 95.0, 3: 150.0}
    assert search.trim([0, 1, 2, 3], splits.get) == (1, 120.0)
    splits = {0: 80.0, 1: 95.0, 2: 120.0, 3: 99.0}
    assert search.trim([0, 1, 2, 3], splits.get) == (2, 120.0)


def test_trim_takes_exactly_the_target():
    assert search.trim([0, 1], {0: 99.9, 1: 100.0}.get) == (1, 100.0)


def test_trim_fails_when_no_code_reaches_the_target():
    with pytest.raises(search.SearchError, match="no code"):
        search.trim([0, 1, 2, 3], {0: 40.0, 1: 60.0, 2: 80.0, 3: 99.0}.get)


@pytest.mark.parametrize("splits", [{0: 50.0, 1: "wide"}, {0: 50.0, 1: float("nan")}, {0: 50.0}])
def test_trim_rejects_garbled_splits(splits):
    with pytest.raises(search.SearchError):
        search.trim([0, 1], splits.get)


def test_trim_needs_codes():
    with pytest.raises(search.SearchError):
        search.trim([], lambda code: 150.0)
