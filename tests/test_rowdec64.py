import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
import pytest

from rowdec.cells import predecoder, rowdec64, wldrv2
from rowdec.sizing import gates, model

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build"
SIZING = BUILD / "rowdec64" / "sizing.json"
VDD = 1.2


def built(path):
    assert path.exists(), f"no {path.relative_to(ROOT)}: run `make test`, which draws rowdec64 first"
    return path


def selected(values, vdd):
    """Rows whose wordline is high, from {row: volts}; a level between 10 and 90 % of VDD is an error."""
    high = []
    for row, volts in sorted(values.items()):
        if volts > 0.9 * vdd:
            high.append(row)
        elif volts >= 0.1 * vdd:
            raise ValueError(f"WL{row} at {volts:.3f} V is neither low nor high")
    return high


def decode(schematic, folder, count=rowdec64.ROWS):
    """The wordlines of a schematic at addresses 0 to count - 1 with EN high, and at the first and last address
    with EN low."""
    _, models = gates.models()
    cases = [f"a{address}" for address in range(count)] + ["off0", f"off{rowdec64.ROWS - 1}"]
    text = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined,
                              trim_blocks=True, lstrip_blocks=True).get_template("decode.sp.j2").render(
        models=models, vdd=VDD, bits=2 * rowdec64.BITS, rows=rowdec64.ROWS, count=count)
    names = [f"{case}_wl{row}" for case in cases for row in range(rowdec64.ROWS)]
    found = gates.simulate(text, folder / "typical", names, files={"rowdec64.spice": schematic})
    return {case: {row: found[f"{case}_wl{row}"] for row in range(rowdec64.ROWS)} for case in cases}


def wrong_rows(truth, count=rowdec64.ROWS):
    """{address: rows high} of every address that does not raise exactly WL[k] for A equal to k."""
    found = {}
    for address in range(count):
        high = selected(truth[f"a{address}"], VDD)
        if high != [address]:
            found[address] = high
    return found


@pytest.fixture(scope="module")
def truth(tmp_path_factory):
    """The schematic's wordlines at every address with EN high, and at the first and last with EN low."""
    schematic = built(BUILD / "schematic" / "rowdec64.spice").read_text()
    return decode(schematic, tmp_path_factory.mktemp("decode"))


def test_every_address_selects_its_own_row_and_no_other(truth):
    assert wrong_rows(truth) == {}


def test_wordlines_swapped_in_both_views_are_found(tmp_path):
    schematic = patched_netlist(tmp_path / "copy", "swapped_wordlines.patch")
    swapped = patched_drawing(tmp_path / "drawn", "swapped_wordlines.patch")
    labels = {label.text: label.box.y1 for label in swapped.labels}
    clean = {label.text: label.box.y1 for label in rowdec64.drawing(rowdec64.read_sizes(built(SIZING))).labels}
    assert (labels["WL2"], labels["WL3"]) == (clean["WL3"], clean["WL2"])
    truth = decode(schematic, tmp_path, count=8)
    assert wrong_rows(truth, count=8) == {2: [3], 3: [2]}


def test_no_row_is_selected_while_en_is_low(truth):
    assert selected(truth["off0"], VDD) == []
    assert selected(truth["off63"], VDD) == []


def test_a_level_between_low_and_high_is_an_error():
    assert selected({0: 0.0, 1: 1.19}, VDD) == [1]
    with pytest.raises(ValueError, match="WL1"):
        selected({0: 0.0, 1: 0.6}, VDD)
    # the edges: just under 10 % is low, just over 90 % is high, both listed in either order
    assert selected({3: 0.119, 2: 1.081}, VDD) == [2]
    assert selected({2: 1.081, 3: 1.081}, VDD) == [2, 3]
    with pytest.raises(ValueError):
        selected({0: 0.12, 1: 1.2}, VDD)


def test_area_of_the_sizing_is_the_drawn_outline():
    import klayout.db as db

    report = json.loads(built(SIZING).read_text())
    predicted = report["methods"][report["chosen"]]["area"]
    assert predicted["basis"] == "generator"
    layout = db.Layout()
    layout.read(str(built(BUILD / "gds" / "rowdec64.gds")))
    box = layout.cell("rowdec64").dbbox()
    assert box.left == 0 and box.bottom == 0
    assert box.width() * box.height() == pytest.approx(predicted["total_um2"], rel=0.02)
    f = rowdec64.frame(rowdec64.read_sizes(SIZING))
    assert (box.width(), box.height()) == (pytest.approx(f["width"] / 1000, abs=1e-6),
                                           pytest.approx(f["height"] / 1000, abs=1e-6))


def test_lef_has_every_port_and_the_outline():
    text = built(BUILD / "views" / "rowdec64.lef").read_text()
    pins = re.findall(r"^\s*PIN (\S+)", text, re.M)
    assert pins == rowdec64.PORTS
    f = rowdec64.frame(rowdec64.read_sizes(SIZING))
    assert f"SIZE {f['width'] / 1000:.3f} BY {f['height'] / 1000:.3f} ;" in text


def _behaviour(model_path, folder):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise RuntimeError("iverilog is not on the PATH")
    if not Path(model_path).exists():
        raise RuntimeError(f"no model {model_path}")
    compiled = folder / "tb.vvp"
    done = subprocess.run(["iverilog", "-o", str(compiled), str(CASES / "rowdec64_tb.v"), str(model_path)],
                          capture_output=True, text=True)
    if done.returncode:
        raise RuntimeError(done.stderr)
    done = subprocess.run(["vvp", "-n", str(compiled)], capture_output=True, text=True)
    found = re.search(r"^errors = (\d+)$", done.stdout, re.M)
    if done.returncode or not found:
        raise RuntimeError(f"the testbench printed no error count:\n{done.stdout}{done.stderr}")
    return int(found.group(1))


def test_behavioural_model_selects_exactly_one_row_while_en_is_high(tmp_path):
    assert _behaviour(built(BUILD / "views" / "rowdec64.v"), tmp_path) == 0


def test_behavioural_testbench_counts_a_wrong_row_and_fails_without_a_model(tmp_path):
    text = rowdec64.verilog().replace("assign WL5 = EN & (address == 6'd5);", "assign WL5 = address == 6'd5;")
    wrong = tmp_path / "wrong.v"
    wrong.write_text(text)
    # WL5 wrongly high at address 5 with EN low
    assert _behaviour(wrong, tmp_path) == 1
    with pytest.raises(RuntimeError):
        _behaviour(tmp_path / "missing.v", tmp_path)
    garbled = tmp_path / "garbled.v"
    garbled.write_text("module rowdec64 (A0;\n")
    with pytest.raises(RuntimeError):
        _behaviour(garbled, tmp_path)


def test_sizes_come_from_the_chosen_sizing(tmp_path):
    sizes = rowdec64.read_sizes(built(SIZING))
    report = json.loads(SIZING.read_text())
    chosen = report["methods"][report["chosen"]]
    assert wldrv2.drawn(sizes.leaf) == chosen["wldrv2"]
    # the address stage rounds down to the grid, as the pin's load is a most; the other gates round up
    stages = {stage["gate"]: stage for stage in chosen["predecoders"]["A"]}
    assert stages["address"]["wn_um"] - 0.005 < sizes.address_wn <= stages["address"]["wn_um"]
    assert stages["nand4_skewed"]["wn_um"] <= sizes.nand_wn < stages["nand4_skewed"]["wn_um"] + 0.005
    assert stages["nand4_skewed"]["wp_um"] <= sizes.nand_wp < stages["nand4_skewed"]["wp_um"] + 0.005
    assert stages["inverter_skewed"]["wn_um"] <= sizes.driver_wn < stages["inverter_skewed"]["wn_um"] + 0.005
    assert stages["inverter_skewed"]["wp_um"] <= sizes.driver_wp < stages["inverter_skewed"]["wp_um"] + 0.005
    # so the drawn input inverter of every address and EN stage is no wider than the sizing's
    for row in rowdec64.frame(sizes)["rows"]:
        if row["kind"] != "unit":
            first = row["plan"]["first"]
            assert first.wn <= sizes.address_wn and first.wp <= sizes.address_wp
    with pytest.raises(ValueError, match="missing"):
        rowdec64.read_sizes(tmp_path / "none.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    with pytest.raises(ValueError):
        rowdec64.read_sizes(garbled)
    other = dict(report)
    other["methods"] = {"area": {key: value for key, value in chosen.items() if key != "rowdec64"}}
    missing = tmp_path / "missing.json"
    missing.write_text(json.dumps(other))
    with pytest.raises(ValueError):
        rowdec64.read_sizes(missing)


def test_rows_below_row_0_fit_the_block_and_end_on_vss():
    f = rowdec64.frame()
    for row in f["rows"]:
        assert row["plan"]["width"] <= f["width"]
        assert row["plan"]["reach"] <= predecoder.REACH
    assert f["rows"][-1]["mirrored"]
    assert f["width"] >= wldrv2.frame(rowdec64.Sizes().leaf)["width"]
    # the least height: one step lower, the unit row no longer fits the width
    lower = f["heights"]["unit"] - rowdec64.HEIGHT_STEP
    plan = predecoder.unit_row(rowdec64.Sizes().widths, lower)
    assert plan is None or plan["width"] > f["width"] or plan["reach"] > predecoder.REACH


def test_least_height_takes_the_first_row_that_fits_in_either_order():
    plans = [(100, {"width": 30, "reach": 0}), (150, {"width": 20, "reach": 0}), (200, {"width": 10, "reach": 0})]
    assert rowdec64._least(plans, 20) == 150
    assert rowdec64._least(plans, 19) == 200
    assert rowdec64._least(list(reversed(plans)), 30) == 200
    assert rowdec64._least(plans, 9) is None
    far = [(100, {"width": 10, "reach": predecoder.REACH + 5}), (150, {"width": 10, "reach": predecoder.REACH})]
    assert rowdec64._least(far, 10) == 150


def test_block_area_is_used_only_where_the_generator_draws():
    table = model.Table.read(built(BUILD / "gates" / "slow.json"), corner="slow")
    report = json.loads(SIZING.read_text())
    assert report["methods"]["OPT"]["area"]["basis"] == "generator"
    decoder = model.Decoder(rows=32)
    assert decoder.rows != rowdec64.ROWS
    from rowdec.sizing.methods import Problem
    problem = Problem(decoder, {"slow": table}, "slow")
    design = problem.fastest("area", 2, 2.0)
    assert model.block_sizes(design, decoder, table) is None
    assert model.area(design, decoder, table)["basis"] == "estimate"


def test_fault_patches_say_what_they_are_and_apply():
    for name in ("shorted_wordlines", "pitch_cut", "weak_driver", "wordline_cut", "swapped_wordlines", "open_predecode"):
        path = ROOT / "tests" / "faults" / f"{name}.patch"
        assert path.read_text().startswith("deliberate test bug:")
        done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True,
                              text=True)
        assert done.returncode == 0, done.stdout + done.stderr


def transistors(text, top=rowdec64.NAME):
    """Every transistor under the top subcircuit, flattened: {instance path: (model, nets, w in um, ng)}."""
    cells, body = {}, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            body = cells.setdefault(words[1], {"ports": words[2:], "lines": []})["lines"]
        elif words[0].lower() == ".ends":
            body = None
        elif body is not None:
            body.append(words)
    found = {}

    def walk(cell, path, nets):
        for words in cells[cell]["lines"]:
            nodes = [word for word in words[1:] if "=" not in word]
            model, pins = nodes[-1], [nets.get(node, path + node) for node in nodes[:-1]]
            if model in cells:
                walk(model, f"{path}{words[0]}.", dict(zip(cells[model]["ports"], pins)))
                continue
            values = dict(word.split("=", 1) for word in words if "=" in word)
            found[path + words[0]] = (model, pins, float(values["w"].rstrip("u")), int(values["ng"]))

    walk(top, "", {port: port for port in cells[top]["ports"]})
    return found


def test_weak_driver_leaves_one_pfet_on_wl63_at_a_quarter_width(tmp_path):
    patched_copy(tmp_path, "weak_driver.patch")
    script = "import rowdec\nfrom rowdec.cells import rowdec64\nprint(rowdec.__file__)\nprint(rowdec64.netlist())"
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    where, text = done.stdout.split("\n", 1)
    assert Path(where).is_relative_to(tmp_path)

    clean, patched = transistors(rowdec64.netlist()), transistors(text)
    assert clean.keys() == patched.keys()
    changed = [path for path in clean if clean[path] != patched[path]]
    assert len(changed) == 1
    model, pins, width, fingers = patched[changed[0]]
    assert model == "sg13_lv_pmos" and pins[0] == "WL63" and pins[2] == "VDD"
    full = clean[changed[0]][2]
    # each finger rounds up to the 5 nm grid
    assert full / 4 - 1e-9 <= width <= full / 4 + fingers * 0.005 + 1e-9


def wordline_breaks(block):
    """{row: what is wrong} of the wordlines whose pin misses the block's east edge, or whose Metal1 at the edge
    does not hold the whole pin and reach both an n and a p drain contact within its own row."""
    import klayout.db as db

    def region(layers):
        found = db.Region()
        for one in block.boxes:
            if one.layer in layers:
                found.insert(db.Box(one.x1, one.y1, one.x2, one.y2))
        return found.merged()

    metal, ndc, pdc = region({"m1"}), region({"ndc"}), region({"pdc"})
    pins = {label.text: label.box for label in block.labels}
    pitch = wldrv2.frame(rowdec64.read_sizes(SIZING).leaf)["pitch"] if SIZING.exists() else None
    found = {}
    for row in range(rowdec64.ROWS):
        pin = pins[f"WL{row}"]
        if pin.layer != "m1" or pin.x2 != block.width:
            found[row] = f"pin on {pin.layer} ends at x = {pin.x2} nm, not on the east edge"
            continue
        edge = db.Region(db.Box(pin.x2 - 1, pin.y1, pin.x2, pin.y2))
        pieces = metal.interacting(edge)
        if pieces.count() != 1:
            found[row] = f"{pieces.count()} pieces of Metal1 at the east edge"
            continue
        if not (db.Region(db.Box(pin.x1, pin.y1, pin.x2, pin.y2)) - pieces).is_empty():
            found[row] = "the pin spans a break in its Metal1"
            continue
        if ndc.interacting(pieces).is_empty() or pdc.interacting(pieces).is_empty():
            found[row] = "the Metal1 at the east edge reaches no n or no p drain contact"
            continue
        box = pieces.bbox()
        if pitch is not None and box.height() > pitch:
            found[row] = f"the Metal1 at the east edge is {box.height()} nm tall, more than a row"
    return found


def test_every_wordline_pin_is_on_the_east_edge_and_reaches_its_driver():
    block = rowdec64.drawing(rowdec64.read_sizes(built(SIZING)))
    assert wordline_breaks(block) == {}


def patched_copy(folder, patch):
    """A copy of the package in the folder with a fault patch applied."""
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copytree(ROOT / "rowdec", folder / "rowdec", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-i", str(ROOT / "tests" / "faults" / patch)], cwd=folder,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def patched_netlist(tmp_path, patch):
    """The block's schematic as a copy of the package with a fault patch applied writes it."""
    patched_copy(tmp_path, patch)
    script = ("import rowdec\nfrom rowdec.cells import rowdec64\nprint(rowdec.__file__)\n"
              f"print(rowdec64.netlist(rowdec64.read_sizes({str(SIZING)!r})))")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    where, text = done.stdout.split("\n", 1)
    assert Path(where).is_relative_to(tmp_path)
    return text


def patched_drawing(tmp_path, patch):
    """The block as a copy of the package with a fault patch applied draws it."""
    patched_copy(tmp_path, patch)
    script = ("import json, sys\nimport rowdec\nfrom rowdec.cells import rowdec64\n"
              f"block = rowdec64.drawing(rowdec64.read_sizes({str(SIZING)!r}))\n"
              "print(rowdec.__file__)\n"
              "print(json.dumps({'boxes': [list(vars(one).values()) for one in block.boxes], 'labels': "
              "[[label.text, *vars(label.box).values()] for label in block.labels], 'width': block.width, "
              "'height': block.height}))")
    done = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    where, text = done.stdout.split("\n", 1)
    assert Path(where).is_relative_to(tmp_path)
    data = json.loads(text)
    from rowdec.layout import Box, Drawing
    block = Drawing(rowdec64.NAME, data["width"], data["height"])
    for layer, *corners in data["boxes"]:
        block.box(layer, *corners)
    for text, layer, *corners in data["labels"]:
        block.port(text, Box(layer, *corners))
    return block


def test_a_wordline_cut_at_its_far_end_is_found(tmp_path):
    built(SIZING)
    found = wordline_breaks(patched_drawing(tmp_path, "wordline_cut.patch"))
    assert list(found) == [8], found


@pytest.mark.parametrize("line", [0, 15], ids=["track_west_of_the_driver", "track_over_the_driver"])
def test_nand4_supply_nodes_take_contacts_along_their_fingers(line):
    f = rowdec64.frame(rowdec64.Sizes())
    plan = next(row["plan"] for row in f["rows"] if row["kind"] == "unit")
    taps = {which: predecoder.COLUMNS[which] for which in range(1, 5)}
    track = f["tracks"][line]
    cell = predecoder.unit_cell(plan, f["width"], taps, track)

    def contacts(layer, x):
        return [one for one in cell.boxes if one.layer == layer and one.x1 < x < one.x2]

    # the default NAND4's 2.03 um n and 1.015 um p fingers, held clear of the n-line and the p-line
    for index, x in enumerate(plan["nodes"]):
        if index % 8 == 0:
            assert len(contacts("ndc", x)) == 5, f"n node {index}"
        if index % 2 == 0:
            assert len(contacts("pdc", x)) == 3, f"p node {index}"
        else:
            assert len(contacts("pdc", x)) == 1, f"p drain {index}"
    # a track west of the driver is reached in Metal2, so no Metal1 crosses the NAND4's n fingers at the run
    run = [one for one in cell.boxes if one.layer == "m1" and one.y1 < plan["run"] < one.y2
           and one.x2 - one.x1 > predecoder.GATE_PITCH]
    assert all(one.x1 > plan["nodes"][-1] for one in run)
    assert bool([one for one in cell.boxes if one.layer == "m2" and one.x1 < track < one.x2]) == (line == 0)


def test_supply_pins_are_the_metal5_stripes_over_metal4_and_the_straps_reach_west_over_the_leaves():
    text = built(BUILD / "views" / "rowdec64.lef").read_text()
    for net in ("VDD", "VSS"):
        pin = re.search(rf"^\s*PIN {net}\n(.*?)^\s*END {net}", text, re.M | re.S).group(1)
        assert re.findall(r"LAYER (\S+) ;", pin) == ["Metal5"]
    sizes = rowdec64.Sizes()
    f = rowdec64.frame(sizes)
    block = rowdec64.drawing(sizes)
    spans = rowdec64.stripes(f)
    for layer in ("m4", "m5"):
        assert sorted((one.x1, one.x2) for one in block.boxes if one.layer == layer) == sorted(spans.values())
    # every leaf rail's strap starts at the stripe's west edge, past the address columns that end below row 0
    leaf_rails = [y for y, _ in rowdec64.rails(f) if y > f["column_y"]]
    east = f["width"] - rowdec64.STRIPE_EDGE
    for y in leaf_rails:
        strap, = [one for one in block.boxes if one.layer == "m3" and one.y1 < y < one.y2 and one.x2 == east]
        assert strap.x1 == rowdec64.STRIPE_EDGE, f"the strap at y = {y} nm starts at {strap.x1} nm"
    assert len(leaf_rails) == rowdec64.ROWS


def test_column_lengths_are_those_of_the_drawn_columns():
    sizes = rowdec64.Sizes()
    f = rowdec64.frame(sizes)
    block = rowdec64.drawing(sizes)
    lengths = rowdec64.column_um(f)
    assert len(lengths) == 2 * 2 * rowdec64.BITS + 1
    for key, line in rowdec64.columns(f).items():
        drawn = max((one for one in block.boxes if one.layer == line["layer"]
                     and (one.x1, one.x2) == (line["x"] - predecoder.VIA_HALF, line["x"] + predecoder.VIA_HALF)),
                    key=lambda one: one.height)
        assert (drawn.height - 2 * predecoder.VIA_WIDE) / 1000 == pytest.approx(lengths[key]), key
    # EN runs from its stage at the bottom to the a1 lane of the topmost line
    assert lengths[("EN",)] > max(length for key, length in lengths.items() if key[0] == "A")
