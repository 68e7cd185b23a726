import datetime
import json
import resource
import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rowdec import layout, tech
from rowdec.cells import wldrv2

BUILD = ROOT / "build" / "studies" / "predecode_wire"
LEAF = ROOT / "build" / "mag" / "wldrv2.mag"
EXTRACT_TECH = layout.magic_rc().parent / "ihp-sg13g2-extract.tech"
STYLES = {"typical": "", "worst": "hrhc"}
SETTINGS = ("alone", "column")
NAMES = [f"PA{i}" for i in range(8)] + [f"PB{i}" for i in range(8)]
PAIRS = 32
# each end of a track carries a port label this long, so that extresist has two points to measure between
LABEL = 200


def um(nm):
    return f"{nm / 1000:.3f}um"


def track_lines(xs, length):
    half = tech.METAL2_WIDTH // 2
    lines = []
    for x in xs:
        lines += [f"box {um(x - half)} 0um {um(x + half)} {um(length)}", "paint m2"]
    for index, (name, x) in enumerate(zip(NAMES, xs), 1):
        for y in (0, length - LABEL):
            lines += [f"box {um(x - half)} {um(y)} {um(x + half)} {um(y + LABEL)}", f"label {name} c m2", f"port make {index}"]
    return lines


def extract_lines(cell, variant):
    return ["extract do local", f"extract style ngspice({variant})", "extract do resistance", "extract all",
            "ext2spice hierarchy off", "ext2spice subcircuit top on", "ext2spice cthresh 0", f"ext2spice -o {cell}.spice",
            "extresist threshold 0", "extresist tolerance 1e-6", "extresist simplify off", "extresist all",
            f'puts "WROTE {cell}"', "quit -noprompt"]


def script(setting, variant, xs, pair_pitch):
    length = PAIRS * pair_pitch
    lines = ["crashbackups stop", "drc off"]
    if setting == "alone":
        cell = "tracks"
        lines += [f"cellname rename (UNNAMED) {cell}", *track_lines(xs, length), f"save {cell}"]
    else:
        # the leaves are flattened without their labels, because every copy of the leaf names its nets alike
        # and the extractor would join nets of the same name
        cell = "column"
        lines += ["cellname rename (UNNAMED) stack", "load stack"]
        for pair in range(PAIRS):
            lines += [f"box 0um {um(pair * pair_pitch)} 0um {um(pair * pair_pitch)}", "getcell wldrv2 child 0 0"]
        lines += [f"flatten -nolabels {cell}", f"load {cell}", *track_lines(xs, length), f"save {cell}"]
    return cell, "\n".join(lines + extract_lines(cell, variant)) + "\n"


def check_leaf(xs, pair_pitch):
    """The leaf must be the one that track_x() describes: its Metal3 bars end one via margin past tracks 7 and 15."""
    if not LEAF.exists():
        raise SystemExit(f"{LEAF} is missing; run make first")
    words = [line.split() for line in LEAF.read_text().splitlines()]
    height = next(int(one[5]) for one in words if one[:2] == ["string", "FIXED_BBOX"])
    scale = pair_pitch / height
    ends = {one[7]: round(int(one[4]) * scale) for one in words if one[:2] == ["rlabel", "metal3"]}
    reach = tech.VIA // 2 + tech.METAL_PAST_VIA
    if ends.get("A0") != xs[7] + reach or ends.get("B0") != xs[15] + reach:
        raise SystemExit(f"{LEAF} does not match wldrv2.track_x(); rebuild it with make")


def read_ext(path):
    nodes, caps, aliases, unit = {}, [], {}, None
    for line in path.read_text().splitlines():
        words = shlex.split(line)
        if not words:
            continue
        if words[0] == "scale":
            unit = float(words[3]) * 10
        elif words[0] == "node":
            areas = [int(value) for value in words[7::2]]
            nodes[words[1]] = {"r": float(words[2]), "c": float(words[3]), "type": words[6], "area": sum(areas)}
        elif words[0] == "equiv":
            aliases[words[2]] = words[1]
        elif words[0] == "cap":
            caps.append((words[1], words[2], float(words[3])))
    caps = [(aliases.get(a, a), aliases.get(b, b), value) for a, b, value in caps]
    return nodes, caps, unit


def read_resistance(path):
    """End-to-end resistance of every net that extresist split, and the distance between its end nodes in nm."""
    ys, ohms, unit = {}, {}, None
    for line in path.read_text().splitlines():
        words = shlex.split(line)
        if not words:
            continue
        if words[0] == "scale":
            unit = float(words[3]) * 10
        elif words[0] == "rnode":
            ys.setdefault(words[1].split(".")[0], []).append(int(words[5]))
        elif words[0] == "resist" and words[1].split(".")[0] == words[2].split(".")[0]:
            net = words[1].split(".")[0]
            ohms[net] = ohms.get(net, 0.0) + float(words[3])
    return {net: (ohms[net], (max(ys[net]) - min(ys[net])) * unit) for net in ohms if len(ys.get(net, [])) > 1}


def measure(folder, cell, xs, length):
    nodes, caps, unit = read_ext(folder / f"{cell}.ext")
    microns = length / 1000
    split = read_resistance(folder / f"{cell}.res.ext")
    found = {}
    for name, x in zip(NAMES, xs):
        if name not in nodes:
            raise SystemExit(f"no net {name} in {folder / (cell + '.ext')}")
        drawn = tech.METAL2_WIDTH * length
        if abs(nodes[name]["area"] * unit ** 2 - drawn) > 1:
            raise SystemExit(f"{name} in {folder} is not the bare track; it has joined other material")
        partners = {}
        for a, b, attofarads in caps:
            if name in (a, b) and a != b:
                other = b if a == name else a
                partners[other] = partners.get(other, 0.0) + attofarads
        tracks = sum(value for other, value in partners.items() if other in NAMES)
        leaf = sum(value for other, value in partners.items() if other not in NAMES)
        substrate = nodes[name]["c"]
        total = substrate + tracks + leaf
        largest = sorted(((value, other) for other, value in partners.items() if other not in NAMES), reverse=True)[:3]
        # Magic names a net by the type at its lower left corner, which sorts the leaf's nets roughly by kind
        kinds = {}
        for other, value in partners.items():
            if other not in NAMES:
                kind = nodes.get(other, {}).get("type")
                kinds[kind] = kinds.get(kind, 0.0) + value / microns
        # the .ext file gives the lumped resistance in whole ohms, so it is a coarse check only
        one = {"x_um": x / 1000, "total_af_per_um": total / microns, "tracks_af_per_um": tracks / microns,
               "substrate_af_per_um": substrate / microns, "leaf_af_per_um": leaf / microns,
               "r_lumped_ohm_per_um": nodes[name]["r"] / microns,
               "leaf_by_type": kinds, "largest_leaf": [{"net": other, "type": nodes.get(other, {}).get("type"), "af_per_um": value / microns}
                                 for value, other in largest]}
        if name in split:
            ohms, span = split[name]
            one["r_extresist_ohm_per_um"] = ohms / (span / 1000)
        found[name] = one
    return found


def coefficients(variant):
    """Metal2 coefficients of the kit's extraction style ngspice(variant), in aF/um2, aF/um and mohm/square."""
    active, found = False, {}
    for line in EXTRACT_TECH.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "variants":
            active = words[1] == "*" or f"({variant})" in words[1].split(",")
        elif not active:
            continue
        elif words[:3] == ["defaultareacap", "allm2", "metal2"]:
            found["area"] = float(words[3])
        elif words[:3] == ["defaultperimeter", "allm2", "metal2"]:
            found["perimeter"] = float(words[3])
        elif words[:3] == ["defaultsidewall", "allm2", "metal2"]:
            found["sidewall"], found["offset"] = float(words[3]), float(words[4])
        elif words[:2] == ["resist", "(allm2)/metal2"]:
            found["sheet"] = float(words[2])
    if len(found) != 5:
        raise SystemExit(f"found only {sorted(found)} for metal2 in {EXTRACT_TECH}")
    return found


def by_hand(kit):
    """Tracks alone: the fringe to substrate is taken as fully shielded on every side that faces another track."""
    width, space = tech.METAL2_WIDTH / 1000, tech.METAL2_SPACE / 1000
    neighbour = kit["sidewall"] / (space + kit["offset"])
    area = width * kit["area"]
    return {"inner": {"total_af_per_um": area + 2 * neighbour, "tracks_af_per_um": 2 * neighbour},
            "edge": {"total_af_per_um": area + neighbour + kit["perimeter"], "tracks_af_per_um": neighbour},
            "r_ohm_per_um": kit["sheet"] / 1000 / width}


def run_magic(folder, text):
    (folder / "extract.tcl").write_text(text)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.perf_counter()
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(layout.magic_rc()), "extract.tcl"], cwd=folder,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=1800)
    wall = time.perf_counter() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log = done.stdout + done.stderr
    (folder / "extract.log").write_text(log)
    if done.returncode or "WROTE" not in log:
        raise SystemExit(f"Magic did not finish in {folder}; see extract.log")
    return wall, (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)


def provenance():
    git = lambda *words: subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    version = subprocess.run(["magic", "--version"], capture_output=True, text=True).stdout.strip()
    return {"commit": git("rev-parse", "--short", "HEAD"),
            "dirty": bool(git("status", "--porcelain", "--", "rowdec", "studies/predecode_wire")),
            "date": datetime.date.today().isoformat(), "magic": version}


def pick(tracks):
    """The worst inner track and the worst edge track by total capacitance."""
    inner = max(NAMES[1:-1], key=lambda name: tracks[name]["total_af_per_um"])
    edge = max((NAMES[0], NAMES[-1]), key=lambda name: tracks[name]["total_af_per_um"])
    return inner, edge


def main():
    xs = wldrv2.track_x()
    pair_pitch = 2 * wldrv2.frame()["pitch"]
    length = PAIRS * pair_pitch
    check_leaf(xs, pair_pitch)
    BUILD.mkdir(parents=True, exist_ok=True)
    results = {"run": provenance(), "length_um": length / 1000, "width_um": tech.METAL2_WIDTH / 1000,
               "pitch_um": wldrv2.TRACK_PITCH / 1000, "leaf": str(LEAF.relative_to(ROOT)), "pairs": PAIRS,
               "coefficients": {}, "hand": {}, "runs": {}}

    # one Magic run for each setting and style
    for style, variant in STYLES.items():
        kit = coefficients(variant)
        results["coefficients"][style] = kit
        results["hand"][style] = by_hand(kit)
        for setting in SETTINGS:
            name = f"{setting}_{style}"
            folder = BUILD / name
            if folder.exists():
                shutil.rmtree(folder)
            folder.mkdir(parents=True)
            if setting == "column":
                shutil.copy(LEAF, folder / "wldrv2.mag")
            cell, text = script(setting, variant, xs, pair_pitch)
            wall, cpu = run_magic(folder, text)
            if f'Extraction style is now "ngspice({variant})"' not in (folder / "extract.log").read_text():
                raise SystemExit(f"Magic did not take the style ngspice({variant}) in {folder}; see extract.log")
            tracks = measure(folder, cell, xs, length)
            inner, edge = pick(tracks)
            results["runs"][name] = {"setting": setting, "style": style, "variant": f"ngspice({variant})",
                                     "wall_s": round(wall, 2), "cpu_s": round(cpu, 2), "inner": inner, "edge": edge,
                                     "tracks": tracks}

    # table
    print(f"{'setting':8} {'style':8} {'track':6} {'C aF/um':>8} {'tracks':>7} {'subs':>6} {'leaf':>6} "
          f"{'R ohm/um':>9} {'extresist':>9} {'magic s':>8}")
    for name, run in results["runs"].items():
        sheet = results["hand"][run["style"]]["r_ohm_per_um"]
        for track in (run["inner"], NAMES[0], NAMES[-1]):
            one = run["tracks"][track]
            print(f"{run['setting']:8} {run['style']:8} {track:6} {one['total_af_per_um']:8.1f} "
                  f"{one['tracks_af_per_um']:7.1f} {one['substrate_af_per_um']:6.1f} {one['leaf_af_per_um']:6.1f} "
                  f"{sheet:9.3f} {one.get('r_extresist_ohm_per_um', float('nan')):9.3f} {run['wall_s']:8.2f}")
    print()
    print("tracks alone, by hand from the coefficients")
    for style in STYLES:
        run = results["runs"][f"alone_{style}"]
        hand = results["hand"][style]
        for role in ("inner", "edge"):
            magic = run["tracks"][run[role]]["total_af_per_um"]
            figure = hand[role]["total_af_per_um"]
            hand[role]["magic_over_hand"] = magic / figure
            print(f"{style:8} {role:6} hand {figure:6.1f} aF/um, Magic {magic:6.1f} aF/um, ratio {magic / figure:.3f}")
    (BUILD / "results.json").write_text(json.dumps(results, indent=1) + "\n")


if __name__ == "__main__":
    main()
