import argparse
import dataclasses
import sys
from pathlib import Path

from . import layout, sram6t, tile, wldrv2

CELLS = {"sram6t": sram6t, "wldrv2": wldrv2}
TILES = {tile.NAME: tile}


def sizes(name, pairs):
    """The cell's sizes, the defaults but for NAME=UM pairs from the command line."""
    kind = CELLS[name].Sizes
    values = dataclasses.asdict(kind())
    for pair in pairs:
        key, equals, value = pair.partition("=")
        if not equals or key not in values:
            raise ValueError(f"--size {pair}: give NAME=UM with NAME one of {', '.join(values)}")
        values[key] = value
    return kind.of(values)


def build_cell(name, build, pairs=()):
    module = {**CELLS, **TILES}[name]
    build = Path(build)
    schematic = build / "schematic" / f"{name}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    if name in TILES:
        if pairs:
            raise ValueError(f"{name} is placed from the default cells and takes no --size")
        schematic.write_text(module.netlist())
        return schematic, module.write(build)
    chosen = sizes(name, pairs)
    schematic.write_text(module.netlist(chosen))
    return schematic, layout.write_cell(module.drawing(chosen), build)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowdec", description="two-level static CMOS row decoders for SRAM on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="write the schematic and layout of a cell or tile")
    cell.add_argument("names", nargs="+", choices=sorted({**CELLS, **TILES}))
    cell.add_argument("--build", default="build")
    cell.add_argument("--size", action="append", default=[], metavar="NAME=UM", help="a size of the one cell named")
    args = parser.parse_args(argv)

    try:
        if args.command == "cell":
            if args.size and len(args.names) > 1:
                raise ValueError("--size applies to one cell at a time")
            for name in args.names:
                schematic, gds = build_cell(name, args.build, args.size)
                print(f"{name}: {schematic} and {gds}")
    except (ValueError, RuntimeError) as error:
        print(f"rowdec: {error}", file=sys.stderr)
        return 1
    return 0
