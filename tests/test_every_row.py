import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

spec = importlib.util.spec_from_file_location("rows", ROOT / "studies" / "every_row" / "rows.py")
rows = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rows)


@pytest.fixture(scope="module")
def run():
    sys.path.insert(0, str(ROOT / "studies" / "every_row"))
    spec = importlib.util.spec_from_file_location("every_row_run", ROOT / "studies" / "every_row" / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def changes(addresses):
    return list(zip(addresses, addresses[1:]))


def test_every_row_is_reached_from_its_complement():
    walked = changes(rows.complements())
    assert {new for old, new in walked if old == 63 - new} == set(range(64))
    assert rows.complements(4) == [0, 3, 0, 1, 2, 1]


def test_a_row_count_that_is_not_a_power_of_two_fails():
    with pytest.raises(rows.RowsError):
        rows.complements(48)


def test_chained_changes_are_walked_once_and_reached_by_a_step():
    addresses = rows.chain([0, 63, 0], [(63, 0), (18, 45), (18, 45), (45, 7)])
    assert addresses == [0, 63, 0, 18, 45, 7]
    assert rows.chain([5, 6], []) == [5, 6]


def test_no_change_fails():
    with pytest.raises(rows.RowsError):
        rows.chain([0, 1], [(3, 3)])
    with pytest.raises(rows.RowsError):
        rows.chain([], [(0, 1)])


@pytest.mark.parametrize("count", [2, 12, 13, 24, 25, 98])
def test_every_change_is_counted_in_exactly_one_chunk(count):
    addresses = list(range(count))
    parts = rows.chunks(addresses)
    assert [change for _, part, lead in parts for change in changes(part)[lead:]] == changes(addresses)
    assert all(1 <= len(part) - 1 - lead <= rows.CHANGES for _, part, lead in parts)
    counted = [len(part) - 1 - lead for _, part, lead in parts]
    assert max(counted) - min(counted) <= 1
    numbers = [first for first, _, _ in parts]
    assert numbers[0] == 1
    assert all(later == first + size for first, size, later in zip(numbers, counted, numbers[1:]))


@pytest.mark.parametrize("count", [13, 25, 98])
def test_each_later_chunk_leads_with_the_change_before_its_first(count):
    addresses = list(range(count))
    parts = rows.chunks(addresses)
    assert parts[0][2] == 0 and parts[0][1][0] == addresses[0]
    for first, part, lead in parts[1:]:
        assert lead == 1
        assert part[:3] == addresses[first - 2:first + 1]


def test_a_walk_without_a_change_cannot_be_split():
    with pytest.raises(rows.RowsError):
        rows.chunks([7])
    with pytest.raises(rows.RowsError):
        rows.chunks([0, 1, 2], 0)


@pytest.mark.parametrize("name", ["typical", "slow", "fast", "slow_fast", "slow_extracted"])
def test_the_lists_are_every_row_with_the_slowest_changes_and_the_signoff_walk(run, name):
    case = run.bench.CASES[name]
    found = run.lists(case)
    assert list(found) == ["every_row", "signoff"]
    walked = set(changes(found["every_row"]))
    assert {(63 - row, row) for row in range(64)} <= walked
    assert {(old, new) for change, old, new in run.study(case) if change in run.SLOWEST} <= walked
    assert found["signoff"] == run.walk.addresses(case.corner)


def test_a_corner_without_study_changes_fails(run, monkeypatch):
    monkeypatch.delitem(run.walk.STUDY, "fast")
    with pytest.raises(run.walk.WalkError):
        run.lists(run.bench.CASES["fast"])
