"""The walk's largest step against a 2 ps step, on the extracted rowdec64 at one corner.

python3 studies/walk_step/run.py --corner slow   (after `make` and `signoff extract signoff/rowdec64.toml rowdec64`)
"""

import argparse
import json
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rowdec.benches import walk
from rowdec.sizing import gates

BUILD = ROOT / "build" / "studies" / "walk_step"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
NAMES = ("delay_worst_ps", "rise_worst_ps", "glitch_peak_mv", "energy_pj")


def header(corner):
    """The corner's model sections, as signoff's header selects them."""
    res = corner.res if corner.res != "typical" else "typ"
    cap = corner.cap if corner.cap != "typical" else "typ"
    return "\n".join([f"* {corner.name}",
                      f".lib {MODELS}/cornerMOSlv.lib mos_{corner.process}",
                      f".lib {MODELS}/cornerRES.lib res_{res}",
                      f".lib {MODELS}/cornerCAP.lib cap_{cap}",
                      f".temp {corner.temp:g}",
                      f".param vdd={corner.vdd:g}", ""])


def one(corner, largest, netlist):
    folder = BUILD / corner.name / f"largest{largest}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    addresses = walk.addresses(corner.name)
    period = walk.period_ps(walk.predicted(ROOT / walk.SIZING, corner.name))
    text = walk.deck(addresses, period, corner.name, corner.vdd, folder / "header.spice", netlist,
                     (ROOT / walk.LOAD).read_text(), largest=largest)
    seconds = walk.simulate(text, folder)
    waves = walk.read_waves(folder / "walk.txt", walk.vectors())
    steps = walk.steps(addresses, period)
    results, _ = walk.measure(waves, steps, corner.vdd, period)
    energy = walk.energy_pj(waves, steps[0].start, steps[-1].stop, corner.vdd, len(steps))
    found, _ = walk.figures(results, energy, walk.predicted(ROOT / walk.SIZING, corner.name))
    return {"largest_ps": largest, "cpu_s": seconds, "changes": len(steps), "figures": found, "steps": results}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="slow")
    parser.add_argument("--netlist", default=str(ROOT / "build/extracted/rowdec64.spice"))
    parser.add_argument("--largest", type=int, nargs="+", default=[walk.LARGEST_PS, 2])
    args = parser.parse_args()
    corner = gates.corner_named(ROOT / "signoff/rowdec64.limits.toml", args.corner)
    with ThreadPoolExecutor(max_workers=len(args.largest)) as pool:
        runs = list(pool.map(lambda largest: one(corner, largest, args.netlist), args.largest))
    (BUILD / corner.name / "results.json").write_text(json.dumps(runs, indent=1))
    reference = runs[-1]["figures"]
    print(f"{corner.name}, {args.netlist}, {runs[0]['changes']} changes")
    print(f"{'largest':>8s} {'CPU s':>7s}" + "".join(f" {name:>16s}" for name in NAMES))
    for run in runs:
        print(f"{run['largest_ps']:6d}ps {run['cpu_s']:7.0f}" + "".join(
            f" {run['figures'][name]:9.2f} {(run['figures'][name] / reference[name] - 1) * 100:+5.2f}%"
            for name in NAMES))


if __name__ == "__main__":
    main()
