from pathlib import Path

import pytest

from rowdec.sizing import worst
from rowdec.sizing.worst import AddressError

CASES = Path(__file__).resolve().parent / "cases"


@pytest.mark.parametrize("delays", [{4: 510.0, 9: 530.0}, {9: 530.0, 4: 510.0}, {4: 530.0, 9: 510.0},
                                    {9: 510.0, 4: 530.0}], ids=["later", "later_first", "earlier", "earlier_last"])
def test_the_worst_address_is_the_slowest_in_either_order(delays):
    slowest = max(delays, key=delays.get)
    assert worst.worst(delays) == (slowest, delays[slowest])


def test_equal_delays_give_the_lowest_address():
    assert worst.worst({7: 500.0, 3: 500.0, 5: 499.0}) == (3, 500.0)
    assert worst.worst({3: 500.0, 7: 500.0}) == (3, 500.0)


def test_a_walk_file_gives_its_worst_address():
    delays = worst.read((CASES / "delays_walk.txt").read_text(), rows=8)
    assert worst.worst(delays) == (2, 530.25)


@pytest.mark.parametrize("case", ["delays_missing.txt", "delays_garbled.txt"])
def test_a_missing_or_garbled_entry_fails(case):
    with pytest.raises(AddressError):
        worst.read((CASES / case).read_text(), rows=8)


@pytest.mark.parametrize("text", ["0 1\n0 2\n", "0 1\n1 nan\n", "0 1\n2 3\n", "0 1\n1 -2\n", "0 1 2\n1 3\n", ""],
                         ids=["twice", "nan", "outside", "negative", "three_words", "empty"])
def test_every_bad_line_fails(text):
    with pytest.raises(AddressError):
        worst.read(text, rows=2)


@pytest.mark.parametrize("delays", [{}, {0: None, 1: 3.0}, {0: float("nan"), 1: 3.0}, {0: "3", 1: 2.0}])
def test_a_missing_or_unparsable_delay_fails(delays):
    with pytest.raises(AddressError):
        worst.worst(delays)
