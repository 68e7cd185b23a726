"""What the kit's pre_layout=1 adds to the gate capacitance of the lv devices, against what Magic extracts around
the gates of one rowdec64 leaf.

python3 studies/device_basis/run.py          (after `make`; about 6 s)
python3 studies/device_basis/run.py --walk   (also signoff's walk at slow on both bases, about 10 minutes on 2 cores)
"""

import argparse
import ast
import importlib.util
import json
import math
import operator
import re
import shlex
import shutil
import subprocess
import sys
import time
from collections import Counter
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "studies" / "final_stage"))

import wiring
from rowdec import layout
from rowdec.cells import rowdec64, wldrv2
from rowdec.sizing import gates

BUILD = ROOT / "build" / "studies" / "device_basis"
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
CONFIG = ROOT / "signoff" / "rowdec64.toml"
SIZING = ROOT / "build" / "rowdec64" / "sizing.json"
EXTRACTED = ROOT / "build" / "extracted" / "rowdec64.spice"
LEAF = "rowdec64_leaf"
CORNER = "typical"
CARDS = {"n": "sg13g2_lv_nmos_psp", "p": "sg13g2_lv_pmos_psp"}
KINDS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
BASES = (0, 1)
LENGTH = 0.13
WIDTH = 1.0
FREQUENCY = 1e6
STOP = 2e-9
EPSILON0 = 8.8541878128e-12
MICRON = 1e-6
# pre_layout moves exactly these parameters of the lv cards that rfmode=0 selects
SWITCHED = {"dlq", "lov"}
# a simulated difference must lie within this factor of the hand's, which a factor of 2 cannot
AGREEMENT = 1.5
KIT_FILES = ["ihp-sg13g2.tech", "ihp-sg13g2-cifout.tech", "ihp-sg13g2-cifin.tech", "ihp-sg13g2-drc.tech"]
# poly rules of the kit's nominal capacitance section, split by what the poly faces
GROUPS = {
    "area": "gate area and edges to the substrate or well",
    "metal1": "gate to Metal1, overlap and fringe both ways",
    "upper": "gate to Metal2 and above",
    "sidewall": "gate to neighbouring poly",
}
ARITHMETIC = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}


def evaluate(expression, names):
    """The value of a model-card expression of numbers, names and + - * /."""
    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id not in names:
                raise SystemExit(f"the model card names {node.id!r}, which the hand calculation does not know")
            return names[node.id]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.USub, ast.UAdd)):
            return -walk(node.operand) if isinstance(node.op, ast.USub) else walk(node.operand)
        if isinstance(node, ast.BinOp) and type(node.op) in ARITHMETIC:
            return ARITHMETIC[type(node.op)](walk(node.left), walk(node.right))
        raise SystemExit(f"no hand value for the expression {expression!r}")
    return walk(ast.parse(expression.strip("'").strip(), mode="eval"))


def model_card(text, name):
    """{parameter: expression} of one .model of the kit's parameter file."""
    lines = text.splitlines()
    start = next((n for n, line in enumerate(lines) if line.split()[:2] == [".model", name]), None)
    if start is None:
        raise SystemExit(f"no .model {name} in the kit's lv parameter file")
    body = [lines[start].split(None, 3)[3]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        body.append(line[1:])
    return {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*('[^']*'|[^\s']+)", " ".join(body))}


def corner_parameters(text, process):
    """{name: value} of the .param lines of one section of the kit's lv corner library."""
    found = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL mos_{process}", text, re.M | re.S | re.I)
    if not found:
        raise SystemExit(f"no section mos_{process} in the kit's lv corner library")
    return {name: float(value) for name, value in re.findall(r"\.param\s+(\w+)\s*=\s*(\S+)", found[1])}


def hand(card, basis, corner, width):
    """Gate capacitance terms of one finger of width um at L = 0.13 um, by the PSP 103 geometry of the card, in F
    per um of width, with the two switched parameters and the CV length."""
    names = dict(corner, pre_layout=float(basis), rfmode=0.0, ng=1.0)
    value = {key: evaluate(card[key], names) for key in (
        "swgeo", "swjunasym", "lvaro", "lvarl", "lvarw", "wvaro", "wvarl", "wvarw", "lap", "wot", "dlq", "dwq",
        "lov", "toxo", "toxovo", "epsroxo", "cfrw", "cgbovl")}
    if value["swgeo"] != 1 or value["swjunasym"] != 0:
        raise SystemExit("the hand calculation follows PSP's SWGEO = 1 with symmetric junctions, which the card left")
    length, finger = LENGTH * MICRON, width * MICRON
    inverse_l, inverse_w = MICRON / length, MICRON / finger
    lps = value["lvaro"] * (1 + value["lvarl"] * inverse_l) * (1 + value["lvarw"] * inverse_w)
    wod = value["wvaro"] * (1 + value["wvarl"] * inverse_l) * (1 + value["wvarw"] * inverse_w)
    le_cv = length + lps - 2 * value["lap"] + value["dlq"]
    we_cv = finger + wod - 2 * value["wot"] + value["dwq"]
    l_cv = length + lps + value["dlq"]
    w_cv = finger + wod + value["dwq"]
    oxide = EPSILON0 * value["epsroxo"]
    terms = {
        "overlap": 2 * oxide * we_cv * value["lov"] / value["toxovo"],
        "channel": oxide * we_cv * le_cv / value["toxo"],
        "fringe": 2 * value["cfrw"] * w_cv / MICRON,
        "bulk": value["cgbovl"] * l_cv / MICRON,
    }
    return {**{key: farads / width for key, farads in terms.items()}, "lov": value["lov"], "dlq": value["dlq"],
            "le_cv": le_cv}


def simulate(corner):
    """Gate capacitance per um of one finger of each kind and basis: small signal off and on, and the charge of a
    swing across the supply divided by VDD."""
    probes = []
    for kind in CARDS:
        rail, low, high = ("0", 0, corner.vdd) if kind == "n" else ("vdd", corner.vdd, 0)
        for basis in BASES:
            for bias, source in (("off", f"dc {low} ac 1"), ("on", f"dc {high} ac 1"),
                                 ("swing", f"pwl(0 {low} 100p {low} 1.1n {high} {STOP * 1e9:g}n {high})")):
                probes.append({"name": f"{kind}{basis}_{bias}", "kind": kind, "basis": basis, "bias": bias,
                               "rail": rail, "source": source})
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    text = environment.get_template("gate.sp.j2").render(corner=corner, models=gates.models()[1], probes=probes,
                                                         width=WIDTH, length=LENGTH, frequency=f"{FREQUENCY:g}",
                                                         stop=f"{STOP * 1e9:g}n")
    try:
        found = gates.simulate(text, BUILD / "gate", [probe["name"] for probe in probes])
    except gates.GatesError as error:
        raise SystemExit(str(error)) from None
    return {key: farads / WIDTH for key, farads in found.items()}


def read_ext(path):
    """Substrate name, {net: capacitance to the substrate}, {(a, b): coupling} in F and the MOS devices as
    (kind, gate, [other terminals], width um) of one of Magic's .ext files."""
    substrate, grounded, coupling, devices = None, Counter(), Counter(), []
    cscale, lscale = None, None
    for line in Path(path).read_text().splitlines():
        words = shlex.split(line)
        if not words:
            continue
        if words[0] == "scale":
            cscale, lscale = float(words[2]), float(words[3])
        elif words[0] == "substrate":
            substrate = words[1]
        elif words[0] == "node":
            grounded[words[1]] += float(words[3]) * cscale * 1e-18
        elif words[0] == "cap":
            coupling[tuple(sorted(words[1:3]))] += float(words[3]) * cscale * 1e-18
        elif words[0] == "device" and words[2] in KINDS:
            parameters = dict(word.split("=") for word in words[7:] if "=" in word)
            rest = [word for word in words[7:] if "=" not in word]
            terminals = [rest[n] for n in range(1, len(rest), 3)]
            devices.append((KINDS[words[2]], terminals[0], terminals[1:], float(parameters["w"]) * lscale / 100))
    if substrate is None or cscale is None:
        raise SystemExit(f"{path} holds no substrate or scale line")
    if not devices:
        raise SystemExit(f"{path} holds no MOS device")
    return substrate, grounded, coupling, devices


def on_net(ext, net):
    """{other net or 'substrate': capacitance} of one net of a read .ext file."""
    _, grounded, coupling, _ = ext
    found = Counter({"substrate": grounded.get(net, 0.0)})
    for (a, b), farads in coupling.items():
        if net in (a, b):
            found[b if a == net else a] += farads
    return found


def gate_nets(ext):
    """{name: (net, {kind: width um}, {source and drain nets})} of the row 0 gate nets of the leaf: the NAND2
    inputs A0 and B0 and the NAND2 output Y0, found as the gate of the devices whose drain is WL0."""
    devices = ext[3]
    output = {gate for _, gate, others, _ in devices if "WL0" in others}
    if len(output) != 1:
        raise SystemExit(f"the devices on WL0 have the gates {sorted(output)}, not one NAND2 output")
    found = {}
    for name, net in (("A0", "A0"), ("B0", "B0"), ("Y0", output.pop())):
        widths, terminals = Counter(), set()
        for kind, gate, others, width in devices:
            if gate == net:
                widths[kind] += width
                terminals.update(others)
        if set(widths) != {"n", "p"}:
            raise SystemExit(f"{name} gates {dict(widths)}, not both kinds of device")
        found[name] = (net, widths, terminals)
    return found


def kit_lines():
    return (layout.magic_rc().parent / "ihp-sg13g2-extract.tech").read_text().splitlines()


def nominal_section(lines):
    """(first, last) line index of the kit's nominal capacitance section, the `variants ()` that its
    maximum-corner section ends."""
    start = lines.index("variants ()", lines.index("variants (),(lvs)") + 1)
    return start, lines.index("variants (hrhc),(lrhc)", start)


def group_of(words):
    """The group of a poly rule of the kit, or None for a rule without poly."""
    if "allpoly" not in words:
        return None
    if words[0] == "defaultsidewall":
        return "sidewall"
    if "allm1" in words:
        return "metal1"
    if any(re.match(r"allm[2-7]\b", word) for word in words):
        return "upper"
    if words[0] in ("defaultareacap", "defaultperimeter") or "well" in words:
        return "area"
    raise SystemExit(f"the kit's poly rule {' '.join(words)!r} falls in no group")


def poly_partners(lines):
    """The type lists that the kit's nominal poly rules pair with poly."""
    start, end = nominal_section(lines)
    partners = set()
    for line in lines[start + 1:end]:
        words = line.split()
        if group_of(words):
            partners.update(word for word in words[1:] if not re.fullmatch(r"[-\d.]+|allpoly|active|well|metal\d", word))
    return partners


def magic_variant(name, gds, keep):
    """Magic's capacitance-only extraction of the leaf, with a copy of the kit's technology in which only the
    nominal capacitance rules that keep returns stand, each as keep rewrites it; the .ext file's path."""
    folder = BUILD / "magic" / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    kit = layout.magic_rc().parent
    for file in KIT_FILES:
        shutil.copy(kit / file, folder / file)
    lines = kit_lines()
    start, end = nominal_section(lines)
    for n in range(start + 1, end):
        words = lines[n].split()
        if words and words[0].startswith("default"):
            kept = keep(words)
            lines[n] = f" {' '.join(kept)}" if kept else f"#{lines[n]}"
    (folder / "ihp-sg13g2-extract.tech").write_text("\n".join(lines) + "\n")

    # the kit's start-up file, loading this copy of the technology
    here = "[file dirname [file normalize [info script]]]"
    rc = layout.magic_rc().read_text()
    if f"tech load {here}/ihp-sg13g2.tech" not in rc:
        raise SystemExit("the kit's Magic start-up file no longer loads its technology as this study expects")
    rc = rc.replace(f"{here}/ihp-sg13g2.tech", str(folder / "ihp-sg13g2.tech")).replace(here, str(kit))
    (folder / "magicrc").write_text(rc)
    (folder / "extract.tcl").write_text("\n".join(["crashbackups stop", "drc off", f"gds read {Path(gds).resolve()}",
                                                   f"load {LEAF}", "select top cell", "expand", "extract do local",
                                                   "port makeall", "extract all", "quit -noprompt", ""]))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", "magicrc", "extract.tcl"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=600)
    (folder / "magic.log").write_text(done.stdout + done.stderr)
    ext = folder / f"{LEAF}.ext"
    if done.returncode or not ext.exists():
        raise SystemExit(f"Magic did not extract the leaf with the {name} rules; see {folder / 'magic.log'}")
    return ext


def same_ext(first, second):
    """Whether two read .ext files hold the same capacitances within 1e-6."""
    def close(a, b):
        keys = set(a) | set(b)
        return all(abs(a.get(key, 0.0) - b.get(key, 0.0)) <= 1e-6 * max(abs(a.get(key, 0.0)), 1e-18) for key in keys)
    return close(first[1], second[1]) and close(first[2], second[2])


def check_signoff():
    """Wiring capacitance of build/gds/wldrv2.gds in the netlist of `signoff extract` and in the .ext file of the
    study's copy of signoff's commands, whose capacitance signoff spreads over the resistor network:
    (signoff's total, the study's total, worst relative difference of a port net but the substrate's)."""
    folder = BUILD / "signoff"
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run(["signoff", "extract", str(CONFIG.relative_to(ROOT)), "wldrv2", "--to", str(folder)],
                          cwd=ROOT, capture_output=True, text=True, stdin=subprocess.DEVNULL)
    (folder / "signoff.log").write_text(done.stdout + done.stderr)
    if done.returncode or not (folder / "wldrv2.spice").exists():
        raise SystemExit(f"signoff extract failed; see {folder / 'signoff.log'}")
    layout.extract_rc(ROOT / "build" / "gds" / "wldrv2.gds", "wldrv2", BUILD / "check")
    ours = read_ext(BUILD / "check" / "wldrv2.ext")
    theirs = wiring.capacitance(wiring.read_netlist((folder / "wldrv2.spice").read_text()))
    worst = max(abs(sum(on_net(ours, port).values()) / theirs[1][port] - 1) for port in wldrv2.PORTS if port != ours[0])
    return theirs[0], sum(ours[1].values()) + sum(ours[2].values()), worst


def load_walk():
    path = ROOT / "studies" / "worst_wiring" / "run.py"
    spec = importlib.util.spec_from_file_location("worst_wiring_run", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.walk


def walks():
    """Signoff's walk at slow on signoff's extraction of rowdec64 with every device at each basis: {basis: figures}."""
    if not EXTRACTED.exists():
        raise SystemExit(f"no {EXTRACTED}: run `make` and signoff first")
    text = EXTRACTED.read_text()
    devices = len(re.findall(r"(?im)^x\S*\s.*\bsg13_lv_[np]mos\b", text))
    if devices != len(re.findall(r"(?im)^x\S*\s.*\bsg13_lv_[np]mos\b.*\bpre_layout=0\b", text)):
        raise SystemExit(f"{EXTRACTED} holds a device without pre_layout=0, so it is not signoff's netlist")
    walk = load_walk()

    def one(basis):
        folder = BUILD / "walk" / f"pre_layout{basis}"
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        netlist = folder / "rowdec64.spice"
        netlist.write_text(wiring.with_pre_layout(text, basis))
        printed = walk(netlist, folder, "slow")
        figures = dict(re.findall(r"^(\w+) = (\S+)$", printed, re.M))
        missing = {"delay_worst_ps", "rise_worst_ps", "glitch_peak_mv", "energy_pj"} - set(figures)
        if missing:
            raise SystemExit(f"the walk on pre_layout={basis} printed no {', '.join(sorted(missing))}; see {folder}")
        cpu = re.search(r"([\d.]+) CPU s", printed)
        return {key: float(value) for key, value in figures.items()} | {"cpu_s": float(cpu[1]) if cpu else math.nan}

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(BASES, pool.map(one, BASES)))


def main(argv=None):
    parser = argparse.ArgumentParser(description="the device basis of the extracted netlist against Magic's "
                                                 "capacitance around the gates of one leaf")
    parser.add_argument("--walk", action="store_true", help="also run signoff's walk at slow on both bases")
    args = parser.parse_args(argv)
    started = time.monotonic()
    BUILD.mkdir(parents=True, exist_ok=True)
    femto = 1e15

    # what pre_layout switches
    models = gates.models()[1]
    corner = gates.corner_named(LIMITS, CORNER)
    parameters = corner_parameters((models / "cornerMOSlv.lib").read_text(), corner.process)
    text = (models / "sg13g2_moslv_parm.lib").read_text()
    cards = {kind: model_card(text, name) for kind, name in CARDS.items()}
    for kind, card in cards.items():
        switched = {key for key, expression in card.items() if "pre_layout" in expression}
        if switched != SWITCHED:
            raise SystemExit(f"pre_layout moves {sorted(switched)} of {CARDS[kind]}, not {sorted(SWITCHED)}: "
                             f"the hand calculation no longer covers the kit")
    wrapper = (models / "sg13g2_moslv_mod.lib").read_text()
    if len(re.findall(r"pre_layout", wrapper)) != len(re.findall(r"^\.subckt", wrapper, re.M)):
        raise SystemExit("the kit's lv wrapper uses pre_layout beyond its subcircuit lines")

    # by hand, one finger of 1 um
    by_hand = {(kind, basis): hand(cards[kind], basis, parameters, WIDTH) for kind in CARDS for basis in BASES}
    print(f"pre_layout switches {', '.join(sorted(SWITCHED))} of {', '.join(CARDS.values())} (rfmode=0); "
          f"corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temp:g} C), L = {LENGTH} um, "
          f"one finger of {WIDTH:g} um")
    print("  kind  pre_layout  lov nm  dlq nm  LEcv nm  overlap  channel  fringe  bulk     (fF/um, oxide values)")
    for (kind, basis), terms in by_hand.items():
        print(f"  {kind}     {basis}           {terms['lov'] * 1e9:6.2f}  {terms['dlq'] * 1e9:6.2f}  "
              f"{terms['le_cv'] * 1e9:7.2f}  {terms['overlap'] * femto:7.4f}  {terms['channel'] * femto:7.4f}  "
              f"{terms['fringe'] * femto:6.4f}  {terms['bulk'] * femto:.6f}")
    added = {kind: {term: by_hand[kind, 1][term] - by_hand[kind, 0][term] for term in ("overlap", "channel", "fringe", "bulk")}
             for kind in CARDS}
    for kind, terms in added.items():
        print(f"  pre_layout=1 adds to the {kind} gate: overlap {terms['overlap'] * femto:.4f}, channel "
              f"{terms['channel'] * femto:.4f}, fringe {terms['fringe'] * femto:.4f}, bulk {terms['bulk'] * femto:.6f} fF/um")
    for kind, card in cards.items():
        ratio = evaluate(card["lov"], dict(parameters, pre_layout=0.0)) / evaluate(card["lov"], dict(parameters, pre_layout=1.0))
        print(f"  gate overlap tunnelling and GIDL of the {kind} card scale with lov: {ratio:.3f} of the default at pre_layout=0")

    # one simulation
    simulated = simulate(corner)
    print(f"\nsimulated gate capacitance at {corner.name}, fF/um (small signal at {FREQUENCY:g} Hz off and on, "
          f"charge of a swing across the supply)")
    print("  kind  pre_layout    off      on   swing")
    for kind in CARDS:
        for basis in BASES:
            print(f"  {kind}     {basis}          " + "  ".join(f"{simulated[f'{kind}{basis}_{bias}'] * femto:6.4f}"
                                                      for bias in ("off", "on", "swing")))
    agreement = {}
    for kind in CARDS:
        for bias, expected in (("off", added[kind]["overlap"] + added[kind]["fringe"]),
                               ("on", sum(added[kind][term] for term in ("overlap", "channel", "fringe")))):
            difference = simulated[f"{kind}1_{bias}"] - simulated[f"{kind}0_{bias}"]
            agreement[kind, bias] = (difference, expected, difference / expected)
            print(f"  {kind} {bias:3s}: pre_layout=1 adds {difference * femto:.4f} fF/um simulated, "
                  f"{expected * femto:.4f} by hand, ratio {difference / expected:.2f}")
            if not 1 / AGREEMENT <= difference / expected <= AGREEMENT:
                raise SystemExit(f"the simulated difference of the {kind} gate {bias} is not within a factor of "
                                 f"{AGREEMENT} of the hand's: the hand calculation is wrong")
        swing = simulated[f"{kind}1_swing"] - simulated[f"{kind}0_swing"]
        print(f"  {kind} swing: pre_layout=1 adds {swing * femto:.4f} fF/um")

    # magic: the kit's rules, and signoff's extraction
    lines = kit_lines()
    partners = poly_partners(lines)
    print(f"\nthe kit's nominal Magic rules pair poly with: {', '.join(sorted(partners))}")
    if any(re.search(r"diff|cont|dc\b", partner) for partner in partners):
        raise SystemExit("a kit rule pairs poly with diffusion or a contact: the study's reading of the rules is stale")
    total_theirs, total_ours, worst = check_signoff()
    print(f"wldrv2 by signoff extract {total_theirs * femto:.3f} fF of wiring, by the study's copy of its commands "
          f"{total_ours * femto:.3f} fF, worst port net {worst * 100:.3f} % apart")
    if abs(total_ours / total_theirs - 1) > 1e-3 or worst > 1e-3:
        raise SystemExit("the study's extraction is not signoff's")

    # the leaf of rowdec64 at the chosen sizing
    if not SIZING.exists():
        raise SystemExit(f"no {SIZING}: run `make` first")
    sizes = rowdec64.read_sizes(SIZING).leaf
    folded = wldrv2.fingers(sizes)
    gds = layout.write_cell(wldrv2.drawing(sizes, name=LEAF), BUILD / "leaf")
    signoff_rules = layout.extract_rc(gds, LEAF, BUILD / "leaf" / "extract")
    kit = read_ext(BUILD / "leaf" / "extract" / f"{LEAF}.ext")
    copy = read_ext(magic_variant("kit", gds, lambda words: words))
    if not same_ext(kit, copy):
        raise SystemExit("the study's copy of the kit's Magic technology does not give signoff's capacitances")
    nets = gate_nets(kit)
    expected = {"A0": {"n": folded.nand * folded.nand_n / 1000, "p": folded.nand * folded.nand_p / 1000},
                "Y0": {"n": folded.inverter * folded.inverter_n / 1000, "p": folded.inverter * folded.inverter_p / 1000}}
    expected["B0"] = expected["A0"]
    for name, (_, widths, _) in nets.items():
        if any(abs(widths[kind] - expected[name][kind]) > 1e-6 for kind in CARDS):
            raise SystemExit(f"{name} gates {dict(widths)} um in the extraction, not the drawn {expected[name]}")

    # the poly rules narrowed to the transistor gates, a group at a time and all at once
    def narrowed(*groups):
        return lambda words: ["allfets" if word == "allpoly" else word for word in words] \
            if group_of(words) in groups else None

    near = {group: read_ext(magic_variant(f"gate_{group}", gds, narrowed(group))) for group in GROUPS}
    gate_only = read_ext(magic_variant("gate", gds, narrowed(*GROUPS)))

    # per gate net
    finger = {"A0": (folded.nand_n, folded.nand_p), "B0": (folded.nand_n, folded.nand_p),
              "Y0": (folded.inverter_n, folded.inverter_p)}
    report = {}
    print(f"\n{LEAF}: {sizes}, folded as {folded}; Magic's capacitance on the row 0 gate nets (fF, and fF per um "
          f"of the gate width)")
    for name, (net, widths, terminals) in nets.items():
        width = sum(widths.values())
        whole = on_net(kit, net)
        own = sum(farads for other, farads in whole.items() if other in terminals)
        rest = sum(farads for other, farads in whole.items() if other not in terminals and other != "substrate")
        groups = {group: sum(on_net(ext, net).values()) for group, ext in near.items()}
        gate_total = sum(on_net(gate_only, net).values())
        to_metal1 = {other: farads for other, farads in on_net(near["metal1"], net).items() if farads > 0}
        hand_widths = {kind: hand(cards[kind], 1, parameters, finger[name][index] / 1000)
                       for index, kind in enumerate(("n", "p"))}
        hand_base = {kind: hand(cards[kind], 0, parameters, finger[name][index] / 1000)
                     for index, kind in enumerate(("n", "p"))}
        allowance_off = sum(widths[kind] * (hand_widths[kind]["overlap"] - hand_base[kind]["overlap"]) for kind in CARDS)
        allowance_on = allowance_off + sum(widths[kind] * (hand_widths[kind]["channel"] - hand_base[kind]["channel"])
                                           for kind in CARDS)
        allowance_swing = sum(widths[kind] * (simulated[f"{kind}1_swing"] - simulated[f"{kind}0_swing"]) for kind in CARDS)
        report[name] = {"net": net, "widths_um": dict(widths), "whole_farads": {"substrate": whole["substrate"],
                        "own_source_drain": own, "other": rest}, "near_gate_farads": groups,
                        "near_gate_all_rules_farads": gate_total, "near_gate_metal1_by_net": to_metal1,
                        "allowance_farads": {"hand_off": allowance_off, "hand_on": allowance_on,
                                             "simulated_swing": allowance_swing}}
        print(f"  {name} ({net}): gates of {widths['n']:.2f} um n and {widths['p']:.2f} um p, {width:.2f} um")
        print(f"    whole net, kit rules: substrate {whole['substrate'] * femto:.3f}, own source and drain nets "
              f"{own * femto:.3f}, other nets {rest * femto:.3f}; {(whole['substrate'] + own + rest) * femto:.3f} fF, "
              f"{(whole['substrate'] + own + rest) / width * femto:.4f} fF/um")
        for group, label in GROUPS.items():
            print(f"    transistor gates only, {label}: {groups[group] * femto:.4f} fF, {groups[group] / width * femto:.5f} fF/um")
        print(f"    transistor gates only, every poly rule at once: {gate_total * femto:.4f} fF, "
              f"{gate_total / width * femto:.5f} fF/um; to Metal1 by net: "
              + (", ".join(f"{other} {farads * 1e18:.2f} aF" for other, farads in sorted(to_metal1.items())) or "none"))
        print(f"    pre_layout=1 adds by hand {allowance_off * femto:.3f} fF off ({allowance_off / width * femto:.4f} fF/um), "
              f"{allowance_on * femto:.3f} fF on ({allowance_on / width * femto:.4f} fF/um); simulated swing "
              f"{allowance_swing * femto:.3f} fF ({allowance_swing / width * femto:.4f} fF/um); Magic near the gates "
              f"{gate_total / allowance_off * 100:.1f} % of the hand's off figure")

    results = {"corner": corner.name, "switched": sorted(SWITCHED),
               "hand_farads_per_um": {f"{kind}{basis}": terms for (kind, basis), terms in by_hand.items()},
               "simulated_farads_per_um": simulated,
               "agreement": {f"{kind}_{bias}": value for (kind, bias), value in agreement.items()},
               "poly_partners": sorted(partners), "leaf": {"sizes": str(sizes), "fingers": str(folded)},
               "gate_nets": report, "signoff_check": {"signoff": total_theirs, "study": total_ours, "worst_port": worst}}

    if args.walk:
        found = walks()
        results["walk_slow"] = found
        print("\nsignoff's walk at slow on signoff's extraction of rowdec64 (typical wiring)")
        print("  pre_layout  delay ps  rise ps  glitch mV  energy pJ  CPU s")
        for basis, figures in found.items():
            print(f"  {basis}           {figures['delay_worst_ps']:8.1f}  {figures['rise_worst_ps']:7.1f}  "
                  f"{figures['glitch_peak_mv']:9.1f}  {figures['energy_pj']:9.3f}  {figures['cpu_s']:5.0f}")

    results["seconds"] = time.monotonic() - started
    (BUILD / "results.json").write_text(json.dumps(results, indent=1, default=str) + "\n")
    print(f"\n{time.monotonic() - started:.0f} s; results in {(BUILD / 'results.json').relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
