import argparse
import datetime
import json
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import jinja2

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(ROOT))

from rowdec.benches import walk
from rowdec.sizing import gates

BUILD = ROOT / "build" / "studies" / "pattern_budget"
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
NETLIST = ROOT / "build" / "extracted" / "rowdec64.spice"
CELL = ROOT / "build" / "extracted" / "sram6t.spice"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
GENERATOR = "studies/pattern_budget/run.py"

VALUES = 2 ** walk.FIELD
COLUMNS = 16
SLICE_ROWS = 16
# row a + 8 b takes pa(a) and pb(b); each diagonal selects every predecode line once
DIAGONAL = [a + VALUES * a for a in range(VALUES)]
ANTIDIAGONAL = [a + VALUES * (VALUES - 1 - a) for a in range(VALUES)]
BENCHES = {"pattern16": DIAGONAL + ANTIDIAGONAL, "pattern8": DIAGONAL, "walk": []}
# the walk bench takes the addresses of pattern8 with every row on wlload
ADDRESSES_OF = {"pattern16": "pattern16", "pattern8": "pattern8", "walk": "pattern8"}

# wordline Metal1 over one cell, typical wiring as in wlload
WIRE_OHMS = 2.0
# a bitline carries the rows that the stand-in leaves out and a Metal2 run to the column periphery; one absent
# row is the extracted cell's 0.39 fF of bitline wire and the drain of its off access device
ABSENT_ROW_FARADS = 0.6e-15
PERIPHERY_FARADS = 1.5e-15
PRECHARGE = "2u"
WORD = 0xA5C3

# one pattern run writes and then reads every slice row
BUDGET_CPU_S = 1.8 * 60
STATISTICS = ("Circuit Equations", "Circuit total non-zeroes", "Transient timepoints", "Accepted timepoints",
              "Rejected timepoints", "Transient iterations", "Total analysis time (seconds)",
              "Transient load time", "Transient factor time", "Transient solve time", "Netlist loading time")

_templates = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


class StudyError(ValueError):
    pass


@dataclass(frozen=True)
class Job:
    corner: gates.Corner
    bench: str
    settle: bool

    @property
    def folder(self):
        return BUILD / self.corner.name / self.bench / ("settle" if self.settle else "accesses")


def covered(rows):
    """Raise unless every predecode line selects one of rows."""
    lines = {("a", row % VALUES) for row in rows} | {("b", row // VALUES) for row in rows}
    if len(lines) != 2 * VALUES:
        missing = sorted(f"p{field}{value}" for field in "ab" for value in range(VALUES)
                         if (field, value) not in lines)
        raise StudyError(f"rows {rows} leave {', '.join(missing)} without a row")


def addresses(bench):
    """The settling address, the last row, then one access to every row in turn."""
    rows = BENCHES[ADDRESSES_OF[bench]]
    return [rows[-1]] + rows


def words(count):
    """Distinct words, one a row: the base word rotated by the row's place."""
    found = [(WORD << n | WORD >> (COLUMNS - n)) & (2 ** COLUMNS - 1) for n in range(count)]
    if len(set(found)) != count:
        raise StudyError(f"word {WORD:#06x} gives {len(set(found))} distinct rotations, not {count}")
    return found


def header(corner):
    res = corner.res if corner.res != "typical" else "typ"
    cap = corner.cap if corner.cap != "typical" else "typ"
    return "\n".join([f"* {corner.name}",
                      f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}",
                      f".lib {MODELS}/cornerRES.lib res_{res}",
                      f".lib {MODELS}/cornerCAP.lib cap_{cap}",
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ""])


def cells(rows):
    return [(row, column) for row in rows for column in range(COLUMNS)]


def vectors(rows):
    bitlines = [f"v({line}{column})" for column in range(COLUMNS) for line in ("bl", "blb")] if rows else []
    stored = [f"v(xc{row}_{column}.q)" for row, column in cells(rows)]
    return walk.vectors() + bitlines + stored


def deck(job):
    rows = BENCHES[job.bench]
    walked = addresses(job.bench)[:1] if job.settle else addresses(job.bench)
    each = walk.period_ps(walk.predicted(ROOT / walk.SIZING, job.corner.name))
    vdd = job.corner.vdd
    stored = {row: [(f"{vdd:g}", "0") if word >> column & 1 else ("0", f"{vdd:g}") for column in range(COLUMNS)]
              for row, word in zip(rows, words(len(rows)))}
    bitline = (SLICE_ROWS - len(rows)) * ABSENT_ROW_FARADS + PERIPHERY_FARADS
    # the run ends half a largest step past the last window; ending on the 20 ps grid of the accepted points left
    # ngspice 45 a last step of 2.5e-23 s at slow, which aborted one run and repeated the last point of another
    stop = walk.SETTLE_PS + (len(walked) - 1) * each + walk.LARGEST_PS // 2
    job.folder.mkdir(parents=True, exist_ok=True)
    (job.folder / "header.spice").write_text(header(job.corner))
    text = _templates.get_template("pattern.sp.j2").render(
        title=job.bench + (" settling" if job.settle else ""), corner=job.corner.name,
        header=job.folder / "header.spice", netlist=NETLIST, cell=CELL, load=(ROOT / walk.LOAD).read_text(),
        options=walk.OPTIONS, vdd=f"{vdd:g}", bits=walk.BITS, decoded=walk.ROWS, rows=rows, columns=COLUMNS,
        wire_ohms=f"{WIRE_OHMS:g}", precharge=PRECHARGE, bitline=f"{bitline * 1e15:g}f", stored=stored,
        sources=walk.sources(walked, each, vdd), step=f"{walk.STEP_PS}p",
        stop=f"{stop}p", largest=f"{walk.LARGEST_PS}p", waves="waves.txt",
        vectors=vectors(rows))
    return text, walked, each


def simulate(text, folder):
    """Run one deck in batch ngspice in folder: CPU seconds of that process alone, its statistics and its
    largest resident size in MB."""
    init = KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.exists():
        raise StudyError(f"no {init}: set PDK_ROOT to the folder that holds ihp-sg13g2")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent), OMP_NUM_THREADS="1")

    # the child is reaped with wait4 so that its CPU time is its own when two runs overlap
    with open(folder / "deck.log", "w") as log:
        try:
            process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                       stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=environment)
        except FileNotFoundError:
            raise StudyError("ngspice is not on the PATH") from None
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "deck.log").read_text()
    for line in output.splitlines():
        if line.lower().startswith("error") or "timestep too small" in line.lower():
            raise StudyError(f"ngspice: {line.strip()} (in {folder}/deck.log)")
    if process.returncode:
        raise StudyError(f"ngspice ended with {process.returncode} in {folder}; see deck.log")

    statistics = {}
    for name in STATISTICS:
        found = re.search(rf"^{re.escape(name)} = (\S+)", output, re.MULTILINE)
        if not found:
            raise StudyError(f"{folder}/deck.log holds no '{name}'")
        statistics[name] = float(found.group(1))
    return usage.ru_utime + usage.ru_stime, statistics, usage.ru_maxrss / 1024


def check(job, walked, each):
    """The run's accesses, raising where a selected row missed its crossings or a cell lost its word."""
    rows = BENCHES[job.bench]
    vdd = job.corner.vdd
    waves = walk.read_waves(job.folder / "waves.txt", vectors(rows))
    found = {}
    if not job.settle:
        results, notes = walk.measure(waves, walk.steps(walked, each), vdd, each)
        if notes:
            raise StudyError(f"{job.bench} at {job.corner.name}: " + "; ".join(notes))
        found = {"delay_worst_ps": walk.worst(results, "delay_ps")["delay_ps"],
                 "rise_worst_ps": walk.worst(results, "rise_ps")["rise_ps"],
                 "glitch_peak_mv": walk.worst(results, "glitch_mv")["glitch_mv"]}

    # a stored 1 is q above VDD/2, and every cell must hold its word from the first sample to the last
    word = dict(zip(rows, words(len(rows))))
    flipped = [f"{row}/{column}" for row, column in cells(rows)
               if any((level > vdd / 2) != bool(word[row] >> column & 1)
                      for level in (waves[f"v(xc{row}_{column}.q)"][0], waves[f"v(xc{row}_{column}.q)"][-1]))]
    if flipped:
        raise StudyError(f"{job.bench} at {job.corner.name}: cells {', '.join(flipped[:8])} lost their words")
    if rows:
        found["bitline_low_v"] = min(min(waves[f"v({line}{column})"]) for column in range(COLUMNS)
                                     for line in ("bl", "blb"))
    return found


def one(job):
    text, walked, each = deck(job)
    seconds, statistics, resident = simulate(text, job.folder)
    result = {"cpu_s": seconds, "resident_mb": resident, "statistics": statistics, "period_ps": each,
              "accesses": len(walked) - 1, "addresses": walked, **check(job, walked, each)}
    (job.folder / "run.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def stamp(argv):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True)
    return {"command": " ".join(["python3", GENERATOR, *argv]), "date": datetime.date.today().isoformat(),
            "commit": commit.stdout.strip() or "unknown",
            "tree": "with uncommitted changes" if dirty.stdout.strip() else "clean"}


def figures(accesses, settle):
    """Cost of one access, of a simulated ns of accesses and of settling with start-up, from a run of accesses
    and a run of settling only."""
    count = accesses["accesses"]
    access = (accesses["cpu_s"] - settle["cpu_s"]) / count
    if access <= 0:
        raise StudyError(f"the accesses took {accesses['cpu_s']:.1f} CPU s, not more than settling's "
                         f"{settle['cpu_s']:.1f}")
    points = accesses["statistics"]["Accepted timepoints"] - settle["statistics"]["Accepted timepoints"]
    return {"access_cpu_s": access, "access_cpu_s_per_ns": access / (accesses["period_ps"] / 1000),
            "settle_cpu_s": settle["cpu_s"], "points_per_access": points / count}


def budget(measured, corner):
    """One pattern run at a corner, settling then a write and a read of every slice row, at 16 columns; and the
    columns that fit the budget, with the cost taken as linear in columns from the walk bench (no column) to the
    pattern bench (16)."""
    found = {}
    empty = measured.get((corner, "walk"))
    for bench in ("pattern8", "pattern16"):
        if (corner, bench) not in measured:
            continue
        count = 2 * len(BENCHES[bench])
        full = measured[(corner, bench)]["settle_cpu_s"] + count * measured[(corner, bench)]["access_cpu_s"]
        entry = {"accesses": count, "cpu_s": full, "columns": None}
        if empty:
            bare = empty["settle_cpu_s"] + count * empty["access_cpu_s"]
            column = (full - bare) / COLUMNS
            entry.update(bare_cpu_s=bare, column_cpu_s=column)
            if column > 0:
                entry["columns"] = max(0, math.floor((BUDGET_CPU_S - bare) / column))
        found[bench] = entry
    return found


def report():
    """Every result on disk, so that runs of other benches or corners count too, and the budget from them."""
    measured, stamps = {}, {}
    print(f"{'corner':8s} {'bench':9s} {'acc':>3s} {'period':>6s} {'total s':>7s} {'settle s':>8s} "
          f"{'access s':>8s} {'s/ns':>5s} {'equations':>9s} {'pts/acc':>7s} {'delay ps':>8s} {'MB':>5s}")
    for path in sorted(BUILD.glob("*/*/result.json")):
        result = json.loads(path.read_text())
        accesses = result["accesses"]
        cost = figures(accesses, result["settle"])
        measured[(result["corner"], result["bench"])] = cost
        print(f"{result['corner']:8s} {result['bench']:9s} {accesses['accesses']:3d} {accesses['period_ps']:6d} "
              f"{accesses['cpu_s']:7.1f} {cost['settle_cpu_s']:8.1f} {cost['access_cpu_s']:8.1f} "
              f"{cost['access_cpu_s_per_ns']:5.1f} {accesses['statistics']['Circuit Equations']:9.0f} "
              f"{cost['points_per_access']:7.0f} {accesses['delay_worst_ps']:8.1f} {accesses['resident_mb']:5.0f}")
        stamps[path.parent.relative_to(BUILD).as_posix()] = result["run"]
    for run in {json.dumps(value, sort_keys=True) for value in stamps.values()}:
        run = json.loads(run)
        print(f"run: {run['command']}, {run['date']}, commit {run['commit']} {run['tree']}")

    found = {corner: budget(measured, corner) for corner in sorted({corner for corner, _ in measured})}
    for corner, estimates in found.items():
        for bench, estimate in estimates.items():
            line = (f"{corner} {bench}: one pattern run of {estimate['accesses']} accesses at {COLUMNS} columns "
                    f"{estimate['cpu_s'] / 60:.1f} CPU min against {BUDGET_CPU_S / 60:g}")
            if "bare_cpu_s" in estimate:
                line += (f"; without columns {estimate['bare_cpu_s'] / 60:.1f}, "
                         f"{estimate['column_cpu_s']:.1f} CPU s a column, ")
                line += ("no column estimate" if estimate["columns"] is None
                         else f"{estimate['columns']} columns fit")
            print(line)
    (BUILD / "summary.json").write_text(json.dumps({"runs": stamps, "budget": found}, indent=1) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU cost of an access on the extracted rowdec64 with slice rows")
    parser.add_argument("--corners", nargs="+", default=["slow", "typical"])
    parser.add_argument("--benches", nargs="+", choices=list(BENCHES), default=list(BENCHES))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--report", action="store_true", help="only the table and budget of the results on disk")
    args = parser.parse_args(argv)
    if args.report:
        report()
        return 0
    when = stamp(sys.argv[1:] if argv is None else argv)
    for name in ("pattern8", "pattern16"):
        covered(BENCHES[name])
    for path in (NETLIST, CELL, ROOT / walk.LOAD, ROOT / walk.SIZING):
        if not path.exists():
            raise StudyError(f"no {path.relative_to(ROOT)}; run make and signoff extract first")
    corners = [gates.corner_named(LIMITS, name) for name in args.corners]

    # the longest runs go first, and a failed run stops only its own bench
    jobs = [Job(corner, bench, settle) for settle in (False, True) for bench in BENCHES if bench in args.benches
            for corner in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(one, job) for job in jobs}
    failed = []
    for corner in corners:
        for bench in args.benches:
            pair = [futures[Job(corner, bench, settle)] for settle in (False, True)]
            if errors := [str(future.exception()) for future in pair if future.exception()]:
                failed += errors
                continue
            accesses, settle = (future.result() for future in pair)
            figures(accesses, settle)
            result = {"corner": corner.name, "bench": bench, "rows": BENCHES[bench], "columns": COLUMNS,
                      "run": when, "accesses": accesses, "settle": settle}
            (BUILD / corner.name / bench / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    report()
    if failed:
        raise StudyError("; ".join(failed))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (StudyError, walk.WalkError, gates.GatesError) as error:
        print(f"pattern_budget: {error}", file=sys.stderr)
        sys.exit(1)
