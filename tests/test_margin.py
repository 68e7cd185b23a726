import json
from pathlib import Path

import pytest

from rowdec.sizing import gates, methods, model, report

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
BUILD = ROOT / "build"
FIXTURE = ROOT / "tests" / "fixtures" / "worst_transition.json"
# the tool's margin against the schematic sweep's, which agree within 10.7 ps with the skewed predecoders; the
# tool's margin doubled would miss by 37.6 ps or more at every corner, halved by 23.1 and 29.2 ps at slow, and a
# swapped edge by far more
AGREE_PS = 15.0


@pytest.fixture(scope="module")
def chosen():
    names = list(gates.corners(LIMITS))
    missing = [name for name in names if not (BUILD / "gates" / f"{name}.json").exists()]
    assert not missing, f"no gate tables of {', '.join(missing)} in build/gates: run `make test`"
    tables = model.tables(BUILD, names)
    path = BUILD / "rowdec64" / "sizing.json"
    assert path.exists(), "no build/rowdec64/sizing.json: run `make test`"
    decoder = model.Decoder(route_um=json.loads(path.read_text())["decoder"]["route_um"])
    problem = methods.Problem(decoder, tables)
    return methods.smallest(problem), decoder, tables


def sweep_margin(case):
    """The margin of a sweep of the worst-transition study in both field orders: the earliest rise of one field
    less the latest fall of the other."""
    fields = case["transitions"]
    fall = {field: max(entry["fall_ps"] for entry in fields[field]) for field in "ab"}
    rise = {field: min(entry["rise_ps"] for entry in fields[field]) for field in "ab"}
    return {"A_late": rise["b"] - fall["a"], "B_late": rise["a"] - fall["b"]}


@pytest.mark.parametrize("corner", ["typical", "slow", "fast", "slow_fast"])
def test_margin_against_the_schematic_sweep(chosen, corner):
    design, decoder, tables = chosen
    case = json.loads(FIXTURE.read_text())["cases"][corner]
    assert case["netlist"] == "schematic"
    found = model.predecode_margin(design, decoder, tables[corner])
    for order, swept in sweep_margin(case).items():
        assert found[order]["margin_ps"] == pytest.approx(swept, abs=AGREE_PS), \
            f"{corner} {order}: tool {found[order]['margin_ps']:.1f} ps, sweep {swept:.1f} ps"


def test_every_transition_of_a_field_is_timed(chosen):
    design, decoder, tables = chosen
    wire = decoder.wire("typical")
    edges = model.field_edges(design.predecoders["A"], "A", 3, 8, wire, design.word.caps(tables["typical"])[0],
                              tables["typical"])
    assert len(edges) == 56
    # a change of every bit falls at its first input and rises at its last, so it is never the latest fall
    # nor the earliest rise of the single-bit changes that share its bits
    for old, new in edges:
        fall, rise = edges[old, new]
        assert 0 < fall and 0 < rise
    assert edges[0, 7][0] <= min(edges[0, 1][0], edges[0, 2][0], edges[0, 4][0])
    assert edges[0, 7][1] >= max(edges[0, 1][1], edges[0, 2][1], edges[0, 4][1])


@pytest.mark.parametrize("reverse", [False, True])
def test_the_margin_takes_the_latest_fall_and_the_earliest_rise_in_either_order(chosen, monkeypatch, reverse):
    design, decoder, tables = chosen
    timed = {"A": {(0, 1): (300.0, 280.0), (1, 0): (310.0, 290.0), (2, 3): (310.0, 250.0)},
             "B": {(0, 1): (200.0, 260.0), (4, 0): (205.0, 240.0), (6, 7): (150.0, 240.0)}}
    calls = iter(["A", "B"])

    def edges(*_):
        found = timed[next(calls)]
        return dict(reversed(found.items())) if reverse else dict(found)

    monkeypatch.setattr(model, "field_edges", edges)
    found = model.predecode_margin(design, decoder, tables["typical"])
    # of the equal falls and equal rises, the lowest pair
    assert found["A_late"] == {"margin_ps": 240.0 - 310.0, "late": [1, 0], "fall_ps": 310.0, "early": [4, 0],
                               "rise_ps": 240.0}
    assert found["B_late"] == {"margin_ps": 250.0 - 205.0, "late": [4, 0], "fall_ps": 205.0, "early": [2, 3],
                               "rise_ps": 250.0}


def test_a_predecoder_of_two_nand_stages_has_no_margin(tmp_path, chosen):
    _, _, tables = chosen
    decoder = model.Decoder(rows=256, target_ps=2000.0)
    problem = methods.Problem(decoder, tables)
    design = methods.optimum(problem)
    assert model.predecode_margin(design, decoder, tables["typical"]) is None
    lines = report.margins({"chosen": "OPT", "corners": ["typical"],
                            "methods": {"OPT": {"corners": {"typical": {"margin": None}}}}})
    assert "no figure" in lines[-1]


def margin(a_late, b_late):
    return {"A_late": {"margin_ps": a_late, "late": [3, 2], "fall_ps": 400.0, "early": [7, 3], "rise_ps": 400.0 + a_late},
            "B_late": {"margin_ps": b_late, "late": [5, 4], "fall_ps": 400.0, "early": [6, 2], "rise_ps": 400.0 + b_late}}


@pytest.mark.parametrize("a_late, b_late, holds", [(20.0, 35.0, True), (35.0, 20.0, True), (19.9, 35.0, False),
                                                   (35.0, 19.9, False), (-5.0, 40.0, False)])
def test_the_guard_holds_only_where_both_field_orders_reach_it(a_late, b_late, holds):
    assert model.margin_holds(margin(a_late, b_late)) is holds
    lines = report.margins({"chosen": "area", "corners": ["slow"],
                            "methods": {"area": {"corners": {"slow": {"margin": margin(a_late, b_late)}}}}})
    assert lines[-1].split()[1] == ("holds" if holds else "MISSES")


def test_a_corner_without_a_margin_misses_the_guard():
    assert model.margin_holds(None) is False


def test_the_chosen_sizing_holds_the_guard_at_every_corner(chosen):
    design, decoder, tables = chosen
    for name, table in tables.items():
        found = model.predecode_margin(design, decoder, table)
        assert model.margin_holds(found), f"{name}: {found}"
