import math

from ..cells import wldrv2
from . import model
from .model import (MARGIN_GUARD_PS, Chain, Design, Stage, area, column, drawn_decoder, evaluate, line_driver,
                    widths,
                    margin_holds,
                    predecode_line, predecode_margin, predecoder_logic, rise_floor, word_rise, word_sizes,
                    word_stages, wordline_elmore)

MOST_STAGES = 10
GRID_UM = 0.05
NAND_UM = wldrv2.Sizes.BOUNDS["nand_wn"]
INVERTER_UM = wldrv2.Sizes.BOUNDS["inv_wn"]
GOLDEN = (math.sqrt(5) - 1) / 2
# the least and most width of one drawn device, um
DRAWN_UM = (0.30, 100.0)
# the area method's moves: every size divided and multiplied by each factor in turn, coarse to fine
AREA_STEPS = (1.5, 1.2, 1.08, 1.03)


class SizingError(ValueError):
    pass


def golden(function, low, high, steps=120):
    """(argument, value) of the least value of a convex function on [low, high]."""
    a, b = low, high
    c, d = b - GOLDEN * (b - a), a + GOLDEN * (b - a)
    fc, fd = function(c), function(d)
    for _ in range(steps):
        if fc <= fd:
            b, d, fd = d, c, fc
            c = b - GOLDEN * (b - a)
            fc = function(c)
        else:
            a, c, fc = c, d, fd
            d = a + GOLDEN * (b - a)
            fd = function(d)
    ends = [(low, function(low)), (high, function(high)), (c, fc), (d, fd)]
    return min(ends, key=lambda pair: pair[1])


class Problem:
    """One decoder and the gate tables of every corner, sized at one corner (the slow one)."""

    def __init__(self, decoder, tables, at="slow", guard=MARGIN_GUARD_PS):
        if at not in tables:
            raise SizingError(f"no gate table of the sizing corner {at}; the corners are {', '.join(tables)}")
        self.decoder, self.tables, self.at, self.guard = decoder, tables, at, guard
        self.table = table = tables[at]
        self.wire = decoder.wire(table.wiring)
        self.load = self.wire["wl_ff"] + self.wire["access_ff"]
        self.logic = {name: predecoder_logic(bits, decoder.rows) for name, bits in decoder.predecoders()}
        self.pin_scale = decoder.pin_ff / max(t.cin("address", "true") for t in tables.values())
        self.cin = self.pin_scale * table.cin("address", "true")
        self.floor = rise_floor(table, self.wire, decoder.rise_ps)
        self.hmax = self.load / (self.floor * table.cin("inverter", "a"))
        if self.hmax <= 1:
            raise SizingError(f"no final inverter holds the far-end rise to {decoder.rise_ps:g} ps at {at}: "
                              f"it would need a fan-out of {self.hmax:.2f} into the row")
        self.word_pin = table.worst("nand2", ["a1", "a2"])

    # averaged logical-effort terms at the sizing corner

    def _gp(self, stage):
        pin = Chain.pin(stage, self.table)
        return self.table.g(stage.gate, pin), self.table.p(stage.gate, pin)

    def _unit(self, stage):
        return self.table.cin(stage.gate, Chain.pin(stage, self.table))

    def predecode_delay(self, name, stages_count, x):
        """Delay of one predecoder chain and its wire, in tau, with equal stage efforts (stages may be real)."""
        stages, drivers = self.logic[name]
        effort, parasitic, branching = 1.0, 0.0, 1.0
        for stage in stages:
            g, p = self._gp(stage)
            effort, parasitic, branching = effort * g, parasitic + p, branching * stage.branch
        p_inv = self.table.p("inverter", "a")
        load, wire = predecode_line(self.wire, name, drivers, x)
        total = effort * branching * load / self.cin
        # the pin fixes the address stage's input, so its column adds a constant effort and its Elmore delay
        column_ff, column_ps = column(self.wire, name, 0.0)
        fixed = self._gp(stages[0])[0] * column_ff / self.cin + column_ps / self.table.tau
        return (stages_count * total ** (1 / stages_count) + parasitic + (stages_count - len(stages)) * p_inv
                + wire / self.table.tau + fixed)

    def word_delay(self, stages_count, x):
        """Delay of the word-driver chain and the wordline, in tau, the final fan-out held by the rise limit."""
        g, p = self.table.g("nand2", self.word_pin), self.table.p("nand2", self.word_pin)
        p_inv = self.table.p("inverter", "a")
        effort = g * self.load / x
        wire = wordline_elmore(self.wire, self.load) / self.table.tau
        parasitic = p + (stages_count - 1) * p_inv
        if effort ** (1 / stages_count) <= self.hmax:
            return stages_count * effort ** (1 / stages_count) + parasitic + wire
        ahead = g * self.load / self.hmax / x
        return (stages_count - 1) * ahead ** (1 / (stages_count - 1)) + self.hmax + parasitic + wire

    # sized chains

    def size(self, stages, first, load, hmax=None):
        """Input capacitances of a chain for speed: equal stage efforts, the last fan-out held to hmax."""
        efforts = [self._gp(stage)[0] * stage.branch for stage in stages]
        efforts[-1] = self._gp(stages[-1])[0]
        total = math.prod(efforts) * load / first
        count = len(stages)
        last = None
        if hmax is not None and total ** (1 / count) > hmax * self._gp(stages[-1])[0]:
            last = load / hmax
            count -= 1
            total = math.prod(efforts[:-1]) * last / first
        caps = [first]
        if count:
            effort = total ** (1 / count)
            for index in range(1, count):
                caps.append(caps[-1] * effort / efforts[index - 1])
        if last is not None:
            caps.append(last)
        return caps

    def scales(self, stages, caps):
        return [cap / self._unit(stage) for stage, cap in zip(stages, caps)]

    def predecoder_counts(self, name):
        """Stage counts that give an active-high predecode line: the logic and an odd number of inverters."""
        logic = len(self.logic[name][0])
        return [count for count in range(logic + 1, MOST_STAGES + 1, 2)]

    def predecoder_stages(self, name, count):
        """The stages of a predecoder chain of `count` stages, its last inverter the line driver of its logic."""
        logic, _ = self.logic[name]
        lines = 2 ** dict(self.decoder.predecoders())[name]
        return (logic + [Stage("inverter", ("a",), count=lines)] * (count - len(logic) - 1)
                + [Stage(line_driver(logic), ("a",), count=lines)])

    def predecoder(self, name, count, x):
        """A predecoder chain of `count` stages sized for its line."""
        stages = self.predecoder_stages(name, count)
        caps = self.size(stages, self.cin, predecode_line(self.wire, name, self.logic[name][1], x)[0])
        return Chain(stages, self.scales(stages, caps))

    def word(self, count, nand_um, inverter_um=None):
        """The word-driver chain from a NAND2 width (Wn = Wp), snapped to what wldrv2 draws. Without an inverter
        width the chain is sized for speed under the rise limit, its last inverter snapped up, and widened in
        grid steps while a slow NAND2 edge still keeps the far-end rise past the limit."""
        stages = word_stages(count, self.decoder.rows)
        table = self.table
        nand_scale = nand_um / (2 * table.unit)
        x = nand_scale * self._unit(stages[0])
        if inverter_um is None:
            caps = self.size(stages, x, self.load, hmax=self.hmax)
            scales = self.scales(stages, caps)
        else:
            scales = [nand_scale, inverter_um / table.unit]
        chain = Chain(stages, scales)
        previous = math.inf
        while True:
            drawn = wldrv2.drawn(word_sizes(scales[0], scales[-1], table.unit))
            scales[0] = (drawn["nand_wn"] + drawn["nand_wp"]) / (4 * table.unit)
            scales[-1] = (drawn["inv_wn"] + drawn["inv_wp"]) / (3 * table.unit)
            if inverter_um is not None:
                return chain
            rise = word_rise(chain, self.decoder, table)
            if rise <= self.decoder.rise_ps:
                return chain
            if rise >= previous:
                raise SizingError(f"no final inverter holds the far-end rise behind a NAND2 of {nand_um:g} um")
            previous = rise
            scales[-1] = (drawn["inv_wn"] + GRID_UM) / table.unit

    def design(self, method, counts, word_count, nand_um, inverter_um=None):
        return self._around(method, counts, self.word(word_count, nand_um, inverter_um))

    def fastest(self, method, word_count, nand_um, inverter_um=None):
        """The design with this word driver whose predecoders each take their fastest stage count."""
        word = self.word(word_count, nand_um, inverter_um)
        x = word.caps(self.table)[0]
        counts = {name: min(self.predecoder_counts(name), key=lambda n: self.predecode_delay(name, n, x))
                  for name in self.logic}
        return self._around(method, counts, word)

    def _around(self, method, counts, word):
        """A design of a word-driver chain and predecoders of the given stage counts sized for its load. Predecoders
        of the same gates are drawn at one size, the larger of each stage, as rowdec64 draws them."""
        x = word.caps(self.table)[0]
        chains = {name: self.predecoder(name, counts[name], x) for name in self.logic}
        gates = {tuple(stage.gate for stage in chain.stages) for chain in chains.values()}
        if len(gates) == 1:
            scales = [max(values) for values in zip(*(chain.scales for chain in chains.values()))]
            chains = {name: Chain(chain.stages, list(scales)) for name, chain in chains.items()}
        return Design(method, chains, word)

    def check(self, design):
        return evaluate(design, self.decoder, self.table)

    def holds_margin(self, design):
        """True if the predecode race margin holds the guard at every corner in both field orders. A decoder whose
        predecoders have more than one NAND stage has no margin figure, and is not held to one."""
        for table in self.tables.values():
            margin = predecode_margin(design, self.decoder, table)
            if margin is not None and not margin_holds(margin, self.guard):
                return False
        return True

    def accepts(self, design):
        """True if the sizing meets the delay target and the rise limit at the sizing corner, and the race margin's
        guard at every corner. A sizing that passes on the decoder's wires is judged again on the wires of the
        block that it draws."""
        if not self._accepts(design):
            return False
        own = drawn_decoder(design, self.decoder, self.table)
        if own is self.decoder:
            return True
        return Problem(own, self.tables, self.at, self.guard)._accepts(design)

    def _accepts(self, design):
        found = self.check(design)
        return (found["path_ps"] <= self.decoder.target_ps and found["rise_ps"] <= self.decoder.rise_ps
                and self.holds_margin(design))


def nand_widths():
    """The NAND2 widths that OPT and the other scans try: the grid from the least to the largest that the leaf
    draws within its most."""
    low, high = NAND_UM[0], model._most_drawn("nand")
    steps = math.floor((high - low) / GRID_UM + 1e-9)
    return [round(low + step * GRID_UM, 3) for step in range(steps + 1)]


def lower_bound(problem):
    """LB: real stage counts and a real word-driver input, the last fan-out held by the rise limit."""
    table = problem.table
    lows = {name: len(problem.logic[name][0]) for name in problem.logic}

    def delay(log_x):
        x = math.exp(log_x)
        pre = max(golden(lambda n: problem.predecode_delay(name, n, x), lows[name], MOST_STAGES)[1]
                  for name in problem.logic)
        return pre + golden(lambda n: problem.word_delay(n, x), 2, MOST_STAGES)[1]

    log_x, value = golden(delay, math.log(1e-3), math.log(1e6), steps=160)
    x = math.exp(log_x)
    counts = {name: golden(lambda n: problem.predecode_delay(name, n, x), lows[name], MOST_STAGES)[0]
              for name in problem.logic}
    word_count = golden(lambda n: problem.word_delay(n, x), 2, MOST_STAGES)[0]
    return {"method": "LB", "n1": counts, "n2": word_count, "x_ff": x, "average_ps": value * table.tau,
            "nand_um": x / problem._unit(Stage("nand2", ("a1", "a2"))) * 2 * table.unit}


def fastest_of(problem, method, widths, word_counts=range(2, MOST_STAGES + 1, 2)):
    """The least delay D over the even word-driver stage counts and the NAND2 widths given, of the sizings that
    hold the race margin's guard; the first of equals."""
    # the reason of the last failure, at the widest NAND2 of the largest stage count
    best, failed, built = None, None, False
    for word_count in word_counts:
        for nand_um in widths:
            try:
                design = problem.fastest(method, word_count, nand_um)
            except ValueError as error:
                failed = str(error)
                continue
            built = True
            found = problem.check(design)
            # the margin, the costlier figure, is taken only of a sizing that would be the best
            if (best is None or found["average_ps"] < best[1]["average_ps"]) and problem.holds_margin(design):
                best = (design, found)
    if best is None and not built:
        raise SizingError(f"no drawable word driver of {'/'.join(str(count) for count in word_counts)} stages for "
                          f"{method}: {failed}")
    if best is None:
        raise SizingError(f"no drawable word driver for {method} holds the race margin's guard of "
                          f"{problem.guard:g} ps")
    return best[0]


def optimum(problem):
    """OPT: every integer stage count, the word-driver input over every drawable NAND2 width."""
    return fastest_of(problem, "OPT", nand_widths())


def nearest_width(um):
    low, high = NAND_UM
    return min(max(round(um / 0.005) * 0.005, low), high)


def heuristic_one(problem, bound):
    """H1: the word-driver input of LB, both chains then sized as buffer chains for their own loads."""
    return fastest_of(problem, "H1", [round(nearest_width(bound["nand_um"]), 3)])


def heuristic_two(problem, bound):
    """H2: n2 of LB rounded to an even count, the word-driver input from a fan-out of four (the last held by the
    rise limit), and the predecoders sized for that load."""
    word_count = max(2, 2 * round(bound["n2"] / 2))
    last = min(4.0, problem.hmax)
    g = problem.table.g("nand2", problem.word_pin)
    x = g * problem.load / last / 4 ** (word_count - 1)
    nand_um = round(nearest_width(x / problem._unit(Stage("nand2", ("a1", "a2"))) * 2 * problem.table.unit), 3)
    design = problem.fastest("H2", word_count, nand_um)
    if not problem.holds_margin(design):
        raise SizingError(f"H2's sizing does not hold the race margin's guard of {problem.guard:g} ps")
    return design


def trade(problem, start):
    """The trade curve: the word-driver input of a sizing reduced in grid steps, both chains re-sized for speed;
    a point that misses the race margin's guard is left out."""
    word_count = start.n2
    top = (start.word.scales[0] * 4 * problem.table.unit) / 2
    points = []
    for nand_um in reversed([width for width in nand_widths() if width <= top + 1e-9]):
        try:
            design = problem.fastest("trade", word_count, nand_um)
        except ValueError:
            break
        if problem.holds_margin(design):
            points.append(design)
    return points


class Sizing:
    """Every size of a sizing as the area method searches it: the stage scales of each set of predecoders that
    are drawn alike (the address stage's scale is its input, held to the pin's most), and the word driver's
    NAND2 and final inverter widths in um. The stage counts stay those of the sizing that the search starts
    from."""

    def __init__(self, problem, counts):
        self.problem, self.counts = problem, dict(counts)
        groups = {}
        for name in problem.logic:
            stages = problem.predecoder_stages(name, counts[name])
            groups.setdefault(tuple(stage.gate for stage in stages), []).append(name)
        self.groups = [(names, problem.predecoder_stages(names[0], counts[names[0]])) for names in groups.values()]
        bounds = []
        for _, stages in self.groups:
            for index, stage in enumerate(stages):
                n, p, _ = widths(stage.gate, 1.0, problem.table.unit)
                low, high = (DRAWN_UM[0] / min(n, p), DRAWN_UM[1] / max(n, p))
                if index == 0:
                    high = min(high, problem.pin_scale)
                bounds.append((low, high))
        self.bounds = bounds + [NAND_UM, INVERTER_UM]

    def point(self, design):
        """The sizes of a design as a point of the search."""
        values = []
        for names, _ in self.groups:
            values += [max(stage) for stage in zip(*(design.predecoders[name].scales for name in names))]
        table = self.problem.table
        return self.snap(values + [design.word.scales[0] * 2 * table.unit, design.word.scales[-1] * table.unit])

    def snap(self, values):
        """A point within the bounds, the word driver's widths on the 5 nm grid."""
        clamped = [min(max(value, low), high) for value, (low, high) in zip(values, self.bounds)]
        return tuple(clamped[:-2]) + (nearest_width(clamped[-2]), round(min(max(
            round(clamped[-1] / 0.005) * 0.005, INVERTER_UM[0]), INVERTER_UM[1]), 3))

    def design(self, point, method="area"):
        word = self.problem.word(2, point[-2], point[-1])
        chains, index = {}, 0
        for names, stages in self.groups:
            scales = list(point[index:index + len(stages)])
            index += len(stages)
            for name in names:
                chains[name] = Chain(self.problem.predecoder_stages(name, self.counts[name]), list(scales))
        return Design(method, chains, word)


def judge(problem, design):
    """The drawn area of a sizing that meets the delay target and the rise limit at the sizing corner and the
    race margin's guard at every corner, on the decoder's wires and on those of its own block; None otherwise.
    The cheap figures go first, the block's frame last."""
    found = problem.check(design)
    if found["path_ps"] > problem.decoder.target_ps or found["rise_ps"] > problem.decoder.rise_ps:
        return None
    if not problem.holds_margin(design):
        return None
    own = drawn_decoder(design, problem.decoder, problem.table)
    # the area of the block that the sizing draws, whose EN stage drives the EN net of that block
    size = area(design, own, problem.table)["total_um2"]
    if size is None:
        return None
    if own is not problem.decoder and not Problem(own, problem.tables, problem.at, problem.guard)._accepts(design):
        return None
    return size


def smallest(problem, start=None):
    """The area method: the least drawn area that meets the delay target and the rise limit at the sizing corner
    and the race margin's guard at every corner, over every size at once (each predecoder stage with the
    address stage's input up to the pin's most, the word driver's NAND2 and its final inverter).

    A local search from a sizing that meets them (OPT without one given): each size in turn, and each pair of
    sizes with one smaller and the other larger, moved by each of AREA_STEPS from coarse to fine, taking the
    move of least area while one is found. Of equal areas the larger final inverter is kept. The word driver
    keeps two stages, the only leaf that the generator draws, so a start of more stages gives way to the
    fastest two-stage sizing, and the predecoders' stage counts stay those of the start."""
    if start is None or start.n2 != 2:
        start = fastest_of(problem, "area", nand_widths(), word_counts=(2,))
    space = Sizing(problem, start.n1)
    current = space.point(start)
    seen = {}

    def measure(point):
        if point not in seen:
            try:
                seen[point] = judge(problem, space.design(point))
            except ValueError:
                seen[point] = None
        return seen[point]

    current_area = measure(current)
    if current_area is None:
        raise SizingError(f"no drawable sizing meets {problem.decoder.target_ps:g} ps at {problem.at}: the "
                          f"sizing that the area method starts from misses it")
    count = len(current)
    for step in AREA_STEPS:
        while True:
            moves = []
            for one in range(count):
                smaller = list(current)
                smaller[one] /= step
                moves.append(smaller)
                for other in range(count):
                    if other != one:
                        traded = list(smaller)
                        traded[other] *= step
                        moves.append(traded)
            best = None
            for move in moves:
                point = space.snap(move)
                if point == current:
                    continue
                size = measure(point)
                if size is not None and size < current_area - 1e-9:
                    best = prefer((size, point[-1], point), best)
            if best is None:
                break
            current_area, _, current = best
    return space.design(current)


def prefer(candidate, best):
    """The better of two (area, final inverter scale, design) entries: the smaller area, and of equal areas the
    larger final inverter, which keeps more rise margin."""
    if best is None:
        return candidate
    if candidate[0] < best[0] - 1e-9:
        return candidate
    if abs(candidate[0] - best[0]) <= 1e-9 and candidate[1] > best[1]:
        return candidate
    return best
