import math
import os
import sys
from pathlib import Path

from . import enable, walk
from .. import render
from ..cells import rowdec64, slice16

SLICE = slice16.NAME
BITS = 2 * rowdec64.BITS
LINES = rowdec64.LINES
# row a + 8b is selected by lines A(a) and B(b), so the rows with b = a select every predecode line once
ROWS = [line + LINES * line for line in range(LINES)]
COLUMNS = slice16.COLUMNS
SLICE_PORTS = slice16.PORTS
# row r of the slice holds this word rotated left by r bits, so every row's word differs from every other's
WORD = 0xA5C3
DRIVER = {"wn": 2, "wp": 4, "l": 0.13}

# one cycle, in ps from its start; the same schedule serves every corner, so it is set by the slow corner
CYCLE_PS = 2800
EDGE_PS = 50
ADDRESS_PS = 300
PRECHARGE_END_PS = 1000
WRITE_START_PS = 1000
ENABLE_PS = 1100
SENSE_PS = 2450
STROBE_PS = 2700
# write enable and sense enable fall in the next cycle, before its precharge starts
RELEASE_PS = 200
STEP_PS = 10
# the bench judges levels at strobes, not edges, so it takes a larger step than the walk's 20 ps; at slow, on the
# extracted block with a schematic slice, a run took 386 CPU s against 617 at 20 ps, with every strobe within 5 mV
# (doc/slice16.rst, Figures)
LARGEST_PS = 50
TAIL_PS = 10
# a sampled output between these fractions of the supply is undecided and counts as a wrong bit
LOW = 0.25
HIGH = 0.75
SAMPLES = "pattern_q.dat"
BITLINES = "pattern_bl.dat"
BITLINE = "xslice.{line}{column}"
# a bit cell's storage nodes in signoff's flat extraction of the slice, under the deck's instance xslice
STORAGE = "xslice.xc{row}_{column}_{node}"
DECK = "pattern.sp"


class PatternError(ValueError):
    pass


def word(slice_row):
    return (WORD << slice_row | WORD >> (COLUMNS - slice_row)) & (2 ** COLUMNS - 1)


def cycles():
    """Every cycle as (kind, slice row): each row written once in order, then read back in the reverse order."""
    order = list(range(len(ROWS)))
    return [("write", row) for row in order] + [("read", row) for row in reversed(order)]


def strobes():
    """(time in ps, slice row, expected word) of every read."""
    return [(index * CYCLE_PS + STROBE_PS, row, word(row))
            for index, (kind, row) in enumerate(cycles()) if kind == "read"]


def stop_ps():
    return len(cycles()) * CYCLE_PS + TAIL_PS


def _pwl(start, changes):
    """A PWL source from a level at time 0 and (time in ps, level) changes, with EDGE_PS edges; levels are 0 or 1."""
    points = [f"0 {'{vdd}' if start else '0'}"]
    level = start
    for time, new in sorted(changes):
        if new == level:
            continue
        if time - EDGE_PS < 0:
            raise PatternError(f"a change at {time} ps leaves no room for its {EDGE_PS} ps edge")
        points.append(f"{time - EDGE_PS}p {'{vdd}' if level else '0'}")
        points.append(f"{time}p {'{vdd}' if new else '0'}")
        level = new
    return " ".join(points)


def initial():
    """[(node, level)] that start every cell of the slice at the complement of the word that it will be written,
    so that a row which is never written reads wrong in every bit; without them the cells of a corner run start
    at their symmetric point of balance, where every cell resolves at once in the first nanosecond."""
    found = []
    for row in range(len(ROWS)):
        for column in range(COLUMNS):
            bit = word(row) >> column & 1
            found.append((STORAGE.format(row=row, column=column, node="q"), 1 - bit))
            found.append((STORAGE.format(row=row, column=column, node="qb"), bit))
    return found


def sources():
    """{source name: PWL text} for the decoder's address and EN drivers (each the complement of its pin), and for
    PCB, WE, SAE and the data pins of the slice."""
    schedule = cycles()
    pins = {f"in{bit}": [] for bit in range(BITS)}
    enable, precharge, write, sense = [], [], [], []
    data = {f"d{column}": [] for column in range(COLUMNS)}
    for index, (kind, row) in enumerate(schedule):
        start = index * CYCLE_PS
        address = ROWS[row]
        for bit in range(BITS):
            pins[f"in{bit}"].append((start + ADDRESS_PS, 1 - (address >> bit & 1)))
        if index:
            enable.append((start, 1))
            precharge.append((start + ADDRESS_PS, 0))
            write.append((start + RELEASE_PS, 0))
            sense.append((start + RELEASE_PS, 0))
        enable.append((start + ENABLE_PS, 0))
        precharge.append((start + PRECHARGE_END_PS, 1))
        if kind == "write":
            write.append((start + WRITE_START_PS, 1))
            for column in range(COLUMNS):
                data[f"d{column}"].append((start + ADDRESS_PS, word(row) >> column & 1))
        else:
            sense.append((start + SENSE_PS, 1))
    first = ROWS[schedule[0][1]]
    found = {name: _pwl(1 - (first >> int(name[2:]) & 1), changes[1:]) for name, changes in pins.items()}
    found["en_in"] = _pwl(1, enable)
    found["pcb"] = _pwl(0, precharge)
    found["we"] = _pwl(0, write)
    found["sae"] = _pwl(0, sense)
    first_word = word(schedule[0][1])
    for column in range(COLUMNS):
        found[f"d{column}"] = _pwl(first_word >> column & 1, data[f"d{column}"][1:])
    return found


def deck(load):
    """The pattern deck, with the wordline load model's text; signoff supplies rowdec64 and slice16."""
    ports = ["0" if port == "VSS" else port.lower() for port in rowdec64.PORTS]
    wired = {f"WL{row}": f"wl{ROWS[row]}" for row in range(len(ROWS))}
    slice_nets = ["0" if port == "VSS" else wired.get(port, port.lower()) for port in SLICE_PORTS]
    loaded = [row for row in range(rowdec64.ROWS) if row not in ROWS]
    return render.render("pattern.sp.j2", decoder=rowdec64.NAME, slice=SLICE, rows=ROWS, ports=ports,
                         slice_nets=slice_nets, loaded=loaded, load=load.strip(), sources=sources(),
                         initial=initial(), bits=BITS,
                         columns=COLUMNS, driver=DRIVER, step=STEP_PS, largest=LARGEST_PS, stop=stop_ps(),
                         samples=SAMPLES, bitlines=BITLINES, bitline=BITLINE)


def write(build="build"):
    build = Path(build)
    load = build / rowdec64.NAME / "benches" / "wlload.spice"
    if not load.exists():
        raise PatternError(f"{load} is missing; make load writes it from the extracted sram6t")
    path = build / rowdec64.NAME / "benches" / DECK
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(deck(load.read_text()))
    return path


def _read(path, names):
    try:
        return walk.read_waves(path, names)
    except walk.WalkError as error:
        raise PatternError(str(error)) from None


def read_samples(path):
    """(times in s, {column: values in V}) of the Q pins, from the deck's wrdata file."""
    waves = _read(path, [f"v(q{column})" for column in range(COLUMNS)])
    return waves["time"], {column: waves[f"v(q{column})"] for column in range(COLUMNS)}


def read_bitlines(path):
    """(times in s, {column: (BL values, BLB values) in V}), from the deck's wrdata file."""
    names = {column: tuple(f"v({BITLINE.format(line=line, column=column)})" for line in ("bl", "blb"))
             for column in range(COLUMNS)}
    waves = _read(path, [name for pair in names.values() for name in pair])
    return waves["time"], {column: (waves[true], waves[complement]) for column, (true, complement) in names.items()}


def split(times, bitlines, expected=None):
    """The least split of a bitline pair as SAE starts to rise in a read, in mV, signed so that a split towards
    the written bit is positive: (mV, slice row, column), the first read and column of them where they tie."""
    least = None
    for at, row, bits in expected or strobes():
        sense = (at - STROBE_PS + SENSE_PS - EDGE_PS) * 1e-12
        for column in range(COLUMNS):
            true, complement = bitlines[column]
            difference = sample(times, true, sense) - sample(times, complement, sense)
            signed = 1e3 * (difference if bits >> column & 1 else -difference)
            if least is None or signed < least[0]:
                least = (signed, row, column)
    return least


def sample(times, values, at):
    """The value at time at by linear interpolation; a time outside the run is a missing strobe."""
    found = enable.value_at(times, values, at)
    if found is None:
        raise PatternError(f"no sample at the strobe of {at * 1e12:.0f} ps: the run covers {times[0] * 1e12:.0f} "
                           f"to {times[-1] * 1e12:.0f} ps")
    return found


def count(times, values, vdd, expected=None):
    """Wrong bits at every strobe: {"bit_errors": total, "rows": {slice row: wrong bits}, "worst": slice row of the
    most wrong bits, the first read of them where rows tie}. An undecided level counts as wrong."""
    if not isinstance(vdd, (int, float)) or not math.isfinite(vdd) or vdd <= 0:
        raise PatternError(f"the supply {vdd!r} is not a positive voltage")
    rows = {}
    for at, row, bits in expected or strobes():
        wrong = 0
        for column in range(COLUMNS):
            level = sample(times, values[column], at * 1e-12)
            if level >= HIGH * vdd:
                read = 1
            elif level <= LOW * vdd:
                read = 0
            else:
                read = None
            wrong += read != (bits >> column & 1)
        rows[row] = rows.get(row, 0) + wrong
    worst = max(rows, key=rows.get)
    return {"bit_errors": sum(rows.values()), "rows": rows, "worst": worst}


def post(folder=None, vdd=None):
    """Figures of one signoff run of the deck, from the sampled outputs and bitlines in its folder."""
    folder = folder or os.environ.get("SIGNOFF_DIR")
    if not folder or not Path(folder).is_dir():
        raise PatternError(f"no run folder ({folder}): SIGNOFF_DIR is not set to one")
    folder = Path(folder)
    if vdd is None:
        text = os.environ.get("SIGNOFF_VDD")
        if text is None:
            raise PatternError("SIGNOFF_VDD is not set")
        try:
            vdd = float(text)
        except ValueError:
            raise PatternError(f"SIGNOFF_VDD {text!r} is not a voltage") from None
    times, values = read_samples(folder / SAMPLES)
    found = count(times, values, vdd)
    times, bitlines = read_bitlines(folder / BITLINES)
    found["split"] = split(times, bitlines)
    return found


def run_post():
    try:
        found = post()
    except PatternError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    worst = found["worst"]
    least, row, column = found["split"]
    print(f"pattern: worst row {ROWS[worst]} (slice row {worst}) with {found['rows'][worst]} of {COLUMNS} bits "
          f"wrong; least bitline split at SAE on row {ROWS[row]}, column {column}")
    print(f"bit_errors = {found['bit_errors']}")
    print(f"read_split_mv = {least:.4f}")
    return 0
