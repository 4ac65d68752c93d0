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
def settled(splits, start, skipped=None):
    """The pick and the codes run, in order; skipped lists the codes that skip() names."""
    ran = []

    def split(code):
        ran.append(code)
        return splits[code]
    skip = None if skipped is None else (lambda code: code in skipped)
    return search.from_table(list(splits), split, start, skip=skip), ran


def test_search_runs_down_from_the_table_code_to_the_first_miss():
    assert settled({0: 60.0, 1: 85.0, 2: 130.0, 3: 170.0}, 2) == (2, [2, 1])
    assert settled({0: 60.0, 1: 105.0, 2: 130.0, 3: 170.0}, 2) == (1, [2, 1, 0])
    assert settled({0: 101.0, 1: 150.0, 2: 200.0, 3: 250.0}, 3) == (0, [3, 2, 1, 0])


def test_search_runs_up_from_a_table_code_that_misses():
    assert settled({0: 40.0, 1: 60.0, 2: 95.0, 3: 130.0}, 2) == (3, [2, 3])
    assert settled({0: 40.0, 1: 60.0, 2: 80.0, 3: 99.0}, 1) == (3, [1, 2, 3])


def test_search_takes_exactly_the_target():
    assert settled({0: 99.9, 1: 100.0}, 1) == (1, [1, 0])
    assert settled({0: 99.9, 1: 100.0}, 0) == (1, [0, 1])


def test_a_skipped_code_counts_as_a_miss_without_a_run():
    assert settled({0: 60.0, 1: 85.0, 2: 130.0, 3: 170.0}, 2, skipped={1, 0}) == (2, [2])
    assert settled({0: 60.0, 1: 105.0, 2: 130.0, 3: 170.0}, 2, skipped={0}) == (1, [2, 1])


def test_a_skipped_code_that_would_pass_moves_the_pick_up():
    assert settled({0: 60.0, 1: 101.0, 2: 130.0, 3: 170.0}, 2, skipped={1}) == (2, [2])


def test_skip_is_not_asked_on_the_way_up():
    assert settled({0: 40.0, 1: 60.0, 2: 95.0, 3: 130.0}, 2, skipped={3}) == (3, [2, 3])


@pytest.mark.parametrize("answer", [None, 1, "yes"])
def test_a_garbled_skip_decision_fails(answer):
    with pytest.raises(search.SearchError):
        search.from_table([0, 1], lambda code: 150.0, 1, skip=lambda code: answer)


@pytest.mark.parametrize("splits", [{0: 50.0, 1: "wide"}, {0: 50.0, 1: float("nan")}, {0: 50.0, 1: None}])
def test_search_rejects_garbled_splits(splits):
    with pytest.raises(search.SearchError):
        settled(splits, 1)


def test_search_fails_where_a_run_fails():
    def split(code):
        raise RuntimeError("ngspice failed")
    with pytest.raises(search.SearchError, match="failed"):
        search.from_table([0, 1], split, 1)


def test_search_needs_codes_and_a_known_table_code():
    with pytest.raises(search.SearchError):
        search.from_table([], lambda code: 150.0, 0)
    with pytest.raises(search.SearchError):
        search.from_table([0, 1, 2, 3], lambda code: 150.0, 4)
