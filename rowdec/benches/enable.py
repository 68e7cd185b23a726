import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from . import bridge, walk

# the far and near rows and the middle pair; which of the 64 rows is slowest from EN is not known yet
SELECTED = (0, 31, 32, 63)
RISE_LIMIT_PS = 700
LOW_FRACTION = 0.1
# EN is high for twice the tool's predicted worst address delay and low for as long; the address moves halfway
# into the low time, because a later change leaves the next row unsettled when EN rises, which speeds its rise by a
# few ps, and an earlier one comes during the fall
HOLD_GRID_PS = 100
VECTORS = walk.vectors(["v(en)"])


class EnableError(ValueError):
    pass


@dataclass(frozen=True)
class Pulse:
    row: int
    rise: float
    fall: float
    stop: float


def hold_ps(predicted_ps):
    """How long EN stays high, and then low: twice the predicted worst delay, up to the grid."""
    if not math.isfinite(predicted_ps) or predicted_ps <= 0:
        raise EnableError(f"predicted delay {predicted_ps!r} ps is not a positive delay")
    return math.ceil(2 * predicted_ps / HOLD_GRID_PS) * HOLD_GRID_PS


def pulses(rows, hold):
    """Each row's EN pulse from the source schedule, in s: EN rises, falls, and its low window ends."""
    return [Pulse(row, (walk.SETTLE_PS + 2 * n * hold) * walk.PICO, (walk.SETTLE_PS + (2 * n + 1) * hold) * walk.PICO,
                  (walk.SETTLE_PS + 2 * (n + 1) * hold) * walk.PICO) for n, row in enumerate(rows)]


def source(count, hold, vdd):
    """PWL text of the EN source for count pulses; the bench inverter makes the pin the source's inverse."""
    points = [(0, vdd)]
    for n in range(count):
        rise = walk.SETTLE_PS + 2 * n * hold
        points += [(rise, vdd), (rise + walk.EDGE_PS, 0.0), (rise + hold, 0.0), (rise + hold + walk.EDGE_PS, vdd)]
    return " ".join(f"{at:g}p {volts:g}" for at, volts in points)


def deck(rows, hold, corner, vdd, header, netlist, load):
    """The walk's deck with the EN pulses, and each address change halfway into an EN-low window."""
    stop = walk.SETTLE_PS + 2 * len(rows) * hold + walk.TAIL_PS
    return walk.deck(list(rows), 2 * hold, corner, vdd, header, netlist, load, waves="enable.txt",
                     title="enable bench", extra=["v(en)"], start=walk.SETTLE_PS + hold + hold // 2, stop=stop,
                     enable=source(len(rows), hold, vdd))


def value_at(times, values, at):
    """The value at time at, interpolated; or None outside the waveform."""
    for n in range(1, len(times)):
        if times[n - 1] <= at <= times[n]:
            return values[n - 1] + (values[n] - values[n - 1]) * (at - times[n - 1]) / (times[n] - times[n - 1])
    return None


def measure(waves, found_pulses, vdd):
    """Each row's rise and fall delay from EN, its glitch peak and the highest far end at the end of its EN-low
    window; with a line for every crossing or level that fails."""
    times = waves["time"]
    results, failures = [], []
    for pulse in found_pulses:
        name = f"row {pulse.row}"
        far = waves[f"v(far{pulse.row})"]
        result = {"row": pulse.row, "rise_ps": None, "fall_ps": None}

        # EN rising to the selected far end
        on = walk.crossing(times, waves["v(en)"], vdd / 2, pulse.rise, pulse.fall)
        arrival = walk.crossing(times, far, vdd / 2, on, pulse.fall) if on is not None else None
        if on is None:
            failures.append(f"{name}: EN did not rise through 50 % while its source was high")
        elif arrival is None:
            failures.append(f"{name}: WL{pulse.row} never reached 50 % at its far end while EN was high")
        else:
            result["rise_ps"] = (arrival - on) / walk.PICO

        # EN falling to the same far end
        off = walk.crossing(times, waves["v(en)"], vdd / 2, pulse.fall, pulse.stop, rising=False)
        departure = walk.crossing(times, far, vdd / 2, off, pulse.stop, rising=False) if off is not None else None
        if off is None:
            failures.append(f"{name}: EN did not fall through 50 % while its source was low")
        elif departure is None:
            failures.append(f"{name}: WL{pulse.row} never fell through 50 % at its far end after EN fell")
        else:
            result["fall_ps"] = (departure - off) / walk.PICO

        # every other wordline, from EN's rise to the end of its low window
        glitch, victim = None, None
        for row in range(walk.ROWS):
            if row == pulse.row:
                continue
            for node in (f"v(wl{row})", f"v(far{row})"):
                value = walk.peak(times, waves[node], pulse.rise, pulse.stop)
                if value is not None and (glitch is None or value > glitch):
                    glitch, victim = value, row
        if glitch is None:
            raise EnableError(f"{name}: no sample between EN's rise and the end of its low window")
        result.update(glitch_mv=glitch * 1e3, victim=victim)

        # every far end at the end of the EN-low window
        high, highest = None, None
        for row in range(walk.ROWS):
            value = value_at(times, waves[f"v(far{row})"], pulse.stop)
            if value is None:
                raise EnableError(f"{name}: the waveform ends before its EN-low window does")
            if high is None or value > high:
                high, highest = value, row
        if high >= LOW_FRACTION * vdd:
            failures.append(f"{name}: WL{highest} is at {high * 1e3:.1f} mV at its far end at the end of the EN-low "
                            f"window, not below {LOW_FRACTION * vdd * 1e3:.0f} mV")
        result.update(low_mv=high * 1e3, low_row=highest)
        results.append(result)
    if not results:
        raise EnableError("the bench has no EN pulse")
    return results, failures


def worst(results, key):
    """The row with the greatest value of key; of equal values the first."""
    if not results:
        raise EnableError("no rows")
    if missing := [result["row"] for result in results if result[key] is None]:
        raise EnableError(f"row {missing[0]} has no {key}")
    return max(enumerate(results), key=lambda pair: (pair[1][key], -pair[0]))[1]


def judge(results, glitch_limit_mv, rise_limit_ps=RISE_LIMIT_PS):
    """The bench's figures, its worst rows and its verdicts as (holds, line)."""
    rise, fall, glitch = worst(results, "rise_ps"), worst(results, "fall_ps"), worst(results, "glitch_mv")
    found = {"enable_rise_worst_ps": rise["rise_ps"], "enable_fall_worst_ps": fall["fall_ps"],
             "enable_glitch_peak_mv": glitch["glitch_mv"]}
    holds = rise["rise_ps"] <= rise_limit_ps
    verdicts = [(holds, f"rise {rise['rise_ps']:.1f} ps on row {rise['row']}, "
                        f"{'pass' if holds else 'FAIL'} against {rise_limit_ps:g} ps")]
    holds = glitch["glitch_mv"] <= glitch_limit_mv
    verdicts.append((holds, f"glitch {glitch['glitch_mv']:.1f} mV on WL{glitch['victim']} with row {glitch['row']}, "
                            f"{'pass' if holds else 'FAIL'} against {glitch_limit_mv:g} mV"))
    return found, (rise, fall, glitch), verdicts


def run_signoff():
    """The EN bench as signoff's command bench: one corner, from the SIGNOFF_ variables."""
    try:
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        if missing := [name for name in names if not os.environ.get(name)]:
            raise EnableError(f"run by signoff: {', '.join(missing)} not set")
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"]) / "enable"
        if not walk.LOAD.exists():
            raise EnableError(f"no wordline load {walk.LOAD}; run make first")
        glitch_limit = bridge.glitch_limit()
        hold = hold_ps(walk.predicted(walk.SIZING, corner))
        text = deck(SELECTED, hold, corner, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    walk.LOAD.read_text())
        seconds = walk.simulate(text, folder, name="enable")
        waves = walk.read_waves(folder / "enable.txt", VECTORS)
        results, failures = measure(waves, pulses(SELECTED, hold), vdd)
    except (EnableError, walk.WalkError, bridge.BridgeError, ValueError) as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1

    for result in results:
        rise = "none" if result["rise_ps"] is None else f"{result['rise_ps']:6.1f} ps"
        fall = "none" if result["fall_ps"] is None else f"{result['fall_ps']:6.1f} ps"
        print(f"enable: row {result['row']:2d}  rise {rise}  fall {fall}  glitch {result['glitch_mv']:6.1f} mV on "
              f"WL{result['victim']}  at the end of EN low {result['low_mv']:6.1f} mV on WL{result['low_row']}")
    print(f"enable: {len(results)} rows with EN high and low for {hold} ps each, {seconds:.0f} CPU s")
    if failures:
        for failure in failures:
            print(f"enable: FAIL {failure}")
        return 1
    try:
        found, (rise, fall, _), verdicts = judge(results, glitch_limit)
    except EnableError as error:
        print(f"enable: {error}", file=sys.stderr)
        return 1
    print(f"enable: slowest rise on row {rise['row']}, slowest fall on row {fall['row']}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")

    # signoff's rows enable_rise and enable_glitch judge the figures; the verdicts are printed for the reader
    for _, line in sorted(verdicts, key=lambda verdict: verdict[0], reverse=True):
        print(f"enable: {line}")
    return 0
