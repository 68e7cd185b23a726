import json
import math
import os
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

from ..render import render

UNIT = 1.0
LENGTH = 0.13
FANOUTS = (1, 2, 3, 4, 6, 8)
EDGES = ("rise", "fall")
# every gate but the address stage: its inputs, the widths of the nfet and of the pfet of one input in units,
# and the device basis (pre_layout). A skewed predecode gate makes its line fall before a new line rises
# (design review D6): the NAND's pfets are 3 times the plain NAND's, and the line driver's nfet is twice the
# plain inverter's and its pfet three quarters of it. The NAND's pfets were 2.5 times the plain NAND's in the
# shapes of studies/predecode_margin, and were widened once the address columns entered the margin, because field
# B's heavier Metal3 columns make its old line fall later.
SHAPES = {"inverter": (1, 1, 2, 0), "inverter_heavy": (1, 1, 2, 1), "inverter_skewed": (1, 2, 1.5, 0),
          "nand2": (2, 2, 2, 0), "nand2_heavy": (2, 2, 2, 1), "nand3": (3, 3, 2, 0), "nand4": (4, 4, 2, 0),
          "nand2_skewed": (2, 2, 6, 0), "nand3_skewed": (3, 3, 6, 0), "nand4_skewed": (4, 4, 6, 0)}
# output pins of every gate: the input of a NAND counted from ground, the address stage's two copies
PINS = {**{gate: ("a",) if shape[0] == 1 else tuple(f"a{n}" for n in range(1, shape[0] + 1))
           for gate, shape in SHAPES.items()}, "address": ("true", "complement")}
INPUTS = {gate: shape[0] for gate, shape in SHAPES.items() if shape[0] > 1}
# inverters also measured with input edges of other slopes: driven by a copy at each drive fan-out
SLOPE_GATES = ("inverter", "inverter_heavy", "inverter_skewed")
SLOPE_FANOUTS = (2, 4, 6)
DRIVES = (1, 3, 6, 9)
RISE_AT, FALL_AT, EDGE, STEP = 100, 3100, 50, 10


class GatesError(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typical"
    cap: str = "typical"


def corners(limits):
    """The corners of the limits file, in its order: {name: Corner}."""
    path = Path(limits)
    try:
        table = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise GatesError(f"no limits file {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise GatesError(f"{path} is not TOML: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            corner = Corner(name=str(entry["name"]), process=str(entry["process"]), vdd=float(entry["vdd"]),
                            temp=float(entry["temp"]), res=str(entry.get("res", "typical")),
                            cap=str(entry.get("cap", "typical")))
        except (KeyError, TypeError, ValueError) as error:
            raise GatesError(f"{path}: a corner without name, process, vdd or temp ({error})") from None
        if corner.name in found:
            raise GatesError(f"{path}: corner {corner.name} twice")
        found[corner.name] = corner
    if not found:
        raise GatesError(f"{path} holds no corner")
    return found


def corner_named(limits, name):
    found = corners(limits)
    if name not in found:
        raise GatesError(f"corner {name} is not in {limits} (it holds {', '.join(found)})")
    return found[name]


def _instance(gate, pin, name, node, out, other, scale=1):
    scaled = f" s={scale:g}" if scale != 1 else ""
    if gate in SHAPES and SHAPES[gate][0] == 1:
        return f"x{name} {node} {out} vdd 0 {gate}{scaled}"
    if gate == "address":
        true, complement = (out, other) if pin == "true" else (other, out)
        return f"x{name} {node} {true} {complement} vdd 0 address{scaled}"
    inputs = ["vdd"] * INPUTS[gate]
    inputs[int(pin[1:]) - 1] = node
    return f"x{name} {' '.join(inputs)} {out} vdd 0 {gate}{scaled}"


def _taper(gate, pin, prefix, node, scales, lines):
    """A chain of copies of one gate from a node, each copy scaled up from the last; an address stage's other
    output drives a copy of the next scale whose output is left open. Returns the node after each copy."""
    nodes = []
    for level, scale in enumerate(scales):
        out, other = f"{prefix}_n{level}", f"{prefix}_m{level}"
        lines.append(_instance(gate, pin, f"{prefix}_{level}", node, out, other, scale))
        if gate == "address" and level + 1 < len(scales):
            lines.append(_instance(gate, pin, f"{prefix}_o{level}", other, f"{prefix}_p{level}",
                                   f"{prefix}_q{level}", scales[level + 1]))
        nodes.append(out)
        node = out
    return nodes


def cases():
    """Every bench: five copies of one gate and pin in a chain that grows by the fan-out at each copy, so that
    every load is a real gate switching at the rate of a chain. The third copy is measured, so its input edge
    comes from a copy of itself that is itself driven by one. The chain of an inverting gate starts from the
    falling source and that of the address stage's true copy from the rising one, so the first edge of every
    measured copy is a rising one."""
    benches = []
    for gate, pins in PINS.items():
        for pin in pins:
            for fanout in FANOUTS:
                key = f"{gate}_{pin}_h{fanout}"
                lines = []
                source = "src" if (gate, pin) == ("address", "true") else "srcn"
                nodes = _taper(gate, pin, key, source, [fanout ** level for level in range(5)], lines)
                benches.append({"key": key, "gate": gate, "pin": pin, "fanout": fanout, "name": f"{gate} {pin}",
                                "input": nodes[1], "output": nodes[2], "stages": lines, "slopes": False})
    for gate in SLOPE_GATES:
        for fanout in SLOPE_FANOUTS:
            for drive in DRIVES:
                key = f"{gate}_slope_h{fanout}_s{drive}"
                lines = []
                first = _taper(gate, "a", f"{key}_d", "src", [1], lines)[0]
                if drive > 1:
                    lines.append(_instance(gate, "a", f"{key}_r", first, f"{key}_rn", None, drive - 1))
                    lines.append(_instance(gate, "a", f"{key}_k", f"{key}_rn", f"{key}_kn", None, drive * (drive - 1)))
                nodes = _taper(gate, "a", key, first, [1, fanout, fanout ** 2], lines)
                benches.append({"key": key, "gate": gate, "pin": "a", "fanout": fanout, "drive": drive,
                                "name": f"{gate} driven at fan-out {drive}", "input": first, "output": nodes[0],
                                "stages": lines, "slopes": True})
    return benches


def probes():
    """One input of each gate driven from a source of its own into a fan-out of four, for the charge that the
    input takes."""
    found = []
    for gate, pins in PINS.items():
        for pin in pins[:1] if gate == "address" else pins:
            name = f"{gate}_{pin}"
            lines = []
            _taper(gate, pin, f"{name}_p", f"c_{name}", [1, 4, 16], lines)
            found.append({"name": name, "gate": gate, "pin": pin, "stages": lines})
    return found


def models():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    path = root / "libs.tech/ngspice/models"
    if not (path / "cornerMOSlv.lib").exists():
        raise GatesError(f"no lv model library in {path}: set PDK_ROOT to the folder that holds ihp-sg13g2")
    return root, path


def deck(corner):
    _, path = models()
    return render("gates.sp.j2", corner=corner, models=path, unit=UNIT, length=LENGTH, shapes=SHAPES, cases=cases(),
                  probes=probes(), rise_at=RISE_AT, fall_at=FALL_AT, half=(RISE_AT + FALL_AT) // 2, edge=EDGE,
                  step=STEP)


def parse(text, names):
    """{name: value} of the `RESULT name value` lines, each expected name exactly once with a finite number."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["RESULT"]:
            continue
        if len(words) != 3 or words[1] in found:
            raise GatesError(f"garbled or repeated result line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise GatesError(f"no number in {line!r}") from None
        if not math.isfinite(value):
            raise GatesError(f"no finite number in {line!r}")
        found[words[1]] = value
    missing = [name for name in names if name not in found]
    unknown = sorted(set(found) - set(names))
    if missing or unknown:
        raise GatesError(f"results missing: {', '.join(missing[:5]) or 'none'}; "
                         f"unexpected: {', '.join(unknown[:5]) or 'none'}")
    return found


def names():
    return ([f"{case['key']}_{what}" for case in cases()
             for what in ("d1", "d2", "tr", "tf", *(("ir", "if") if case["slopes"] else ()))]
            + [f"{probe['name']}_{what}" for probe in probes() for what in ("qr", "qf")])


def line(xs, ys):
    """Least-squares line through the points: (slope, intercept, largest residual)."""
    count = len(xs)
    if count < 2 or len(set(xs)) < 2 or len(ys) != count:
        raise GatesError(f"a line needs two or more distinct points, not {list(zip(xs, ys))}")
    mean_x, mean_y = sum(xs) / count, sum(ys) / count
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / sum((x - mean_x) ** 2 for x in xs)
    intercept = mean_y - slope * mean_x
    return slope, intercept, max(abs(y - slope * x - intercept) for x, y in zip(xs, ys))


def plane(points):
    """Least-squares plane z = a + b x + c y through (x, y, z) points: (a, b, c, largest residual)."""
    if len(points) < 3:
        raise GatesError(f"a plane needs three or more points, not {points}")
    rows = [(1.0, x, y) for x, y, _ in points]
    normal = [[sum(r[i] * r[j] for r in rows) for j in range(3)] for i in range(3)]
    right = [sum(r[i] * z for r, (_, _, z) in zip(rows, points)) for i in range(3)]

    # Gaussian elimination with partial pivoting on the 3x3 normal equations
    matrix = [normal[i] + [right[i]] for i in range(3)]
    for column in range(3):
        pivot = max(range(column, 3), key=lambda row: abs(matrix[row][column]))
        if abs(matrix[pivot][column]) < 1e-12 * max(1.0, max(abs(v) for v in normal[column])):
            raise GatesError(f"the points do not span a plane: {points}")
        matrix[column], matrix[pivot] = matrix[pivot], matrix[column]
        for row in range(3):
            if row != column:
                factor = matrix[row][column] / matrix[column][column]
                matrix[row] = [a - factor * b for a, b in zip(matrix[row], matrix[column])]
    a, b, c = (matrix[i][3] / matrix[i][i] for i in range(3))
    return a, b, c, max(abs(z - a - b * x - c * y) for x, y, z in points)


def fit(results, corner):
    """The gate table of one corner from the bench results (seconds and volts as ngspice prints them)."""
    pico, femto = 1e12, 1e15
    table = {}
    for gate, pins in PINS.items():
        table[gate] = {}
        for pin in pins:
            points = {"fanout": list(FANOUTS)}
            for edge, delay, transition in (("rise", "d1", "tr"), ("fall", "d2", "tf")):
                points[f"delay_{edge}_ps"] = [results[f"{gate}_{pin}_h{h}_{delay}"] * pico for h in FANOUTS]
                points[f"transition_{edge}_ps"] = [results[f"{gate}_{pin}_h{h}_{transition}"] * pico for h in FANOUTS]
            probe = f"{gate}_{PINS[gate][0] if gate == 'address' else pin}"
            charge = (abs(results[f"{probe}_qr"]) + abs(results[f"{probe}_qf"])) / 2
            entry = {"cin_ff": charge / corner.vdd * femto, "points": points}
            for edge in EDGES:
                slope, intercept, residual = line(FANOUTS, points[f"delay_{edge}_ps"])
                t_slope, t_intercept, t_residual = line(FANOUTS, points[f"transition_{edge}_ps"])
                entry[edge] = {"slope_ps": slope, "intercept_ps": intercept, "residual_ps": residual,
                               "transition": {"slope_ps": t_slope, "intercept_ps": t_intercept,
                                              "residual_ps": t_residual}}
            table[gate][pin] = entry

    # how the inverters' output transition and delay follow the input transition, each output edge apart
    for gate in SLOPE_GATES:
        slopes = {}
        for edge, delay, transition, before in (("rise", "d1", "tr", "if"), ("fall", "d2", "tf", "ir")):
            keys = [(h, f"{gate}_slope_h{h}_s{drive}") for h in SLOPE_FANOUTS for drive in DRIVES]
            found = {}
            for what, name in ((transition, "transition"), (delay, "delay")):
                points = [(h, results[f"{key}_{before}"] * pico, results[f"{key}_{what}"] * pico) for h, key in keys]
                a, b, c, residual = plane(points)
                found[name] = {"intercept_ps": a, "fanout_ps": b, "input": c, "residual_ps": residual}
            slopes[edge] = found
        table[gate]["a"]["input_slope"] = slopes

    # tau of each edge is the inverter's slope, and g and p of every gate follow in its units
    taus = {edge: table["inverter"]["a"][edge]["slope_ps"] for edge in EDGES}
    if min(taus.values()) <= 0:
        raise GatesError(f"the inverter's delay does not grow with fan-out at {corner.name}: {taus}")
    for pins in table.values():
        for entry in pins.values():
            for edge in EDGES:
                entry[edge]["g"] = entry[edge]["slope_ps"] / taus[edge]
                entry[edge]["p"] = entry[edge]["intercept_ps"] / taus[edge]
            entry["g"] = sum(entry[edge]["g"] for edge in EDGES) / 2
            entry["p"] = sum(entry[edge]["p"] for edge in EDGES) / 2
    return {"corner": vars(corner), "unit_um": UNIT, "length_um": LENGTH, "fanouts": list(FANOUTS),
            "tau_ps": sum(taus.values()) / 2, "tau_rise_ps": taus["rise"], "tau_fall_ps": taus["fall"],
            "gates": table}


def simulate(text, folder, expected, files=None):
    """Run one deck in batch ngspice in its own folder, beside the files given by name and text: {name: value}
    of its RESULT lines."""
    root, _ = models()
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    for name, content in (files or {}).items():
        (folder / name).write_text(content)
    (folder / "deck.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL,
                              env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1"))
    except FileNotFoundError:
        raise GatesError("ngspice is not on the PATH") from None
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise GatesError(f"ngspice failed in {folder}; see deck.log")
    try:
        return parse(done.stdout, expected)
    except GatesError as error:
        raise GatesError(f"{error} (in {folder}/deck.log)") from None


def characterise(limits, name, build):
    """Run the benches of one corner in one ngspice process and write build/gates/CORNER.json."""
    corner = corner_named(limits, name)
    started = time.monotonic()
    table = fit(simulate(deck(corner), Path(build) / "gates" / name, names()), corner)
    table["seconds"] = time.monotonic() - started
    path = Path(build) / "gates" / f"{name}.json"
    path.write_text(json.dumps(table, indent=1) + "\n")
    return path
