from pathlib import Path

import jinja2
import pytest

from rowdec.sizing import gates, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "rowdec64.limits.toml"
CELLS, CELL_OHM, CELL_FF = 64, 2.45, 1.409 + 0.410
SCALES = (2, 2, 8)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    corner = gates.corner_named(LIMITS, "slow")
    _, models = gates.models()
    text = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True).get_template("chains.sp.j2").render(
        models=models, corner=corner, cells=CELLS, cell_ohm=CELL_OHM, cell_ff=CELL_FF, scales=SCALES, shaping=1)
    found = gates.simulate(text, tmp_path_factory.mktemp("chains") / "slow", ["fo4_fall", "fo4_rise", "chain", "far"])
    return {name: value * 1e12 for name, value in found.items()}


@pytest.fixture(scope="module")
def table():
    path = ROOT / "build" / "gates" / "slow.json"
    assert path.exists(), "no build/gates/slow.json: run `make test`, which characterises every corner first"
    return model.Table.read(path, corner="slow")


def test_fo4_delay_of_the_fit_matches_a_direct_chain(measured, table):
    for edge, other in (("rise", "fall"), ("fall", "rise")):
        fitted = table.delay("inverter", "a", edge, 4)
        assert fitted == pytest.approx(measured[f"fo4_{edge}"], rel=0.04)
        # each fitted edge lies nearer its own edge of the chain than the other one
        assert abs(fitted - measured[f"fo4_{edge}"]) < abs(fitted - measured[f"fo4_{other}"])


def predicted(table, edges=("rise", "fall", "rise")):
    inverter, nand = table.cin("inverter", "a"), table.cin("nand4", "a2")
    load = CELLS * CELL_FF
    fanouts = (SCALES[1] * nand / (SCALES[0] * inverter), SCALES[2] * inverter / (SCALES[1] * nand),
               load / (SCALES[2] * inverter))
    stages = (("inverter", "a"), ("nand4", "a2"), ("inverter", "a"))
    wire = CELL_OHM * CELL_FF * CELLS * (CELLS - 1) / 2 * 1e-3
    delay = sum(table.delay(gate, pin, edge, h) for (gate, pin), edge, h in zip(stages, edges, fanouts)) + wire
    rise = model.far_rise(table, {"wl_ohm": CELL_OHM * CELLS, "wl_ff": load, "access_ff": 0.0, "exit_ohm": 0.0},
                          SCALES[2], basis="inverter")
    return delay, rise


def test_three_stages_into_a_wordline_match_the_model(measured, table):
    delay, rise = predicted(table)
    assert delay == pytest.approx(measured["chain"], rel=0.10)
    assert rise == pytest.approx(measured["far"], rel=0.10)

    # the model with every edge swapped lies further from the simulation
    swapped, _ = predicted(table, edges=("fall", "rise", "fall"))
    assert abs(swapped - measured["chain"]) > abs(delay - measured["chain"])
