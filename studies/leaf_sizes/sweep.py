"""Word-driver leaves at sizes drawn across the generator's bounds, judged by the kit's DRC deck and LVS in signoff.

python3 studies/leaf_sizes/sweep.py [COUNT]
"""

import math
import random
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rowdec import layout
from rowdec.cells import wldrv2

BUILD = ROOT / "build" / "studies" / "leaf_sizes"
SEED = 1
FIXED = {
    "least": dict(nand_wn=0.30, nand_wp=0.30, inv_wn=0.30, inv_wp=0.30),
    "most": dict(nand_wn=8.0, nand_wp=8.0, inv_wn=100.0, inv_wp=100.0),
    "nand_between": dict(nand_wn=1.0, nand_wp=1.0, inv_wn=4.4, inv_wp=8.8),
    "odd_pairs": dict(nand_wn=1.5, nand_wp=1.5, inv_wn=4.0, inv_wp=8.0),
    "skew_p": dict(nand_wn=0.30, nand_wp=8.0, inv_wn=0.30, inv_wp=12.0),
    "skew_n": dict(nand_wn=8.0, nand_wp=0.30, inv_wn=12.0, inv_wp=0.30),
    "stepped_well": dict(nand_wn=3.0, nand_wp=3.0, inv_wn=30.0, inv_wp=60.0),
}


def drawn_at_random(count):
    """Sizes spread evenly in log between the generator's bounds, from a fixed seed."""
    draw = random.Random(SEED)
    found = {}
    for index in range(count):
        values = {}
        for name in ("nand_wn", "nand_wp", "inv_wn", "inv_wp"):
            least, most = wldrv2.Sizes.BOUNDS[name]
            value = math.exp(draw.uniform(math.log(least), math.log(most)))
            values[name] = round(value * 200) / 200
        found[f"random{index}"] = values
    return found


def main():
    count = int(sys.argv[1]) if len(sys.argv) > 1 else 24
    variants = FIXED | drawn_at_random(count)
    (BUILD / "schematic").mkdir(parents=True, exist_ok=True)
    rows = []
    for label, values in variants.items():
        name = f"leaf_{label}"
        sizes = wldrv2.Sizes(**values)
        f = wldrv2.frame(sizes)
        (BUILD / "schematic" / f"{name}.spice").write_text(wldrv2.netlist(sizes).replace("wldrv2", name))
        layout.write_cell(wldrv2.drawing(sizes, name=name), BUILD)
        rows.append((name, values, f))
    config = BUILD / "leaf_sizes.toml"
    config.write_text(f'include = "signoff/rowdec64.limits.toml"\n\n[library]\n'
                      f'cells = [{", ".join(repr(name) for name, _, _ in rows)}]\n'.replace("'", '"') +
                      f'layout = "{(BUILD / "gds").relative_to(ROOT)}/{{cell}}.gds"\n'
                      f'schematic = "{(BUILD / "schematic").relative_to(ROOT)}/{{cell}}.spice"\n')
    done = subprocess.run(["signoff", "run", str(config.relative_to(ROOT)), "--only", "drc,lvs"], cwd=ROOT,
                          capture_output=True, text=True)
    print(f"{'cell':22} {'nand wn/wp um':>14} {'inv wn/wp um':>14} {'fingers':>8} {'width um':>9} {'set by':>8} {'ties':>5}")
    for name, values, f in rows:
        folded = f["fingers"]
        print(f"{name:22} {values['nand_wn']:6.2f}/{values['nand_wp']:<6.2f} {values['inv_wn']:6.2f}/{values['inv_wp']:<7.2f}"
              f" {folded.nand:3d}/{folded.inverter:<4d} {f['width'] / 1000:9.3f} {f['set_by']:>8} {len(f['ties']):5d}")
    print(done.stdout + done.stderr, end="")
    return done.returncode


if __name__ == "__main__":
    sys.exit(main())
