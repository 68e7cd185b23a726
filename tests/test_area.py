"""The area method over every size: the least area against the delay target, the floors that bind it, and a
coarse exhaustive search beside it."""
import itertools
import json

import pytest

from rowdec import cli
from rowdec.cells import rowdec64, wldrv2
from rowdec.sizing import gates, methods, model, report, wires

from test_sizing import BUILD, LIMITS


@pytest.fixture(scope="module")
def tables():
    names = list(gates.corners(LIMITS))
    missing = [name for name in names if not (BUILD / "gates" / f"{name}.json").exists()]
    assert not missing, f"no gate tables of {', '.join(missing)} in build/gates: run `make test`, which writes them"
    return model.tables(BUILD, names)


@pytest.fixture(scope="module")
def decoder():
    """rowdec64 on the wires of the block at its default sizes."""
    return model.Decoder(drawn={wiring: wires.drawn(rowdec64.Sizes(), wiring) for wiring in wires.STYLES})


@pytest.fixture(scope="module")
def fastest(tables, decoder):
    problem = methods.Problem(decoder, tables)
    design = methods.optimum(problem)
    assert design.n2 == 2
    return design, problem.check(design)["path_ps"]


def _at(decoder, tables, target):
    return methods.Problem(model.dataclasses.replace(decoder, target_ps=target), tables)


def _drawn_area(problem, design):
    return methods.judge(problem, design)


def test_area_never_grows_as_the_target_loosens(tables, decoder, fastest):
    start, speed = fastest
    areas = []
    for target in (speed + 20, speed + 80, 1000.0, 1300.0):
        problem = _at(decoder, tables, target)
        start = methods.smallest(problem, start=start)
        areas.append(_drawn_area(problem, start))
    assert all(a is not None for a in areas)
    assert all(later <= earlier + 1e-9 for earlier, later in zip(areas, areas[1:])), areas
    # the loosest target saves area against the tightest
    assert areas[-1] < areas[0]


def test_at_a_tight_target_the_delay_binds(tables, decoder, fastest):
    start, speed = fastest
    problem = _at(decoder, tables, speed + 20)
    found = problem.check(methods.smallest(problem, start=start))
    assert problem.decoder.target_ps - 8 <= found["path_ps"] <= problem.decoder.target_ps
    assert found["rise_ps"] < problem.decoder.rise_ps - 1


def test_at_a_loose_target_the_rise_floor_binds(tables, decoder, fastest):
    start, _ = fastest
    problem = _at(decoder, tables, 1300.0)
    design = methods.smallest(problem, start=start)
    found = problem.check(design)
    assert problem.decoder.rise_ps - 2 <= found["rise_ps"] <= problem.decoder.rise_ps
    # with the rise limit eased the same target takes less area, so the rise holds the area up
    eased = methods.Problem(model.dataclasses.replace(problem.decoder, rise_ps=250.0), tables)
    loose = methods.smallest(eased, start=design)
    assert _drawn_area(eased, loose) < _drawn_area(problem, design) - 10
    assert eased.check(loose)["rise_ps"] > problem.decoder.rise_ps


def test_the_area_method_is_never_larger_than_a_coarse_exhaustive_search(tables, decoder, fastest):
    # three levels of every size about OPT's, 243 sizings, at a target of 1,000 ps
    start, _ = fastest
    problem = _at(decoder, tables, 1000.0)
    chosen = _drawn_area(problem, methods.smallest(problem, start=start))
    space = methods.Sizing(problem, start.n1)
    opt = space.point(start)
    levels = [(0.35, 0.6, 1.0)] * 3 + [(1.0, 2.0, 4.0), (5.0, 6.0, 8.0)]
    best, counted = None, 0
    for combo in itertools.product(*levels):
        point = space.snap([opt[index] * combo[index] for index in range(3)] + [combo[3], combo[4]])
        try:
            size = _drawn_area(problem, space.design(point))
        except ValueError:
            continue
        if size is not None:
            counted += 1
            best = size if best is None else min(best, size)
    assert counted > 0
    assert chosen <= best


def test_a_start_that_misses_the_target_is_refused(tables, decoder, fastest):
    start, speed = fastest
    with pytest.raises(methods.SizingError, match="misses it"):
        methods.smallest(_at(decoder, tables, speed - 5), start=start)


def test_a_start_of_four_word_driver_stages_gives_way_to_two(tables):
    problem = methods.Problem(model.Decoder(pd_ohm_um=(20.0, 20.0), route_um=20.0, target_ps=1300.0), tables)
    four = methods.optimum(problem)
    assert four.n2 == 4
    assert methods.smallest(problem, start=four).n2 == 2


@pytest.mark.parametrize("asked, most", [(8.0, 8.0), (8.005, 8.0), (9.0, 8.0), (100.0, 100.0), (150.0, 100.0)])
def test_the_word_driver_is_clamped_to_what_the_leaf_draws(asked, most):
    sizes = model.word_sizes(asked / 2, asked, 1.0)
    drawn = wldrv2.drawn(sizes)
    key = "nand_wn" if most == 8.0 else "inv_wn"
    assert drawn[key] <= most + 1e-9
    # a size well inside the bounds is not clamped
    assert model.word_sizes(2.0 / 2, 6.0, 1.0).nand_wn == 2.0


def test_the_least_word_driver_size_is_clamped_up():
    sizes = model.word_sizes(0.05, 0.1, 1.0)
    assert sizes.nand_wn == wldrv2.Sizes.BOUNDS["nand_wn"][0] and sizes.inv_wn == wldrv2.Sizes.BOUNDS["inv_wn"][0]


def test_a_failed_area_method_is_reported_beside_the_others(tables, monkeypatch):
    def fails(problem, start=None):
        raise methods.SizingError("no drawable sizing meets it")

    monkeypatch.setattr(report, "smallest", fails)
    found, _ = report._size(model.Decoder(), tables, list(tables), BUILD, "slow")
    assert found["methods"]["area"] == {"failed": "no drawable sizing meets it"} and found["chosen"] is None
    assert "corners" in found["methods"]["OPT"]
    text = report.table(found)
    assert "no chosen sizing" in text and any(line.split()[:2] == ["area", "failed:"] for line in text.splitlines())


def _size(tmp_path, capsys, *args):
    out = tmp_path / "sizing.json"
    code = cli.main(["size", "--out", str(out), "--build", str(BUILD), "--limits", str(LIMITS), *args])
    return code, out, capsys.readouterr()


def test_a_word_of_128_cells_finishes_with_one_line(tmp_path, capsys):
    code, out, said = _size(tmp_path, capsys, "--cells", "128")
    if code == 0:
        assert out.exists()
    else:
        lines = said.err.strip().splitlines()
        assert len(lines) == 1 and lines[0].startswith("rowdec: ") and not out.exists()


def test_resistive_predecode_wires_finish(tmp_path, capsys):
    code, out, _ = _size(tmp_path, capsys, "--pd-ohm-um", "20", "20", "--route-um", "20")
    assert code == 0 and json.loads(out.read_text())["chosen"] == "area"


def test_an_unknown_corner_lists_the_valid_ones(tmp_path, capsys):
    code, out, said = _size(tmp_path, capsys, "--at", "nokit")
    assert code == 1 and not out.exists()
    assert all(name in said.err for name in ("typical", "slow", "fast", "slow_fast"))


def test_a_gate_file_without_g_names_the_gate_and_pin(tmp_path):
    data = json.loads((BUILD / "gates" / "typical.json").read_text())
    del data["gates"]["nand2"]["a2"]["g"]
    path = tmp_path / "typical.json"
    path.write_text(json.dumps(data))
    with pytest.raises(gates.GatesError, match="gate nand2 pin a2"):
        model.Table.read(path)


def test_a_target_that_no_sizing_reaches_is_refused_quickly(tmp_path, capsys):
    import time
    started = time.process_time()
    code, out, said = _size(tmp_path, capsys, "--target-ps", "100", "--route-um", "20")
    assert code == 1 and not out.exists() and "100 ps" in said.err
    assert time.process_time() - started < 30


def test_the_search_judges_each_limit_just_past_it(tables, decoder, fastest):
    start, speed = fastest
    problem = _at(decoder, tables, speed + 20)
    design = methods.smallest(problem, start=start)
    found = problem.check(design)
    for field, figure in (("target_ps", "path_ps"), ("rise_ps", "rise_ps")):
        for step, accepted in ((-0.01, False), (0.01, True)):
            judged = methods.Problem(model.dataclasses.replace(problem.decoder, **{field: found[figure] + step}),
                                     tables)
            assert (methods.judge(judged, design) is not None) is accepted, (field, step)
    # and the guard: just past the least margin of every corner and order the sizing is refused
    least = min(model.predecode_margin(design, problem.decoder, table)[order]["margin_ps"]
                for table in tables.values() for order in ("A_late", "B_late"))
    for step, accepted in ((0.01, False), (-0.01, True)):
        guarded = methods.Problem(problem.decoder, tables, guard=least + step)
        assert (methods.judge(guarded, design) is not None) is accepted


@pytest.mark.parametrize("larger", ["A", "B"])
def test_a_point_takes_the_larger_of_predecoders_drawn_alike(tables, decoder, fastest, larger):
    start, _ = fastest
    problem = methods.Problem(decoder, tables)
    space = methods.Sizing(problem, start.n1)
    assert len(space.groups) == 1 and set(space.groups[0][0]) == {"A", "B"}
    chains = {name: model.Chain(chain.stages, list(chain.scales)) for name, chain in start.predecoders.items()}
    chains[larger].scales[1] *= 1.5
    other = "B" if larger == "A" else "A"
    chains[other].scales[2] *= 1.5
    point = space.point(model.Design("probe", chains, start.word))
    assert point[1] == pytest.approx(chains[larger].scales[1]) and point[2] == pytest.approx(chains[other].scales[2])


def test_a_point_is_held_within_the_bounds_of_every_size(tables, decoder, fastest):
    start, _ = fastest
    problem = methods.Problem(decoder, tables)
    space = methods.Sizing(problem, start.n1)
    # the address stage just past the pin's most, the NAND4 just under its least, the word driver past its own
    point = space.snap([problem.pin_scale * 1.001, space.bounds[1][0] * 0.999, 5.0, 9.0, 0.1])
    assert point[0] == pytest.approx(problem.pin_scale) and point[1] == pytest.approx(space.bounds[1][0])
    assert point[3] == methods.NAND_UM[1] and point[4] == methods.INVERTER_UM[0]
    # inside the bounds a size is kept
    assert space.snap([problem.pin_scale * 0.5, 2.0, 5.0, 2.0, 6.0])[:3] == (problem.pin_scale * 0.5, 2.0, 5.0)
