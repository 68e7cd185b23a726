import argparse
import sys
from pathlib import Path

from . import layout, sram6t, tile, wldrv2

CELLS = {"sram6t": sram6t, "wldrv2": wldrv2}
TILES = {tile.NAME: tile}


def build_cell(name, build):
    module = {**CELLS, **TILES}[name]
    build = Path(build)
    schematic = build / "schematic" / f"{name}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(module.netlist())
    gds = module.write(build) if name in TILES else layout.write_cell(module.drawing(), build)
    return schematic, gds


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowdec", description="two-level static CMOS row decoders for SRAM on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="write the schematic and layout of a cell or tile")
    cell.add_argument("names", nargs="+", choices=sorted({**CELLS, **TILES}))
    cell.add_argument("--build", default="build")
    args = parser.parse_args(argv)

    try:
        if args.command == "cell":
            for name in args.names:
                schematic, gds = build_cell(name, args.build)
                print(f"{name}: {schematic} and {gds}")
    except (ValueError, RuntimeError) as error:
        print(f"rowdec: {error}", file=sys.stderr)
        return 1
    return 0
