import json
import math
import resource
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import pytest

from rowdec import cli
from rowdec.benches import load
from rowdec.cells import sram6t
from rowdec.sizing import gates

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
EXTRACTED = BUILD / "extracted" / "sram6t.spice"
SCHEMATIC = BUILD / "schematic" / "rowdec64.spice"
CHECK = BUILD / "rowdec64" / "benches" / "wlload_check"
CELL = CASES / "wlload_cell.spice"
CORNERS = {"typical": ("tt", 1.20, 25), "slow": ("ss", 1.08, 125)}
FIGURES = ("delay", "rise")
LIMIT = 0.03

# the hand sum of the case: WL pieces to VSS, BL and q; the capacitor between two WL pieces is left out
CELL_WIRE = 0.5e-15 + 0.25e-15 + 0.125e-15 + 0.05e-15


class Disagreement(Exception):
    pass


def errors(row, model):
    """{(corner, figure): model error in parts of the row's figure} over every corner and figure."""
    found = {}
    for corner in CORNERS:
        for figure in FIGURES:
            try:
                measured, modelled = row[corner][figure], model[corner][figure]
            except KeyError as missing:
                raise ValueError(f"no {figure} at {corner}: {missing}") from None
            if not all(isinstance(value, float) and math.isfinite(value) and value > 0
                       for value in (measured, modelled)):
                raise ValueError(f"{figure} at {corner}: {measured!r} and {modelled!r} are not both positive times")
            found[corner, figure] = (modelled - measured) / measured
    return found


def agree(row, model, limit=LIMIT):
    """The errors of the model against the row, or Disagreement naming the worst and every figure."""
    found = errors(row, model)
    corner, figure = max(found, key=lambda key: abs(found[key]))
    if abs(found[corner, figure]) > limit:
        listed = "; ".join(f"{name} at {place}: {model[place][name] * 1e12:.1f} ps against "
                           f"{row[place][name] * 1e12:.1f} ps ({error * 100:+.2f} %)"
                           for (place, name), error in found.items())
        raise Disagreement(f"{figure} at {corner} is off by {found[corner, figure] * 100:+.2f} %, past "
                           f"{limit * 100:g} %: {listed}")
    return found


def built(path, target):
    assert path.exists(), f"no {path.relative_to(ROOT)}: run `make {target}` first"
    return path


def section_lines(text, section):
    return [line for line in text.splitlines() if f" m{section} " in f" {line} "]


# builder

def test_wordline_capacitance_of_the_hand_written_cell():
    cell = load.read(CELL.read_text())
    assert cell.wire == pytest.approx(CELL_WIRE, rel=1e-12, abs=0)
    # X1 has its bitline side at the source and X5 at the drain
    assert (cell.bitline_area, cell.bitline_perimeter) == pytest.approx((0.2e-12, 2.4e-6), rel=1e-12)
    assert (cell.storage_area, cell.storage_perimeter) == pytest.approx((0.24e-12, 1.8e-6), rel=1e-12)


@pytest.mark.parametrize("levels, gates_of_a_section", [
    (2, ["XA1_0 vpre m1 0 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.6p pd=19.2u as=1.92p ps=14.4u pre_layout=0",
         "XA1_1 vpre m1 vpre 0 sg13_lv_nmos w=3.2u l=0.13u ng=1 ad=1.6p pd=19.2u as=1.92p ps=14.4u pre_layout=0"]),
    (1, ["XA1_0 vpre m1 0 0 sg13_lv_nmos w=6.4u l=0.13u ng=1 ad=3.2p pd=38.4u as=3.84p ps=28.8u pre_layout=0"]),
], ids=["nfet_per_level", "one_nfet"])
def test_model_of_the_hand_written_cell(levels, gates_of_a_section):
    text = load.text(CELL, levels)
    frame = sram6t.frame()
    half = 16 * frame["width"] / (frame["wl"][1] - frame["wl"][0]) * 0.110 / 2
    assert text.splitlines()[0] == f"* wlload, written by rowdec from {CELL} through templates/wlload.spice.j2"
    assert ".subckt wlload wl far vpre" in text.splitlines()
    assert section_lines(text, 1) == [f"R1A w1 m1 {half:.6g}", f"R1B m1 w2 {half:.6g}", "C1 m1 0 14.8f",
                                      *gates_of_a_section]
    assert [line.split()[:3] for line in text.splitlines() if line[0] == "R"] == [
        ["R0A", "wl", "m0"], ["R0B", "m0", "w1"], ["R1A", "w1", "m1"], ["R1B", "m1", "w2"],
        ["R2A", "w2", "m2"], ["R2B", "m2", "w3"], ["R3A", "w3", "m3"], ["R3B", "m3", "far"]]
    assert sum(line.startswith("XA") for line in text.splitlines()) == 4 * levels


def test_write_puts_the_model_under_build(tmp_path, capsys):
    path = load.write(tmp_path, CELL)
    assert path == tmp_path / "rowdec64" / "benches" / "wlload.spice"
    assert path.read_text() == load.text(CELL)
    assert cli.main(["load", "--extracted", str(CELL), "--build", str(tmp_path / "cli")]) == 0
    assert "wlload.spice" in capsys.readouterr().out


@pytest.mark.parametrize("name, message", [("wlload_missing.spice", "no extracted sram6t"),
                                           ("wlload_garbled.spice", "no value in '0,125f'"),
                                           ("wlload_no_wl.spice", "no WL port")],
                         ids=["missing", "garbled", "no_wl"])
def test_missing_garbled_or_wordline_less_netlist_fails(tmp_path, capsys, name, message):
    with pytest.raises(ValueError, match=message):
        load.text(CASES / name)
    with pytest.raises(ValueError):
        load.write(tmp_path, CASES / name)
    assert not (tmp_path / "rowdec64").exists()
    assert cli.main(["load", "--extracted", str(CASES / name), "--build", str(tmp_path)]) == 1
    assert "rowdec:" in capsys.readouterr().err


BROKEN = {
    "cut_short": ("\n.ends sram6t", "", "no .ends"),
    "second_subcircuit": (".ends sram6t", ".ends sram6t\n.subckt other A\n.ends other", "second"),
    "after_the_end": (".ends sram6t", ".ends sram6t\nCw9 WL VSS 1f", "outside"),
    "unexpected_element": ("Cw6 q qb 0.4f", "L1 q qb 1n", "unexpected element"),
    "capacitor_without_value": ("Cw6 q qb 0.4f", "Cw6 q qb", "two nodes and a value"),
    "resistor_without_value": ("Rw3 BLB BLB__label1xt0 26.2337", "Rw3 BLB BLB__label1xt0 ohm", "no value"),
    "device_of_three_nodes": ("X0 qb q VSS VSS", "X0 qb q VSS", "four nodes"),
    "other_cell": ("sram6t", "sram8t", "not sram6t"),
    "no_wordline_capacitance": ("Cw0 WL__label2xt0 VSS 0.5f\nCw1 VSS WL__label2xt1 2.5e-16\n"
                                "Cw2 BL__label0xt0 WL__label2xt1 0.125f\nCw3 WL__label2xt0 q 50a", "",
                                "no wiring capacitance"),
    "nokit": ("sg13_lv_nmos", "nokit_nmos", "0 sg13_lv_nmos devices gated by WL"),
    "access_wider_than_drawn": ("ps=1.2u w=0.2u", "ps=1.2u w=0.3u", "extract sram6t again"),
    "access_without_area": ("ad=0.12p ", "", "no ad"),
    "access_between_storage_nodes": ("BLB__label1xt0 VSS sg13", "q VSS sg13", "exactly one side"),
    "access_between_bitlines": ("X1 qb WL", "X1 BL WL", "exactly one side"),
}


@pytest.mark.parametrize("case", BROKEN, ids=list(BROKEN))
def test_broken_netlist_fails(tmp_path, case):
    old, new, message = BROKEN[case]
    text = CELL.read_text()
    assert old in text
    path = tmp_path / "sram6t.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        load.text(path)


def test_empty_or_binary_netlist_and_unknown_levels_fail(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("* sram6t, extracted by Magic\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        load.text(empty)
    binary = tmp_path / "binary.spice"
    binary.write_bytes(b"\x8b\xff\x00\x9c" * 8)
    with pytest.raises(ValueError, match="cannot read"):
        load.text(binary)
    for levels in (0, 3):
        with pytest.raises(ValueError, match="levels"):
            load.text(CELL, levels)


# agreement check

def figures(typical_delay, typical_rise, slow_delay, slow_rise):
    return {"typical": {"delay": typical_delay, "rise": typical_rise}, "slow": {"delay": slow_delay, "rise": slow_rise}}


ROW = figures(100.0, 100.0, 200.0, 100.0)


@pytest.mark.parametrize("rise", [103.0, 97.0], ids=["over", "under"])
def test_agreement_at_the_limit(rise):
    assert agree(ROW, figures(100.0, 100.0, 200.0, rise))["slow", "rise"] == (rise - 100.0) / 100.0


@pytest.mark.parametrize("rise", [103.01, 96.99], ids=["over", "under"])
def test_agreement_just_past_the_limit_fails(rise):
    with pytest.raises(Disagreement, match="^rise at slow"):
        agree(ROW, figures(100.0, 100.0, 200.0, rise))


@pytest.mark.parametrize("delay, rise, worst", [
    (102.1, 102.0, "delay at typical"),
    (102.0, 102.1, "rise at slow"),
    (97.9, 102.0, "delay at typical"),
    (102.0, 97.9, "rise at slow"),
])
def test_worst_error_is_named_in_either_order(delay, rise, worst):
    with pytest.raises(Disagreement, match=f"^{worst} is off"):
        agree(ROW, figures(delay, 100.0, 200.0, rise), limit=0.02)


@pytest.mark.parametrize("model", [
    {"typical": ROW["typical"]},
    figures(100.0, float("nan"), 200.0, 100.0),
    figures(100.0, 0.0, 200.0, 100.0),
    figures(100.0, -100.0, 200.0, 100.0),
    figures(100.0, "100", 200.0, 100.0),
], ids=["missing_corner", "nan", "zero", "negative", "text"])
def test_missing_or_garbled_figures_fail(model):
    with pytest.raises(ValueError):
        agree(ROW, model)
    with pytest.raises(ValueError):
        agree(model, ROW)


# comparison with a full row

def deck(row, corner):
    process, vdd, temp = CORNERS[corner]
    _, models = gates.models()
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                                     trim_blocks=True, lstrip_blocks=True)
    return environment.get_template("wlload_row.sp.j2").render(
        row=row, cells=load.CELLS, wire=load.wire_resistance(), models=models, process=process, vdd=vdd, temp=temp)


def run(name, row, files):
    """Far-end delay and rise at every corner, two ngspice runs side by side: (figures, CPU seconds)."""
    schematic = built(SCHEMATIC, "block").read_text()
    assert "\n.subckt rowdec64_leaf A0 B0 WL0 A1 B1 WL1 VDD VSS\n" in schematic, \
        f"no rowdec64_leaf in {SCHEMATIC.relative_to(ROOT)}: run `make block`"
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with ThreadPoolExecutor(max_workers=2) as pool:
        found = dict(zip(CORNERS, pool.map(
            lambda corner: gates.simulate(deck(row, corner), CHECK / name / corner, list(FIGURES),
                                          {"rowdec64.spice": schematic, **files}), CORNERS)))
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    return found, after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime


@pytest.fixture(scope="module")
def row():
    return run("row", True, {"sram6t.spice": built(EXTRACTED, "load").read_text()})


@pytest.mark.parametrize("levels", [
    pytest.param(1, marks=pytest.mark.xfail(strict=True, raises=Disagreement, reason=(
        "one nfet of 32 widths a section, storage side at 0, is too heavy: far-end rise 94.5 ps against 91.2 ps "
        "of the row (+3.64 %) at typical, 141.3 ps against 137.2 ps (+2.998 %) at slow"))),
    2,
], ids=["one_nfet", "nfet_per_level"])
def test_model_agrees_with_a_full_row(row, levels):
    measured, row_seconds = row
    modelled, model_seconds = run(f"model_levels{levels}", False,
                                  {"wlload.spice": load.text(built(EXTRACTED, "load"), levels)})
    report = {"row": measured, "model": modelled, "row_cpu_seconds": row_seconds, "model_cpu_seconds": model_seconds,
              "errors": {" ".join(key): error for key, error in errors(measured, modelled).items()}}
    (CHECK / f"model_levels{levels}" / "figures.json").write_text(json.dumps(report, indent=1) + "\n")
    agree(measured, modelled)
