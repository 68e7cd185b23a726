"""Candidate shapes of the skewed predecode NAND4 and line driver: each characterised beside the tool's own gates,
then the tool's path delay, race margin and drawn area of every pairing at the chosen sizing's word driver."""
import argparse
import dataclasses
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from rowdec.sizing import gates, methods, model

ROOT = Path(__file__).resolve().parents[2]
BUILD = ROOT / "build" / "studies" / "predecode_margin" / "shapes"
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
CORNERS = ("typical", "slow", "fast", "slow_fast")
# pfet width of each NAND4 input in units (the plain NAND4 has 2), and (nfet, pfet) of the line driver (the plain
# inverter has 1 and 2)
NAND_P = (3, 4, 5, 6)
DRIVERS = ((1.5, 2), (2, 2), (2.5, 2), (3, 2), (2, 1.5))


def nand_name(p):
    return f"nand4_p{round(p * 10)}"


def driver_name(n, p):
    return f"inverter_n{round(n * 10)}p{round(p * 10)}"


def add_shapes():
    """The candidates as gates of the characterisation, beside the tool's own."""
    for p in NAND_P:
        gates.SHAPES[nand_name(p)] = (4, 4, p, 0)
    for n, p in DRIVERS:
        gates.SHAPES[driver_name(n, p)] = (1, n, p, 0)
    for gate, shape in gates.SHAPES.items():
        gates.PINS[gate] = ("a",) if shape[0] == 1 else tuple(f"a{i}" for i in range(1, shape[0] + 1))
        if shape[0] > 1:
            gates.INPUTS[gate] = shape[0]
    # the model reads the inverters' input-slope fits of the gates that it imported as SLOPE_GATES
    gates.SLOPE_GATES = model.SLOPE_GATES = tuple(gate for gate, shape in gates.SHAPES.items() if shape[0] == 1)


def characterise(corner):
    add_shapes()
    return str(gates.characterise(LIMITS, corner, BUILD))


def use(nand, driver):
    """Make the tool build its predecoders of this pairing."""
    model.predecode_nand = lambda inputs: nand
    model.LINE_DRIVER = driver


def design(nand, driver, tables):
    """The predecoders of a pairing sized by the tool for the chosen sizing's word driver."""
    use(nand, driver)
    report = json.loads((ROOT / "build" / "rowdec64" / "sizing.json").read_text())
    chosen = report["methods"][report["chosen"]]["rowdec64"]
    decoder = model.Decoder(route_um=report["decoder"]["route_um"])
    problem = methods.Problem(decoder, tables)
    return problem.fastest("shapes", 2, chosen["word_nand_wn"], chosen["word_inv_wn"]), decoder


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("what", choices=("characterise", "table", "sizes"))
    parser.add_argument("pair", nargs="*", help="for sizes: the NAND4 and the driver, as the table names them")
    args = parser.parse_args(argv)
    if args.what == "characterise":
        with ProcessPoolExecutor(len(CORNERS)) as pool:
            for path in pool.map(characterise, CORNERS):
                print(path)
        return 0
    add_shapes()
    tables = {name: model.Table.read(BUILD / "gates" / f"{name}.json", corner=name) for name in CORNERS}
    if args.what == "sizes":
        found, decoder = design(*args.pair, tables)
        sizes = model.block_sizes(found, decoder, tables["slow"])
        print(" ".join(f"--size {key}={value}" for key, value in dataclasses.asdict(sizes).items()
                       if not key.startswith("word")))
        return 0
    for nand in ["nand4"] + [nand_name(p) for p in NAND_P]:
        for driver in ["inverter"] + [driver_name(n, p) for n, p in DRIVERS]:
            found, decoder = design(nand, driver, tables)
            row = {}
            for name in CORNERS:
                figures = model.evaluate(found, decoder, tables[name])
                margin = figures["margin"]
                row[name] = {"path_ps": round(figures["path_ps"], 1),
                             "margin_ps": round(min(margin[order]["margin_ps"] for order in ("A_late", "B_late")), 1)}
            print(json.dumps({"nand": nand, "driver": driver, **row,
                              "area_um2": round(model.area(found, decoder, tables["slow"])["total_um2"], 1)}))
    return 0


if __name__ == "__main__":
    sys.exit(main())
