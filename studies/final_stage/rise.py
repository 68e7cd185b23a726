"""Wordline load of the extracted bit cell and the far-end rise of the word driver at the slow corner.

python3 studies/final_stage/rise.py   (after `make` and `signoff extract signoff/rowdec64.toml sram6t wldrv2`)
"""

import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from rowdec import sram6t, wldrv2

HERE = Path(__file__).resolve().parent
BUILD = ROOT / "build" / "studies" / "final_stage"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"typical": ("tt", 1.20, 25), "slow": ("ss", 1.08, 125)}
CELLS = 64
SWEEP = [3.0, 4.0, 5.0, 6.0, 7.0, 8.0]


def wire_per_cell():
    """Metal1 wordline resistance across one cell, from its drawn width at the kit's typical and worst sheet resistance."""
    squares = sram6t.frame()["width"] / (sram6t.frame()["wl"][1] - sram6t.frame()["wl"][0])
    return {"typical": squares * 0.110, "slow": squares * 0.135}


def parse_results(text, names):
    """{name: value} from the lines `RESULT name value` of ngspice's output, each expected name exactly once."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] != ["RESULT"]:
            continue
        if len(words) != 3 or words[1] in found:
            raise ValueError(f"garbled or repeated line {line!r}")
        try:
            value = float(words[2])
        except ValueError:
            raise ValueError(f"no number in {line!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"no finite number in {line!r}")
        found[words[1]] = value
    if sorted(found) != sorted(names):
        raise ValueError(f"expected results {', '.join(names)} but found {', '.join(found) or 'none'}")
    return found


def run(name, text, names):
    folder = BUILD / name
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    (folder / "deck.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True, timeout=900,
                          env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(PDK_ROOT)))
    (folder / "deck.log").write_text(done.stdout + done.stderr)
    if done.returncode:
        raise SystemExit(f"ngspice failed in {folder}; see deck.log")
    try:
        return parse_results(done.stdout, names)
    except ValueError as error:
        raise SystemExit(f"{error} in {folder}; see deck.log") from None


def main():
    extracted = ROOT / "build" / "extracted"
    for cell in ("sram6t", "wldrv2"):
        if not (extracted / f"{cell}.spice").exists():
            raise SystemExit(f"no {extracted / cell}.spice: run `signoff extract signoff/rowdec64.toml sram6t wldrv2` first")
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    template = environment.get_template("row.sp.j2")
    wire = wire_per_cell()
    folded = wldrv2.fingers()
    nand = {"wn": folded.drawn["nand_wn"], "wp": folded.drawn["nand_wp"]}
    results = {"wire_ohm_per_cell": wire, "cells": CELLS}

    process, vdd, temp = CORNERS["typical"]
    results["load"] = run("load", template.render(mode="load", models=MODELS, process=process, vdd=vdd, temp=temp,
                                                  cells=CELLS, wire=wire["typical"], extracted=extracted, sweep=[], nand=nand),
                          ["cwl"])
    process, vdd, temp = CORNERS["slow"]
    results["sweep"] = run("sweep", template.render(mode="sweep", models=MODELS, process=process, vdd=vdd, temp=temp,
                                                    cells=CELLS, wire=wire["slow"], extracted=extracted, sweep=SWEEP, nand=nand),
                           [f"{kind}{n}" for n in range(len(SWEEP)) for kind in ("rise", "delay")])
    results["wldrv2"] = run("wldrv2", template.render(mode="wldrv2", models=MODELS, process=process, vdd=vdd, temp=temp,
                                                      cells=CELLS, wire=wire["slow"], extracted=extracted, sweep=[], nand=nand),
                            ["rise", "delay"])
    results["drawn"] = folded.drawn
    (BUILD / "results.json").write_text(json.dumps(results, indent=2))

    print(f"wordline of {CELLS} extracted sram6t at typical: {results['load']['cwl'] * 1e15:.1f} fF")
    print(f"slow corner, schematic inverter (Wp = 2 Wn) after a NAND2 of {nand['wn']:g}/{nand['wp']:g} um:")
    print("  inverter Wn um   far-end rise ps   delay ps")
    for n, wn in enumerate(SWEEP):
        print(f"  {wn:14.1f}   {results['sweep'][f'rise{n}'] * 1e12:15.1f}   {results['sweep'][f'delay{n}'] * 1e12:8.1f}")
    print(f"extracted wldrv2 with its default sizes at slow: far-end rise {results['wldrv2']['rise'] * 1e12:.1f} ps, "
          f"delay {results['wldrv2']['delay'] * 1e12:.1f} ps")


if __name__ == "__main__":
    main()
