import dataclasses
import functools
import json
import math
from dataclasses import dataclass
from pathlib import Path

from ..cells import rowdec64, sram6t, wldrv2
from . import wires
from .gates import EDGES, PINS, SHAPES, SLOPE_GATES, GatesError

# the kit's wiring corners as the decoder's wire figures name them; best case is taken at typical
WIRINGS = {"typical": "typical", "wcs": "worst", "bcs": "typical"}
WORD_PINS = ("a1", "a2")
# the word driver's gates as measured again at pre_layout=1
HEAVY = {"nand2": "nand2_heavy", "inverter": "inverter_heavy"}
ROUTE_UM = 20.0
ENABLE_UM = 20.0
FO4 = 4
# EN is static while the addresses change, so its second inverter drives the EN inputs at this fan-out
ENABLE_FANOUT = 4
# the least predecode race margin that a sizing must hold at every corner in both field orders, ps
MARGIN_GUARD_PS = 20.0
# the line driver of a one-NAND predecoder, skewed with its NAND so that an old line falls before a new one rises
LINE_DRIVER = "inverter_skewed"


def predecode_nand(inputs):
    """The skewed NAND of a one-NAND predecoder of this many inputs."""
    return f"nand{inputs}_skewed"


def line_driver(logic):
    """The gate that drives a predecoder's line: the skewed driver behind the one skewed NAND of a one-NAND
    predecoder (its logic stages from predecoder_logic), and a plain inverter behind two NAND stages."""
    return LINE_DRIVER if len(logic) == 2 else "inverter"


class Table:
    """One corner's gate fits, as `rowdec characterise` wrote them."""

    def __init__(self, data, source="gate table"):
        self.source = source
        where = ""
        try:
            corner = data["corner"]
            self.name = str(corner["name"])
            self.vdd = _number(corner["vdd"], "vdd", positive=True)
            self.wiring = WIRINGS[corner["res"]]
            if WIRINGS[corner["cap"]] != self.wiring:
                raise GatesError(f"res {corner['res']} and cap {corner['cap']} name different wirings")
            self.tau = _number(data["tau_ps"], "tau_ps", positive=True)
            self.unit = _number(data["unit_um"], "unit_um", positive=True)
            self.gates = {}
            where = ""
            for gate, pins in PINS.items():
                for pin in pins:
                    where = f" of gate {gate} pin {pin}"
                    entry = data["gates"][gate][pin]
                    checked = {"cin_ff": _number(entry["cin_ff"], "cin_ff", positive=True),
                               "g": _number(entry["g"], "g", positive=True), "p": _number(entry["p"], "p")}
                    for edge in EDGES:
                        fits = entry[edge]
                        checked[edge] = {
                            "slope": _number(fits["slope_ps"], "slope_ps", positive=True),
                            "intercept": _number(fits["intercept_ps"], "intercept_ps"),
                            "t_slope": _number(fits["transition"]["slope_ps"], "transition slope_ps", positive=True),
                            "t_intercept": _number(fits["transition"]["intercept_ps"], "transition intercept_ps")}
                    if gate in SLOPE_GATES:
                        checked["input_slope"] = {
                            edge: {kind: {key: _number(entry["input_slope"][edge][kind][key], f"input_slope {key}")
                                          for key in ("intercept_ps", "fanout_ps", "input")}
                                   for kind in ("transition", "delay")} for edge in EDGES}
                    self.gates[gate, pin] = checked
        except GatesError as error:
            raise GatesError(f"{source}: {error}{where}") from None
        except (KeyError, TypeError) as error:
            raise GatesError(f"{source}: missing or malformed entry {error}{where}") from None

    @classmethod
    def read(cls, path, corner=None):
        path = Path(path)
        try:
            data = json.loads(path.read_text())
        except FileNotFoundError:
            raise GatesError(f"no gate table {path}: run `rowdec characterise --corner {path.stem}`") from None
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise GatesError(f"{path} is not a gate table: {error}") from None
        if not isinstance(data, dict):
            raise GatesError(f"{path} is not a gate table")
        table = cls(data, source=str(path))
        if corner is not None and table.name != corner:
            raise GatesError(f"{path} holds corner {table.name}, not {corner}")
        return table

    def g(self, gate, pin):
        return self.gates[gate, pin]["g"]

    def p(self, gate, pin):
        return self.gates[gate, pin]["p"]

    def cin(self, gate, pin):
        """Input capacitance of the unit gate on this pin, fF."""
        return self.gates[gate, pin]["cin_ff"]

    def delay(self, gate, pin, edge, fanout):
        fits = self.gates[gate, pin][edge]
        return fits["slope"] * fanout + fits["intercept"]

    def transition(self, gate, pin, edge, fanout):
        fits = self.gates[gate, pin][edge]
        return fits["t_slope"] * fanout + fits["t_intercept"]

    def stage(self, gate, pin, edge, fanout, excess=0.0):
        """(delay, output transition) of a stage whose input edge is `excess` ps slower than that of a copy of
        itself at the same fan-out; only the inverters carry the correction."""
        delay, transition = self.delay(gate, pin, edge, fanout), self.transition(gate, pin, edge, fanout)
        if excess and "input_slope" in self.gates[gate, pin]:
            slope = self.gates[gate, pin]["input_slope"][edge]
            delay += slope["delay"]["input"] * excess
            transition += slope["transition"]["input"] * excess
        return delay, transition

    def worst(self, gate, pins):
        """The slowest of the pins at a fan-out of four, edges averaged; the first listed of equals."""
        return max(pins, key=lambda pin: (FO4 * self.g(gate, pin) + self.p(gate, pin), -pins.index(pin)))


def _number(value, name, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise GatesError(f"{name} is not a finite number: {value!r}")
    if positive and value <= 0:
        raise GatesError(f"{name} must be positive, not {value!r}")
    return float(value)


def tables(build, names):
    return {name: Table.read(Path(build) / "gates" / f"{name}.json", corner=name) for name in names}


@dataclass(frozen=True)
class Decoder:
    """What the decoder drives: rows, cells a row, and the wire figures of each wiring (typical, worst)."""

    rows: int = 64
    cells: int = 64
    pitch_um: float = sram6t.frame()["height"] / 1000
    wl_ohm: tuple = (1.99, 2.45)
    wl_ff: tuple = (1.278, 1.409)
    # access gates of one cell on the extracted netlist's basis and on the heavier one (pre_layout=1)
    access_ff: tuple = (0.410, 0.529)
    pd_ohm_um: tuple = (0.440, 0.515)
    pd_ff_um: tuple = (0.496, 0.550)
    route_um: float = ROUTE_UM
    # the EN column from the EN stage to the last NAND4 that it enables, a Metal2 track like the predecode lines
    enable_um: float = ENABLE_UM
    pin_ff: float = 35.0
    # the drawn wires of the block at each wiring (wires.drawn), where the generator draws the decoder; without
    # them the predecode lines take the per-um figures over the column and the route, and no other wire is seen
    drawn: dict = None
    # the plan's target at the sizing corner (Budgets: Delay, design review E1): 700 ps less a guard; the guard's
    # tie to the model's measured error comes with the model of every drawn wire
    target_ps: float = 665.0
    rise_ps: float = 176.0

    def __post_init__(self):
        if not (isinstance(self.rows, int) and self.rows >= 8 and self.rows & (self.rows - 1) == 0):
            raise ValueError(f"rows must be a power of two of 8 or more, not {self.rows}")
        if not (isinstance(self.cells, int) and self.cells >= 1):
            raise ValueError(f"cells must be a whole number of 1 or more, not {self.cells}")
        for name in ("wl_ohm", "wl_ff", "pd_ohm_um", "pd_ff_um", "access_ff"):
            pair = getattr(self, name)
            if len(pair) != 2 or not all(math.isfinite(v) and v >= 0 for v in pair):
                raise ValueError(f"{name} must be two figures of 0 or more, not {pair}")
        for name in ("pitch_um", "pin_ff", "target_ps", "rise_ps"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be positive, not {value}")
        for name in ("route_um", "enable_um"):
            value = getattr(self, name)
            if not (math.isfinite(value) and value >= 0):
                raise ValueError(f"{name} must be 0 or more, not {value}")
        if self.drawn is not None:
            _check_drawn(self.drawn, [name for name, _ in self.predecoders()])

    @property
    def bits(self):
        return self.rows.bit_length() - 1

    def wire(self, wiring):
        """Totals of one wiring: the wordline's R (ohm) and C (fF) over the row with the exit's C, the exit's R,
        per predecoder its line and its address net of most C, the EN net, and the access gates of a row on both
        device bases."""
        index = 0 if wiring == "typical" else 1
        found = {"wl_ohm": self.wl_ohm[index] * self.cells, "wl_ff": self.wl_ff[index] * self.cells,
                 "access_ff": self.access_ff[0] * self.cells, "access_heavy_ff": self.access_ff[1] * self.cells}
        drawn = None if self.drawn is None else self.drawn[wiring]
        if drawn is None:
            length = self.rows * self.pitch_um + self.route_um
            line = {"c_ff": self.pd_ff_um[index] * length, "r_ohm": self.pd_ohm_um[index] * length}
            found["line"] = {name: line for name, _ in self.predecoders()}
            found["address"] = {name: {"c_ff": 0.0, "couple_ff": 0.0, "r_ohm": 0.0} for name, _ in self.predecoders()}
            found["en_ohm"] = self.pd_ohm_um[index] * self.enable_um
            found["en_ff"] = self.pd_ff_um[index] * self.enable_um
            found["exit_ohm"] = 0.0
        else:
            found["line"], found["address"] = drawn["line"], drawn["address"]
            found["en_ohm"], found["en_ff"] = drawn["enable"]["r_ohm"], drawn["enable"]["c_ff"]
            found["exit_ohm"] = drawn["exit"]["r_ohm"]
            found["wl_ff"] += drawn["exit"]["c_ff"]
        return found

    def predecoders(self):
        """(name, address bits) of the two predecoders, the larger first."""
        return [("A", (self.bits + 1) // 2), ("B", self.bits // 2)]


def _check_drawn(drawn, names):
    for wiring in ("typical", "worst"):
        try:
            one = drawn[wiring]
            figures = [one["address"][name] for name in names] + [one["line"][name] for name in names]
            figures += [one["enable"], one["exit"]]
            values = [figure[key] for figure in figures for key in ("c_ff", "r_ohm")]
            values += [one["address"][name]["couple_ff"] for name in names]
        except (KeyError, TypeError) as error:
            raise ValueError(f"the drawn wires lack {error} of the {wiring} wiring") from None
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value >= 0 for value in values):
            raise ValueError(f"the drawn wires of the {wiring} wiring hold a figure that is not 0 or more")


def wordline_elmore(wire, load):
    """Elmore delay in ps of the wordline from its driver: the exit's R into the whole row and the row's own R
    into half of it."""
    return (wire["exit_ohm"] + wire["wl_ohm"] / 2) * load * 1e-3


def column(wire, name, gates_ff):
    """An address net of a predecoder: the C that its driver sees, coupling counted twice because every
    neighbouring column switches the other way in the worst change, and its Elmore delay in ps into the NAND
    inputs that it carries."""
    net = wire["address"][name]
    load = net["c_ff"] + net["couple_ff"]
    return load, net["r_ohm"] * (load / 2 + gates_ff) * 1e-3


def moving_column(wire, name, net, changed, new, gates_ff, late):
    """An address net in one transition of its field, as column() gives it: each neighbour's coupling counted
    twice where it switches the other way, not at all where it switches the same way and once where it is static.
    The other field's nets, whose transition is not known here, count twice on a late edge and not at all on an
    early one. Without the nets' own figures, the field's net of most C at twice its coupling."""
    nets = wire["address"][name].get("nets")
    if not nets:
        return column(wire, name, gates_ff)
    one = nets[net]
    field = name.lower()
    rising = (new >> int(net[2:]) & 1) == (net[1] == "t")
    load = one["c_ff"]
    for other, ff in one["couples"].items():
        if other[0] == field:
            bit = int(other[2:])
            if bit not in changed:
                continue
            load += ff if ((new >> bit & 1) == (other[1] == "t")) != rising else -ff
        elif other != "enable":
            load += ff if late else -ff
    return load, one["r_ohm"] * (load / 2 + gates_ff) * 1e-3


@dataclass(frozen=True)
class Stage:
    gate: str
    pins: tuple
    branch: float = 1.0
    # gates of this stage in the decoder, for the area and energy
    count: int = 1


def predecoder_logic(bits, rows):
    """The logic stages of a predecoder of `bits` address bits and EN, and the word drivers on each line.

    Up to three bits the gate is one skewed NAND with EN on the input nearest ground, and the chain's last
    inverter is the skewed line driver. A wider predecoder ANDs two groups of inputs, each a NAND and an
    inverter, in a NAND2; the path through the group with EN is taken, and the other group's gates are drawn at
    the same sizes."""
    inputs = bits + 1
    lines = 2 ** bits
    if inputs <= 4:
        nand = predecode_nand(inputs)
        return [Stage("address", PINS["address"], branch=2 ** (bits - 1), count=bits),
                Stage(nand, PINS[nand][1:], count=lines)], rows // lines
    first = (inputs + 1) // 2
    second = inputs - first
    first_bits = first - 1
    return [Stage("address", PINS["address"], branch=2 ** (first_bits - 1), count=bits),
            Stage(f"nand{first}", PINS[f"nand{first}"][1:], count=2 ** first_bits + 2 ** second),
            Stage("inverter", ("a",), branch=2 ** second, count=2 ** first_bits + 2 ** second),
            Stage("nand2", WORD_PINS, count=lines)], rows // lines


@dataclass
class Chain:
    """Stages and their scales (multiples of the unit gate)."""

    stages: list
    scales: list

    def caps(self, table):
        return [scale * table.cin(stage.gate, self.pin(stage, table)) for stage, scale in zip(self.stages, self.scales)]

    @staticmethod
    def pin(stage, table):
        return table.worst(stage.gate, list(stage.pins))


@dataclass
class Design:
    """A sizing: the chain of each predecoder and the word-driver chain."""

    method: str
    predecoders: dict
    word: Chain

    @property
    def n1(self):
        return {name: len(chain.stages) for name, chain in self.predecoders.items()}

    @property
    def n2(self):
        return len(self.word.stages)


def word_stages(n2, rows):
    return [Stage("nand2", WORD_PINS, count=rows)] + [Stage("inverter", ("a",), count=rows)] * (n2 - 1)


def far_rise(table, wire, last_scale, basis="inverter_heavy", excess=0.0):
    """Far-end 10 to 90 % rise of the wordline: the final inverter's rising transition into the whole row, and
    the wire's own Elmore delay counted as a single pole of 2.2 RC. The heavier basis takes the inverter and
    the access gates at pre_layout=1. `excess` is how much slower the inverter's input falls than in a chain
    of its own copies."""
    load = wire["wl_ff"] + wire["access_heavy_ff" if basis == "inverter_heavy" else "access_ff"]
    _, near = table.stage(basis, "a", "rise", load / (last_scale * table.cin(basis, "a")), excess)
    return near + 2.2 * wordline_elmore(wire, load)


def rise_floor(table, wire, limit):
    """The least scale of the final inverter whose far-end rise on the heavier basis meets the limit."""
    load = wire["wl_ff"] + wire["access_heavy_ff"]
    fits = table.gates["inverter_heavy", "a"]["rise"]
    fanout = (limit - 2.2 * wordline_elmore(wire, load) - fits["t_intercept"]) / fits["t_slope"]
    if fanout <= 0:
        return math.inf
    return load / fanout / table.cin("inverter_heavy", "a")


def _chain(stages, caps, load, table, first=None):
    """Averaged and edge-followed delay of a sized chain, the capacitance of each output node, the fan-outs,
    and how much slower than self-loaded the last stage's input edge is. `first` is the wire on the first stage's
    output, a function of the gate C that it carries giving its C and its Elmore delay."""
    total_avg = total_path = 0.0
    nodes, outs = [], []
    before = None
    excess = 0.0
    for index, (stage, cap) in enumerate(zip(stages, caps)):
        following = caps[index + 1] * stage.branch if index + 1 < len(caps) else load
        if index == 0 and first is not None and len(caps) > 1:
            wire_ff, wire_ps = first(following)
            following += wire_ff
            total_avg += wire_ps
            total_path += wire_ps
        fanout = following / cap
        pin = Chain.pin(stage, table)
        total_avg += (table.g(stage.gate, pin) * fanout + table.p(stage.gate, pin)) * table.tau
        edge = "rise" if (len(stages) - 1 - index) % 2 == 0 else "fall"
        other = "fall" if edge == "rise" else "rise"
        pins = stage.pins if stage.gate == "address" else (pin,)
        if before is not None:
            excess = before - table.transition(stage.gate, pin, other, fanout)
        delay, before = max(table.stage(stage.gate, p, edge, fanout, excess) for p in pins)
        total_path += delay
        parasitic = table.p(stage.gate, pin) / table.g(stage.gate, pin) * cap
        nodes.append(following + parasitic)
        outs.append(fanout)
    return total_avg, total_path, nodes, outs, excess


def predecode_line(wire, name, drivers, word_ff):
    """A predecode line's load in fF, its wire and the word-driver inputs on it, and the wire's Elmore delay in
    ps."""
    line = wire["line"][name]
    return line["c_ff"] + drivers * word_ff, line["r_ohm"] * (line["c_ff"] / 2 + drivers * word_ff) * 1e-3


def evaluate(design, decoder, table):
    """Delay, rise and energy of a sizing at one corner.

    `average` is the delay D of the sizing methods in ps, edges averaged; `path` follows the edges of the
    selected wordline rising, the slower address copy and NAND input taken at each stage."""
    wire = decoder.wire(table.wiring)
    word_caps = design.word.caps(table)
    x = word_caps[0]
    average, path, energy_ff, fanouts = {}, {}, 0.0, {}
    pin_word = Chain.pin(design.word.stages[0], table)

    worst_pre = None
    for name, bits in decoder.predecoders():
        stages, drivers = predecoder_logic(bits, decoder.rows)
        pre = design.predecoders[name]
        caps = pre.caps(table)
        line, wire_delay = predecode_line(wire, name, drivers, x)
        avg, edge_path, nodes, outs, _ = _chain(pre.stages, caps, line, table,
                                                first=lambda gates, name=name: column(wire, name, gates))
        average[name], path[name] = avg + wire_delay, edge_path + wire_delay
        fanouts[name] = outs

        # one address-stage output rises for each bit that changes, half of them on average, and every other node
        # of the predecoder chain rises once in an access (in the new line's chain or in the old one's)
        energy_ff += bits / 2 * nodes[0] + sum(nodes[1:])
        if worst_pre is None or path[name] > path[worst_pre]:
            worst_pre = name

    row = wire["wl_ff"] + wire["access_ff"]
    avg, edge_path, nodes, outs, excess = _chain(design.word.stages, word_caps, row, table)
    wl_delay = wordline_elmore(wire, row)
    fanouts["word"] = outs
    energy_ff += sum(nodes)
    return {"average_ps": max(average.values()) + avg + wl_delay, "path_ps": path[worst_pre] + edge_path + wl_delay,
            "margin": predecode_margin(design, decoder, table),
            "rise_ps": word_rise(design.word, decoder, table),
            "rise_extracted_ps": far_rise(table, wire, design.word.scales[-1], basis="inverter", excess=excess),
            "energy_pj": energy(energy_ff, table.vdd), "enable_ps": enable_path(design, decoder, table),
            "fanouts": fanouts, "word_pin": pin_word, "predecoder_ps": path}


def field_edges(chain, name, bits, drivers, wire, word_ff, table):
    """{(old, new): (fall, rise)} of one predecoder's field over every transition between two of its values: the
    50 % fall of the old line and the 50 % rise of the new one in ps from the address pins, edges followed.

    Bit k enters the NAND on input a(k+2). The old line falls once the first of its changed inputs falls and the
    NAND's output rises; the new line rises once the last of its changed inputs rises and the NAND's output
    falls. A predecoder of more than one NAND stage or of more than one inverter has no such figure here."""
    if [stage.gate for stage in chain.stages] != ["address", predecode_nand(bits + 1), LINE_DRIVER]:
        return None
    address, nand, driver = chain.stages
    caps = chain.caps(table)
    load, wire_ps = predecode_line(wire, name, drivers, word_ff)
    gates = caps[1] * address.branch
    fanouts = (None, caps[2] / caps[1], load / caps[2])

    def copy(bit, polarity, edge, changed, new):
        """50 % time of an address net at its farthest tap in one transition of the field."""
        net = f"{name.lower()}{'t' if polarity == 'true' else 'c'}{bit}"
        column_ff, column_ps = moving_column(wire, name, net, changed, new, gates, late=edge == "fall")
        return table.delay("address", polarity, edge, (gates + column_ff) / caps[0]) + column_ps

    def through(bit, edge):
        """Delay from the address copy's edge on bit k's NAND input to the line's edge at the driver."""
        pin = f"a{bit + 2}"
        out = "rise" if edge == "fall" else "fall"
        delay, transition = table.stage(nand.gate, pin, out, fanouts[1])
        excess = transition - table.transition(driver.gate, "a", out, fanouts[2])
        return delay + table.stage(driver.gate, "a", edge, fanouts[2], excess)[0]

    # the NAND and the driver behind an input do not depend on the transition
    behind = {(bit, edge): through(bit, edge) for bit in range(bits) for edge in ("fall", "rise")}
    found = {}
    for old in range(2 ** bits):
        for new in range(2 ** bits):
            if old == new:
                continue
            changed = [bit for bit in range(bits) if (old ^ new) >> bit & 1]
            fall = min(copy(bit, "true" if old >> bit & 1 else "complement", "fall", changed, new)
                       + behind[bit, "fall"] for bit in changed)
            rise = max(copy(bit, "true" if new >> bit & 1 else "complement", "rise", changed, new)
                       + behind[bit, "rise"] for bit in changed)
            found[old, new] = (fall + wire_ps, rise + wire_ps)
    return found


def predecode_margin(design, decoder, table):
    """The race margin of the predecoders at one corner, in both field orders: the earliest rise of a new line in
    one field less the latest fall of an old line in the other, over every pair of their transitions, with the
    pair that sets it. A negative margin lets an unselected row see both of its lines high. None where a
    predecoder has more than one NAND stage."""
    wire = decoder.wire(table.wiring)
    word_ff = design.word.caps(table)[0]
    edges = {}
    for name, bits in decoder.predecoders():
        drivers = decoder.rows // 2 ** bits
        edges[name] = field_edges(design.predecoders[name], name, bits, drivers, wire, word_ff, table)
        if edges[name] is None:
            return None
    found = {}
    for late, early in (("A", "B"), ("B", "A")):
        fall = max(sorted(edges[late]), key=lambda pair: edges[late][pair][0])
        rise = min(sorted(edges[early]), key=lambda pair: edges[early][pair][1])
        found[f"{late}_late"] = {"margin_ps": edges[early][rise][1] - edges[late][fall][0],
                                 "late": list(fall), "fall_ps": edges[late][fall][0],
                                 "early": list(rise), "rise_ps": edges[early][rise][1]}
    return found


def margin_holds(margin, guard=MARGIN_GUARD_PS):
    """True if a corner's race margin holds the guard in both field orders; a corner without a margin figure does
    not."""
    if margin is None:
        return False
    return all(margin[order]["margin_ps"] >= guard for order in ("A_late", "B_late"))


def heavy_excess(word, table, load):
    """How much slower the final inverter's input falls than in a chain of its own copies, on the heavier basis:
    the stage ahead of it and the inverter at pre_layout=1."""
    ahead = word.stages[-2]
    name = HEAVY[ahead.gate]
    pin = Chain.pin(Stage(name, ahead.pins), table)
    last_cap = word.scales[-1] * table.cin("inverter_heavy", "a")
    fanout = last_cap / (word.scales[-2] * table.cin(name, pin))
    return table.transition(name, pin, "fall", fanout) - table.transition("inverter_heavy", "a", "fall",
                                                                            load / last_cap)


def word_rise(word, decoder, table):
    """Far-end rise of a word-driver chain on the heavier basis."""
    wire = decoder.wire(table.wiring)
    load = wire["wl_ff"] + wire["access_heavy_ff"]
    return far_rise(table, wire, word.scales[-1], excess=heavy_excess(word, table, load))


def energy(rising_ff, vdd):
    """Energy drawn from VDD in pJ by the capacitance that rises in one access; a falling node draws nothing."""
    return rising_ff * vdd ** 2 * 1e-3


def _grid_up(um):
    return math.ceil(round(um * 1000, 6) / 5) * 5 / 1000


def _grid_down(um):
    return math.floor(round(um * 1000, 6) / 5) * 5 / 1000


def word_sizes(nand, inverter, unit):
    """The wldrv2 sizes that a NAND2 and a final inverter of these scales ask for, on the 5 nm grid and rounded
    up, and clamped to what wldrv2 draws: the only place where the sizing clamps the word driver. A size that
    asks for more than the leaf's most takes the largest that it draws within it, and one under the least takes
    the least."""
    nand_w = _drawable("nand", _grid_up(2 * unit * nand))
    inv_wn = _drawable("inv", _grid_up(unit * inverter))
    return wldrv2.Sizes(nand_wn=nand_w, nand_wp=nand_w, inv_wn=inv_wn, inv_wp=_grid_up(2 * inv_wn))


# the p to n width ratio of each word-driver stage as the sizing asks for it
WORD_RATIO = {"nand": 1, "inv": 2}


def _drawable(device, um):
    """An n width of the leaf's NAND2 or inverter, its p at the stage's ratio, clamped to the bounds of both: up
    to the least, and down to the largest that wldrv2 draws within the most."""
    low = max(wldrv2.Sizes.BOUNDS[f"{device}_wn"][0], wldrv2.Sizes.BOUNDS[f"{device}_wp"][0] / WORD_RATIO[device])
    return min(max(um, _grid_up(low)), _most_drawn(device))


@functools.lru_cache(maxsize=None)
def _most_drawn(device):
    """The largest n width on the 5 nm grid whose stage, its p at the stage's ratio, wldrv2 draws within the most
    of both; a larger finger count draws up to a grid step a finger past the width asked."""
    ratio = WORD_RATIO[device]
    n_most, p_most = (wldrv2.Sizes.BOUNDS[f"{device}_w{polarity}"][1] for polarity in "np")
    um = _grid_down(min(n_most, p_most / ratio))
    while um > 0:
        drawn = wldrv2.drawn(dataclasses.replace(wldrv2.Sizes(), **{f"{device}_wn": um,
                                                                    f"{device}_wp": _grid_up(ratio * um)}))
        if drawn[f"{device}_wn"] <= n_most + 1e-9 and drawn[f"{device}_wp"] <= p_most + 1e-9:
            return um
        um = _grid_down(um - 0.005)
    raise ValueError(f"wldrv2 draws no {device} within its most")


def drawable(design, table):
    """True if wldrv2 draws the word driver: two stages within its bounds."""
    if design.n2 != 2:
        return False
    try:
        word_sizes(*design.word.scales, table.unit)
    except ValueError:
        return False
    return True


def density():
    """Area of the default leaf per um of device width, um: the estimate for predecoders that no generator draws."""
    sizes = wldrv2.Sizes()
    f = wldrv2.frame(sizes)
    drawn = wldrv2.drawn(sizes)
    widths = 2 * (2 * drawn["nand_wn"] + 2 * drawn["nand_wp"] + drawn["inv_wn"] + drawn["inv_wp"])
    return f["width"] / 1000 * 2 * f["pitch"] / 1000 / widths


def widths(gate, scale, unit):
    """(Wn, Wp) of one device pair of the gate in um, and the count of pairs: a NAND's inputs, or the address
    stage's two inverters and transmission gate, each of the inverter's widths."""
    if gate == "address":
        return unit * scale, 2 * unit * scale, 3
    inputs, n, p, _ = SHAPES[gate]
    return n * unit * scale, p * unit * scale, inputs


def gate_width(gate, scale, unit):
    """Total device width of one gate at a scale, um."""
    n, p, pairs = widths(gate, scale, unit)
    return pairs * (n + p)


def enable_load(design, decoder, table):
    """What the EN stage drives, fF: the EN inputs of every predecoder gate and the EN column."""
    load = decoder.wire(table.wiring)["en_ff"]
    for name, bits in decoder.predecoders():
        stage = predecoder_logic(bits, decoder.rows)[0][1]
        scale = design.predecoders[name].scales[1]
        load += stage.count * scale * table.cin(stage.gate, PINS[stage.gate][0])
    return load


def enable_scale(design, decoder, table):
    """The EN stage's second inverter: its load at ENABLE_FANOUT."""
    return enable_load(design, decoder, table) / ENABLE_FANOUT / table.cin("inverter", "a")


def _follow(steps, table):
    """Delay in ps through (gate, pin, output edge, fan-out) steps, each input edge taken from the step ahead."""
    total, before = 0.0, None
    for gate, pin, edge, fanout in steps:
        other = "fall" if edge == "rise" else "rise"
        excess = 0.0 if before is None else before - table.transition(gate, pin, other, fanout)
        delay, before = table.stage(gate, pin, edge, fanout, excess)
        total += delay
    return total


def _edges(count, final):
    """Output edges of a chain of inverting stages whose last output makes the final edge."""
    other = "fall" if final == "rise" else "rise"
    return [final if (count - 1 - index) % 2 == 0 else other for index in range(count)]


def enable_path(design, decoder, table):
    """{"rise": ps, "fall": ps} from EN to the far end of the selected wordline through the slower predecoder."""
    paths = enable_paths(design, decoder, table)
    return {edge: max(found[edge] for found in paths.values()) for edge in ("rise", "fall")}


def enable_paths(design, decoder, table):
    """{predecoder: {"rise": ps, "fall": ps}} from EN to the far end of the selected wordline, edges followed. The EN
    stage's first inverter is the address stage's input inverter, and EN enters the first NAND of each predecoder
    on its first input."""
    wire = decoder.wire(table.wiring)
    unit_cin = table.cin("inverter", "a")
    first = max(chain.scales[0] for chain in design.predecoders.values()) * unit_cin
    second = enable_scale(design, decoder, table) * unit_cin
    load = enable_load(design, decoder, table)
    en_wire = wire["en_ohm"] * (load - wire["en_ff"] / 2) * 1e-3
    word_caps = design.word.caps(table)
    row = wire["wl_ff"] + wire["access_ff"]
    word = [(stage.gate, Chain.pin(stage, table), cap, following)
            for stage, cap, following in zip(design.word.stages, word_caps, word_caps[1:] + [row])]
    found = {}
    for final in ("rise", "fall"):
        for name, bits in decoder.predecoders():
            chain = design.predecoders[name]
            caps = chain.caps(table)
            line, line_wire = predecode_line(wire, name, decoder.rows // 2 ** bits, word_caps[0])
            stages = chain.stages[1:]
            pins = [PINS[stages[0].gate][0]] + [Chain.pin(stage, table) for stage in stages[1:]]
            inputs = [chain.scales[1] * table.cin(stages[0].gate, pins[0])] + caps[2:]
            loads = [cap * stage.branch for cap, stage in zip(caps[2:], stages)] + [line]
            steps = [("inverter", "a", first, second), ("inverter", "a", second, load)]
            steps += [(stage.gate, pin, cap, following)
                      for stage, pin, cap, following in zip(stages, pins, inputs, loads)] + word
            edges = _edges(len(steps), final)
            delay = _follow([(gate, pin, edge, following / cap)
                             for (gate, pin, cap, following), edge in zip(steps, edges)], table)
            delay += en_wire + line_wire + wordline_elmore(wire, row)
            found.setdefault(name, {})[final] = delay
    return found


def block_sizes(design, decoder, table):
    """The sizes of rowdec64 for a sizing, on the 5 nm grid and rounded up, or None where the block generator
    can't draw it: 64 rows, two predecoders of an address stage, a NAND4 and one driver, and a drawable word
    driver."""
    gates = ["address", predecode_nand(4), LINE_DRIVER]
    if decoder.rows != rowdec64.ROWS or not drawable(design, table):
        return None
    chains = list(design.predecoders.values())
    if any([stage.gate for stage in chain.stages] != gates for chain in chains):
        return None
    values = {}
    for index, (gate, name) in enumerate(zip(gates, ("address", "nand", "driver"))):
        wn, wp, _ = widths(gate, max(chain.scales[index] for chain in chains), table.unit)
        # the address stage's scale is the pin's most, so it rounds down
        grid = _grid_down if gate == "address" else _grid_up
        values[f"{name}_wn"], values[f"{name}_wp"] = grid(wn), grid(wp)
    wn, wp, _ = widths("inverter", enable_scale(design, decoder, table), table.unit)
    values["enable_wn"], values["enable_wp"] = _grid_up(wn), _grid_up(wp)
    word = word_sizes(*design.word.scales, table.unit)
    values.update(word_nand_wn=word.nand_wn, word_nand_wp=word.nand_wp, word_inv_wn=word.inv_wn,
                  word_inv_wp=word.inv_wp)
    try:
        return rowdec64.Sizes.of(values)
    except ValueError:
        return None


def drawn_decoder(design, decoder, table):
    """The decoder with the wires of the block that this sizing draws, where it takes drawn wires and the generator
    draws the sizing; otherwise the decoder as it is."""
    if decoder.drawn is None:
        return decoder
    sizes = block_sizes(design, decoder, table)
    if sizes is None:
        return decoder
    return dataclasses.replace(decoder, drawn={wiring: wires.drawn(sizes, wiring) for wiring in wires.STYLES})


def area(design, decoder, table):
    """Area in um2. Where the block generator draws the sizing, the outline of rowdec64 from its frame; otherwise
    the word-driver column from the wldrv2 frame and the predecoders at the default leaf's area per um of device
    width, which is an estimate."""
    sizes = block_sizes(design, decoder, table)
    if sizes is not None:
        try:
            f = rowdec64.frame(sizes)
        except ValueError:
            f = None
        if f is not None:
            leaf = f["leaf"]
            word = decoder.rows // 2 * f["width"] / 1000 * 2 * leaf["pitch"] / 1000
            return {"word_um2": word, "predecoders_um2": f["area_um2"] - word, "total_um2": f["area_um2"],
                    "leaf_width_um": leaf["width"] / 1000, "width_um": f["width"] / 1000,
                    "height_um": f["height"] / 1000, "route_um": f["route"] / 1000,
                    "enable_um": rowdec64.column_um(f)[("EN",)], "set_by": leaf["set_by"],
                    "basis": "generator",
                    "wldrv2": wldrv2.drawn(sizes.leaf), "rowdec64": dataclasses.asdict(sizes)}
    predecoders = 0.0
    for chain in design.predecoders.values():
        for stage, scale in zip(chain.stages, chain.scales):
            predecoders += stage.count * gate_width(stage.gate, scale, table.unit)
    predecoders *= density()
    if not drawable(design, table) or decoder.rows == rowdec64.ROWS:
        return {"word_um2": None, "predecoders_um2": predecoders, "total_um2": None, "basis": "estimate"}
    sizes = word_sizes(*design.word.scales, table.unit)
    f = wldrv2.frame(sizes)
    word = decoder.rows // 2 * f["width"] / 1000 * 2 * f["pitch"] / 1000
    return {"word_um2": word, "predecoders_um2": predecoders, "total_um2": word + predecoders,
            "leaf_width_um": f["width"] / 1000, "set_by": f["set_by"], "basis": "estimate",
            "wldrv2": wldrv2.drawn(sizes)}
