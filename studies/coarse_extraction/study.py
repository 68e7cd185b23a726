import argparse
import json
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
# numpy's solver stays on one thread beside the two ngspice runs
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import deck
import resistance
from reduce import CHOSEN, counts, read, reduce

SOURCE = ROOT / "build/extracted/rowdec64.spice"
BUILD = ROOT / "build/studies/coarse"
# each variant adds one stage to the one before; cluster and split are side variants of coarse
VARIANTS = {
    "full": None,
    "merge": (("merge", "eliminate", "prune"), {}),
    "bodies": (("merge", "bodies", "eliminate", "prune"), {}),
    "fingers": (("merge", "bodies", "fingers", "eliminate", "prune"), {}),
    "coarse": (CHOSEN, {}),
    "cluster": (("merge", "bodies", "fingers", "gates", "cluster", "eliminate", "prune"), {}),
    "split": (CHOSEN, {"split": True}),
}
STEPS_PS = (10, 20, 50, 100)
RUNS = [(variant, corner, step) for corner in deck.CORNERS for step in STEPS_PS for variant in ("full", "coarse")]
RUNS += [(variant, "slow", 10) for variant in VARIANTS if variant not in ("full", "coarse")]
RUNS += [(variant, "slow", 50) for variant in ("merge", "bodies", "fingers")]
PARALLEL = 2
DRIVERS = ("WL0", "WL31", "WL32", "WL63", "pa0", "pb7")
TIMES = ("delay63", "delay0", "delay1", "fall0", "fall63", "rise63", "rise0", "rise1")
PEAKS = ("peak7", "peak56", "peak62")


def glitch(results):
    row, volts = max(((name, value) for name, value in results.items() if name.startswith("peak")), key=lambda pair: pair[1])
    return row, volts


def supplies(netlists):
    """Resistance from each port to every group of parallel devices on its net, on every netlist."""
    full = netlists["full"]
    found = {}
    for port in full.ports:
        named = resistance.groups(full, port)
        if not named:
            continue
        by_variant = {variant: resistance.to_port(netlist, port, named) for variant, netlist in netlists.items()}
        found[port] = {"|".join(key): {variant: ohms[key] for variant, ohms in by_variant.items()} for key in named}
    return found


def worst(found, variant, ports=None):
    """(ohms, percent, port, group) of the largest change from full."""
    changes = [(ohms[variant] - ohms["full"], port, key, ohms["full"]) for port, groups in found.items()
               if ports is None or port in ports for key, ohms in groups.items()]
    ohms, port, key, base = max(changes, key=lambda change: abs(change[0]))
    relative = max(changes, key=lambda change: abs(change[0]) / change[3] if change[3] else 0)
    return {"ohms": ohms, "port": port, "group": key, "percent": 100 * relative[0] / relative[3], "percent_group": relative[2]}


def table(headers, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(headers, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(headers, widths)), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)) for row in rows]
    return "\n".join([*lines, rule])


def report(results):
    lines = []
    sizes = results["counts"]
    lines += ["counts", table(["netlist", "nodes", "resistors", "capacitors", "devices", "fF", "seconds"],
                              [[variant, found["nodes"], found["resistors"], found["capacitors"], found["devices"],
                                f"{found['farads'] * 1e15:.2f}", f"{found.get('seconds', 0):.1f}"] for variant, found in sizes.items()])]

    found = results["resistance"]
    rows = []
    for port in ("VDD", "VSS"):
        for key, ohms in sorted(found[port].items(), key=lambda item: item[0].split("|")[1]):
            model, other, gate, first = key.split("|")
            if other in DRIVERS:
                rows.append([port, f"{model[-4:]} to {other}", first, f"{ohms['full']:.2f}", f"{ohms['coarse']:.2f}",
                             f"{ohms['coarse'] - ohms['full']:+.2f}"])
    lines += ["", "port to driver ohms", table(["port", "driver", "first", "full", "coarse", "change"], rows)]
    rows = []
    for variant in VARIANTS:
        if variant == "full":
            continue
        supply, every = worst(found, variant, ("VDD", "VSS")), worst(found, variant)
        rows.append([variant, f"{supply['ohms']:+.2f}", f"{supply['percent']:+.2f}", f"{every['ohms']:+.2f} ({every['port']})",
                     f"{every['percent']:+.2f} ({every['port']})"])
    lines += ["", "largest change", table(["netlist", "supply ohms", "supply %", "any port ohms", "any port %"], rows)]

    runs = results["runs"]
    rows = []
    for corner in deck.CORNERS:
        for step in STEPS_PS:
            for variant in VARIANTS:
                key = f"{variant}/{corner}/{step}"
                if key not in runs:
                    continue
                one = runs[key]
                row, volts = glitch(one)
                rows.append([corner, step, variant, f"{one['cpu']:.1f}", f"{one['analysis'] - one['transient']:.1f}",
                             f"{one['transient']:.1f}", f"{one['factor']:.1f}", f"{one['load']:.1f}",
                             *(f"{one[name] * 1e12:.1f}" for name in TIMES), f"{volts * 1e3:.2f} {row[4:]}",
                             *(f"{one[name] * 1e3:.2f}" for name in PEAKS)])
    lines += ["", "runs", table(["corner", "step", "netlist", "cpu", "op", "tran", "factor", "load", *TIMES, "glitch mV", *PEAKS], rows)]

    rows = []
    for key, one in runs.items():
        variant, corner, step = key.split("/")
        if variant == "full":
            continue
        base = runs[f"full/{corner}/{step}"]
        errors = [100 * (one[name] / base[name] - 1) for name in TIMES]
        peaks = [1e3 * (one[name] - base[name]) for name in one if name.startswith("peak")]
        rows.append([corner, step, variant, f"{base['cpu'] / one['cpu']:.2f}", f"{base['transient'] / one['transient']:.2f}",
                     *(f"{error:+.2f}" for error in errors), f"{max(peaks, key=abs):+.2f}"])
    lines += ["", "against full at the same step (percent, peaks in mV)",
              table(["corner", "step", "netlist", "cpu x", "tran x", *TIMES, "peaks"], rows)]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(prog="study.py")
    parser.add_argument("--reuse", action="store_true", help="keep the runs whose folder holds the same deck")
    options = parser.parse_args()
    if not SOURCE.is_file():
        raise SystemExit(f"no {SOURCE}: run `signoff extract signoff/rowdec64.toml rowdec64` first")
    started = time.monotonic()
    load = os.getloadavg()

    source = read(SOURCE)
    netlists, sizes, paths = {"full": source}, {"full": counts(source)}, {"full": SOURCE}
    for variant, recipe in VARIANTS.items():
        if recipe is None:
            continue
        stages, settings = recipe
        begun = time.process_time()
        netlists[variant] = reduce(source, stages, **settings)
        sizes[variant] = counts(netlists[variant]) | {"seconds": time.process_time() - begun, "stages": list(stages)}
        paths[variant] = BUILD / "netlists" / f"{variant}.spice"
        paths[variant].parent.mkdir(parents=True, exist_ok=True)
        paths[variant].write_text(netlists[variant].text(f"{source.name}, reduced from {SOURCE.name} by {','.join(stages)}"))
    found = supplies(netlists)

    def run(key):
        variant, corner, step = key
        text = deck.text(paths[variant], corner, step * 1e-12)
        results, seconds = deck.run(BUILD / "runs" / f"{variant}_{corner}_{step}", text, options.reuse)
        return f"{variant}/{corner}/{step}", results | {"cpu": seconds}

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        runs = dict(pool.map(run, RUNS))
    results = {"source": str(SOURCE.relative_to(ROOT)), "counts": sizes, "resistance": found, "runs": runs,
               "load_average": [load, os.getloadavg()], "seconds": time.monotonic() - started}
    (BUILD / "results.json").write_text(json.dumps(results, indent=1) + "\n")
    print(report(results))


if __name__ == "__main__":
    sys.exit(main())
