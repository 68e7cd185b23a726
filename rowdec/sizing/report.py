import json
import math
import time
from dataclasses import asdict, replace
from pathlib import Path

from ..cells import rowdec64
from . import wires
from .gates import corners
from .methods import (Problem, SizingError, fastest_of, heuristic_one, heuristic_two, lower_bound, nand_widths, optimum,
                      smallest, trade)
from .model import MARGIN_GUARD_PS, Chain, area, drawn_decoder, evaluate, margin_holds, tables, widths

METHODS = ("OPT", "H1", "H2", "area")
ROUTE_PASSES = 8
# how far past the fastest sizing's delay the area method may go where no sizing meets the target, percent
ALLOWANCE_PCT = 5.0
# the area curve: the least area at the decoder's target and at every step past it to the end, ps
CURVE_STEP_PS = 50
CURVE_END_PS = 1300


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

    # each sizing is judged on the wires of the block that it draws
    decoder = drawn_decoder(design, decoder, table)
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


def size(decoder, limits, build, at="slow", drawn_route=False, allowance=None):
    """Every method's sizing of the decoder, as the report holds it. Without an allowance a target that no sizing
    meets raises SizingError; with one, the area method takes the least area within that many percent of the
    fastest sizing's delay.

    With drawn_route, the wires are taken from the block that the chosen sizing draws, at both wirings, and the
    decoder is sized again until the chosen sizing's drawn sizes settle; the first pass takes the wires of the
    block at its default sizes."""
    started = time.monotonic()
    names = list(corners(limits))
    found = tables(build, names)
    if drawn_route and decoder.rows == rowdec64.ROWS and decoder.drawn is None:
        decoder = replace(decoder, drawn={wiring: wires.drawn(rowdec64.Sizes(), wiring) for wiring in wires.STYLES})
    passes, reports, settled = [], [], True
    for _ in range(ROUTE_PASSES):
        report, designs = _size(decoder, found, names, build, at, allowance)
        report = (report, designs, decoder)
        chosen = report[0]["chosen"]
        sizes = None if chosen is None else report[0]["methods"][chosen]["rowdec64"]
        if not drawn_route or sizes is None or (passes and passes[-1] == sizes):
            passes.append(sizes)
            break
        if sizes in passes:
            # the passes cycle: each chosen sizing holds its limits on its own wires, so the least area is taken
            settled = False
            cycle = reports[passes.index(sizes):] + [report]
            report = min(cycle, key=lambda one: one[0]["methods"][one[0]["chosen"]]["area"]["total_um2"])
            passes.append(sizes)
            break
        passes.append(sizes)
        reports.append(report)
        drawn = rowdec64.Sizes.of(sizes)
        decoder = replace(decoder, drawn={wiring: wires.drawn(drawn, wiring) for wiring in wires.STYLES})
    else:
        raise SizingError(f"the chosen sizing's drawn sizes did not settle with the drawn wires in {ROUTE_PASSES} "
                          f"passes")
    report, designs, decoder = report
    report["curve"] = curve(decoder, found, at, designs.get("fastest"))
    report["passes"] = len(passes)
    # where the passes cycle, the wires in the report are those of the pass that chose the sizing, not its own
    report["settled"] = settled
    report["seconds"] = time.monotonic() - started
    return report


def curve_targets(decoder):
    """The delay targets of the area curve: the decoder's own, then every CURVE_STEP_PS past it to CURVE_END_PS."""
    first = math.floor(decoder.target_ps / CURVE_STEP_PS) * CURVE_STEP_PS + CURVE_STEP_PS
    return [decoder.target_ps] + list(range(first, CURVE_END_PS + 1, CURVE_STEP_PS))


def curve(decoder, found, at, fastest):
    """The area method's least area against the delay target at the sizing corner, on the decoder's wires. Each
    target's search starts from the sizing of the tighter one before it (from the fastest sizing that the generator
    draws at the first target that it meets), so the area never grows as the target loosens. A target under that
    sizing's delay has no sizing."""
    problem = Problem(decoder, found, at)
    if fastest is None:
        return [{"target_ps": target, "failed": "the generator draws no sizing"} for target in curve_targets(decoder)]
    fastest_ps = evaluate(fastest, drawn_decoder(fastest, decoder, problem.table), problem.table)["path_ps"]
    typical = "typical" if "typical" in found else at
    points, start = [], fastest
    for target in curve_targets(decoder):
        if target < fastest_ps:
            points.append({"target_ps": target, "failed": f"the fastest sizing that the generator draws gives "
                                                          f"{fastest_ps:.0f} ps"})
            continue
        try:
            design = smallest(Problem(replace(decoder, target_ps=target), found, at), start=start)
        except SizingError as error:
            points.append({"target_ps": target, "failed": str(error)})
            continue
        start = design
        own = drawn_decoder(design, decoder, problem.table)
        sized = evaluate(design, own, problem.table)
        drawn = area(design, own, problem.table)
        points.append({"target_ps": target, "area_um2": drawn["total_um2"], "path_ps": sized["path_ps"],
                       "rise_ps": sized["rise_ps"], "energy_pj": evaluate(design, own, found[typical])["energy_pj"],
                       "height_um": drawn.get("height_um"), "rowdec64": drawn.get("rowdec64")})
    return points


def _size(decoder, found, names, build, at, allowance=ALLOWANCE_PCT):
    problem = Problem(decoder, found, at)
    bound = lower_bound(problem)
    designs = {"OPT": optimum(problem)}
    failed = {}
    for name, method in (("H1", heuristic_one), ("H2", heuristic_two)):
        try:
            designs[name] = method(problem, bound)
        except SizingError as error:
            failed[name] = str(error)

    # where no sizing meets the target, the area method takes the least area within the allowance of the fastest
    # sizing that the generator draws: OPT, or where OPT's word driver has more than two stages, the fastest of two
    fastest, fastest_name = designs["OPT"], "OPT"
    if fastest.n2 != 2:
        fastest_name = "the fastest two-stage word driver"
        try:
            fastest = fastest_of(problem, "area", nand_widths(), word_counts=(2,))
        except SizingError as error:
            fastest = None
            failed["area"] = str(error)
    area_target = decoder.target_ps
    fastest_ps = None
    if fastest is not None:
        fastest_ps = evaluate(fastest, drawn_decoder(fastest, decoder, problem.table), problem.table)["path_ps"]
        if fastest_ps > decoder.target_ps:
            if allowance is None:
                raise SizingError(f"no sizing meets {decoder.target_ps:g} ps at {at}: {fastest_name}, the fastest "
                                  f"that the generator draws, gives {fastest_ps:.0f} ps")
            area_target = round(fastest_ps * (1 + allowance / 100), 1)
        try:
            designs["area"] = smallest(Problem(replace(decoder, target_ps=area_target), found, at), start=fastest)
        except SizingError as error:
            failed["area"] = str(error)
    curve = trade(problem, designs["OPT"])
    methods = {name: describe(design, problem, found) for name, design in designs.items()}
    methods.update({name: {"failed": reason} for name, reason in failed.items()})

    opt = methods["OPT"]
    chosen = None if "area" in failed else "area"
    saving = None
    if chosen and opt["area"]["total_um2"] is not None:
        saving = (opt["area"]["total_um2"] - methods[chosen]["area"]["total_um2"]) / opt["area"]["total_um2"] * 100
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
            "LB": bound, "methods": methods, "trade": points, "chosen": chosen, "area_saving_pct": saving,
            "target_met": fastest_ps is not None and fastest_ps <= decoder.target_ps, "area_target_ps": area_target,
            "allowance_pct": allowance, "fastest": {"of": fastest_name, "path_ps": fastest_ps}}, \
        {**designs, "fastest": fastest}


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
        if "failed" in entry:
            lines.append(f"{method:7s} failed: {entry['failed']}")
            continue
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
    target = report["decoder"]["target_ps"]
    if report["target_met"]:
        lines.append(f"target at {at}: {target:g} ps, met by the chosen sizing")
    else:
        fastest = report["fastest"]
        if fastest["path_ps"] is None:
            lines.append(f"target at {at}: {target:g} ps, MISSED: the generator draws no sizing")
        else:
            lines.append(f"target at {at}: {target:g} ps, MISSED by every sizing: {fastest['of']} gives "
                         f"{fastest['path_ps']:.0f} ps, and the area method takes the least area within "
                         f"{report['allowance_pct']:g} % of it ({report['area_target_ps']:g} ps)")
    if report["area_saving_pct"] is not None:
        lines.append(f"area saving of the chosen sizing (area) against OPT: {report['area_saving_pct']:.1f} %")
    if report["chosen"] is None:
        lines.append("no chosen sizing: the area method found none")
        return "\n".join(lines + curve_lines(report))
    chosen = report["methods"][report["chosen"]]["corners"]
    lines.append(f"EN to the far end of the selected wordline of the chosen sizing ({report['chosen']}), rising and "
                 f"falling, ps: " + ", ".join(f"{name} {chosen[name]['enable_ps']['rise']:.0f} / "
                                                f"{chosen[name]['enable_ps']['fall']:.0f}" for name in names))
    lines += margins(report)
    lines += curve_lines(report)
    return "\n".join(lines)


def curve_lines(report):
    """The area curve as plain text: each target's least area, or why it has none."""
    at = report["sized_at"]
    lines = [f"least area against the delay target at {at} (the area method from each tighter target's sizing):",
             f"  {'target':>7s} {'area':>8s} {'delay':>7s} {'rise':>6s} {'energy':>7s} {'height':>7s}",
             f"  {'ps':>7s} {'um2':>8s} {'ps':>7s} {'ps':>6s} {'pJ':>7s} {'um':>7s}"]
    for point in report.get("curve", []):
        if "failed" in point:
            lines.append(f"  {point['target_ps']:7g} no sizing: {point['failed']}")
            continue
        height = "-" if point["height_um"] is None else f"{point['height_um']:.1f}"
        lines.append(f"  {point['target_ps']:7g} {point['area_um2']:8.1f} {point['path_ps']:7.1f} "
                     f"{point['rise_ps']:6.1f} {point['energy_pj']:7.3f} {height:>7s}")
    return lines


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
