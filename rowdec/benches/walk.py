import json
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from .. import render
from ..cells import rowdec64

ROWS = rowdec64.ROWS
BITS = 2 * rowdec64.BITS
FIELD = rowdec64.BITS
PICO = 1e-12
SETTLE_PS = 5000
EDGE_PS = 50
# largest step and the access period; the step was set against a 2 ps step (studies/walk_step)
LARGEST_PS = 20
OPTIONS = "klu"
STEP_PS = 2
SETTLING_PS = 1000
# the run goes on a little past its last window, because a run that stops on the grid of its time points can be
# left a vanishing last step, which ngspice ends as "timestep too small"
TAIL_PS = 10
PERIOD_GRID_PS = 100
SIZING = Path("build/rowdec64/sizing.json")
LOAD = Path("build/rowdec64/benches/wlload.spice")

# rows 31 and 32 from each other (complements), a step to the bottom, adjacent rows there, row 61 from its
# complement 2, adjacent rows at the top, then rows 0 and 63 from each other
STRUCTURE = (31, 32, 31, 0, 1, 2, 61, 62, 63, 0, 63)
# the worst-transition study's address changes at each corner, in both field orders; the slow walk runs on the
# extracted block, where the two fields differ, so it takes the study's extracted case
STUDY_CASE = {"typical": "typical", "slow": "slow_extracted", "fast": "fast", "slow_fast": "slow_fast"}
STUDY = {
    "typical": (("race_a_late", 59, 26), ("race_b_late", 31, 19), ("slow_a_last", 18, 45), ("slow_b_last", 16, 47)),
    "slow": (("race_a_late", 43, 10), ("race_b_late", 52, 56), ("slow_a_last", 43, 52), ("slow_b_last", 59, 4)),
    "fast": (("race_a_late", 63, 30), ("race_b_late", 15, 3), ("slow_a_last", 18, 45), ("slow_b_last", 16, 43)),
    "slow_fast": (("race_a_late", 59, 26), ("race_b_late", 31, 19), ("slow_a_last", 18, 45), ("slow_b_last", 16, 47)),
}


class WalkError(ValueError):
    pass


@dataclass(frozen=True)
class Step:
    start: float
    stop: float
    old: int
    new: int

    @property
    def pins(self):
        return [bit for bit in range(BITS) if (self.old ^ self.new) >> bit & 1]


def chain(required, start):
    """Addresses that walk every (from, to) change of required in order from start, with a step to each change's
    from address where the walk is not already there."""
    addresses = [start]
    for old, new in required:
        if addresses[-1] != old:
            addresses.append(old)
        addresses.append(new)
    return addresses


def changes(corner):
    """The walk's address changes at a corner: the structure, then the study's changes not already in it."""
    if corner not in STUDY:
        raise WalkError(f"the walk holds no study changes for corner {corner} (it has {', '.join(STUDY) or 'none'})")
    walked = set(zip(STRUCTURE, STRUCTURE[1:]))
    extra = [(old, new) for _, old, new in STUDY[corner] if (old, new) not in walked]
    return chain(list(dict.fromkeys(extra)), STRUCTURE[-1]) if extra else [STRUCTURE[-1]], walked


def addresses(corner):
    """Every address of the walk at a corner, the settling one first."""
    tail, _ = changes(corner)
    return list(STRUCTURE) + tail[1:]


def period_ps(predicted_ps):
    """The access period: twice the predicted worst delay plus settling, up to the grid."""
    if not math.isfinite(predicted_ps) or predicted_ps <= 0:
        raise WalkError(f"predicted delay {predicted_ps!r} ps is not a positive delay")
    return math.ceil((2 * predicted_ps + SETTLING_PS) / PERIOD_GRID_PS) * PERIOD_GRID_PS


def steps(walk, period):
    """The windows of the walk from its source schedule, in s: change n from t(n) to t(n + 1)."""
    settle, each = SETTLE_PS * PICO, period * PICO
    return [Step(settle + n * each, settle + (n + 1) * each, old, new)
            for n, (old, new) in enumerate(zip(walk, walk[1:]))]


def sources(walk, period, vdd, start=SETTLE_PS):
    """PWL text of each address source, the first change at start ps; the bench inverter makes the pin the
    source's inverse."""
    found = []
    for bit in range(BITS):
        level = [0.0 if address >> bit & 1 else vdd for address in walk]
        points = [(0.0, level[0])]
        for n in range(1, len(walk)):
            if level[n] != level[n - 1]:
                at = start + (n - 1) * period
                points += [(at, level[n - 1]), (at + EDGE_PS, level[n])]
        found.append(" ".join(f"{at:g}p {volts:g}" for at, volts in points))
    return found


def vectors(extra=()):
    return ([f"v(a{bit})" for bit in range(BITS)] + [f"v(wl{row})" for row in range(ROWS)]
            + [f"v(far{row})" for row in range(ROWS)] + ["i(vdd)"] + list(extra))


def deck(walk, period, corner, vdd, header, netlist, load, waves="walk.txt", title="walk", extra=(),
         largest=LARGEST_PS, options=OPTIONS, start=SETTLE_PS, stop=None, enable=None):
    """The walk's deck, its address changes from start and its run to stop, in ps; enable is the PWL text of an EN
    source in place of EN held high."""
    if stop is None:
        stop = start + (len(walk) - 1) * period + TAIL_PS
    return render.render("walk.sp.j2", title=title, corner=corner, header=header, netlist=netlist, load=load,
                         vdd=f"{vdd:g}", bits=BITS, rows=ROWS, sources=sources(walk, period, vdd, start),
                         step=f"{STEP_PS}p", stop=f"{stop}p", largest=f"{largest}p", options=options, waves=waves,
                         vectors=vectors(extra), enable=enable)


def read_waves(path, names):
    """{name: [values]} with "time" of a wrdata file written with one scale and the vector names."""
    path = Path(path)
    if not path.exists():
        raise WalkError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if not lines:
        raise WalkError(f"{path} is empty")
    head = lines[0].split()
    wanted = ["time"] + list(names)
    if missing := [name for name in wanted if name not in head]:
        raise WalkError(f"{path} lacks {', '.join(missing[:4])}")
    columns = {name: [] for name in head}
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(head):
            raise WalkError(f"{path} line {number}: {len(words)} values where the head names {len(head)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise WalkError(f"{path} line {number}: not a number in {line.strip()[:60]!r}") from None
        if not all(map(math.isfinite, values)):
            raise WalkError(f"{path} line {number}: a value that is not finite")
        for name, value in zip(head, values):
            columns[name].append(value)
    times = columns["time"]
    if len(times) < 2 or any(later <= earlier for earlier, later in zip(times, times[1:])):
        raise WalkError(f"{path}: time does not rise through two or more points")
    return {name: columns[name] for name in wanted}


def crossing(times, values, level, start, stop, rising=True):
    """The first time in [start, stop) at which values cross level in the sense given, interpolated; or None."""
    for n in range(1, len(times)):
        if times[n] < start:
            continue
        if times[n - 1] >= stop:
            break
        before, after = values[n - 1], values[n]
        crossed = before < level <= after if rising else before > level >= after
        if crossed:
            at = times[n - 1] + (level - before) / (after - before) * (times[n] - times[n - 1])
            if start <= at < stop:
                return at
    return None


def either(times, values, level, start, stop):
    """The first crossing of level in [start, stop) in either sense, or None."""
    found = [crossing(times, values, level, start, stop, rising) for rising in (True, False)]
    found = [at for at in found if at is not None]
    return min(found) if found else None


def peak(times, values, start, stop):
    """The highest value in [start, stop), with the window's edges interpolated."""
    highest = None
    for n, at in enumerate(times):
        if start <= at < stop:
            highest = values[n] if highest is None else max(highest, values[n])
    for edge in (start, stop):
        for n in range(1, len(times)):
            if times[n - 1] <= edge <= times[n]:
                value = values[n - 1] + (values[n] - values[n - 1]) * (edge - times[n - 1]) / (times[n] - times[n - 1])
                highest = value if highest is None else max(highest, value)
                break
    return highest


def measure(waves, walk_steps, vdd, period):
    """Each step's delay, rise and glitch, and the walk's worst of each, with a line for every missed crossing.

    A crossing that does not come in its window counts as the access period, so that the row stays in the
    worst figure."""
    times = waves["time"]
    results, notes = [], []
    for n, step in enumerate(walk_steps, start=1):
        triggers = [either(times, waves[f"v(a{bit})"], vdd / 2, step.start, step.stop) for bit in step.pins]
        if not step.pins or None in triggers:
            raise WalkError(f"change {n} ({step.old} -> {step.new}): an address pin did not switch in its window")
        trigger = min(triggers)
        far = waves[f"v(far{step.new})"]
        arrival = crossing(times, far, vdd / 2, trigger, step.stop)
        low = crossing(times, far, 0.1 * vdd, step.start, step.stop)
        high = crossing(times, far, 0.9 * vdd, low, step.stop) if low is not None else None
        if arrival is None:
            delay = period
            notes.append(f"change {n} ({step.old} -> {step.new}): WL{step.new} never reached 50 % at its far end; "
                         f"its delay is taken as the access period, {period} ps")
        else:
            delay = (arrival - trigger) / PICO
        if high is None:
            rise = period
            notes.append(f"change {n} ({step.old} -> {step.new}): WL{step.new} never rose from 10 to 90 % at its "
                         f"far end; its rise is taken as the access period, {period} ps")
        else:
            rise = (high - low) / PICO
        glitch, victim = None, None
        for row in range(ROWS):
            if row in (step.old, step.new):
                continue
            for node in (f"v(wl{row})", f"v(far{row})"):
                value = peak(times, waves[node], step.start, step.stop)
                if value is not None and (glitch is None or value > glitch):
                    glitch, victim = value, row
        if glitch is None:
            raise WalkError(f"change {n}: no sample in its window")
        results.append({"change": n, "old": step.old, "new": step.new, "delay_ps": delay, "rise_ps": rise,
                        "glitch_mv": glitch * 1e3, "victim": victim})
    if not results:
        raise WalkError("the walk has no address change")
    return results, notes


def worst(results, key):
    """The step with the greatest value of key; of equal values the first."""
    if not results:
        raise WalkError("no steps")
    return max(results, key=lambda result: (result[key], -result["change"]))


def energy_pj(waves, start, stop, vdd, accesses):
    """Energy per access from the decoder's own supply: charge drawn from VDD over [start, stop), times VDD."""
    if accesses <= 0:
        raise WalkError("no access to share the energy")
    times, current = waves["time"], waves["i(vdd)"]
    charge = 0.0
    for n in range(1, len(times)):
        left, right = max(times[n - 1], start), min(times[n], stop)
        if right <= left:
            continue
        span = times[n] - times[n - 1]
        at_left = current[n - 1] + (current[n] - current[n - 1]) * (left - times[n - 1]) / span
        at_right = current[n - 1] + (current[n] - current[n - 1]) * (right - times[n - 1]) / span
        # the source's current flows into its positive node, so the charge it delivers is the negative integral
        charge -= (at_left + at_right) / 2 * (right - left)
    if times[0] > start or times[-1] < stop - PICO:
        raise WalkError(f"the waveform spans {times[0]:g} to {times[-1]:g} s, not the walk's {start:g} to {stop:g} s")
    return charge * vdd / accesses / PICO


def predicted(sizing, corner):
    """The chosen sizing's worst-address path delay at a corner, in ps."""
    path = Path(sizing)
    try:
        report = json.loads(path.read_text())
        value = report["methods"][report["chosen"]]["corners"][corner]["path_ps"]
    except FileNotFoundError:
        raise WalkError(f"no sizing report {path}; run make first") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise WalkError(f"{path} holds no predicted delay at {corner} ({error!r})") from None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise WalkError(f"{path}: the predicted delay at {corner} is {value!r}")
    return float(value)


def figures(results, energy, predicted_ps):
    delay = worst(results, "delay_ps")
    rise = worst(results, "rise_ps")
    glitch = worst(results, "glitch_mv")
    return {"delay_worst_ps": delay["delay_ps"], "rise_worst_ps": rise["rise_ps"],
            "glitch_peak_mv": glitch["glitch_mv"], "energy_pj": energy,
            "model_error_pct": (predicted_ps - delay["delay_ps"]) / delay["delay_ps"] * 100}, (delay, rise, glitch)


def simulate(text, folder, name="walk"):
    """Run one deck, name.sp, in batch ngspice in folder with the kit's start-up file; CPU seconds of the run."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    init = root / "libs.tech/ngspice/.spiceinit"
    if not init.exists():
        raise WalkError(f"no {init}: set PDK_ROOT to the folder that holds ihp-sg13g2")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(init, folder / ".spiceinit")
    (folder / f"{name}.sp").write_text(text)
    before = os.times()
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL,
                              env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise WalkError("ngspice is not on the PATH") from None
    after = os.times()
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise WalkError(f"ngspice failed in {folder}; see {name}.log")
    for line in (done.stdout + done.stderr).splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise WalkError(f"ngspice: {line.strip()} (in {folder}/{name}.log)")
    return after.children_user + after.children_system - before.children_user - before.children_system


def run_signoff():
    """The walk as signoff's command bench: one corner or sample, from the SIGNOFF_ variables."""
    try:
        names = ["SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
        if missing := [name for name in names if not os.environ.get(name)]:
            raise WalkError(f"run by signoff: {', '.join(missing)} not set")
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        if not LOAD.exists():
            raise WalkError(f"no wordline load {LOAD}; run make first")
        walk = addresses(corner)
        period = period_ps(predicted(SIZING, corner))
        text = deck(walk, period, corner, vdd, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                    LOAD.read_text())
        seconds = simulate(text, folder / "walk")
        waves = read_waves(folder / "walk" / "walk.txt", vectors())
        walk_steps = steps(walk, period)
        results, notes = measure(waves, walk_steps, vdd, period)
        energy = energy_pj(waves, walk_steps[0].start, walk_steps[-1].stop, vdd, len(walk_steps))
        found, (delay, rise, glitch) = figures(results, energy, predicted(SIZING, corner))
    except (WalkError, ValueError) as error:
        print(f"walk: {error}", file=sys.stderr)
        return 1
    for result in results:
        print(f"walk: change {result['change']:2d} {result['old']:2d} -> {result['new']:2d}  delay "
              f"{result['delay_ps']:7.1f} ps  rise {result['rise_ps']:6.1f} ps  glitch {result['glitch_mv']:6.1f} mV "
              f"on WL{result['victim']}")
    for note in notes:
        print(f"walk: {note}")
    print(f"walk: {len(walk_steps)} changes at a period of {period} ps, {seconds:.0f} CPU s; worst delay "
          f"{delay['old']} -> {delay['new']}, worst rise {rise['old']} -> {rise['new']}, glitch on "
          f"WL{glitch['victim']} in {glitch['old']} -> {glitch['new']}")
    for name, value in found.items():
        print(f"{name} = {value:.4g}")
    return 0
