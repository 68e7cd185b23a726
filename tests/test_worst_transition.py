import importlib.util
import json
import math
from pathlib import Path

import pytest

from rowdec.benches import walk

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "worst_transition.json"

spec = importlib.util.spec_from_file_location("compose", ROOT / "studies" / "worst_transition" / "compose.py")
compose = importlib.util.module_from_spec(spec)
spec.loader.exec_module(compose)

PAIRS = [(x, y) for x in range(8) for y in range(8) if x != y]
# the study's case for each corner of the walk
CASES = {"typical": "typical", "slow": "slow_extracted", "fast": "fast", "slow_fast": "slow_fast"}


def entries(times=None, fall=200.0, rise=250.0):
    """All 56 transitions at one fall and rise time, with {(from, to): (fall, rise)} in place of some."""
    times = times or {}
    return [{"from": x, "to": y, "fall_ps": times.get((x, y), (fall, rise))[0],
             "rise_ps": times.get((x, y), (fall, rise))[1]} for x, y in PAIRS]


def reordered(listed, first):
    """The entries with the given pair moved to the front, so that either of two pairs can come first."""
    return sorted(listed, key=lambda entry: (entry["from"], entry["to"]) != first)


@pytest.mark.parametrize("first", [(1, 2), (5, 4)], ids=["low_first", "high_first"])
@pytest.mark.parametrize("later", [(1, 2), (5, 4)], ids=["low_later", "high_later"])
def test_the_latest_fall_is_taken_in_either_order(first, later):
    other = (5, 4) if later == (1, 2) else (1, 2)
    times = compose.table(reordered(entries({later: (310.0, 250.0), other: (300.0, 250.0)}), first))
    assert compose.latest_fall(times) == later


@pytest.mark.parametrize("first", [(0, 7), (6, 3)], ids=["low_first", "high_first"])
@pytest.mark.parametrize("earlier", [(0, 7), (6, 3)], ids=["low_earlier", "high_earlier"])
def test_the_earliest_rise_is_taken_in_either_order(first, earlier):
    other = (6, 3) if earlier == (0, 7) else (0, 7)
    times = compose.table(reordered(entries({earlier: (200.0, 230.0), other: (200.0, 240.0)}), first))
    assert compose.earliest_rise(times) == earlier


@pytest.mark.parametrize("first", [(2, 5), (7, 1)], ids=["low_first", "high_first"])
@pytest.mark.parametrize("later", [(2, 5), (7, 1)], ids=["low_later", "high_later"])
def test_the_latest_rise_under_a_bound_is_taken_in_either_order(first, later):
    other = (7, 1) if later == (2, 5) else (2, 5)
    times = compose.table(reordered(entries({later: (200.0, 300.0), other: (200.0, 290.0)}), first))
    assert compose.latest_rise(times) == later
    assert compose.latest_rise(times, 300.0) == later
    assert compose.latest_rise(times, 295.0) == other
    assert compose.latest_rise(times, 289.0) == (0, 1)


def test_no_rise_under_the_bound_fails():
    with pytest.raises(compose.CompositionError):
        compose.latest_rise(compose.table(entries()), 249.9)


def test_equal_times_give_the_lowest_transition():
    times = compose.table(entries({(6, 2): (300.0, 210.0), (3, 4): (300.0, 210.0), (5, 1): (200.0, 320.0),
                                   (4, 0): (200.0, 320.0)}))
    assert compose.latest_fall(times) == (3, 4)
    assert compose.earliest_rise(times) == (3, 4)
    assert compose.latest_rise(times) == (4, 0)
    assert compose.earliest_rise(compose.table(entries())) == (0, 1)


def test_the_four_changes_in_both_field_orders():
    a = entries({(6, 7): (318.0, 290.0), (2, 5): (220.0, 296.0), (4, 1): (200.0, 241.0)})
    b = entries({(1, 0): (314.0, 270.0), (7, 3): (270.0, 240.0), (0, 7): (220.0, 293.0), (3, 6): (220.0, 297.0)})
    changes, composed = compose.compose({"a": a, "b": b})
    assert [change["name"] for change in changes] == list(compose.NAMES)
    race_a, race_b, slow_a, slow_b = changes
    assert (race_a["from"], race_a["to"]) == (6 + 8 * 7, 7 + 8 * 3)
    assert composed["race_a_late"]["overlap_ps"] == pytest.approx(318.0 - 240.0)
    assert (race_b["from"], race_b["to"]) == (4 + 8 * 1, 1 + 8 * 0)
    assert composed["race_b_late"]["overlap_ps"] == pytest.approx(314.0 - 241.0)
    assert (slow_a["from"], slow_a["to"]) == (2 + 8 * 0, 5 + 8 * 7)
    assert composed["slow_a_last"]["other_rise_ps"] == 293.0
    assert (slow_b["from"], slow_b["to"]) == (2 + 8 * 3, 5 + 8 * 6)
    assert composed["slow_b_last"]["rise_ps"] == 297.0


def test_the_race_row_is_the_late_old_line_with_the_early_new_line():
    assert compose.race_row({"from": 6 + 8 * 7, "to": 7 + 8 * 3}, "a") == 6 + 8 * 3
    assert compose.race_row({"from": 4 + 8 * 1, "to": 1 + 8 * 0}, "b") == 1 + 8 * 1
    with pytest.raises(compose.CompositionError):
        compose.race_row({"from": 1, "to": 2}, "c")


def test_a_missing_transition_fails():
    with pytest.raises(compose.CompositionError, match="55 of 56"):
        compose.table(entries()[1:])


@pytest.mark.parametrize("garble", [
    lambda listed: listed[:-1] + [dict(listed[-1], rise_ps=math.nan)],
    lambda listed: listed[:-1] + [dict(listed[-1], fall_ps="312.5")],
    lambda listed: listed[:-1] + [dict(listed[-1], to=listed[-1]["from"])],
    lambda listed: listed[:-1] + [dict(listed[-1], to=8)],
    lambda listed: listed[:-1] + [listed[0]],
    lambda listed: listed[:-1] + [{"from": 7, "to": 6, "fall_ps": 200.0}],
    lambda listed: listed[:-1] + [[7, 6, 200.0, 250.0]],
    lambda listed: {"transitions": listed},
], ids=["nan", "text", "no_change", "outside", "twice", "no_rise", "not_a_mapping", "not_a_list"])
def test_a_garbled_input_fails(garble):
    with pytest.raises(compose.CompositionError):
        compose.table(garble(entries()))
    with pytest.raises(compose.CompositionError):
        compose.compose({"a": entries(), "b": garble(entries())})


def test_fields_other_than_a_and_b_fail():
    with pytest.raises(compose.CompositionError):
        compose.compose({"a": entries()})


def test_the_sweep_walks_every_transition_of_both_fields_once():
    first = compose.circuit()
    second = first[::-1]
    addresses = compose.walk(first, second)
    assert len(addresses) == 57 and addresses[0] == addresses[-1]
    for shift in (0, 3):
        steps = [(old >> shift & 7, new >> shift & 7) for old, new in zip(addresses, addresses[1:])]
        assert sorted(steps) == PAIRS


def test_the_fixture_holds_its_own_composition():
    fixture = json.loads(FIXTURE.read_text())
    assert fixture["generator"] == "studies/worst_transition/run.py"
    assert set(fixture["cases"]) == {"typical", "slow", "fast", "slow_fast", "slow_extracted"}
    for case in fixture["cases"].values():
        changes, composed = compose.compose(case["transitions"])
        assert case["changes"] == changes
        assert case["composed"] == composed
        assert set(case["confirmed"]["figures"]) == set(compose.NAMES)


def test_the_walk_holds_the_fixture_changes():
    assert walk.STUDY_CASE == CASES
    fixture = json.loads(FIXTURE.read_text())
    for corner, case in CASES.items():
        expected = [(change["name"], change["from"], change["to"]) for change in fixture["cases"][case]["changes"]]
        assert [tuple(change) for change in walk.STUDY.get(corner, ())] == expected, corner
