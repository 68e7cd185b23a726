import argparse
import dataclasses
import sys
from pathlib import Path

from . import layout, sram6t, tile, wldrv2

CELLS = {"sram6t": sram6t, "wldrv2": wldrv2}
TILES = {tile.NAME: tile}
# cells that can be written at other sizes under a name of their own
NAMED = {"wldrv2"}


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


def build_cell(name, build, pairs=(), called=None):
    module = {**CELLS, **TILES}[name]
    build = Path(build)
    if name in TILES and (pairs or called):
        raise ValueError(f"{name} is placed from the default cells and takes no --size or --name")
    if called and name not in NAMED:
        raise ValueError(f"{name} takes no --name")
    called = called or name
    if not called.isidentifier():
        raise ValueError(f"--name {called}: a cell name is letters, digits and underscores")
    schematic = build / "schematic" / f"{called}.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    if name in TILES:
        schematic.write_text(module.netlist())
        return schematic, module.write(build)
    chosen = sizes(name, pairs)
    named = {"name": called} if called != name else {}
    schematic.write_text(module.netlist(chosen, **named))
    return schematic, layout.write_cell(module.drawing(chosen, **named), build)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowdec", description="two-level static CMOS row decoders for SRAM on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="write the schematic and layout of a cell or tile")
    cell.add_argument("names", nargs="+", choices=sorted({**CELLS, **TILES}))
    cell.add_argument("--build", default="build")
    cell.add_argument("--size", action="append", default=[], metavar="NAME=UM", help="a size of the one cell named")
    cell.add_argument("--name", help="write the one cell named under this cell name (wldrv2 only)")
    args = parser.parse_args(argv)

    try:
        if args.command == "cell":
            if (args.size or args.name) and len(args.names) > 1:
                raise ValueError("--size and --name apply to one cell at a time")
            for name in args.names:
                schematic, gds = build_cell(name, args.build, args.size, args.name)
                print(f"{args.name or name}: {schematic} and {gds}")
    except (ValueError, RuntimeError) as error:
        print(f"rowdec: {error}", file=sys.stderr)
        return 1
    return 0
