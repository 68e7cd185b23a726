import math
from pathlib import Path

import pytest

from rowdec.benches import walk

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
PERIOD = 1000
PICO = 1e-12


def flat(walk_steps, points=None):
    """Waveforms of a clean walk at 10 ps: every pin crosses 50 % 50 ps after its change, the new row rises from
    100 to 300 ps and the old row falls, every other wordline stays at 0."""
    stop = walk_steps[-1].stop
    times = points or [n * 10 * PICO for n in range(int(round(stop / (10 * PICO))) + 1)]
    waves = {"time": times}
    for bit in range(walk.BITS):
        levels = []
        for at in times:
            value = (walk_steps[0].old >> bit & 1) * VDD
            for step in walk_steps:
                if at >= step.start:
                    before, after = (step.old >> bit & 1) * VDD, (step.new >> bit & 1) * VDD
                    value = before + (after - before) * ramp(at - step.start, 25, 75) / VDD
            levels.append(value)
        waves[f"v(a{bit})"] = levels
    for row in range(walk.ROWS):
        waves[f"v(wl{row})"] = [0.0] * len(times)
        waves[f"v(far{row})"] = [0.0] * len(times)
    for step in walk_steps:
        for node in (f"v(wl{step.new})", f"v(far{step.new})"):
            for n, at in enumerate(times):
                if step.start <= at < step.stop:
                    waves[node][n] = ramp(at - step.start, 100, 300)
        for node in (f"v(wl{step.old})", f"v(far{step.old})"):
            for n, at in enumerate(times):
                if step.start <= at < step.stop:
                    waves[node][n] = VDD - ramp(at - step.start, 100, 300)
    waves["i(vdd)"] = [0.0] * len(times)
    return waves


def ramp(since, begin_ps, end_ps):
    """A linear edge from 0 at begin_ps to VDD at end_ps after the change."""
    fraction = (since / PICO - begin_ps) / (end_ps - begin_ps)
    return VDD * min(1.0, max(0.0, fraction))


def bump(waves, node, start, centre_ps, height):
    """A triangle of the given height, 40 ps at its base, centre_ps after start."""
    for n, at in enumerate(waves["time"]):
        since = (at - start) / PICO - centre_ps
        if abs(since) < 20:
            waves[node][n] = max(waves[node][n], height * (1 - abs(since) / 20))


@pytest.fixture
def two():
    return walk.steps([3, 4, 5], PERIOD)


def test_a_clean_walk_measures_its_edges(two):
    results, notes = walk.measure(flat(two), two, VDD, PERIOD)
    assert notes == []
    # pins cross 50 % 50 ps in, the far end at 200 ps: 150 ps; 10 to 90 % of a 200 ps ramp is 160 ps
    for result in results:
        assert result["delay_ps"] == pytest.approx(150, abs=0.01)
        assert result["rise_ps"] == pytest.approx(160, abs=0.01)
        assert result["glitch_mv"] == pytest.approx(0, abs=1e-9)


def test_a_glitch_on_a_row_never_selected_counts(two):
    waves = flat(two)
    bump(waves, "v(far40)", two[1].start, 250, 0.130)
    results, _ = walk.measure(waves, two, VDD, PERIOD)
    assert results[0]["glitch_mv"] == pytest.approx(0, abs=1e-9)
    assert results[1]["glitch_mv"] == pytest.approx(130, abs=0.01)
    assert results[1]["victim"] == 40


def test_a_glitch_at_the_pin_counts_where_the_far_end_stays_low(two):
    waves = flat(two)
    bump(waves, "v(wl40)", two[0].start, 250, 0.125)
    results, _ = walk.measure(waves, two, VDD, PERIOD)
    assert results[0]["glitch_mv"] == pytest.approx(125, abs=0.01)


def test_the_old_rows_tail_does_not_count_in_its_own_window(two):
    waves = flat(two)
    # row 3, deselected by the first change, falls only to 0.1 VDD by the end of its window
    for node in ("v(wl3)", "v(far3)"):
        for n, at in enumerate(waves["time"]):
            if two[0].start + 300 * PICO <= at < two[0].stop:
                waves[node][n] = 0.1 * VDD
    results, _ = walk.measure(waves, two, VDD, PERIOD)
    assert results[0]["glitch_mv"] == pytest.approx(0, abs=1e-9)


def test_the_old_row_is_watched_again_from_the_next_change(two):
    waves = flat(two)
    # row 3 left at 0.1 VDD into the second change's window counts there
    for node in ("v(far3)",):
        for n, at in enumerate(waves["time"]):
            if two[1].start <= at < two[1].start + 100 * PICO:
                waves[node][n] = 0.1 * VDD
    results, _ = walk.measure(waves, two, VDD, PERIOD)
    assert results[1]["glitch_mv"] == pytest.approx(120, abs=0.01)
    assert results[1]["victim"] == 3


def test_a_missing_crossing_is_the_access_period_with_the_row_named(two):
    waves = flat(two)
    # row 4 bridged to its neighbour settles at 0.35 VDD
    for node in ("v(wl4)", "v(far4)"):
        waves[node] = [min(value, 0.35 * VDD) for value in waves[node]]
    results, notes = walk.measure(waves, two, VDD, PERIOD)
    assert results[0]["delay_ps"] == PERIOD
    assert results[0]["rise_ps"] == PERIOD
    assert any("WL4 never reached 50 %" in note for note in notes)
    assert any("WL4 never rose from 10 to 90 %" in note for note in notes)
    found, (delay, rise, _) = walk.figures(results, 1.0, 400)
    assert found["delay_worst_ps"] == PERIOD and delay["new"] == 4
    assert found["rise_worst_ps"] == PERIOD and rise["new"] == 4


def test_a_rise_that_stops_short_of_90_percent_is_the_period(two):
    waves = flat(two)
    waves["v(far4)"] = [min(value, 0.85 * VDD) for value in waves["v(far4)"]]
    results, notes = walk.measure(waves, two, VDD, PERIOD)
    assert results[0]["delay_ps"] == pytest.approx(150, abs=0.01)
    assert results[0]["rise_ps"] == PERIOD
    assert len(notes) == 1


@pytest.mark.parametrize("first, second", [(0.050, 0.090), (0.090, 0.050)])
def test_the_glitch_figure_is_the_highest_step_peak_in_either_order(two, first, second):
    waves = flat(two)
    bump(waves, "v(far20)", two[0].start, 250, first)
    bump(waves, "v(far21)", two[1].start, 250, second)
    results, _ = walk.measure(waves, two, VDD, PERIOD)
    found, (_, _, glitch) = walk.figures(results, 1.0, 400)
    assert found["glitch_peak_mv"] == pytest.approx(90, abs=0.01)
    assert glitch["change"] == (1 if first > second else 2)


@pytest.mark.parametrize("key", ["delay_ps", "rise_ps", "glitch_mv"])
def test_worst_takes_the_greater_in_either_order_and_the_first_of_equals(key):
    low, high = {"change": 1, key: 10.0}, {"change": 2, key: 10.5}
    assert walk.worst([low, high], key) is high
    assert walk.worst([high, low], key) is high
    same = {"change": 3, key: 10.5}
    assert walk.worst([same, high], key)["change"] == 2
    with pytest.raises(walk.WalkError):
        walk.worst([], key)


def test_a_pin_that_does_not_switch_fails_the_run(two):
    waves = flat(two)
    waves["v(a0)"] = [0.0] * len(waves["time"])
    with pytest.raises(walk.WalkError, match="did not switch"):
        walk.measure(waves, two, VDD, PERIOD)


def test_model_error_is_predicted_against_measured_in_percent(two):
    results, _ = walk.measure(flat(two), two, VDD, PERIOD)
    found, _ = walk.figures(results, 1.0, 165)
    assert found["model_error_pct"] == pytest.approx(10.0, abs=1e-6)
    found, _ = walk.figures(results, 1.0, 135)
    assert found["model_error_pct"] == pytest.approx(-10.0, abs=1e-6)


def test_energy_is_the_charge_from_vdd_times_vdd_per_access(two):
    waves = flat(two)
    # 1 mA drawn for 100 ps in each window: 0.1 pC, 0.12 pJ an access
    for n, at in enumerate(waves["time"]):
        for step in two:
            if step.start + 100 * PICO <= at <= step.start + 200 * PICO:
                waves["i(vdd)"][n] = -1e-3
    energy = walk.energy_pj(waves, two[0].start, two[-1].stop, VDD, len(two))
    assert energy == pytest.approx(0.132, rel=1e-6)
    with pytest.raises(walk.WalkError):
        walk.energy_pj(waves, two[0].start, two[-1].stop + 1e-9, VDD, len(two))
    with pytest.raises(walk.WalkError):
        walk.energy_pj(waves, two[0].start, two[-1].stop, VDD, 0)


def test_waveform_file_read_and_its_faults(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(a0) i(vdd)\n 0 0 0\n 1e-12 0.5 -1e-6\n")
    assert walk.read_waves(good, ["v(a0)", "i(vdd)"])["v(a0)"] == [0.0, 0.5]
    with pytest.raises(walk.WalkError, match="no waveform file"):
        walk.read_waves(tmp_path / "missing.txt", ["v(a0)"])
    with pytest.raises(walk.WalkError, match="lacks"):
        walk.read_waves(good, ["v(a1)"])
    for name, text in (("empty", ""), ("ragged", " time v(a0)\n 0 0\n 1e-12\n"),
                       ("word", " time v(a0)\n 0 0\n 1e-12 nope\n"), ("nan", " time v(a0)\n 0 0\n 1e-12 nan\n"),
                       ("backwards", " time v(a0)\n 1e-12 0\n 0 0\n")):
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        with pytest.raises(walk.WalkError):
            walk.read_waves(path, ["v(a0)"])
    path = CASES / "walk_garbled.txt"
    with pytest.raises(walk.WalkError):
        walk.read_waves(path, ["v(a0)"])


def test_crossings_are_interpolated_and_kept_to_their_window():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.4, 0.8, 0.0]
    assert walk.crossing(times, values, 0.6, 0.0, 3.0) == pytest.approx(1.5)
    assert walk.crossing(times, values, 0.6, 0.0, 3.0, rising=False) == pytest.approx(2.25)
    assert walk.crossing(times, values, 0.6, 0.0, 1.4) is None
    assert walk.crossing(times, values, 0.9, 0.0, 3.0) is None
    assert walk.either(times, values, 0.6, 1.6, 3.0) == pytest.approx(2.25)


def test_peak_takes_the_window_edges():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 1.0, 0.0]
    assert walk.peak(times, values, 0.0, 0.5) == pytest.approx(0.5)
    assert walk.peak(times, values, 0.0, 2.0) == pytest.approx(1.0)


def test_period_is_twice_the_predicted_delay_and_settling_on_the_grid():
    assert walk.period_ps(600) == 2200
    assert walk.period_ps(600.1) == 2300
    assert walk.period_ps(373.4) == 1800
    for bad in (0, -1, math.nan, math.inf):
        with pytest.raises(walk.WalkError):
            walk.period_ps(bad)


def test_sources_switch_each_changed_bit_once_per_change():
    texts = walk.sources([0, 1, 3], 1000, VDD)
    # pins are the sources' inverse: bit 0 goes high at the first change, bit 1 at the second, bit 2 never
    assert texts[0] == "0p 1.2 5000p 1.2 5050p 0"
    assert texts[1] == "0p 1.2 6000p 1.2 6050p 0"
    assert texts[2] == "0p 1.2"


def test_chain_steps_to_each_changes_from_address():
    assert walk.chain([(5, 6), (6, 7), (1, 2)], 5) == [5, 6, 7, 1, 2]
    assert walk.chain([(5, 6)], 9) == [9, 5, 6]


def test_the_structure_reaches_rows_0_63_31_and_32_from_their_complements():
    pairs = set(zip(walk.STRUCTURE, walk.STRUCTURE[1:]))
    for row in (0, 63, 31, 32):
        assert (63 - row, row) in pairs
    for pair in ((0, 1), (1, 2), (61, 62), (62, 63)):
        assert pair in pairs


def test_predicted_delay_comes_from_the_chosen_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text('{"chosen": "area", "methods": {"area": {"corners": {"slow": {"path_ps": 600.5}}}}}')
    assert walk.predicted(path, "slow") == 600.5
    with pytest.raises(walk.WalkError, match="no predicted delay at nokit"):
        walk.predicted(path, "nokit")
    with pytest.raises(walk.WalkError, match="no sizing report"):
        walk.predicted(tmp_path / "missing.json", "slow")
    path.write_text("{ garbled")
    with pytest.raises(walk.WalkError):
        walk.predicted(path, "slow")
    path.write_text('{"chosen": "area", "methods": {"area": {"corners": {"slow": {"path_ps": -1}}}}}')
    with pytest.raises(walk.WalkError):
        walk.predicted(path, "slow")


def test_the_deck_holds_every_pin_load_and_source(two):
    text = walk.deck([3, 4, 5], PERIOD, "typical", VDD, "header.spice", "cells.spice", ".subckt wlload wl far vpre\n.ends")
    assert text.startswith("* rowdec64 walk at typical")
    assert "xdut a0 a1 a2 a3 a4 a5 en wl0 " in text and " wl63 vdd vss rowdec64" in text
    assert text.count(" wlload\n") == walk.ROWS
    assert f"tran 2p {7000 + walk.TAIL_PS}p 0 {walk.LARGEST_PS}p" in text
    assert "m=" not in text
