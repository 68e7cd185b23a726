from pathlib import Path

import pytest

from rowdec.benches import bridge, enable, walk

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
VDD = 1.2
HOLD = 1000
PICO = 1e-12
LOAD = ".subckt wlload wl far vpre\n.ends wlload\n"


def ramp(at, middle_ps, rising=True):
    """A linear edge of 100 ps whose 50 % point is at middle_ps, in V at time at."""
    fraction = min(1.0, max(0.0, (at / PICO - middle_ps + 50) / 100))
    return VDD * (fraction if rising else 1 - fraction)


def waves(rises, falls=None, rows=(3, 40)):
    """Waveforms at 10 ps of a clean bench: EN crosses 50 % 25 ps after each source edge, and the selected far end
    crosses 50 % the given delays after EN; every other wordline stays at 0."""
    falls = falls or {row: 300.0 for row in rows}
    found_pulses = enable.pulses(rows, HOLD)
    stop = found_pulses[-1].stop / PICO + walk.TAIL_PS
    times = [n * 10 * PICO for n in range(int(stop / 10) + 1)]
    found = {"time": times, "v(en)": [0.0] * len(times)}
    for row in range(walk.ROWS):
        found[f"v(wl{row})"] = [0.0] * len(times)
        found[f"v(far{row})"] = [0.0] * len(times)
    for pulse in found_pulses:
        on, off = pulse.rise / PICO + 25, pulse.fall / PICO + 25
        for n, at in enumerate(times):
            if pulse.rise <= at < pulse.stop:
                found["v(en)"][n] = min(ramp(at, on), ramp(at, off, rising=False))
                level = min(ramp(at, on + rises[pulse.row]), ramp(at, off + falls[pulse.row], rising=False))
                found[f"v(wl{pulse.row})"][n] = found[f"v(far{pulse.row})"][n] = level
    return found


def hold(found, node, start, volts):
    """node held at volts from start on."""
    found[node] = [volts if at >= start else value for at, value in zip(found["time"], found[node])]


def bump(found, node, centre, height):
    """A triangle of the given height, 40 ps at its base, centred at centre."""
    for n, at in enumerate(found["time"]):
        since = abs(at - centre) / PICO
        if since < 20:
            found[node][n] = max(found[node][n], height * (1 - since / 20))


def measured(found, rows=(3, 40)):
    return enable.measure(found, enable.pulses(rows, HOLD), VDD)


def test_a_clean_bench_measures_both_edges_of_every_row():
    results, failures = measured(waves({3: 450.0, 40: 520.0}, {3: 310.0, 40: 290.0}))
    assert failures == []
    assert [result["rise_ps"] for result in results] == pytest.approx([450, 520], abs=0.01)
    assert [result["fall_ps"] for result in results] == pytest.approx([310, 290], abs=0.01)
    for result in results:
        assert result["glitch_mv"] == pytest.approx(0, abs=1e-9)
        assert result["low_mv"] == pytest.approx(0, abs=1e-9)
    found, (rise, fall, _), verdicts = enable.judge(results, 120)
    assert found["enable_rise_worst_ps"] == pytest.approx(520, abs=0.01) and rise["row"] == 40
    assert found["enable_fall_worst_ps"] == pytest.approx(310, abs=0.01) and fall["row"] == 3
    assert all(holds for holds, _ in verdicts)


@pytest.mark.parametrize("delay, holds", [(699.5, True), (700.0, True), (700.5, False)])
def test_the_rise_is_judged_against_700_ps_just_either_side(delay, holds):
    results, failures = measured(waves({3: 400.0, 40: delay}))
    assert failures == []
    _, _, verdicts = enable.judge(results, 120)
    assert verdicts[0][0] is holds
    assert ("FAIL" in verdicts[0][1]) is not holds


@pytest.mark.parametrize("first, second", [(480.0, 610.0), (610.0, 480.0)])
def test_the_worst_rise_and_fall_are_the_greater_in_either_order(first, second):
    results, _ = measured(waves({3: first, 40: second}, {3: second - 200, 40: first - 200}))
    found, (rise, fall, _), _ = enable.judge(results, 120)
    assert found["enable_rise_worst_ps"] == pytest.approx(610, abs=0.01)
    assert rise["row"] == (3 if first > second else 40)
    assert found["enable_fall_worst_ps"] == pytest.approx(410, abs=0.01)
    assert fall["row"] == (40 if first > second else 3)


@pytest.mark.parametrize("first, second", [(0.050, 0.090), (0.090, 0.050)])
def test_the_glitch_figure_is_the_highest_peak_in_either_order(first, second):
    found = waves({3: 450.0, 40: 450.0})
    first_pulse, second_pulse = enable.pulses((3, 40), HOLD)
    bump(found, "v(far20)", first_pulse.rise + 500 * PICO, first)
    bump(found, "v(wl21)", second_pulse.rise + 500 * PICO, second)
    results, failures = measured(found)
    assert failures == []
    figures, (_, _, glitch), _ = enable.judge(results, 120)
    assert figures["enable_glitch_peak_mv"] == pytest.approx(90, abs=0.01)
    assert (glitch["row"], glitch["victim"]) == ((3, 20) if first > second else (40, 21))


@pytest.mark.parametrize("height, holds", [(0.1199, True), (0.1201, False)])
def test_the_glitch_is_judged_against_the_walks_level_just_either_side(height, holds):
    found = waves({3: 450.0, 40: 450.0})
    bump(found, "v(far5)", enable.pulses((3, 40), HOLD)[1].rise + 500 * PICO, height)
    results, _ = measured(found)
    _, _, verdicts = enable.judge(results, 120)
    assert verdicts[1][0] is holds


def test_a_glitch_as_the_address_moves_with_en_low_counts():
    found = waves({3: 450.0, 40: 450.0})
    first = enable.pulses((3, 40), HOLD)[0]
    bump(found, "v(far40)", first.fall + 600 * PICO, 0.130)
    results, _ = measured(found)
    assert results[0]["glitch_mv"] == pytest.approx(130, abs=0.01)
    assert results[0]["victim"] == 40


def test_a_missing_rise_fails_and_names_the_row():
    found = waves({3: 450.0, 40: 450.0})
    # row 40 bridged to its neighbour settles at 0.35 VDD
    for node in ("v(wl40)", "v(far40)"):
        found[node] = [min(value, 0.35 * VDD) for value in found[node]]
    results, failures = measured(found)
    assert any("WL40 never reached 50 %" in failure for failure in failures)
    assert results[1]["rise_ps"] is None
    with pytest.raises(enable.EnableError, match="row 40 has no rise_ps"):
        enable.judge(results, 120)


def test_a_rise_that_comes_after_en_has_fallen_is_missing():
    results, failures = measured(waves({3: 450.0, 40: HOLD + 100.0}))
    assert results[1]["rise_ps"] is None
    assert any("WL40 never reached 50 %" in failure for failure in failures)


def test_en_that_never_switches_fails():
    found = waves({3: 450.0, 40: 450.0})
    found["v(en)"] = [0.0] * len(found["time"])
    _, failures = measured(found)
    assert any("EN did not rise" in failure for failure in failures)
    assert any("EN did not fall" in failure for failure in failures)


def test_a_wordline_left_high_after_en_falls_fails():
    found = waves({3: 450.0, 40: 450.0})
    first = enable.pulses((3, 40), HOLD)[0]
    # row 3 falls through 50 % and then stops at 0.15 VDD
    for node in ("v(wl3)", "v(far3)"):
        found[node] = [max(value, 0.15 * VDD) if first.fall + 400 * PICO <= at <= first.stop else value
                       for at, value in zip(found["time"], found[node])]
    results, failures = measured(found)
    assert results[0]["fall_ps"] == pytest.approx(300, abs=0.01)
    assert results[0]["low_row"] == 3 and results[0]["low_mv"] == pytest.approx(180, abs=0.01)
    assert len(failures) == 1 and "WL3 is at 180.0 mV" in failures[0]


@pytest.mark.parametrize("fraction, fails", [(0.0999, False), (0.1001, True)])
def test_an_unselected_far_end_just_either_side_of_10_percent_at_the_end(fraction, fails):
    found = waves({3: 450.0, 40: 450.0})
    last = enable.pulses((3, 40), HOLD)[-1]
    hold(found, "v(far9)", last.stop - 200 * PICO, fraction * VDD)
    results, failures = measured(found)
    assert bool(failures) is fails
    assert results[1]["low_row"] == 9


def test_a_waveform_that_ends_before_the_low_window_fails():
    found = waves({3: 450.0, 40: 450.0})
    cut = len(found["time"]) - walk.TAIL_PS // 10 - 5
    found = {name: values[:cut] for name, values in found.items()}
    with pytest.raises(enable.EnableError, match="ends before"):
        measured(found)


def test_a_garbled_waveform_file_fails(tmp_path):
    with pytest.raises(walk.WalkError, match="line 4"):
        walk.read_waves(CASES / "enable_garbled.txt", enable.VECTORS)
    with pytest.raises(walk.WalkError, match="lacks"):
        walk.read_waves(CASES / "walk_garbled.txt", enable.VECTORS)
    with pytest.raises(walk.WalkError, match="no waveform file"):
        walk.read_waves(tmp_path / "enable.txt", enable.VECTORS)


def test_the_run_fails_outside_signoff(monkeypatch, capsys):
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert enable.run_signoff() == 1
    assert "not set" in capsys.readouterr().err


def test_hold_is_twice_the_predicted_delay_on_the_grid():
    assert enable.hold_ps(450) == 900
    assert enable.hold_ps(450.1) == 1000
    for bad in (0, -1, float("nan"), float("inf")):
        with pytest.raises(enable.EnableError):
            enable.hold_ps(bad)


def test_the_walk_deck_is_unchanged_without_an_en_source():
    text = walk.deck([3, 4, 5], 1000, "typical", VDD, "header.spice", "cells.spice", LOAD)
    assert text == (CASES / "walk_deck.sp").read_text()


def test_the_en_deck_pulses_en_and_moves_the_address_with_en_low():
    text = enable.deck((0, 31), HOLD, "slow", VDD, "header.spice", "cells.spice", LOAD)
    assert text.startswith("* rowdec64 enable bench at slow")
    assert "ven en_in 0 pwl(0p 1.2 5000p 1.2 5050p 0 6000p 0 6050p 1.2 7000p 1.2 7050p 0 8000p 0 8050p 1.2)\n" in text
    assert "ven en_in 0 0\n" not in text
    # row 0 to row 31 at 6500 ps, halfway into the first EN-low window: bits 0 to 4 rise on the pins
    assert "va0 in0 0 pwl(0p 1.2 6500p 1.2 6550p 0)\n" in text
    assert "va5 in5 0 pwl(0p 1.2)\n" in text
    assert f"tran 2p {9000 + walk.TAIL_PS}p 0 {walk.LARGEST_PS}p" in text
    assert "wrdata enable.txt " in text and text.count(" v(en)") == 1
    assert "m=" not in text
    walked = walk.deck([0, 31], 2 * HOLD, "slow", VDD, "header.spice", "cells.spice", LOAD)
    changed = [line for line in text.splitlines() if line not in walked.splitlines()]
    assert all(line.startswith(("* rowdec64", "* EN", "ven ", "va", "tran ", "wrdata ")) for line in changed)


def test_the_pulses_follow_the_source_schedule():
    first, second = enable.pulses((0, 63), HOLD)
    assert (first.row, second.row) == (0, 63)
    assert first.rise == pytest.approx(5000 * PICO) and first.fall == pytest.approx(6000 * PICO)
    assert first.stop == pytest.approx(second.rise) and second.stop == pytest.approx(9000 * PICO)
    assert enable.SELECTED == (0, 31, 32, 63)


@pytest.mark.parametrize("delay, failed", [(699.5, False), (700.5, True)])
def test_the_run_prints_its_figures_and_the_verdict_against_700_ps_last(tmp_path, monkeypatch, capsys, delay,
                                                                         failed):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rowdec64.limits.toml").write_text((ROOT / bridge.LIMITS).read_text())
    (tmp_path / "build" / "rowdec64" / "benches").mkdir(parents=True)
    (tmp_path / walk.LOAD).write_text(LOAD)
    (tmp_path / walk.SIZING).write_text('{"chosen": "area", "methods": {"area": {"corners": {"typical": '
                                        '{"path_ps": 500}}}}}')
    rises = {row: 450.0 for row in enable.SELECTED} | {32: delay}
    found = waves(rises, rows=enable.SELECTED)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(walk, "simulate", lambda text, folder, name: 1.0)
    monkeypatch.setattr(walk, "read_waves", lambda path, names: found)
    for name, value in (("CORNER", "typical"), ("VDD", "1.2"), ("HEADER", "header.spice"),
                        ("NETLIST", "cells.spice"), ("DIR", str(tmp_path))):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    # the figure reaches signoff, whose row enable_rise holds it to 700 ps
    assert enable.run_signoff() == 0
    lines = capsys.readouterr().out.splitlines()
    assert f"enable_rise_worst_ps = {delay:.4g}" in lines
    assert ("FAIL against 700 ps" in lines[-1]) is failed
