import argparse
import dataclasses
import hashlib
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "worst_transition"))
sys.path.insert(0, str(HERE))

import bench
import hand
import nets
from bench import ROOT, walk
from rowdec.sizing import gates, model

BUILD = ROOT / "build" / "studies" / "model_gap"
GENERATOR = "studies/model_gap/run.py"
CHANGE = (31, 32)
CORNERS = ("typical", "slow")
# the kit's section names of the limits' wiring keys
SECTIONS = {"typical": "typ"}
FIELDS = {"a": 0, "b": walk.FIELD}
ADDRESS = [f"{field}{polarity}{bit}" for field in "ab" for polarity in "tc" for bit in range(walk.FIELD)]
# the wiring taken away step by step from signoff's extraction, each step on top of the ones before
STEPS = [("supply", "supply rails"), ("columns", "address columns and lanes"), ("enable", "EN column and lanes"),
         ("tracks", "predecode runs, tracks and bars"), ("exits", "wordline exits"),
         ("local", "gate outputs, stacks and pins")]
STAGES = [("address", "address stage"), ("column", "address column and lane"), ("nand4", "predecode NAND4"),
          ("driver", "predecode driver"), ("line", "predecode wire"), ("other", "wait for the other line"),
          ("nand2", "word-driver NAND2"), ("inverter", "final inverter"), ("wordline", "wordline")]


def lines_of(row):
    """The two predecode lines of a row, as (field, value)."""
    return [(field, row >> shift & 2 ** walk.FIELD - 1) for field, shift in FIELDS.items()]


def inputs(field, value):
    """The address nets on a predecode line's NAND4, bit 0 first."""
    return [f"{field}{'t' if value >> bit & 1 else 'c'}{bit}" for bit in range(walk.FIELD)]


def leaf(row):
    return f"xl{row // 2}_y{row % 2}"


def schematic_probes(row):
    """{probe: node of the deck} on the schematic, where every net is one node."""
    found = {}
    for field, value in lines_of(row):
        for name in inputs(field, value):
            found[f"{name}.near"] = found[f"{name}.tap"] = f"xdut.{name}"
        found[f"z{field}.out"] = f"xdut.xp{field}{value}.z"
        found[f"p{field}.near"] = found[f"p{field}.far"] = f"xdut.p{field}{value}"
    found["nand2.out"] = f"xdut.xl{row // 2}.y{row % 2}"
    found["wl.near"] = found["wl.pin"] = f"wl{row}"
    found["wl.far"] = f"far{row}"
    return found


def extracted_probes(netlist, row):
    """{probe: node of the deck} on an extracted netlist: each address net near its driver and at the tap that gates
    the selected line's NAND4, each NAND4 output at its driver's gate, each line at its driver and at the piece
    that gates the selected row, the NAND2 output at the final inverter's gate and the wordline at its driver."""
    found = {}

    def far_and_near(name, driven):
        sources = nets.channel_pieces(netlist, name)
        far, _ = nets.farthest(netlist, name, sources, nets.gate_pieces(netlist, name, driven))
        return far, nets.nearest_source(netlist, name, sources, far)

    for field, value in lines_of(row):
        nand = f"xp{field}{value}_z"
        line = f"p{field}{value}"
        for name in inputs(field, value):
            found[f"{name}.tap"], found[f"{name}.near"] = far_and_near(name, nand)
        found[f"z{field}.out"], _ = far_and_near(nand, line)
        found[f"p{field}.far"], found[f"p{field}.near"] = far_and_near(line, leaf(row))
    found["nand2.out"], _ = far_and_near(leaf(row), f"WL{row}")
    wordline = f"WL{row}"
    if wordline not in nets.pieces(netlist, wordline):
        raise nets.NetError(f"the port {wordline} is no node of its net")
    found["wl.near"] = nets.nearest_source(netlist, wordline, nets.channel_pieces(netlist, wordline), wordline)
    # a net whose pieces are joined into its port is the bench's own node of that port
    ports = netlist.head.split()[2:]
    found = {probe: (node if node in ports else f"xdut.{node}").lower() for probe, node in found.items()}
    found["wl.pin"], found["wl.far"] = f"wl{row}", f"far{row}"
    return found


def variants(extracted):
    """(name, netlist) of signoff's extraction, of the extraction without its signal coupling, and of each step that
    takes wiring away from it, the last also on the gate tables' diffusion."""
    netlist = nets.read(extracted.read_text(), str(extracted))
    found = [("extracted", netlist), ("grounded", nets.grounded(netlist))]
    netlist = nets.merged(netlist, nets.SUPPLIES)
    found.append(("supply", netlist))
    netlist = nets.bare(netlist, ADDRESS)
    found.append(("columns", netlist))
    netlist = nets.bare(netlist, ["enable"])
    found.append(("enable", netlist))
    netlist = nets.bare(netlist, bench.LINES)
    found.append(("tracks", netlist))
    netlist = nets.bare(netlist, [f"WL{row}" for row in range(walk.ROWS)])
    found.append(("exits", netlist))
    netlist = nets.bare(netlist, nets.nets_of(netlist) - set(nets.SUPPLIES))
    found.append(("local", netlist))
    found.append(("tables", nets.auto_diffusion(netlist)))
    return found


def header(corner_name, extracted):
    """Models, temperature and supply of a corner; an extracted netlist also takes the corner's res and cap
    sections, as signoff's header does, though the block holds no kit resistor or capacitor."""
    corner = gates.corner_named(bench.LIMITS, corner_name)
    lines = [f"* {corner_name}, {'extracted' if extracted else 'schematic'}",
             f".lib {bench.models() / 'cornerMOSlv.lib'} mos_{corner.process}"]
    if extracted:
        lines += [f".lib {bench.models() / 'cornerRES.lib'} res_{SECTIONS.get(corner.res, corner.res)}",
                  f".lib {bench.models() / 'cornerCAP.lib'} cap_{SECTIONS.get(corner.cap, corner.cap)}"]
    return "\n".join(lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", ".option seed=1", ""])


def simulate(job):
    """One run of the change on one netlist: the probes' 50 % times and transitions from the first address pin."""
    corner_name, name, netlist_path, probes, period, folder, reuse = job
    corner = gates.corner_named(bench.LIMITS, corner_name)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner_name, name not in ("schematic", "schematic_basis")))
    text, label = bench.load(False)
    extra = sorted({f"v({node})" for node in probes.values()} - set(walk.vectors()))
    deck = walk.deck(list(CHANGE), period, corner.name, corner.vdd, str(folder / "header.spice"), str(netlist_path),
                     text, title=f"model gap, {name}", extra=extra)
    inputs_sha = hashlib.sha256((deck + Path(netlist_path).read_text() + text).encode()).hexdigest()
    kept = folder / "result.json"
    if reuse and kept.exists():
        found = json.loads(kept.read_text())
        if found.get("inputs_sha") == inputs_sha:
            return found
    seconds = walk.simulate(deck, folder)
    waves = walk.read_waves(folder / "walk.txt", walk.vectors(extra))
    step = walk.steps(list(CHANGE), period)[0]
    triggers = [walk.either(waves["time"], waves[f"v(a{bit})"], corner.vdd / 2, step.start, step.stop)
                for bit in step.pins]
    if None in triggers:
        raise walk.WalkError(f"{name} at {corner_name}: an address pin did not switch")
    trigger = min(triggers)
    pin = triggers.index(trigger)
    found = {"pin": {"at_ps": 0.0, "transition_ps": transition(waves, f"v(a{step.pins[pin]})", corner.vdd, step)}}
    for probe, node in probes.items():
        at = walk.either(waves["time"], waves[f"v({node})"], corner.vdd / 2, step.start, step.stop)
        if at is None:
            raise walk.WalkError(f"{name} at {corner_name}: {probe} ({node}) never crossed 50 % in the change")
        found[probe] = {"node": node, "at_ps": (at - trigger) / walk.PICO,
                        "transition_ps": transition(waves, f"v({node})", corner.vdd, step)}
    result = {"corner": corner_name, "name": name, "cpu_s": seconds, "probes": found, "load": label,
              "inputs_sha": inputs_sha}
    kept.write_text(json.dumps(result, indent=1) + "\n")
    return result


def transition(waves, vector, vdd, step):
    """10 to 90 % time of a node's one edge in the step, in ps, rising or falling."""
    times, values = waves["time"], waves[vector]
    rising = float(numpy.interp(step.stop, times, values)) > float(numpy.interp(step.start, times, values))
    low, high = (0.1 * vdd, 0.9 * vdd) if rising else (0.9 * vdd, 0.1 * vdd)
    first = walk.crossing(times, values, low, step.start, step.stop, rising)
    last = walk.crossing(times, values, high, first, step.stop, rising) if first is not None else None
    if last is None:
        raise walk.WalkError(f"{vector} has no full 10 to 90 % edge in the change")
    return (last - first) / walk.PICO


def path(probes, row):
    """The critical path of a run to the selected row: the later of its two lines, and that line's latest address
    input at its tap."""
    field, value = max(lines_of(row), key=lambda line: probes[f"p{line[0]}.far"]["at_ps"])
    return {"line": f"p{field}{value}", "field": field, "value": value,
            "address": last_input(probes, field, value)}


def last_input(probes, field, value):
    return max(inputs(field, value), key=lambda name: probes[f"{name}.tap"]["at_ps"])


def stage_nodes(probes, row, field):
    """The nodes that bound each stage along one predecoder's line in a run: its latest address input, and at the
    NAND2 the later of the row's two lines, so that a stage never holds a wait for another input."""
    value = dict(lines_of(row))[field]
    last = last_input(probes, field, value)
    later = max((f"p{one}.far" for one, _ in lines_of(row)), key=lambda node: probes[node]["at_ps"])
    return ["pin", f"{last}.near", f"{last}.tap", f"z{field}.out", f"p{field}.near", f"p{field}.far", later,
            "nand2.out", "wl.near", "wl.far"]


def stage_times(probes, nodes):
    """Each stage's share of the delay: the differences of its bounding nodes' times."""
    times = [probes[node]["at_ps"] for node in nodes]
    return {key: later - earlier for (key, _), earlier, later in zip(STAGES, times, times[1:])}


def read_report():
    report = json.loads((ROOT / walk.SIZING).read_text())
    decoder = model.Decoder(**{key: tuple(value) if isinstance(value, list) else value
                               for key, value in report["decoder"].items()})
    chosen = report["methods"][report["chosen"]]
    predecoders = {}
    for name, bits in decoder.predecoders():
        logic, _ = model.predecoder_logic(bits, decoder.rows)
        entries = chosen["predecoders"][name]
        lines = 2 ** bits
        # the chain as the methods build it: the logic, then inverters, the last of them the line driver
        stages = (logic + [model.Stage("inverter", ("a",), count=lines)] * (len(entries) - len(logic) - 1)
                  + [model.Stage(model.line_driver(logic), ("a",), count=lines)])
        if [stage.gate for stage in stages] != [entry["gate"] for entry in entries]:
            raise walk.WalkError(f"{walk.SIZING}: predecoder {name} is not the chain that the methods build")
        predecoders[name] = model.Chain(stages, [entry["scale"] for entry in entries])
    word = model.Chain(model.word_stages(chosen["n2"], decoder.rows), [entry["scale"] for entry in chosen["word"]])
    return report, decoder, model.Design(report["chosen"], predecoders, word)


def chain_stages(stages, caps, load, table, first=None):
    """The tool's edge-followed stages of a chain as _chain follows them: delay, output transition, fan-out, and
    the input transition that each figure stands for. `first` is the wire on the first stage's output, as _chain
    takes it; its C loads the stage, and its Elmore delay is returned beside the stages."""
    found, before, column_ps = [], None, 0.0
    for index, (stage, cap) in enumerate(zip(stages, caps)):
        following = caps[index + 1] * stage.branch if index + 1 < len(caps) else load
        if index == 0 and first is not None and len(caps) > 1:
            wire_ff, column_ps = first(following)
            following += wire_ff
        fanout = following / cap
        pin = model.Chain.pin(stage, table)
        edge = "rise" if (len(stages) - 1 - index) % 2 == 0 else "fall"
        other = "fall" if edge == "rise" else "rise"
        pins = stage.pins if stage.gate == "address" else (pin,)
        own = table.transition(stage.gate, pin, other, fanout)
        excess = 0.0 if before is None else before - own
        delay, after = max(table.stage(stage.gate, one, edge, fanout, excess) for one in pins)
        corrected = "input_slope" in table.gates[stage.gate, pin]
        found.append({"gate": stage.gate, "pin": pin, "edge": edge, "fanout": fanout, "delay_ps": delay,
                      "transition_ps": after, "input_ps": before if corrected and before is not None else own,
                      "slope_per_ps": slope_coefficient(table, stage.gate, pin, edge)})
        before = after
    return found, column_ps


def slope_coefficient(table, gate, pin, edge):
    """Delay per ps of slower input edge: the gate's own fit where it has one, else the plain inverter's for the
    same output edge, which is an estimate."""
    entry = table.gates[gate, pin] if "input_slope" in table.gates[gate, pin] else table.gates["inverter", "a"]
    return entry["input_slope"][edge]["delay"]["input"]


def tool(corner_name, wiring=None, tracks=True):
    """The tool's figures of the chosen sizing at a corner, stage by stage along its worst predecoder, on the
    corner's own wiring or on the one given, and with or without its predecode wire."""
    report, decoder, design = read_report()
    if not tracks and decoder.drawn is None:
        decoder = dataclasses.replace(decoder, pd_ohm_um=(0.0, 0.0), pd_ff_um=(0.0, 0.0))
    elif not tracks:
        bare = {field: {"c_ff": 0.0, "r_ohm": 0.0} for field in ("A", "B")}
        decoder = dataclasses.replace(decoder, drawn={wiring: {**one, "line": bare}
                                                      for wiring, one in decoder.drawn.items()})
    table = model.Table.read(ROOT / "build" / "gates" / f"{corner_name}.json", corner=corner_name)
    own = table.wiring
    table.wiring = wiring or own
    found = model.evaluate(design, decoder, table)
    expected = report["methods"][report["chosen"]]["corners"][corner_name]["path_ps"]
    if table.wiring == own and tracks and abs(found["path_ps"] - expected) > 1e-6:
        raise walk.WalkError(f"the sizing rebuilt from {walk.SIZING} gives {found['path_ps']:.3f} ps at {corner_name}, "
                             f"the report {expected:.3f} ps")
    wire = decoder.wire(table.wiring)
    word_caps = design.word.caps(table)
    worst = max(found["predecoder_ps"], key=found["predecoder_ps"].get)
    bits = dict(decoder.predecoders())[worst]
    stages, drivers = model.predecoder_logic(bits, decoder.rows)
    chain = design.predecoders[worst]
    line_ff, line_ps = model.predecode_line(wire, worst, drivers, word_caps[0])
    column = lambda gates: model.column(wire, worst, gates)
    pre, column_ps = chain_stages(chain.stages, chain.caps(table), line_ff, table, first=column)
    row = wire["wl_ff"] + wire["access_ff"]
    word, _ = chain_stages(design.word.stages, word_caps, row, table)
    chains = ((pre, column_ps, chain.caps(table), line_ff, chain, column), (word, 0.0, word_caps, row, design.word, None))
    for stages_found, extra, caps, load, chain_of, wired in chains:
        total = model._chain(chain_of.stages, caps, load, table, first=wired)[1]
        if abs(sum(stage["delay_ps"] for stage in stages_found) + extra - total) > 1e-6:
            raise walk.WalkError("the stage-by-stage figures do not add up to the tool's own chain delay")
    wordline_ps = model.wordline_elmore(wire, row)
    figures = {"address": pre[0], "column": {"delay_ps": column_ps}, "nand4": pre[1], "driver": pre[2],
               "line": {"delay_ps": line_ps}, "other": None, "nand2": word[0], "inverter": word[1],
               "wordline": {"delay_ps": wordline_ps}}
    total = sum(one["delay_ps"] for one in figures.values() if one)
    if abs(total - found["path_ps"]) > 1e-6:
        raise walk.WalkError(f"the stages add to {total:.3f} ps, the tool's path to {found['path_ps']:.3f} ps")
    return {"path_ps": found["path_ps"], "wiring": table.wiring, "predecoder": worst, "stages": figures,
            "wire": wire, "line_ff": line_ff}


def slope_parts(run, nodes, figures):
    """Per stage, the delay that the input edge measured in a run adds over the edge that the tool's figure stands
    for, from the tool's own input-slope fit."""
    found = {}
    for (key, _), node in zip(STAGES, nodes):
        stage = figures[key]
        if not stage or "slope_per_ps" not in stage:
            continue
        found[key] = stage["slope_per_ps"] * (run["probes"][node]["transition_ps"] - stage["input_ps"])
    return found


def attribute(runs, figures, bare):
    """Stage by stage along the extracted block's critical predecoder: the tool, the schematic, the extraction, and
    the extraction's gap to the tool split into the wiring of each step, the drawn diffusion against the gate
    tables' own, the input slope and the rest. The tracks' part is what their wiring adds beyond the tool's own
    predecode wire, which the tool without it (`bare`) gives."""
    chosen = path(runs["extracted"]["probes"], CHANGE[1])
    nodes = {name: stage_nodes(run["probes"], CHANGE[1], chosen["field"]) for name, run in runs.items()}
    times = {name: stage_times(run["probes"], nodes[name]) for name, run in runs.items()}
    slopes = slope_parts(runs["tables"], nodes["tables"], bare)
    table = {}
    order = ["extracted"] + [name for name, _ in STEPS]
    for key, _ in STAGES:
        tool_ps = figures[key]["delay_ps"] if figures[key] else 0.0
        bare_ps = bare[key]["delay_ps"] if bare[key] else 0.0
        parts = {after: times[before][key] - times[after][key] for before, after in zip(order, order[1:])}
        tracks = parts["tracks"]
        parts["tracks"] -= tool_ps - bare_ps
        parts["diffusion"] = times["local"][key] - times["tables"][key]
        parts["slope"] = slopes.get(key, 0.0)
        parts["rest"] = times["tables"][key] - bare_ps - parts["slope"]
        table[key] = {"tool_ps": tool_ps, "tool_bare_ps": bare_ps, "tracks_run_ps": tracks,
                      "extracted_ps": times["extracted"][key], "gap_ps": times["extracted"][key] - tool_ps,
                      "parts": parts, **{f"{name}_ps": times[name][key] for name in ("schematic", "schematic_basis",
                                                                                     "grounded", "local", "tables")}}
    return chosen, nodes, table


def wires(extracted, row):
    """Wire R and C of the nets on the selected row's paths from signoff's extraction, beside the hand figures."""
    netlist = nets.read(extracted.read_text(), str(extracted))
    found = {}
    for field, value in lines_of(row):
        for name in inputs(field, value):
            found[name] = net_figures(netlist, name, f"xp{field}{value}_z")
        found[f"p{field}{value}"] = net_figures(netlist, f"p{field}{value}", leaf(row))
    found["enable"] = net_figures(netlist, "enable", None)
    found[leaf(row)] = net_figures(netlist, leaf(row), f"WL{row}")
    found[f"WL{row}"] = net_figures(netlist, f"WL{row}", None, far=f"WL{row}")
    for name in ADDRESS + bench.LINES:
        if name not in found:
            found[name] = net_figures(netlist, name, None)
    return found


def net_figures(netlist, name, driven, far=None):
    """Total C of a net in fF (to the supplies and to other signals), and its resistance from its driver to the
    tap on `driven` and to its farthest gate or to the node `far`, in ohm."""
    capacitance = nets.capacitance(netlist, name)
    sources = nets.channel_pieces(netlist, name)
    resistance = nets.resistances(netlist, name, sources)
    if far is not None:
        farthest = resistance[far]
    else:
        gated = {gate for _, (_, gate, _, _), _ in netlist.devices if nets.net(gate) == name}
        farthest = max(resistance[gate] for gate in gated)
    tap = max(resistance[gate] for gate in nets.gate_pieces(netlist, name, driven)) if driven else None
    return {"c_ff": capacitance["total"] * 1e15, "supply_ff": capacitance["supply"] * 1e15,
            "signal_ff": capacitance["signal"] * 1e15, "r_tap_ohm": tap, "r_far_ohm": farthest}


def jobs(corners, names, reuse=False):
    """Every run as a job: the netlists written once, the probes of each."""
    extracted = bench.NETLISTS["extracted"]
    schematic = bench.NETLISTS["schematic"]
    for netlist in (extracted, schematic):
        if not netlist.exists():
            raise walk.WalkError(f"no netlist {netlist}; run make and signoff extract first")
    folder = BUILD / "netlists"
    folder.mkdir(parents=True, exist_ok=True)
    written = {}
    probes = {}
    schematic_basis = folder / "schematic_basis.spice"
    schematic_basis.write_text(nets.extracted_basis(schematic.read_text()))
    written["schematic"], written["schematic_basis"] = schematic, schematic_basis
    probes["schematic"] = probes["schematic_basis"] = schematic_probes(CHANGE[1])
    for name, netlist in variants(extracted):
        path_of = extracted if name == "extracted" else folder / f"{name}.spice"
        if name != "extracted":
            path_of.write_text(netlist.text(f"rowdec64 of {extracted.relative_to(ROOT)} without the wiring up to "
                                            f"step {name}, written by {GENERATOR}"))
        written[name] = path_of
        probes[name] = extracted_probes(netlist, CHANGE[1])
    found = []
    for corner_name in corners:
        period = walk.period_ps(walk.predicted(ROOT / walk.SIZING, corner_name))
        for name in names:
            found.append((corner_name, name, str(written[name]), probes[name], period,
                          str(BUILD / corner_name / name), reuse))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="where the tool's delay model loses time against the extracted "
                                                 "block, on the walk's slowest change")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS))
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs side by side, one thread each")
    parser.add_argument("--reuse", action="store_true", help="take a run's kept result where its deck, netlist and "
                                                             "load are unchanged")
    args = parser.parse_args(argv)
    names = ["schematic", "schematic_basis", "extracted", "grounded"] + [name for name, _ in STEPS] + ["tables"]
    try:
        runs = {}
        with ProcessPoolExecutor(max_workers=args.jobs) as pool:
            for result in pool.map(simulate, jobs(args.corners, names, args.reuse)):
                runs.setdefault(result["corner"], {})[result["name"]] = result
                print(f"{result['corner']:8s} {result['name']:16s} {result['cpu_s']:6.0f} CPU s  delay "
                      f"{result['probes']['wl.far']['at_ps']:7.1f} ps", flush=True)
        found = {"stamp": bench.stamp(GENERATOR, argv if argv is not None else sys.argv[1:]), "change": CHANGE,
                 "corners": {}}
        for corner_name in args.corners:
            # the extraction holds typical wiring, so the gap is taken against the tool on typical wiring
            figures = tool(corner_name, "typical")
            bare = tool(corner_name, "typical", tracks=False)
            chosen, nodes, table = attribute(runs[corner_name], figures["stages"], bare["stages"])
            found["corners"][corner_name] = {"tool": figures, "tool_bare": bare, "tool_own": tool(corner_name),
                                            "path": chosen, "nodes": nodes, "stages": table,
                                            "runs": runs[corner_name]}
        found["wires"] = wires(bench.NETLISTS["extracted"], CHANGE[1])
        found["hand"] = hand.figures(CHANGE[1])
    except (walk.WalkError, nets.NetError, hand.HandError, gates.GatesError, OSError) as error:
        print(f"model gap: {error}", file=sys.stderr)
        return 1
    BUILD.mkdir(parents=True, exist_ok=True)
    (BUILD / "results.json").write_text(json.dumps(found, indent=1, default=str) + "\n")
    print(report(found))
    return 0


def report(found):
    lines = []
    parts = [name for name, _ in STEPS] + ["diffusion", "slope", "rest"]
    for corner_name, entry in found["corners"].items():
        chosen = entry["path"]
        runs = entry["runs"]
        lines.append(f"\n{corner_name}: {CHANGE[0]} -> {CHANGE[1]}, line {chosen['line']} last, address net "
                     f"{chosen['address']} last into it; tool {entry['tool']['path_ps']:.1f} ps on typical wiring, "
                     f"{entry['tool_own']['path_ps']:.1f} ps on its own ({entry['tool_own']['wiring']})")
        names = ["schematic", "schematic_basis", "extracted", "grounded", "local", "tables"]
        lines.append(f"{'stage ends at':24s}" + "".join(f" {name[:10]:>10s}" for name in names) + f" {'tool':>10s}")
        elapsed = 0.0
        for index, (key, label) in enumerate(STAGES, start=1):
            stage = entry["tool"]["stages"][key]
            elapsed += stage["delay_ps"] if stage else 0.0
            lines.append(f"{label:24s}" + "".join(
                f" {runs[name]['probes'][entry['nodes'][name][index]]['at_ps']:10.1f}" for name in names)
                + f" {elapsed:10.1f}")
        lines.append(f"{'inputs of the path':24s}" + "".join(
            f" {entry['nodes'][name][1].split('.')[0] + '/' + entry['nodes'][name][6][:2]:>10s}" for name in names))
        lines.append(f"{'every probe':24s}")
        for node in entry["runs"]["extracted"]["probes"]:
            lines.append(f"  {node:22s}" + "".join(f" {runs[name]['probes'][node]['at_ps']:10.1f}" for name in names))
        lines.append(f"{'stage':24s} {'tool':>6s} {'bare':>6s} {'sch':>6s} {'sch0':>6s} {'extr':>6s} {'gap':>6s}"
                     + "".join(f" {name[:6]:>6s}" for name in parts))
        rows = [(label, entry["stages"][key]) for key, label in STAGES]
        total = {key: sum(one[key] for _, one in rows) for key in ("tool_ps", "tool_bare_ps", "schematic_ps",
                                                                  "schematic_basis_ps", "extracted_ps", "gap_ps")}
        total["parts"] = {name: sum(one["parts"][name] for _, one in rows) for name in parts}
        for label, one in rows + [("total", total)]:
            lines.append(f"{label:24s} {one['tool_ps']:6.1f} {one['tool_bare_ps']:6.1f} {one['schematic_ps']:6.1f} "
                         f"{one['schematic_basis_ps']:6.1f} {one['extracted_ps']:6.1f} {one['gap_ps']:6.1f}"
                         + "".join(f" {one['parts'][name]:6.1f}" for name in parts))
    seconds = sum(run["cpu_s"] for entry in found["corners"].values() for run in entry["runs"].values())
    lines.append(f"\nngspice: {seconds:.0f} CPU s over every run")
    lines.append("\nwire R and C from signoff's extraction, beside the hand figures")
    for name, one in found["wires"].items():
        tap = f"{one['r_tap_ohm']:7.1f}" if one["r_tap_ohm"] is not None else f"{'':7s}"
        line = (f"{name:8s} C {one['c_ff']:6.1f} fF ({one['supply_ff']:5.1f} supply, {one['signal_ff']:5.1f} "
                f"signal)  R tap {tap}  far {one['r_far_ohm']:6.1f} ohm")
        if name in found["hand"]:
            mine = found["hand"][name]
            mine_tap = f"{mine['r_tap_ohm']:6.1f}" if mine.get("r_tap_ohm") is not None else f"{'':6s}"
            line += f"   by hand C {mine['c_ff']:6.1f}  R tap {mine_tap}  far {mine['r_far_ohm']:6.1f}"
        lines.append(line)
    lines.append("\nhand figures by part")
    for name, one in found["hand"].items():
        lines.append(f"{name:8s} " + "  ".join(f"{key} {value:.1f}" for key, value in one.items()
                                             if isinstance(value, (int, float))))
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
