"""Wordline load of the bit cell and the far-end rise of the word driver at the slow corner.

python3 studies/final_stage/rise.py   (after `make` and `signoff extract signoff/rowdec64.toml sram6t wldrv2`)
"""

import json
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(HERE))

import wiring
from rowdec.cells import sram6t, wldrv2
from rowdec.sizing.gates import GatesError, simulate
from rowdec.sizing.gates import parse as parse_results

BUILD = ROOT / "build" / "studies" / "final_stage"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice/models"
CORNERS = {"typical": ("tt", 1.20, 25), "slow": ("ss", 1.08, 125)}
CELLS = 64
LIMIT = 176e-12
SWEEP = [3.0, *(round(4.0 + 0.2 * step, 1) for step in range(11)), 7.0, 8.0]

# metal1 sheet resistance of the kit's extraction styles ngspice() and ngspice(hrhc)
SHEET = {"typical": 0.110, "worst": 0.135}
EXTRACTIONS = {"typical": "typical wiring (signoff extract)", "worst": "worst-case wiring (study hrhc extraction)",
               "nominal": "typical wiring (study extraction, check)"}
DEVICES = {0: "pre_layout=0 (as extracted)", 1: "pre_layout=1 (model default)"}
BASES = {"heavier": ("worst", 1), "typical": ("typical", 0)}
DRIVER_BASES = {(0, 0): "all at pre_layout=0", (1, 0): "cells at 1, driver at 0", (1, 1): "all at pre_layout=1"}


def wire_per_cell():
    """Metal1 wordline resistance across one cell, from its drawn width at each wiring's sheet resistance."""
    frame = sram6t.frame()
    squares = frame["width"] / (frame["wl"][1] - frame["wl"][0])
    return {name: squares * sheet for name, sheet in SHEET.items()}


def rise_floor(points, limit):
    """(floor, crossing) of {Wn: far-end rise}: the least swept Wn from which every larger one meets the limit, and
    the Wn where the rise crosses the limit by linear interpolation below that point."""
    if len(points) < 2 or not all(map(math.isfinite, [*points, *points.values()])):
        raise ValueError(f"need two or more finite points, not {points}")
    widths = sorted(points)
    meeting = [width for n, width in enumerate(widths) if all(points[wider] <= limit for wider in widths[n:])]
    if not meeting:
        raise ValueError(f"no swept width meets {limit:g}: widen the sweep")
    floor = meeting[0]
    if floor == widths[0]:
        raise ValueError(f"the narrowest swept width {floor:g} already meets {limit:g}: narrow the sweep")
    below = widths[widths.index(floor) - 1]
    crossing = below + (floor - below) * (points[below] - limit) / (points[below] - points[floor])
    return floor, crossing


def run(name, text, names, files):
    try:
        return simulate(text, BUILD / name, names, files)
    except GatesError as error:
        raise SystemExit(str(error)) from None


def main():
    started = time.monotonic()
    extracted = ROOT / "build" / "extracted"
    for path in [extracted / f"{cell}.spice" for cell in ("sram6t", "wldrv2")] + [ROOT / "build/schematic/sram6t.spice"]:
        if not path.exists():
            raise SystemExit(f"no {path}: run `make` and `signoff extract signoff/rowdec64.toml sram6t wldrv2` first")
    for cell in ("sram6t", "wldrv2"):
        if (extracted / f"{cell}.spice").stat().st_mtime < (ROOT / "build/mag" / f"{cell}.mag").stat().st_mtime:
            raise SystemExit(f"build/extracted/{cell}.spice is older than build/mag/{cell}.mag: rerun signoff extract")

    # wiring of each extraction
    netlists = {"typical": {cell: (extracted / f"{cell}.spice").read_text() for cell in ("sram6t", "wldrv2")}}
    for name, variant in (("worst", "hrhc"), ("nominal", "")):
        netlists[name] = {cell: wiring.extract(cell, variant, ROOT / "build" / "mag", BUILD / "extract" / name / cell,
                                               wiring.storage_names if cell == "sram6t" else None).read_text()
                          for cell in ("sram6t", "wldrv2")}
    totals = {name: {cell: wiring.capacitance(wiring.read_netlist(text)) for cell, text in cells.items()}
              for name, cells in netlists.items()}
    for cell in ("sram6t", "wldrv2"):
        if totals["worst"][cell][0] <= totals["typical"][cell][0]:
            raise SystemExit(f"the hrhc extraction of {cell} holds no more wiring capacitance than the typical one")

        # the study's extraction in the nominal style must find what signoff found, or the two are not of one layout
        if abs(totals["nominal"][cell][0] / totals["typical"][cell][0] - 1) > 0.02:
            raise SystemExit(f"the study's nominal extraction of {cell} differs from signoff's by more than 2 %: "
                             f"rerun `make` and signoff extract together")

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(HERE), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    template = environment.get_template("row.sp.j2")
    wire = wire_per_cell()
    folded = wldrv2.fingers()
    nand = {"wn": folded.drawn["nand_wn"], "wp": folded.drawn["nand_wp"]}
    schematic = (ROOT / "build/schematic/sram6t.spice").read_text()

    def deck(mode, corner, extraction, cells_basis, driver_basis=None, cells=CELLS, sweep=()):
        process, vdd, temp = CORNERS[corner]
        text = template.render(mode=mode, models=MODELS, process=process, vdd=vdd, temp=temp, cells=cells,
                               wire=wire.get(extraction, wire["typical"]), sweep=list(sweep), nand=nand)
        source = netlists.get(extraction, {"sram6t": schematic})
        files = {"sram6t.spice": wiring.with_pre_layout(source["sram6t"], cells_basis)}
        if mode == "wldrv2":
            files["wldrv2.spice"] = wiring.with_pre_layout(source["wldrv2"], cells_basis if driver_basis is None else driver_basis)
        return text, files

    # every run, each in its own folder
    jobs = {}
    for devices in DEVICES:
        jobs["gate", devices] = (f"gate/pre_layout{devices}", *deck("load", "typical", "schematic", devices, cells=1), ["cwl"])
        for extraction in ("typical", "worst"):
            jobs["load", extraction, devices] = (f"load/{extraction}/pre_layout{devices}",
                                                 *deck("load", "typical", extraction, devices), ["cwl"])
    for extraction in ("typical", "worst"):
        for cells_basis, driver_basis in DRIVER_BASES:
            jobs["wldrv2", extraction, cells_basis, driver_basis] = (
                f"wldrv2/{extraction}/cells{cells_basis}_driver{driver_basis}",
                *deck("wldrv2", "slow", extraction, cells_basis, driver_basis), ["rise", "delay"])
    jobs["load", "nominal", 0] = ("load/nominal/pre_layout0", *deck("load", "typical", "nominal", 0), ["cwl"])
    jobs["wldrv2", "nominal", 0, 0] = ("wldrv2/nominal/cells0_driver0", *deck("wldrv2", "slow", "nominal", 0), ["rise", "delay"])
    for basis, (extraction, devices) in BASES.items():
        for wn in SWEEP:
            jobs["sweep", basis, wn] = (f"sweep/{basis}/wn{wn:.1f}", *deck("sweep", "slow", extraction, devices, sweep=[wn]),
                                        ["rise0", "delay0"])
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        futures = {key: pool.submit(run, name, text, names, files) for key, (name, text, files, names) in jobs.items()}
        found = {key: future.result() for key, future in futures.items()}

    floors = {basis: rise_floor({wn: found["sweep", basis, wn]["rise0"] for wn in SWEEP}, LIMIT) for basis in BASES}
    wire_capacitance = {name: {cell: {"total": total, "wl": by_net["WL"] if cell == "sram6t" else by_net["WL0"]}
                         for cell, (total, by_net) in cells.items()} for name, cells in totals.items()}
    results = {"cells": CELLS, "wire_ohm_per_cell": wire, "extractions": EXTRACTIONS, "wiring_farads": wire_capacitance,
               "runs": {"/".join(map(str, key)): value for key, value in found.items()},
               "floors": {basis: {"wn": floor, "crossing": crossing} for basis, (floor, crossing) in floors.items()},
               "drawn": folded.drawn, "seconds": time.monotonic() - started}
    (BUILD / "results.json").write_text(json.dumps(results, indent=2))

    femto, pico = 1e15, 1e12
    print("wiring capacitance of each extraction, total and on the wordline (fF):")
    print("  extraction                                   sram6t   its WL   wldrv2   its WL0")
    for name in ("typical", "nominal", "worst"):
        row = wire_capacitance[name]
        print(f"  {EXTRACTIONS[name]:42s}  {row['sram6t']['total'] * femto:7.5f}  {row['sram6t']['wl'] * femto:7.5f}"
              f"  {row['wldrv2']['total'] * femto:7.4f}  {row['wldrv2']['wl'] * femto:8.5f}")
    for cell in ("sram6t", "wldrv2"):
        ratio = wire_capacitance["worst"][cell]["total"] / wire_capacitance["typical"][cell]["total"] - 1
        print(f"  hrhc over typical, {cell}: {ratio * 100:+.1f} % total, "
              f"{(wire_capacitance['worst'][cell]['wl'] / wire_capacitance['typical'][cell]['wl'] - 1) * 100:+.1f} % on its wordline")
    print(f"wldrv2 as built: {folded}, drawn {folded.drawn}")
    print(f"wordline resistance across one cell: {wire['typical']:.2f} ohm typical, {wire['worst']:.2f} ohm worst case")

    print("\nwordline load at typical (tt, 1.20 V, 25 C), fF:")
    print(f"  {'':44s}  {DEVICES[0]:28s}  {DEVICES[1]}")
    print(f"  {'access gates of one schematic cell':44s}  {found['gate', 0]['cwl'] * femto:28.3f}  {found['gate', 1]['cwl'] * femto:.3f}")
    for extraction in ("typical", "worst"):
        print(f"  {CELLS} cells, {EXTRACTIONS[extraction]:35s}  {found['load', extraction, 0]['cwl'] * femto:28.1f}"
              f"  {found['load', extraction, 1]['cwl'] * femto:.1f}")
        for devices in DEVICES:
            parts = CELLS * (found["gate", devices]["cwl"] + wire_capacitance[extraction]["sram6t"]["wl"])
            print(f"    sum of parts, {DEVICES[devices]}: {parts * femto:.1f} fF, "
                  f"{(parts / found['load', extraction, devices]['cwl'] - 1) * 100:+.1f} % of the row")
    gates = found["gate", 1]["cwl"] - found["gate", 0]["cwl"]
    wires = wire_capacitance["worst"]["sram6t"]["wl"] - wire_capacitance["typical"]["sram6t"]["wl"]
    print(f"  device bases differ by {gates * femto:.3f} fF a cell in the gates ({CELLS * gates * femto:.1f} fF a row), "
          f"wirings by {wires * femto:.3f} fF a cell ({CELLS * wires * femto:.1f} fF a row)")
    heaviest = found["load", "worst", 1]["cwl"]
    print(f"  wire share of the row on the heavier basis: {CELLS * wire_capacitance['worst']['sram6t']['wl'] / heaviest * 100:.0f} %")
    print(f"  check, {CELLS} cells, {EXTRACTIONS['nominal']}, {DEVICES[0]}: {found['load', 'nominal', 0]['cwl'] * femto:.1f}")

    print(f"\nslow corner (ss, 1.08 V, 125 C), schematic inverter (Wp = 2 Wn) after a NAND2 of {nand['wn']:g}/{nand['wp']:g} um, "
          f"far-end rise and delay in ps:")
    for basis, (extraction, devices) in BASES.items():
        print(f"  {basis} basis: {EXTRACTIONS[extraction]}, cells at {DEVICES[devices]}")
    print(f"  {'Wn um':>6s}  {'heavier rise':>12s}  {'delay':>6s}  {'typical rise':>12s}  {'delay':>6s}")
    for wn in SWEEP:
        heavier, typical = found["sweep", "heavier", wn], found["sweep", "typical", wn]
        print(f"  {wn:6.1f}  {heavier['rise0'] * pico:12.1f}  {heavier['delay0'] * pico:6.1f}"
              f"  {typical['rise0'] * pico:12.1f}  {typical['delay0'] * pico:6.1f}")
    for basis, (floor, crossing) in floors.items():
        print(f"  floor ({LIMIT * pico:.0f} ps) on the {basis} basis: Wn = {floor:.1f} um on the grid, "
              f"{crossing:.2f} um by interpolation")

    print("\nextracted wldrv2 at its default sizes, slow corner, far-end rise / delay in ps:")
    for extraction in ("typical", "worst"):
        for (cells_basis, driver_basis), label in DRIVER_BASES.items():
            one = found["wldrv2", extraction, cells_basis, driver_basis]
            print(f"  {EXTRACTIONS[extraction]:42s} {label:28s} {one['rise'] * pico:6.1f} / {one['delay'] * pico:6.1f}"
                  f"   margin {(LIMIT - one['rise']) * pico:5.1f}")
    one = found["wldrv2", "nominal", 0, 0]
    print(f"  check, {EXTRACTIONS['nominal']:35s} {DRIVER_BASES[0, 0]:28s} {one['rise'] * pico:6.1f} / {one['delay'] * pico:6.1f}")
    print(f"\n{len(jobs)} ngspice runs in {time.monotonic() - started:.0f} s")


if __name__ == "__main__":
    main()
