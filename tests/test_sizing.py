import dataclasses
import json
import math
import tomllib
from pathlib import Path

import pytest

from rowdec import cli
from rowdec.cells import rowdec64
from rowdec.sizing import gates, methods, model, report, wires

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
BUILD = ROOT / "build"


@pytest.fixture(scope="module")
def tables():
    """The gate tables of every corner, which `make test` characterises first."""
    names = list(gates.corners(LIMITS))
    missing = [name for name in names if not (BUILD / "gates" / f"{name}.json").exists()]
    assert not missing, f"no gate tables of {', '.join(missing)} in build/gates: run `make test`, which writes them"
    return model.tables(BUILD, names)


@pytest.fixture(scope="module")
def problem(tables):
    """rowdec64 with the predecode route that its drawn block gives, as `make` sized it."""
    path = BUILD / "rowdec64" / "sizing.json"
    assert path.exists(), "no build/rowdec64/sizing.json: run `make test`, which sizes rowdec64 first"
    return methods.Problem(model.Decoder(route_um=json.loads(path.read_text())["decoder"]["route_um"]), tables)


@pytest.fixture(scope="module")
def sized(problem):
    """Every method's sizing of rowdec64."""
    bound = methods.lower_bound(problem)
    return {"OPT": methods.optimum(problem), "H1": methods.heuristic_one(problem, bound),
            "H2": methods.heuristic_two(problem, bound), "area": methods.smallest(problem)}


def grid():
    cases = tomllib.loads((ROOT / "tests" / "cases" / "lb_grid.toml").read_text())["case"]
    return [model.Decoder(**{key: tuple(value) if isinstance(value, list) else value for key, value in case.items()})
            for case in cases]


@pytest.mark.parametrize("decoder", grid(), ids=lambda d: f"{d.rows}x{d.cells}")
def test_the_lower_bound_never_exceeds_opt(tables, decoder):
    # LB knows nothing of the race guard, so OPT is searched without it here; a 32-row decoder's skewed
    # predecoders hold 14 to 23 ps of margin, under the guard at some corners
    problem = methods.Problem(decoder, tables, guard=-math.inf)
    bound = methods.lower_bound(problem)
    best = methods.optimum(problem)
    assert bound["average_ps"] <= problem.check(best)["average_ps"]


def test_every_method_keeps_the_polarity_of_its_chains(problem, sized):
    for design in sized.values():
        assert design.n2 % 2 == 0
        for name, count in design.n1.items():
            assert (count - len(problem.logic[name][0])) % 2 == 1


def test_a_one_nand_predecoder_is_the_skewed_nand_and_ends_in_the_skewed_driver(problem, sized, tables):
    for design in sized.values():
        for chain in design.predecoders.values():
            gates_of = [stage.gate for stage in chain.stages]
            assert gates_of[:2] == ["address", "nand4_skewed"] and gates_of[-1] == "inverter_skewed"
            assert set(gates_of[2:-1]) <= {"inverter"}
    # a longer chain keeps its inner inverters plain
    five = problem.predecoder("A", 5, 20.0)
    assert [stage.gate for stage in five.stages] == ["address", "nand4_skewed", "inverter", "inverter",
                                                     "inverter_skewed"]
    # a predecoder of two NAND stages has no skewed gate
    wide = methods.Problem(model.Decoder(rows=256, target_ps=2000.0), tables)
    chain = wide.predecoder("A", wide.predecoder_counts("A")[0], 20.0)
    assert not any(stage.gate.endswith("_skewed") for stage in chain.stages)


def test_a_final_stage_at_fan_out_six_is_rejected_at_slow(problem):
    table = problem.table
    inverter_um = problem.load / 6 / table.cin("inverter", "a") * table.unit
    inverter_um = math.ceil(inverter_um / 0.005) * 0.005
    design = problem.fastest("fan-out 6", 2, 2.0, inverter_um)
    assert problem.load / design.word.caps(table)[-1] == pytest.approx(6, rel=0.02)
    assert problem.check(design)["rise_ps"] > problem.decoder.rise_ps
    assert not problem.accepts(design)


def test_every_sizing_holds_the_far_end_rise_at_slow(problem, sized):
    for design in sized.values():
        assert problem.check(design)["rise_ps"] <= problem.decoder.rise_ps


def test_opt_meets_the_delay_target_at_slow(problem, sized):
    assert problem.check(sized["OPT"])["path_ps"] < problem.decoder.target_ps


def test_the_area_method_takes_the_least_area_that_meets_the_target(problem, sized):
    chosen = sized["area"]
    found = problem.check(chosen)
    assert found["path_ps"] <= problem.decoder.target_ps
    chosen_area = model.area(chosen, problem.decoder, problem.table)["total_um2"]
    best = sized["OPT"]
    assert chosen_area <= model.area(best, problem.decoder, problem.table)["total_um2"]

    # the finest step less on any one size misses the target, the rise or the guard, or draws no less area
    space = methods.Sizing(problem, chosen.n1)
    point = space.point(chosen)
    step = methods.AREA_STEPS[-1]
    for index in range(len(point)):
        smaller = list(point)
        smaller[index] /= step
        smaller = space.snap(smaller)
        if smaller == point:
            continue
        try:
            size = methods.judge(problem, space.design(smaller))
        except ValueError:
            continue
        assert size is None or size >= chosen_area - 1e-9, index


def test_energy_counts_only_the_charge_drawn_from_vdd():
    # a 60 fF wordline and one 80 fF predecode line, each rising once and falling once in an access at 1.2 V
    assert model.energy(60 + 80, 1.2) == pytest.approx(0.2016)


def test_an_impossible_target_writes_no_report(tmp_path, tables, capsys):
    out = tmp_path / "sizing.json"
    code = cli.main(["size", "--target-ps", "100", "--out", str(out), "--build", str(BUILD),
                     "--limits", str(LIMITS)])
    assert code == 1 and not out.exists()
    assert "100 ps" in capsys.readouterr().err


@pytest.fixture(scope="module")
def written(tmp_path_factory, tables):
    """The sizing report that `rowdec size` writes for rowdec64."""
    out = tmp_path_factory.mktemp("size") / "sizing.json"
    assert cli.main(["size", "--out", str(out), "--build", str(BUILD), "--limits", str(LIMITS)]) == 0
    return json.loads(out.read_text())


def test_the_report_holds_every_method_and_the_chosen_sizing(written):
    found = written
    assert set(found["methods"]) == {"OPT", "H1", "H2", "area"} and found["chosen"] == "area"
    for entry in found["methods"].values():
        assert set(entry["corners"]) == {"typical", "slow", "fast", "slow_fast"}
    assert found["methods"]["area"]["wldrv2"] is not None
    assert found["area_saving_pct"] >= 0
    # the wires are those that the chosen sizing's block draws, at both wirings, once its sizes settle; where the
    # passes cycle they are those of the pass that chose it
    sizes = rowdec64.Sizes.of(found["methods"]["area"]["rowdec64"])
    assert found["passes"] > 1
    if found["settled"]:
        for wiring in wires.STYLES:
            assert found["decoder"]["drawn"][wiring] == json.loads(json.dumps(wires.drawn(sizes, wiring)))


def chosen_design(found, tables):
    """The chosen sizing of a report as a design, and the decoder on the wires of its own block."""
    entry = found["methods"][found["chosen"]]
    sizes = rowdec64.Sizes.of(entry["rowdec64"])
    decoder = model.Decoder(drawn={wiring: wires.drawn(sizes, wiring) for wiring in wires.STYLES},
                            target_ps=found["area_target_ps"])
    problem = methods.Problem(decoder, tables)
    chains = {name: model.Chain(problem.predecoder_stages(name, entry["n1"][name]),
                                [row["scale"] for row in rows]) for name, rows in entry["predecoders"].items()}
    word = model.Chain(model.word_stages(entry["n2"], decoder.rows), [row["scale"] for row in entry["word"]])
    return model.Design("area", chains, word), problem


def test_the_chosen_sizing_meets_its_limits_on_the_wires_of_its_own_block(written, tables):
    # the EN stage follows the EN net, which follows the block's height, so it may move by a grid step between
    # the wires of the pass and those of the block
    design, problem = chosen_design(written, tables)
    own = dataclasses.asdict(model.block_sizes(design, problem.decoder, problem.table))
    for name, value in written["methods"]["area"]["rowdec64"].items():
        assert own[name] == pytest.approx(value, abs=0.0101 if name.startswith("enable") else 1e-9), name
    assert methods.judge(problem, design) == pytest.approx(written["methods"]["area"]["area"]["total_um2"], rel=1e-3)


def test_a_route_given_is_kept(tmp_path, tables):
    out = tmp_path / "sizing.json"
    assert cli.main(["size", "--route-um", "50", "--out", str(out), "--build", str(BUILD),
                     "--limits", str(LIMITS)]) == 0
    found = json.loads(out.read_text())
    assert found["passes"] == 1 and found["decoder"]["route_um"] == 50 and found["decoder"]["drawn"] is None


def test_a_route_that_does_not_settle_fails(tables, monkeypatch):
    monkeypatch.setattr(report, "ROUTE_PASSES", 1)
    with pytest.raises(methods.SizingError, match="did not settle"):
        report.size(model.Decoder(), LIMITS, BUILD, drawn_route=True, allowance=report.ALLOWANCE_PCT)


@pytest.mark.parametrize("order", [0, 1])
def test_the_area_method_prefers_less_area_then_the_larger_final_stage(order):
    pairs = [((10.0, 5.0, "small"), (10.0, 6.0, "large")), ((9.0, 5.0, "less"), (10.0, 6.0, "more"))]
    for first, second in pairs:
        a, b = (first, second) if order == 0 else (second, first)
        chosen = methods.prefer(a, methods.prefer(b, None))
        assert chosen[2] in ("large", "less")


@pytest.mark.parametrize("slow", ["A", "B"])
def test_the_path_takes_the_slower_predecoder(tables, slow):
    problem = methods.Problem(model.Decoder(rows=32, cells=32), tables)
    design = problem.design("check", {"A": 3, "B": 3}, 2, 2.0)
    chain = design.predecoders[slow]
    chain.scales[-1] /= 20
    found = problem.check(design)
    other = "B" if slow == "A" else "A"
    assert found["predecoder_ps"][slow] > found["predecoder_ps"][other]
    word = found["path_ps"] - max(found["predecoder_ps"].values())
    assert found["path_ps"] == pytest.approx(found["predecoder_ps"][slow] + word)
    assert word > 0


def test_each_limit_is_held_just_past_it(tables, problem, sized):
    design = sized["area"]
    found = problem.check(design)
    for field, figure in (("target_ps", "path_ps"), ("rise_ps", "rise_ps")):
        for step, accepted in ((-0.01, False), (0.01, True)):
            decoder = dataclasses.replace(problem.decoder, **{field: found[figure] + step})
            assert methods.Problem(decoder, tables).accepts(design) is accepted


@pytest.mark.parametrize("values", [{"rows": 48}, {"rows": 4}, {"cells": 0}, {"wl_ohm": (1.0,)},
                                    {"pd_ff_um": (0.5, float("nan"))}, {"access_ff": (-0.1, 0.5)}, {"pin_ff": 0.0},
                                    {"target_ps": float("inf")}])
def test_a_decoder_out_of_range_fails(values):
    with pytest.raises(ValueError):
        model.Decoder(**values)


def test_every_method_holds_the_race_margin_at_every_corner(problem, sized):
    for name, design in sized.items():
        assert problem.holds_margin(design), name


def _least_margin(problem, design):
    return min(model.predecode_margin(design, problem.decoder, table)[order]["margin_ps"]
               for table in problem.tables.values() for order in ("A_late", "B_late"))


def test_the_margin_guard_is_held_just_past_it(tables, problem, sized):
    design = sized["area"]
    least = _least_margin(problem, design)
    for step, accepted in ((0.01, False), (-0.01, True)):
        guarded = methods.Problem(problem.decoder, tables, guard=least + step)
        assert guarded.holds_margin(design) is accepted
        assert guarded.accepts(design) is accepted


def test_no_method_returns_a_sizing_that_misses_the_guard(tables, problem):
    # no sizing of these gates reaches a margin of a nanosecond
    guarded = methods.Problem(problem.decoder, tables, guard=1000.0)
    bound = methods.lower_bound(guarded)
    for method in (methods.optimum, lambda found: methods.heuristic_one(found, bound),
                   lambda found: methods.heuristic_two(found, bound), methods.smallest):
        with pytest.raises(methods.SizingError):
            method(guarded)
    assert methods.trade(guarded, methods.optimum(problem)) == []


def test_the_table_gives_d_beside_the_path_for_every_method(written):
    found = written
    lines = report.table(found).splitlines()
    assert f"D {found['sized_at']}" in lines[0]
    rows = {line.split()[0]: line.split() for line in lines[2:7]}
    assert set(rows) == {"LB", *report.METHODS}
    at = found["sized_at"]
    for method in report.METHODS:
        # the corners' path delays, then D at the sizing corner, then rise, energy and area
        assert float(rows[method][-4]) == round(found["methods"][method]["corners"][at]["average_ps"])
    assert float(rows["LB"][-1]) == round(found["LB"]["average_ps"])
    assert found["LB"]["average_ps"] <= found["methods"]["OPT"]["corners"][at]["average_ps"]


def test_the_en_stage_drives_its_column_beside_the_nand_inputs(tables, problem, sized):
    design, table = sized["area"], tables["slow"]
    bare = dataclasses.replace(problem.decoder, enable_um=0.0)
    longer = dataclasses.replace(problem.decoder, enable_um=100.0)
    added = model.enable_load(design, longer, table) - model.enable_load(design, bare, table)
    assert added == pytest.approx(100.0 * problem.decoder.pd_ff_um[1])
    assert model.enable_scale(design, longer, table) > model.enable_scale(design, bare, table)
    assert model.enable_path(design, longer, table)["rise"] > model.enable_path(design, bare, table)["rise"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_en_path_takes_the_slower_predecoder_in_either_order(tables, monkeypatch, order):
    # 128 rows: predecoder A takes four bits and B three, so their lines differ
    decoder = model.Decoder(rows=128)
    design = methods.optimum(methods.Problem(decoder, tables))
    table = tables["typical"]
    listed = decoder.predecoders()[::order]
    monkeypatch.setattr(model.Decoder, "predecoders", lambda self: listed)
    paths = model.enable_paths(design, decoder, table)
    assert list(paths) == [name for name, _ in listed]
    assert paths["A"]["rise"] != paths["B"]["rise"]
    found = model.enable_path(design, decoder, table)
    for edge in ("rise", "fall"):
        assert found[edge] == max(paths["A"][edge], paths["B"][edge])


def test_the_en_path_against_its_stages_written_out(tables, problem, sized):
    # EN rising: the two EN inverters, the NAND4 on a1 falling, the line driver rising, the NAND2 falling and the
    # final inverter rising, each input edge the transition of the stage ahead, and the three wires' Elmore terms;
    # EN falling takes every edge the other way
    design, decoder, table = sized["area"], problem.decoder, tables["typical"]
    wire = decoder.wire(table.wiring)
    unit = table.cin("inverter", "a")
    chain = design.predecoders["A"]
    first = chain.scales[0] * unit
    load = model.enable_load(design, decoder, table)
    second = model.enable_scale(design, decoder, table) * unit
    nand, driver = chain.caps(table)[1:]
    nand_a1 = chain.scales[1] * table.cin("nand4_skewed", "a1")
    word = design.word.caps(table)
    line = wire["line"]["A"]["c_ff"] + 8 * word[0]
    row = wire["wl_ff"] + wire["access_ff"]
    pin = model.Chain.pin(design.word.stages[0], table)
    gates = [("inverter", "a", second / first), ("inverter", "a", load / second),
             ("nand4_skewed", "a1", driver / nand_a1), ("inverter_skewed", "a", line / driver),
             ("nand2", pin, word[1] / word[0]), ("inverter", "a", row / word[1])]
    wires = (wire["en_ohm"] * (load - wire["en_ff"] / 2) * 1e-3
             + wire["line"]["A"]["r_ohm"] * (wire["line"]["A"]["c_ff"] / 2 + 8 * word[0]) * 1e-3
             + (wire["exit_ohm"] + wire["wl_ohm"] / 2) * row * 1e-3)
    found = model.enable_path(design, decoder, table)
    for final, edges in (("rise", ["fall", "rise"] * 3), ("fall", ["rise", "fall"] * 3)):
        total, before = wires, None
        for (gate, gate_pin, fanout), edge in zip(gates, edges):
            other = "rise" if edge == "fall" else "fall"
            excess = 0.0 if before is None else before - table.transition(gate, gate_pin, other, fanout)
            delay, before = table.stage(gate, gate_pin, edge, fanout, excess)
            total += delay
        assert found[final] == pytest.approx(total, rel=1e-9)


def test_the_report_takes_the_drawn_en_net(written, tables):
    # the chosen sizing's EN path is that of the EN net of its own block
    design, problem = chosen_design(written, tables)
    for name, table in tables.items():
        assert written["methods"]["area"]["corners"][name]["enable_ps"] == pytest.approx(
            model.enable_path(design, problem.decoder, table), abs=0.1)
    for entry in written["methods"].values():
        assert all(set(found["enable_ps"]) == {"rise", "fall"} for found in entry["corners"].values())


@pytest.fixture(scope="module")
def fastest(tables):
    """OPT's path delay at slow for rowdec64 on the per-um wires, which no target changes."""
    problem = methods.Problem(model.Decoder(), tables)
    return problem.check(methods.optimum(problem))["path_ps"]


def test_a_target_just_under_the_fastest_is_reported_missed_and_the_area_method_takes_the_allowance(tables, fastest):
    target = round(fastest - 0.1, 1)
    found, _ = report._size(model.Decoder(target_ps=target), tables, list(tables), BUILD, "slow")
    assert found["methods"]["OPT"]["corners"]["slow"]["path_ps"] == pytest.approx(fastest)
    assert not found["target_met"]
    assert found["area_target_ps"] == pytest.approx(fastest * (1 + report.ALLOWANCE_PCT / 100), abs=0.05)
    assert found["methods"]["area"]["corners"]["slow"]["path_ps"] <= found["area_target_ps"]
    assert "MISSED by every sizing" in report.table(found)


def test_a_target_just_past_the_fastest_is_met(tables, fastest):
    target = round(fastest + 0.1, 1)
    found, _ = report._size(model.Decoder(target_ps=target), tables, list(tables), BUILD, "slow")
    assert found["target_met"] and found["area_target_ps"] == target
    assert "met by the chosen sizing" in report.table(found)


def test_a_method_that_finds_no_sizing_is_reported_beside_the_others(tables, monkeypatch):
    def fails(problem, bound):
        raise methods.SizingError("no sizing of this heuristic holds the guard")

    monkeypatch.setattr(report, "heuristic_two", fails)
    found, _ = report._size(model.Decoder(), tables, list(tables), BUILD, "slow")
    assert found["methods"]["H2"] == {"failed": "no sizing of this heuristic holds the guard"}
    assert "corners" in found["methods"]["H1"] and "corners" in found["methods"]["area"]
    lines = report.table(found).splitlines()
    assert any(line.split()[:2] == ["H2", "failed:"] for line in lines)


def test_predecoders_of_the_same_gates_take_one_size(tables):
    design = methods.optimum(methods.Problem(model.Decoder(), tables))
    assert design.predecoders["A"].scales == design.predecoders["B"].scales
    # 128 rows: a NAND4 and a NAND3 predecoder, each at its own size
    wide = methods.optimum(methods.Problem(model.Decoder(rows=128), tables))
    assert wide.predecoders["A"].scales != wide.predecoders["B"].scales


def test_the_chosen_sizing_holds_the_guard_on_the_wires_of_its_block(written):
    chosen = written["methods"][written["chosen"]]["corners"]
    for name, found in chosen.items():
        assert model.margin_holds(found["margin"]), f"{name}: {found['margin']}"


def test_a_passing_sizing_is_judged_again_on_the_wires_of_its_block(tables, monkeypatch):
    # on the wires of its own block the sizing passes by 1 ps; with its address nets coupling 50 fF more it fails
    decoder = model.Decoder(drawn={wiring: wires.drawn(rowdec64.Sizes(), wiring) for wiring in wires.STYLES})
    design = methods.optimum(methods.Problem(decoder, tables, guard=-math.inf))
    own = model.drawn_decoder(design, decoder, tables["slow"])
    path = model.evaluate(design, own, tables["slow"])["path_ps"]
    problem = methods.Problem(dataclasses.replace(own, target_ps=path + 1.0), tables, guard=-math.inf)
    assert problem.accepts(design)
    heavy = {wiring: {**one, "address": {field: {**net, "couple_ff": net["couple_ff"] + 50.0}
                                         for field, net in one["address"].items()}}
             for wiring, one in own.drawn.items()}
    monkeypatch.setattr(methods, "drawn_decoder", lambda *_: dataclasses.replace(problem.decoder, drawn=heavy))
    assert not problem.accepts(design)
