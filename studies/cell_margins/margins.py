#!/usr/bin/env python3
"""Read stability and writability of the sram6t bit cell over corners and mismatch."""

import argparse
import bisect
import json
import math
import os
import resource
import shutil
import statistics
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

import jinja2

STUDY = Path(__file__).resolve().parent
REPO = STUDY.parents[1]
BUILD = REPO / "build" / "studies" / "cell_margins"
KIT = "ihp-sg13g2"
TEMPLATE = "cell_margins.cir.j2"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Sizes:
    pd: float
    ax: float
    pu: float = 0.15
    lax: float = 0.13

    @property
    def label(self):
        return f"{self.pd:.2f}/{self.ax:.2f}/{self.pu:.2f}"


CORNERS = (
    Corner("typical", "mos_tt", 1.20, 25),
    Corner("slow", "mos_ss", 1.08, 125),
    Corner("fast", "mos_ff", 1.32, -40),
    Corner("slow_fast", "mos_sf", 1.20, 25),
    Corner("fast_slow", "mos_fs", 1.20, 25),
)
MISMATCH = Corner("typical", "mos_tt_mismatch", 1.20, 25)
READ_CURRENT_CORNER = "slow"
CAPACITANCE_CORNER = "typical"

CANDIDATES = tuple(
    Sizes(pd, ax) for pd in (0.30, 0.36, 0.42, 0.50) for ax in (0.20, 0.24, 0.30)
)

# floors as fractions of the corner supply
HOLD_FLOOR = 0.20
READ_FLOOR = 0.10
WRITE_FLOOR = 0.10

MC_SAMPLES = 50
MC_SEED = 1
MC_CANDIDATES = 3
SWEEP_STEP = 1e-3
RAMP = 1e-6
CELLS_PER_WORDLINE = 64
NS = 1e-9

ABSENT = {"hold_snm": "monostable", "read_snm": "monostable", "write_trip": "no write"}


def waveforms(ramp):
    return {
        "wl_rise": 0.2 * NS,
        "wl_high": 0.3 * NS,
        "bl_fall": 3 * NS,
        "bl_low": 3 * NS + ramp,
        "bl_rise": 4 * NS + ramp,
        "blb_fall": 8 * NS + ramp,
        "blb_low": 8 * NS + 2 * ramp,
        "blb_rise": 9 * NS + 2 * ramp,
        "stop": 12 * NS + 2 * ramp,
        "step": 10e-12,
        # about 1 mV of bitline per step
        "max_step": ramp / 1200,
        "charge_end": 2 * NS,
        "charge_step": 2e-12,
        "read_one_at": 2.5 * NS,
        "read_zero_at": 7 * NS + ramp,
    }


@dataclass
class CellResult:
    hold_snm: float | None = None
    read_snm: float | None = None
    write_bl: float | None = None
    write_blb: float | None = None
    read_current: float | None = None
    wordline_cap: float | None = None

    @property
    def write_trip(self):
        if self.write_bl is None or self.write_blb is None:
            return None
        return min(self.write_bl, self.write_blb)


@dataclass
class Run:
    name: str
    corner: Corner
    cells: list
    seed: int | None = None
    ok: bool = False
    message: str = ""
    results: list | None = None


# deck rendering and ngspice

def render(run, folder, waveform):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(STUDY),
        trim_blocks=True,
        lstrip_blocks=True,
        keep_trailing_newline=True,
        undefined=jinja2.StrictUndefined,
    )
    deck = environment.get_template(TEMPLATE).render(
        run_name=run.name,
        seed=run.seed,
        section=run.corner.section,
        temp=run.corner.temp,
        vdd=run.corner.vdd,
        cells=[asdict(cell) for cell in run.cells],
        sweep_step=SWEEP_STEP,
        times=waveform,
    )
    (folder / "cell_margins.cir").write_text(deck)


def simulate(run, pdk_root, waveform):
    folder = BUILD / run.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    render(run, folder, waveform)
    shutil.copy(pdk_root / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")

    # the kit's .spiceinit builds its model paths from PDK, which the shell may set otherwise
    environment = dict(os.environ, PDK=KIT, PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    started = time.monotonic()
    completed = subprocess.run(
        ["ngspice", "-b", "-o", "ngspice.log", "cell_margins.cir"],
        cwd=folder,
        env=environment,
        stdin=subprocess.DEVNULL,
        capture_output=True,
        text=True,
    )
    elapsed = time.monotonic() - started
    print(f"{run.name}: ngspice exit {completed.returncode} after {elapsed:.1f} s", file=sys.stderr)

    outputs = ("hold.txt", "read.txt", "wordline.txt", "write.txt")
    missing = [name for name in outputs if not (folder / name).exists()]
    if completed.returncode != 0 or missing:
        run.message = f"ngspice failed (exit {completed.returncode}), see {folder / 'ngspice.log'}"
        return run
    log = (folder / "ngspice.log").read_text(errors="replace")
    if "gmin stepping" in log or "source stepping" in log:
        run.message = f"ngspice fell back to gmin or source stepping, see {folder / 'ngspice.log'}"
        return run
    try:
        run.results = evaluate(folder, run, waveform)
        run.ok = True
    except (ValueError, KeyError, IndexError) as error:
        run.message = f"results could not be parsed: {error}"
    return run


def load(path):
    with open(path) as table:
        names = table.readline().split()
        try:
            rows = [[float(value) for value in line.split()] for line in table if line.strip()]
        except ValueError as error:
            raise ValueError(f"{path.name}: {error}") from None
    if not rows or any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path.name} is empty or ragged")
    if not all(math.isfinite(value) for row in rows for value in row):
        raise ValueError(f"{path.name} holds a value that is not finite")
    return {name: [row[index] for row in rows] for index, name in enumerate(names)}


# metrics

def interpolate(xs, ys, x):
    index = bisect.bisect_left(xs, x)
    if index <= 0:
        return ys[0]
    if index >= len(xs):
        return ys[-1]
    fraction = (x - xs[index - 1]) / (xs[index] - xs[index - 1])
    return ys[index - 1] + fraction * (ys[index] - ys[index - 1])


def rotated(points):
    points = sorted(((x - y) / math.sqrt(2), (x + y) / math.sqrt(2)) for x, y in points)
    return [u for u, _ in points], [v for _, v in points]


def butterfly_snm(sweep, left, right):
    """Side of the largest square in the smaller butterfly lobe, None if the latch is monostable."""
    if not len(sweep) == len(left) == len(right):
        raise ValueError("butterfly curves and sweep differ in length")

    # the left half maps qb to q, the right half maps q to qb
    right_u, right_v = rotated(zip(sweep, right))
    left_u, left_v = rotated(zip(left, sweep))
    low = max(right_u[0], left_u[0])
    high = min(right_u[-1], left_u[-1])
    count = 4 * len(sweep)
    grid = [low + (high - low) * index / (count - 1) for index in range(count)]
    gap = [interpolate(right_u, right_v, u) - interpolate(left_u, left_v, u) for u in grid]

    # the lobe around q high lies at positive u, with the left curve above the right one.
    # each lobe is sought on its own side, because a loop gain below one gives gaps of both signs and no lobe
    q_low = max(value for u, value in zip(grid, gap) if u < 0)
    q_high = max(-value for u, value in zip(grid, gap) if u > 0)
    snm = min(q_low, q_high) / math.sqrt(2)
    return snm if snm > 0 else None


def trip(times, drive, q, qb, start, stop, q_starts_high):
    """Drive voltage where q and qb cross in the window, or None when the latch keeps its state."""
    events = []
    covered = False
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > stop:
            continue
        covered = True
        before = q[index - 1] - qb[index - 1]
        after = q[index] - qb[index]
        if (before > 0) != (after > 0):
            if (before > 0) != q_starts_high:
                raise ValueError("latch flipped the wrong way during a bitline ramp")
            fraction = before / (before - after)
            events.append(drive[index - 1] + fraction * (drive[index] - drive[index - 1]))
    if not covered:
        raise ValueError("no samples in the window of a bitline ramp")
    if len(events) > 1:
        raise ValueError("latch flipped more than once during a bitline ramp")
    return events[0] if events else None


def charge(times, current):
    if len(times) < 2 or len(current) != len(times):
        raise ValueError("current waveform is missing or does not match its time axis")
    total = 0.0
    for index in range(1, len(times)):
        total += 0.5 * (current[index] + current[index - 1]) * (times[index] - times[index - 1])
    return total


def evaluate(folder, run, waveform):
    hold = load(folder / "hold.txt")
    read = load(folder / "read.txt")
    wordline = load(folder / "wordline.txt")
    write = load(folder / "write.txt")
    vdd = run.corner.vdd
    times = write["time"]
    results = []
    for index in range(len(run.cells)):
        q = f"v(xc{index}.q)"
        qb = f"v(xc{index}.qb)"
        result = CellResult()
        result.hold_snm = butterfly_snm(hold["v-sweep"], hold[q], hold[qb])
        result.read_snm = butterfly_snm(read["v-sweep"], read[q], read[qb])

        if write[q][0] < write[qb][0]:
            raise ValueError(f"cell {index} did not start with q high")
        result.write_bl = trip(times, write["v(bl)"], write[q], write[qb],
                               waveform["bl_fall"], waveform["bl_low"], q_starts_high=True)
        result.write_blb = trip(times, write["v(blb)"], write[q], write[qb],
                                waveform["blb_fall"], waveform["blb_low"], q_starts_high=False)

        # the cell reads through blb while q is high and through bl after the first write
        currents = [interpolate(times, write[f"i(viblb{index})"], waveform["read_one_at"])]
        if result.write_bl is not None:
            currents.append(interpolate(times, write[f"i(vibl{index})"], waveform["read_zero_at"]))
        result.read_current = min(currents)

        result.wordline_cap = charge(wordline["time"], wordline[f"i(viwl{index})"]) / vdd
        results.append(result)
    return results


# tables

def voltage(result, metric, vdd):
    value = getattr(result, metric)
    if value is None:
        return ABSENT[metric]
    return f"{1000 * value:.0f} ({value / vdd:.3f})"


def table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines)


def worst(corner_runs, candidate, metric):
    """Lowest value of a metric over the corners as a fraction of VDD, its corner, and why it is absent."""
    values = []
    for run in corner_runs:
        if not run.ok:
            return None, run.corner.name, "run failed"
        value = getattr(run.results[candidate], metric)
        if value is None:
            return None, run.corner.name, ABSENT[metric]
        values.append((value / run.corner.vdd, run.corner.name, ""))
    return min(values)


def passes(corner_runs, candidate):
    floors = (("hold_snm", HOLD_FLOOR), ("read_snm", READ_FLOOR), ("write_trip", WRITE_FLOOR))
    for metric, floor in floors:
        value, _, _ = worst(corner_runs, candidate, metric)
        if value is None or value < floor:
            return False
    return True


def balance(corner_runs, candidate):
    read, _, _ = worst(corner_runs, candidate, "read_snm")
    write, _, _ = worst(corner_runs, candidate, "write_trip")
    return min(read, write)


def by_corner(corner_runs, name):
    return next(run for run in corner_runs if run.corner.name == name)


def grid_table(corner_runs):
    read_corner = by_corner(corner_runs, READ_CURRENT_CORNER)
    cap_corner = by_corner(corner_runs, CAPACITANCE_CORNER)
    rows = []
    for index, sizes in enumerate(CANDIDATES):
        row = [f"{sizes.pd:.2f}", f"{sizes.ax:.2f}"]
        for metric in ("hold_snm", "read_snm", "write_trip"):
            value, corner, absent = worst(corner_runs, index, metric)
            row.append(f"{absent} {corner}" if value is None else f"{value:.3f} {corner}")
        current = read_corner.results[index].read_current if read_corner.ok else None
        cap = cap_corner.results[index].wordline_cap if cap_corner.ok else None
        row.append("run failed" if current is None else f"{1e6 * current:.1f}")
        row.append("run failed" if cap is None else f"{1e15 * cap:.3f}")
        row.append("yes" if passes(corner_runs, index) else "no")
        rows.append(row)
    header = ["PD um", "AX um", "hold SNM/VDD", "read SNM/VDD", "write trip/VDD",
              f"Iread {READ_CURRENT_CORNER} uA", f"C_WL {CAPACITANCE_CORNER} fF", "passes"]
    return table(header, rows)


def corner_table(corner_runs, candidate):
    rows = []
    for run in corner_runs:
        vdd = run.corner.vdd
        row = [f"{run.corner.name} ({run.corner.section[4:]})", f"{vdd:.2f}", f"{run.corner.temp:g}"]
        if not run.ok:
            rows.append(row + ["run failed"] * 4)
            continue
        result = run.results[candidate]
        row += [voltage(result, metric, vdd) for metric in ("hold_snm", "read_snm", "write_trip")]
        row.append(f"{1e6 * result.read_current:.1f}")
        rows.append(row)
    header = ["corner", "VDD V", "T C", "hold SNM mV", "read SNM mV", "write trip mV", "Iread uA"]
    return table(header, rows)


def summary(values):
    present = [value for value in values if value is not None]
    if len(present) < 2:
        return None
    return statistics.mean(present), statistics.stdev(present), min(present), len(values) - len(present)


def mismatch_table(mismatch_runs):
    rows = []
    for run in mismatch_runs:
        vdd = run.corner.vdd
        sizes = run.cells[0]
        row = [sizes.label]
        for metric in ("read_snm", "write_trip"):
            stats = summary([getattr(result, metric) for result in run.results]) if run.ok else None
            if stats is None:
                row += ["run failed" if not run.ok else "too few"] * 4
                continue
            mean, sigma, lowest, failures = stats
            row += [f"{1000 * mean:.0f}", f"{1000 * sigma:.1f}",
                    f"{1000 * lowest:.0f} ({lowest / vdd:.3f})", str(failures)]
        rows.append(row)
    header = ["PD/AX/PU um", "read mean mV", "read sigma mV", "read min mV", "monostable",
              "write mean mV", "write sigma mV", "write min mV", "no write"]
    return table(header, rows)


def mismatch_passes(run):
    if not run.ok:
        return False
    vdd = run.corner.vdd
    for metric, floor in (("read_snm", READ_FLOOR), ("write_trip", WRITE_FLOOR)):
        values = [getattr(result, metric) for result in run.results]
        if any(value is None or value < floor * vdd for value in values):
            return False
    return True


# study

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=1, help="ngspice processes run at once")
    parser.add_argument("--ramp", type=float, default=RAMP, help="bitline ramp time in seconds")
    arguments = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT must point at the folder that holds ihp-sg13g2")
    pdk_root = Path(os.environ["PDK_ROOT"])
    models = pdk_root / KIT / "libs.tech" / "ngspice" / "models" / "cornerMOSlv.lib"
    if not models.exists():
        sys.exit(f"{models} is missing")
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on PATH")
    BUILD.mkdir(parents=True, exist_ok=True)
    started = time.monotonic()
    waveform = waveforms(arguments.ramp)

    corner_runs = [Run(corner.name, corner, list(CANDIDATES)) for corner in CORNERS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        list(pool.map(lambda run: simulate(run, pdk_root, waveform), corner_runs))
    for run in corner_runs:
        if not run.ok:
            print(f"{run.name}: {run.message}", file=sys.stderr)

    # smallest access width first, then the best of the worst-corner read and write margins
    ranked = [index for index in range(len(CANDIDATES)) if passes(corner_runs, index)]
    ranked.sort(key=lambda index: (CANDIDATES[index].ax, -balance(corner_runs, index)))
    finalists = ranked[:MC_CANDIDATES]

    mismatch_runs = []
    for index in finalists:
        sizes = CANDIDATES[index]
        name = f"mismatch_pd{sizes.pd:.2f}_ax{sizes.ax:.2f}".replace(".", "p")
        mismatch_runs.append(Run(name, MISMATCH, [sizes] * MC_SAMPLES, seed=MC_SEED))
    with ThreadPoolExecutor(arguments.jobs) as pool:
        list(pool.map(lambda run: simulate(run, pdk_root, waveform), mismatch_runs))
    for run in mismatch_runs:
        if not run.ok:
            print(f"{run.name}: {run.message}", file=sys.stderr)

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    spice_cpu = children.ru_utime + children.ru_stime

    print("Candidates, worst corner of each margin as a fraction of VDD\n")
    print(grid_table(corner_runs))

    chosen = next((run for run in mismatch_runs if mismatch_passes(run)), None)
    recommended = CANDIDATES.index(chosen.cells[0]) if chosen else None
    if mismatch_runs:
        print(f"\nMismatch at typical, {MC_SAMPLES} samples each, seed {MC_SEED}\n")
        print(mismatch_table(mismatch_runs))
    if recommended is None:
        print("\nNo candidate meets every floor at every corner and under mismatch.")
    else:
        sizes = CANDIDATES[recommended]
        cap_corner = by_corner(corner_runs, CAPACITANCE_CORNER)
        cap = cap_corner.results[recommended].wordline_cap
        print(f"\nRecommended PD/AX/PU = {sizes.label} um, L = 0.13 um, corners\n")
        print(corner_table(corner_runs, recommended))
        print(f"\nAccess gates of one cell load the wordline with {1e15 * cap:.3f} fF at "
              f"{CAPACITANCE_CORNER}, {1e15 * cap * CELLS_PER_WORDLINE:.1f} fF "
              f"for {CELLS_PER_WORDLINE} cells.")
    own = resource.getrusage(resource.RUSAGE_SELF)
    python_cpu = own.ru_utime + own.ru_stime
    print(f"\nCPU time {spice_cpu:.1f} s in {len(corner_runs) + len(mismatch_runs)} ngspice runs "
          f"and {python_cpu:.1f} s in this script, wall time {time.monotonic() - started:.1f} s.")

    record = {
        "ramp_seconds": arguments.ramp,
        "ngspice_cpu_seconds": spice_cpu,
        "script_cpu_seconds": python_cpu,
        "candidates": [asdict(sizes) for sizes in CANDIDATES],
        "recommended": None if recommended is None else asdict(CANDIDATES[recommended]),
        "runs": [
            {"name": run.name, "corner": asdict(run.corner), "seed": run.seed, "ok": run.ok,
             "message": run.message,
             "cells": [asdict(cell) for cell in run.cells],
             "results": [asdict(result) for result in run.results or []]}
            for run in corner_runs + mismatch_runs
        ],
    }
    (BUILD / "results.json").write_text(json.dumps(record, indent=1))
    failed = [run.name for run in corner_runs + mismatch_runs if not run.ok]
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
