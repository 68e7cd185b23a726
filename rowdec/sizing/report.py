import json
import time
from dataclasses import asdict, replace
from pathlib import Path

from .gates import corners
from .methods import Problem, heuristic_one, heuristic_two, lower_bound, optimum, smallest, trade, SizingError
from .model import MARGIN_GUARD_PS, Chain, area, evaluate, margin_holds, tables, widths

METHODS = ("OPT", "H1", "H2", "area")
ROUTE_PASSES = 8
ROUTE_SETTLED_UM = 0.5


def describe(design, problem, tables_by_corner):
    table, decoder = problem.table, problem.decoder

    def chain(found):
        caps = found.caps(table)
        rows = []
        for stage, scale, cap in zip(found.stages, found.scales, caps):
            wn, wp, _ = widths(stage.gate, scale, table.unit)
            rows.append({"gate": stage.gate, "pin": Chain.pin(stage, table), "scale": scale, "wn_um": wn,
                         "wp_um": wp, "cin_ff": cap, "branch": stage.branch})
        return rows

    at = {name: evaluate(design, decoder, found) for name, found in tables_by_corner.items()}
    sized = at[problem.at]
    drawn = area(design, decoder, table)
    entry = {"method": design.method, "n1": design.n1, "n2": design.n2,
             "predecoders": {name: chain(found) for name, found in design.predecoders.items()},
             "word": chain(design.word), "fanouts": sized["fanouts"], "wldrv2": drawn.pop("wldrv2", None),
             "rowdec64": drawn.pop("rowdec64", None),
             "corners": {name: {"path_ps": found["path_ps"], "average_ps": found["average_ps"],
                                "rise_ps": found["rise_ps"], "energy_pj": found["energy_pj"],
                                "margin": found["margin"], "enable_ps": found["enable_ps"]}
                         for name, found in at.items()},
             "area": drawn}
    return entry


def size(decoder, limits, build, at="slow", drawn_route=False):
    """Every method's sizing of the decoder, as the report holds it. Raises SizingError on an impossible target.

    With drawn_route, the predecode wire below row 0 and the EN column are taken from the block that the chosen
    sizing draws, and the decoder is sized again until both lengths settle; the first pass takes the decoder's own
    figures."""
    started = time.monotonic()
    names = list(corners(limits))
    found = tables(build, names)
    routes, columns = [decoder.route_um], [decoder.enable_um]
    for _ in range(ROUTE_PASSES):
        report = _size(decoder, found, names, build, at)
        drawn = report["methods"][report["chosen"]]["area"]
        route, column = drawn.get("route_um"), drawn.get("enable_um")
        settled = (route is not None and abs(route - decoder.route_um) <= ROUTE_SETTLED_UM
                   and column is not None and abs(column - decoder.enable_um) <= ROUTE_SETTLED_UM)
        if not drawn_route or route is None or column is None or settled:
            break
        decoder = replace(decoder, route_um=round(route, 3), enable_um=round(column, 3))
        routes.append(decoder.route_um)
        columns.append(decoder.enable_um)
    else:
        raise SizingError(f"the drawn route below row 0 and EN column did not settle in {ROUTE_PASSES} passes: "
                          f"{routes} um, {columns} um")
    report["routes_um"] = routes
    report["enable_columns_um"] = columns
    report["seconds"] = time.monotonic() - started
    return report


def _size(decoder, found, names, build, at):
    problem = Problem(decoder, found, at)
    bound = lower_bound(problem)
    designs = {"OPT": optimum(problem)}
    designs["H1"] = heuristic_one(problem, bound)
    designs["H2"] = heuristic_two(problem, bound)
    designs["area"] = smallest(problem)
    curve = trade(problem, designs["OPT"])
    methods = {name: describe(design, problem, found) for name, design in designs.items()}

    fastest = methods["OPT"]
    if fastest["corners"][at]["path_ps"] > decoder.target_ps:
        raise SizingError(f"OPT is {fastest['corners'][at]['path_ps']:.0f} ps at {at}, past the target of "
                          f"{decoder.target_ps:g} ps")
    chosen = methods["area"]
    saving = None
    if fastest["area"]["total_um2"] is not None:
        saving = (fastest["area"]["total_um2"] - chosen["area"]["total_um2"]) / fastest["area"]["total_um2"] * 100
    typical = "typical" if "typical" in found else at
    points = []
    for design in curve:
        sized = evaluate(design, decoder, found[at])
        points.append({"nand_um": design.word.scales[0] * 4 * problem.table.unit / 2, "n1": design.n1,
                       "n2": design.n2, "path_ps": sized["path_ps"], "average_ps": sized["average_ps"],
                       "rise_ps": sized["rise_ps"],
                       "energy_pj": evaluate(design, decoder, found[typical])["energy_pj"],
                       "area_um2": area(design, decoder, problem.table)["total_um2"]})
    return {"decoder": asdict(decoder), "sized_at": at, "corners": names,
            "gates": {name: str(Path(build) / "gates" / f"{name}.json") for name in names},
            "tau_ps": {name: table.tau for name, table in found.items()},
            "pin_scale": problem.pin_scale, "rise_fanout": problem.hmax,
            "LB": bound, "methods": methods, "trade": points, "chosen": "area", "area_saving_pct": saving}


def table(report):
    """The method table in the manner of Table I of the paper, as plain text."""
    names = report["corners"]
    at = report["sized_at"]
    typical = "typical" if "typical" in names else at
    head = (f"{'method':7s} {'n1':>9s} {'n2':>5s}  {'fan-outs, predecoder A | word driver':38s}"
            + "".join(f" {name:>9s}" for name in names) + f" {'D ' + at:>9s}"
            + f" {'rise':>6s} {'energy':>7s} {'area':>7s}")
    unit = (f"{'':7s} {'':>9s} {'':>5s}  {'':38s}" + "".join(f" {'ps':>9s}" for _ in names) + f" {'ps':>9s}"
            + f" {'ps':>6s} {'pJ':>7s} {'um2':>7s}")
    lines = [head, unit]
    bound = report["LB"]
    counts = "/".join(f"{value:.2f}" for value in bound["n1"].values())
    lines.append(f"{'LB':7s} {counts:>9s} {bound['n2']:5.2f}  {'x = %.2f fF' % bound['x_ff']:38s}"
                 + "".join(f" {'':>9s}" for _ in names) + f" {bound['average_ps']:9.0f}")
    for method in METHODS:
        entry = report["methods"][method]
        counts = "/".join(str(value) for value in entry["n1"].values())
        fanouts = " ".join(f"{value:.1f}" for value in entry["fanouts"]["A"]) + " | " + " ".join(
            f"{value:.1f}" for value in entry["fanouts"]["word"])
        total = entry["area"]["total_um2"]
        lines.append(f"{method:7s} {counts:>9s} {entry['n2']:5d}  {fanouts:38s}"
                     + "".join(f" {entry['corners'][name]['path_ps']:9.0f}" for name in names)
                     + f" {entry['corners'][at]['average_ps']:9.0f}"
                     + f" {entry['corners'][at]['rise_ps']:6.0f} {entry['corners'][typical]['energy_pj']:7.3f}"
                     + (f" {total:7.0f}" if total is not None else f" {'-':>7s}"))
    lines.append(f"delay: address pin to the far end of the selected wordline, edges followed, at each corner; D: the "
                 f"paper's delay of the same path at {at}, edges averaged, the only figure of LB")
    lines.append(f"rise: far-end 10 to 90 % at {at}; energy at {typical}; area from the block generator's outline "
                 f"(an estimate where it draws no block)")
    if report["area_saving_pct"] is not None:
        lines.append(f"area saving of the chosen sizing (area) against OPT: {report['area_saving_pct']:.1f} %")
    chosen = report["methods"][report["chosen"]]["corners"]
    lines.append(f"EN to the far end of the selected wordline of the chosen sizing ({report['chosen']}), rising and "
                 f"falling, ps: " + ", ".join(f"{name} {chosen[name]['enable_ps']['rise']:.0f} / "
                                                f"{chosen[name]['enable_ps']['fall']:.0f}" for name in names))
    lines += margins(report)
    return "\n".join(lines)


def margins(report):
    """The chosen sizing's predecode race margin at every corner, in both field orders, with the pair that sets
    it; a negative margin is a race, and each corner is judged against the guard."""
    chosen = report["methods"][report["chosen"]]["corners"]
    lines = [f"predecode margin of the chosen sizing ({report['chosen']}): earliest new-line rise of one field less "
             f"the latest old-line fall of the other, ps, against a guard of {MARGIN_GUARD_PS:g} ps"]
    for name in report["corners"]:
        found = chosen[name].get("margin")
        if found is None:
            lines.append(f"  {name:10s} MISSES no figure: a predecoder of more than one NAND stage")
            continue
        parts = []
        for order in ("A_late", "B_late"):
            one = found[order]
            late, early = order[0], "B" if order[0] == "A" else "A"
            parts.append(f"{one['margin_ps']:7.1f} ({late} {one['late'][0]}->{one['late'][1]} falls at "
                         f"{one['fall_ps']:.1f}, {early} {one['early'][0]}->{one['early'][1]} rises at "
                         f"{one['rise_ps']:.1f})")
        verdict = "holds" if margin_holds(found) else "MISSES"
        lines.append(f"  {name:10s} {verdict:6s} " + "   ".join(parts))
    return lines


def write(report, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".json.partial")
    partial.write_text(json.dumps(report, indent=1) + "\n")
    partial.replace(path)
    return path
