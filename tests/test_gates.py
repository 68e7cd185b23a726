import copy
import re
import json
from pathlib import Path

import pytest

from rowdec.sizing import gates, model
from rowdec.sizing.gates import GatesError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
SLOW = gates.Corner("slow", "ss", 1.08, 125, "wcs", "wcs")

# made-up fits of each gate: (rise slope, rise intercept, fall slope, fall intercept) in ps
FITS = {"inverter": (20.0, 10.0, 24.0, 12.0), "inverter_heavy": (22.0, 12.0, 26.0, 14.0),
        "nand2": (26.0, 30.0, 28.0, 24.0), "nand2_heavy": (30.0, 34.0, 32.0, 28.0),
        "nand3": (30.0, 50.0, 32.0, 40.0), "nand4": (36.0, 80.0, 34.0, 60.0),
        "address": (32.0, 60.0, 30.0, 64.0), "inverter_skewed": (24.0, 12.0, 18.0, 9.0),
        "nand2_skewed": (22.0, 26.0, 30.0, 28.0), "nand3_skewed": (26.0, 44.0, 34.0, 46.0),
        "nand4_skewed": (30.0, 70.0, 38.0, 66.0)}


def synthetic(fits=FITS, swap=False):
    """Bench results as ngspice prints them, from straight lines; a NAND's upper inputs a little faster."""
    results = {}
    for gate, pins in gates.PINS.items():
        rise_slope, rise_intercept, fall_slope, fall_intercept = fits[gate]
        for index, pin in enumerate(pins):
            for h in gates.FANOUTS:
                rise = rise_slope * h + rise_intercept - 2 * index
                fall = fall_slope * h + fall_intercept - 2 * index
                if swap:
                    rise, fall = fall, rise
                key = f"{gate}_{pin}_h{h}"
                results[f"{key}_d1"], results[f"{key}_d2"] = rise * 1e-12, fall * 1e-12
                results[f"{key}_tr"], results[f"{key}_tf"] = 2 * rise * 1e-12, 1.5 * fall * 1e-12
        for pin in pins[:1] if gate == "address" else pins:
            results[f"{gate}_{pin}_qr"], results[f"{gate}_{pin}_qf"] = -4e-15 * 1.08, 4.2e-15 * 1.08
    for gate in gates.SLOPE_GATES:
        for h in gates.SLOPE_FANOUTS:
            for drive in gates.DRIVES:
                key = f"{gate}_slope_h{h}_s{drive}"
                falling, rising = 10 + 5 * drive, 12 + 4 * drive
                values = {"if": falling, "ir": rising, "tr": 20 + 30 * h + 0.5 * falling,
                          "tf": 15 + 28 * h + 0.4 * rising, "d1": 5 + 20 * h + 0.3 * falling,
                          "d2": 6 + 22 * h + 0.2 * rising}
                if swap:
                    values["tr"], values["tf"], values["d1"], values["d2"] = (values["tf"], values["tr"],
                                                                              values["d2"], values["d1"])
                for what, value in values.items():
                    results[f"{key}_{what}"] = value * 1e-12
    return results


def test_corners_come_from_the_limits_file():
    found = gates.corners(LIMITS)
    assert list(found) == ["typical", "slow", "fast", "slow_fast"]
    assert found["slow"] == SLOW
    assert found["fast"].res == "bcs" and found["typical"].res == "typical"


@pytest.mark.parametrize("limits, name", [(LIMITS, "nokit"), (CASES / "limits_nokit.toml", "typical"),
                                          (CASES / "limits_garbled.toml", "typical"), (CASES / "missing.toml", "slow")],
                         ids=["unknown_corner", "wrong_kit_file", "garbled", "missing"])
def test_a_corner_the_limits_file_does_not_hold_fails(limits, name):
    with pytest.raises(GatesError):
        gates.corner_named(limits, name)


def test_fit_recovers_the_lines_and_keeps_the_edges_apart():
    table = gates.fit(synthetic(), SLOW)
    assert table["tau_rise_ps"] == pytest.approx(20.0) and table["tau_fall_ps"] == pytest.approx(24.0)
    assert table["tau_ps"] == pytest.approx(22.0)
    nand = table["gates"]["nand4"]["a1"]
    assert nand["rise"]["g"] == pytest.approx(36 / 20) and nand["fall"]["g"] == pytest.approx(34 / 24)
    assert nand["rise"]["p"] == pytest.approx(80 / 20) and nand["fall"]["p"] == pytest.approx(60 / 24)
    assert nand["g"] == pytest.approx((36 / 20 + 34 / 24) / 2)
    assert nand["rise"]["transition"]["slope_ps"] == pytest.approx(72)
    assert nand["fall"]["transition"]["slope_ps"] == pytest.approx(51)
    assert table["gates"]["inverter"]["a"]["g"] == pytest.approx(1)
    assert nand["cin_ff"] == pytest.approx(4.1)

    slope = table["gates"]["inverter_heavy"]["a"]["input_slope"]
    assert slope["rise"]["transition"]["input"] == pytest.approx(0.5)
    assert slope["fall"]["transition"]["input"] == pytest.approx(0.4)
    assert slope["rise"]["delay"]["input"] == pytest.approx(0.3)
    assert slope["rise"]["delay"]["fanout_ps"] == pytest.approx(20)

    # the same lines with the two edges exchanged must land on the other keys
    swapped = gates.fit(synthetic(swap=True), SLOW)
    assert swapped["tau_rise_ps"] == pytest.approx(24.0)
    assert swapped["gates"]["nand4"]["a1"]["rise"]["slope_ps"] == pytest.approx(34)


def test_a_line_needs_two_distinct_points():
    assert gates.line([1, 2, 4], [3, 5, 9])[:2] == pytest.approx((2, 1))
    for xs, ys in (([1], [2]), ([2, 2], [1, 3]), ([1, 2], [1])):
        with pytest.raises(GatesError):
            gates.line(xs, ys)


def test_a_plane_needs_three_points_that_span_it():
    assert gates.plane([(1, 1, 6), (2, 1, 8), (1, 3, 12), (3, 2, 13)])[:3] == pytest.approx((1, 2, 3))
    for points in ([(1, 1, 1), (2, 2, 2)], [(1, 1, 1), (2, 2, 2), (3, 3, 3)]):
        with pytest.raises(GatesError):
            gates.plane(points)


def test_parse_takes_every_result_once():
    assert gates.parse("RESULT a 1e-12\nother\nRESULT b 2\n", ["a", "b"]) == {"a": 1e-12, "b": 2}
    for text in ("RESULT a 1\n", "RESULT a 1\nRESULT b 2\nRESULT a 1\n", "RESULT a nan\nRESULT b 2\n",
                 "RESULT a $&a\nRESULT b 2\n", "RESULT a 1\nRESULT b 2\nRESULT c 3\n", ""):
        with pytest.raises(GatesError):
            gates.parse(text, ["a", "b"])


def test_a_deck_holds_every_bench_and_probe():
    text = gates.deck(SLOW)
    assert ".lib" in text and "mos_ss" in text and ".temp 125" in text
    assert text.count("RESULT ") == len(gates.names())
    own = [line for line in text.splitlines() if re.match(r"x\S+ .* (inverter\w*|nand\d\w*|address)\b", line)]
    assert own and not any(re.search(r"\sm=", line) for line in own)


def subcircuit(text, name):
    """{device: width in um} of one subcircuit of a deck."""
    body = text.split(f".subckt {name} ", 1)[1].split(".ends", 1)[0]
    return {match[1]: float(match[2]) for match in re.finditer(r"^(x[np]\d*) .* w=([0-9.]+)u", body, re.M)}


def test_the_skewed_gates_have_wider_line_falling_devices_than_the_plain_ones():
    text = gates.deck(SLOW)
    # each device of a unit gate is two fingers of half its width
    assert subcircuit(text, "inverter") == {"xn": 0.5, "xp": 1.0}
    assert subcircuit(text, "inverter_skewed") == {"xn": 1.0, "xp": 0.75}
    plain, skewed = subcircuit(text, "nand4"), subcircuit(text, "nand4_skewed")
    assert {plain[f"xn{i}"] for i in range(1, 5)} == {skewed[f"xn{i}"] for i in range(1, 5)} == {2.0}
    assert {plain[f"xp{i}"] for i in range(1, 5)} == {1.0} and {skewed[f"xp{i}"] for i in range(1, 5)} == {3.0}
    # the block's widths follow the same shapes
    assert model.widths("inverter_skewed", 3, 1.0) == (6.0, 4.5, 1)
    assert model.widths("nand4_skewed", 3, 1.0) == (12.0, 18.0, 4)
    assert model.widths("nand4", 3, 1.0) == (12.0, 6.0, 4)
    assert model.widths("address", 3, 1.0) == (3.0, 6.0, 3)


def test_the_second_edge_is_timed_from_half_the_period_so_that_a_dip_after_the_first_is_not_taken_for_it():
    text = gates.deck(SLOW)
    half = (gates.RISE_AT + gates.FALL_AT) // 2
    # the measured copy's output rises first and falls second; a slope bench's input falls first and rises second
    for line in text.splitlines():
        if re.match(r"meas tran \S+_(tf|ir|d2) ", line):
            assert line.count(f"td={half}p") == 2, line
        elif re.match(r"meas tran \S+_(tr|if|d1) ", line):
            assert "td=" not in line, line


def written(tmp_path, data):
    path = tmp_path / "slow.json"
    path.write_text(json.dumps(data))
    return path


def test_a_table_reads_back(tmp_path):
    table = model.Table.read(written(tmp_path, gates.fit(synthetic(), SLOW)), corner="slow")
    assert table.wiring == "worst" and table.tau == pytest.approx(22)
    assert table.delay("nand2", "a1", "rise", 4) == pytest.approx(26 * 4 + 30)

    # an input edge 10 ps slower than self-loaded moves only an inverter, by the fitted sensitivities
    assert table.stage("inverter", "a", "rise", 4, 10) == pytest.approx((20 * 4 + 10 + 3, 2 * 90 + 5))
    assert table.stage("nand2", "a1", "rise", 4, 10) == table.stage("nand2", "a1", "rise", 4)


@pytest.mark.parametrize("damage", ["missing_gate", "missing_fit", "missing_slope", "nan", "negative_tau", "string",
                                    "wiring"])
def test_a_damaged_table_fails(tmp_path, damage):
    data = gates.fit(synthetic(), SLOW)
    broken = copy.deepcopy(data)
    if damage == "missing_gate":
        del broken["gates"]["nand3"]
    elif damage == "missing_fit":
        del broken["gates"]["nand2"]["a2"]["fall"]["transition"]
    elif damage == "missing_slope":
        del broken["gates"]["inverter_heavy"]["a"]["input_slope"]["rise"]
    elif damage == "nan":
        broken["gates"]["address"]["true"]["p"] = float("nan")
    elif damage == "negative_tau":
        broken["tau_ps"] = -1
    elif damage == "string":
        broken["gates"]["inverter"]["a"]["cin_ff"] = "4.1"
    else:
        broken["corner"]["res"] = "nokit"
    with pytest.raises(GatesError):
        model.Table.read(written(tmp_path, broken))


def test_a_garbled_missing_or_mislabelled_table_fails(tmp_path):
    with pytest.raises(GatesError, match="not a gate table"):
        model.Table.read(CASES / "gates_garbled.json")
    with pytest.raises(GatesError, match="no gate table"):
        model.Table.read(tmp_path / "typical.json")
    with pytest.raises(GatesError, match="holds corner slow"):
        model.Table.read(written(tmp_path, gates.fit(synthetic(), SLOW)), corner="typical")


@pytest.mark.parametrize("order", [("a1", "a2"), ("a2", "a1")])
def test_the_worst_input_is_the_slowest_in_either_order(tmp_path, order):
    data = gates.fit(synthetic(), SLOW)
    slow_pin = order[1]
    data["gates"]["nand2"][slow_pin]["p"] += 1.0
    table = model.Table.read(written(tmp_path, data))
    assert table.worst("nand2", list(order)) == slow_pin


def test_a_missing_simulator_or_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(GatesError, match="ngspice"):
        gates.simulate("* empty\n.end\n", tmp_path / "run", ["a"])
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(GatesError, match="PDK_ROOT"):
        gates.deck(SLOW)
