import argparse
import dataclasses
import json
import re
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "worst_transition"))

import bench
import run
from bench import ROOT

from rowdec.cells import rowdec64

BUILD = ROOT / "build" / "studies" / "predecode_margin"
DEVICE = re.compile(r"^(?P<head>(?P<name>X\w+) .*?)w=(?P<w>[0-9.]+)u", re.M)


def netlist(sizes, scales):
    """The block's schematic at the chosen sizing with some block sizes replaced, and the total width of some
    devices of its subcircuits (XNT, XPT, XND, XPD) scaled."""
    text = rowdec64.netlist(sizes)
    for name, factor in scales.items():
        text, count = DEVICE.subn(lambda match: f"{match['head']}w={float(match['w']) * factor:.3f}u"
                                  if match["name"] == name else match[0], text)
        if not count:
            raise ValueError(f"no device {name} in the schematic")
    return text


def sweep(task):
    """The worst-transition sweep of one variant at one corner: the latest fall and the earliest and latest rise
    of each field, in ps."""
    name, corner, sizes, scales = task
    folder = BUILD / name / corner
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "rowdec64.spice"
    path.write_text(netlist(sizes, scales))
    bench.NETLISTS["schematic"] = path
    run.BUILD = BUILD / name
    fields, seconds, _, _ = run.sweep(bench.CASES[corner], False)
    found = {field: {"fall_ps": max(entry["fall_ps"] for entry in fields[field]),
                     "rise_min_ps": min(entry["rise_ps"] for entry in fields[field]),
                     "rise_max_ps": max(entry["rise_ps"] for entry in fields[field])} for field in "ab"}
    found["a_late_ps"] = found["b"]["rise_min_ps"] - found["a"]["fall_ps"]
    found["b_late_ps"] = found["a"]["rise_min_ps"] - found["b"]["fall_ps"]
    return name, corner, found, seconds


def main(argv=None):
    parser = argparse.ArgumentParser(description="race margin of the predecoders over a variant of the sizes")
    parser.add_argument("name")
    parser.add_argument("--size", action="append", default=[], metavar="NAME=UM", help="a block size")
    parser.add_argument("--scale", action="append", default=[], metavar="DEVICE=FACTOR",
                        help="scale the width of a device of the address stage or predecode line")
    parser.add_argument("--corners", nargs="+", default=["typical", "slow"])
    args = parser.parse_args(argv)
    sizes = rowdec64.read_sizes(ROOT / "build" / "rowdec64" / "sizing.json")
    sizes = dataclasses.replace(sizes, **{key: float(value) for key, value in
                                          (pair.split("=", 1) for pair in args.size)})
    scales = {key: float(value) for key, value in (pair.split("=", 1) for pair in args.scale)}
    tasks = [(args.name, corner, sizes, scales) for corner in args.corners]
    with ProcessPoolExecutor(len(tasks)) as pool:
        for name, corner, found, seconds in pool.map(sweep, tasks):
            print(json.dumps({"variant": name, "corner": corner, "sizes": args.size, "scales": args.scale,
                              "cpu_s": round(seconds), **found}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
