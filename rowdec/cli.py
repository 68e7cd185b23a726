import argparse
import dataclasses
import sys
from pathlib import Path

from . import layout
from .cells import rowdec64, slice16, sram6t, tile, wldrv2
from .sizing import gates, model, report
from .sizing.model import Decoder

CELLS = {"sram6t": sram6t, "wldrv2": wldrv2}
TILES = {tile.NAME: tile, slice16.NAME: slice16}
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


def characterise(args):
    if args.list:
        print(" ".join(gates.corners(args.limits)))
        return
    for name in args.corner or list(gates.corners(args.limits)):
        path = gates.characterise(args.limits, name, args.build)
        print(f"{name}: {path}")


def size(args):
    defaults = Decoder()
    decoder = model.Decoder(rows=args.rows, cells=args.cells, wl_ohm=tuple(args.wl_ohm), wl_ff=tuple(args.wl_ff),
                            access_ff=args.access_ff, pd_ohm_um=tuple(args.pd_ohm_um), pd_ff_um=tuple(args.pd_ff_um),
                            route_um=defaults.route_um if args.route_um is None else args.route_um,
                            pin_ff=args.pin_ff,
                            target_ps=defaults.target_ps if args.target_ps is None else args.target_ps,
                            rise_ps=args.rise_ps)
    found = report.size(decoder, args.limits, args.build, at=args.at, drawn_route=args.route_um is None,
                        allowance=report.ALLOWANCE_PCT if args.target_ps is None else None)
    out = args.out or Path(args.build) / f"rowdec{args.rows}" / "sizing.json"
    print(report.table(found))
    if found["chosen"] is None:
        raise ValueError(f"no sizing is chosen and no report written: {found['methods']['area']['failed']}")
    print(f"sizing: {report.write(found, out)}")


def block(args):
    sizes = rowdec64.read_sizes(args.sizing)
    for path in rowdec64.write(sizes, args.build):
        print(f"{rowdec64.NAME}: {path}")
    f = rowdec64.frame(sizes)
    print(f"{rowdec64.NAME}: {f['width'] / 1000:.3f} x {f['height'] / 1000:.3f} um, {f['area_um2']:.1f} um2")


def load(args):
    from .benches import load as wordline
    print(f"wordline load: {wordline.write(args.build, args.extracted)}")


def bench(args):
    if args.name == "walk":
        from .benches import walk
        return walk.run_signoff()
    if args.name == "enable":
        from .benches import enable
        return enable.run_signoff()
    if args.name == "bridge":
        from .benches import bridge
        return bridge.run()
    if args.name == "pattern":
        from .benches import pattern
        print(f"pattern: {pattern.write(args.build)}")
        return 0
    if args.name == "pattern-post":
        from .benches import pattern
        return pattern.run_post()
    from .benches import leak
    print(f"leak: {leak.write(args.build)}")
    return 0


def supply(args):
    from .benches import rails
    return rails.run(args.extracted)


def figure(args):
    from .benches import sizing
    return sizing.run(args.sizing, args.netlist)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="rowdec",
                                     description="two-level static CMOS row decoders for SRAM on IHP SG13G2")
    commands = parser.add_subparsers(dest="command", required=True)
    cell = commands.add_parser("cell", help="write the schematic and layout of a cell or tile")
    cell.add_argument("names", nargs="+", choices=sorted({**CELLS, **TILES}))
    cell.add_argument("--build", default="build")
    cell.add_argument("--size", action="append", default=[], metavar="NAME=UM", help="a size of the one cell named")
    cell.add_argument("--name", help="write the one cell named under this cell name (wldrv2 only)")
    limits = "signoff/rowdec64.limits.toml"
    fits = commands.add_parser("characterise", help="fit g, p, tau and output transitions of every gate at a corner")
    fits.add_argument("--corner", action="append", help="a corner of the limits file (default: every corner)")
    fits.add_argument("--list", action="store_true", help="print the corners of the limits file and stop")
    fits.add_argument("--limits", default=limits)
    fits.add_argument("--build", default="build")
    whole = commands.add_parser("block", help="write rowdec64 from a sizing report: schematic, layout, LEF and "
                                              "behavioural Verilog")
    whole.add_argument("--sizing", default="build/rowdec64/sizing.json")
    whole.add_argument("--build", default="build")
    loads = commands.add_parser("load", help="write the wordline load model from the extracted sram6t")
    loads.add_argument("--extracted", default="build/extracted/sram6t.spice")
    loads.add_argument("--build", default="build")
    benches = commands.add_parser("bench", help="write the leak or pattern deck, run the walk or the EN bench under "
                                                "signoff (from its SIGNOFF_ variables), or read a pattern run's "
                                                "outputs")
    benches.add_argument("name", choices=["walk", "enable", "leak", "bridge", "pattern", "pattern-post"])
    benches.add_argument("--build", default="build")
    supplies = commands.add_parser("rails", help="the largest resistance from each supply pin to the source of a "
                                                 "transistor of the extracted rowdec64")
    supplies.add_argument("--extracted", default="build/extracted/rowdec64.spice")
    figures = commands.add_parser("figure", help="print a figure of the sizing report for signoff")
    figures.add_argument("name", choices=["sizing"])
    figures.add_argument("--sizing", default="build/rowdec64/sizing.json")
    figures.add_argument("--netlist", help="the netlist of the block that the figure must be of (default: "
                         "$SIGNOFF_NETLIST)")
    sizing = commands.add_parser("size", help="size the decoder by every method and write its sizing report")
    defaults = Decoder()
    sizing.add_argument("--rows", type=int, default=defaults.rows)
    sizing.add_argument("--cells", type=int, default=defaults.cells, help="bit cells on a wordline")
    sizing.add_argument("--wl-ohm", type=float, nargs=2, default=defaults.wl_ohm, metavar=("TYPICAL", "WORST"),
                        help="wordline resistance across one cell, ohm")
    sizing.add_argument("--wl-ff", type=float, nargs=2, default=defaults.wl_ff, metavar=("TYPICAL", "WORST"),
                        help="wordline wiring capacitance of one cell, fF")
    sizing.add_argument("--access-ff", type=float, default=defaults.access_ff, help="access-gate load of one cell, fF")
    sizing.add_argument("--pd-ohm-um", type=float, nargs=2, default=defaults.pd_ohm_um, metavar=("TYPICAL", "WORST"),
                        help="predecode wire resistance, ohm per um")
    sizing.add_argument("--pd-ff-um", type=float, nargs=2, default=defaults.pd_ff_um, metavar=("TYPICAL", "WORST"),
                        help="predecode wire capacitance, fF per um")
    sizing.add_argument("--route-um", type=float,
                        help="predecode wire from the predecoders to row 0, um, with the per-um figures (default: "
                             "every wire as the chosen sizing's block draws it)")
    sizing.add_argument("--pin-ff", type=float, default=defaults.pin_ff,
                        help="most input capacitance of an address pin, fF")
    sizing.add_argument("--target-ps", type=float,
                        help="delay target at the sizing corner, ps, refused where no sizing meets it (default: "
                             f"the tool's {defaults.target_ps:g} ps, where a miss is printed and the area method takes "
                             f"the least area within {report.ALLOWANCE_PCT:g} % of the fastest sizing)")
    sizing.add_argument("--rise-ps", type=float, default=defaults.rise_ps,
                        help="most far-end rise at the sizing corner, ps")
    sizing.add_argument("--at", default="slow", help="the sizing corner")
    sizing.add_argument("--limits", default=limits)
    sizing.add_argument("--build", default="build")
    sizing.add_argument("--out", help="the sizing report (default BUILD/rowdecROWS/sizing.json)")
    args = parser.parse_args(argv)

    try:
        if args.command == "characterise":
            characterise(args)
        elif args.command == "size":
            size(args)
        elif args.command == "block":
            block(args)
        elif args.command == "load":
            load(args)
        elif args.command == "bench":
            return bench(args)
        elif args.command == "figure":
            return figure(args)
        elif args.command == "rails":
            return supply(args)
        elif args.command == "cell":
            if (args.size or args.name) and len(args.names) > 1:
                raise ValueError("--size and --name apply to one cell at a time")
            for name in args.names:
                schematic, gds = build_cell(name, args.build, args.size, args.name)
                print(f"{args.name or name}: {schematic} and {gds}")
    except (ValueError, RuntimeError, OSError) as error:
        print(f"rowdec: {error}", file=sys.stderr)
        return 1
    return 0
