import dataclasses
import math

import pytest

from rowdec import tech
from rowdec.cells import rowdec64, wldrv2
from rowdec.sizing import model, wires

# the kit's typical Magic extraction figures that the hand figures below take, aF/um2, aF/um, aF um and ohm/square
M1 = {"area": 35.015, "fringe": 39.585, "sidewall": 28.735, "offset": -0.057, "sheet": 0.110}
M2 = {"area": 18.180, "fringe": 34.798, "sidewall": 40.981, "offset": -0.033, "sheet": 0.088}
M3 = {"area": 11.994, "fringe": 31.352, "sidewall": 37.679, "offset": -0.045, "sheet": 0.088}
# a column, track or bar is 0.2 um wide at 0.21 um from its neighbours; a lane is 0.16 um at 0.205 um
COLUMN, SPACE, LANE, LANE_SPACE = 0.2, 0.21, 0.16, 0.205


def between(layer, width, space):
    """C in aF/um of a line with a neighbour on each side."""
    return width * layer["area"] + 2 * layer["sidewall"] / (space + layer["offset"])


@pytest.fixture(scope="module")
def frame():
    return rowdec64.frame(rowdec64.Sizes())


@pytest.fixture(scope="module")
def kit():
    return wires.coefficients("")


def test_the_kit_figures_are_those_of_the_hand_figures(kit):
    for layer, figures in (("metal1", M1), ("metal2", M2), ("metal3", M3)):
        for key, value in figures.items():
            assert kit[layer][key] == pytest.approx(value, rel=1e-3)


def span(ys):
    return min(ys), max(ys)


def test_an_address_column_against_its_length_and_layer(frame, kit):
    # field B's bit 1 true column is Metal3 between two columns of its field over most of its length; its R runs
    # through the output's two via1, a via1 and via2 at each end of the column, its lane and a poly contact
    length = rowdec64.column_um(frame)[("B", 1, "t")]
    found = wires.address_net(frame, "bt1", None, kit)
    assert found["column_um"] == pytest.approx(length, abs=0.5)
    assert 0.8 < found["column_ff"] / (length * between(M3, COLUMN, SPACE) / 1000) < 1.25
    lane = found["lanes_um"] / 4
    hand = M3["sheet"] * length / COLUMN + 6 * 9.0 + 15.0 + M1["sheet"] * lane / LANE
    assert 0.8 < found["r_far_ohm"] / hand < 1.25


def test_the_lanes_against_their_length(frame, kit):
    found = wires.address_net(frame, "bt1", None, kit)
    hand = found["lanes_um"] * between(M1, LANE, LANE_SPACE) / 1000
    assert 0.8 < found["lanes_ff"] / hand < 1.25


def test_the_en_column_against_its_length(frame, kit):
    # the EN column is the last; its one neighbour, field A's bit 2 complement, runs beside part of it
    columns = rowdec64.columns(frame)
    low, high = span(columns[("EN",)]["ys"])
    other = span(columns[("A", 2, "c")]["ys"])
    length = (high - low) / 1000
    run = max(0, min(high, other[1]) - max(low, other[0])) / 1000
    hand = (length * (COLUMN * M2["area"] + M2["fringe"]) + run * M2["sidewall"] / (SPACE + M2["offset"])
            + (length - run) * M2["fringe"]) / 1000
    found = wires.address_net(frame, "enable", None, kit)
    assert 0.8 < found["column_ff"] / hand < 1.3


def test_a_predecode_track_against_its_length(frame, kit):
    found = wires.predecode_net(frame, "pa3", 0, kit)
    hand = found["track_um"] * between(M2, COLUMN, SPACE) / 1000
    assert 0.8 < found["track_ff"] / hand < 1.3
    assert 0.8 < found["r_far_ohm"] / (M2["sheet"] * found["track_um"] / COLUMN + 4 * 9.0 + 15.0) < 1.6


def test_a_wordline_exit_against_its_length(frame, kit):
    # the final inverter's drain straps, between gates, carry most of it
    leaf = frame["leaf"]
    inverter = leaf["inverter"]
    drains = sum(1 for _, kind in leaf["inv_nodes"] if kind == "drain")
    strap = (inverter["p_drain"] - inverter["n_drain"]) / 1000
    found = wires.wordline_exit(frame, kit)
    width = (leaf["wl"][1] - leaf["wl"][0]) / 1000
    space = (wldrv2.GATE_PITCH - tech.CONTACT) / 1000
    hand = (drains * strap * between(M1, LANE, space) + found["exit_um"] * (width * M1["area"] + 2 * M1["fringe"])
            + found["bus_um"] * (LANE * M1["area"] + 2 * M1["fringe"])) / 1000
    assert 0.75 < found["c_ff"] / hand < 1.33


def test_the_drawn_wires_carry_every_kind_at_both_wirings(frame):
    typical = wires.drawn(rowdec64.Sizes(), "typical")
    worst = wires.drawn(rowdec64.Sizes(), "worst")
    for one in (typical, worst):
        model._check_drawn({"typical": one, "worst": one}, ["A", "B"])
    # worst-case wiring is the heavier in C and in R
    for field in ("A", "B"):
        assert worst["address"][field]["c_ff"] > typical["address"][field]["c_ff"]
        assert worst["line"][field]["r_ohm"] > typical["line"][field]["r_ohm"]
    with pytest.raises(wires.WireError, match="no extraction style"):
        wires.drawn(rowdec64.Sizes(), "nokit")


def test_the_widest_net_of_a_field_is_taken_whichever_comes_first():
    light = {"c_ff": 10.0, "couple_ff": 5.0}
    heavy = {"c_ff": 12.0, "couple_ff": 6.0}
    assert wires._worst([light, heavy]) is heavy
    assert wires._worst([heavy, light]) is heavy


def test_drawn_wires_with_a_missing_or_negative_figure_fail():
    one = wires.drawn(rowdec64.Sizes(), "typical")
    missing = {"typical": one, "worst": {key: value for key, value in one.items() if key != "exit"}}
    with pytest.raises(ValueError, match="lack"):
        model.Decoder(drawn=missing)
    negative = {"typical": one, "worst": {**one, "exit": {"c_ff": -1.0, "r_ohm": 1.0}}}
    with pytest.raises(ValueError, match="not 0 or more"):
        model.Decoder(drawn=negative)
    garbled = {"typical": one, "worst": {**one, "exit": {"c_ff": "wide", "r_ohm": 1.0}}}
    with pytest.raises(ValueError, match="not 0 or more"):
        model.Decoder(drawn=garbled)


def moving(couples, changed, new, late):
    wire = {"address": {"B": {"nets": {"bc0": {"c_ff": 50.0, "r_ohm": 100.0, "couples": couples}}}}}
    return model.moving_column(wire, "B", "bc0", changed, new, 0.0, late)[0]


def test_a_column_counts_each_neighbour_by_how_it_switches():
    # bc0 rises where bit 0 goes to 0; bt0 then falls, the other way, and bt1 falls or rises with bit 1
    assert moving({"bt0": 10.0}, [0], 0b000, late=True) == pytest.approx(60.0)
    assert moving({"bt1": 10.0}, [0, 1], 0b000, late=True) == pytest.approx(60.0)
    assert moving({"bc1": 10.0}, [0, 1], 0b000, late=True) == pytest.approx(40.0)
    assert moving({"bt1": 10.0}, [0], 0b000, late=True) == pytest.approx(50.0)
    assert moving({"enable": 10.0}, [0], 0b000, late=False) == pytest.approx(50.0)
    # the other field's net counts against the margin either way
    assert moving({"ac0": 10.0}, [0], 0b000, late=True) == pytest.approx(60.0)
    assert moving({"ac0": 10.0}, [0], 0b000, late=False) == pytest.approx(40.0)


def test_the_delay_model_adds_the_column_to_the_address_stage(frame):
    one = wires.drawn(rowdec64.Sizes(), "typical")
    bare = {**one, "address": {field: {**net, "c_ff": 0.0, "couple_ff": 0.0, "r_ohm": 0.0, "nets": {}}
                               for field, net in one["address"].items()}}
    wire = model.Decoder(drawn={"typical": one, "worst": one}).wire("typical")
    load, elmore = model.column(wire, "B", 80.0)
    net = one["address"]["B"]
    assert load == pytest.approx(net["c_ff"] + net["couple_ff"])
    assert elmore == pytest.approx(net["r_ohm"] * (load / 2 + 80.0) * 1e-3)
    bare_wire = model.Decoder(drawn={"typical": bare, "worst": bare}).wire("typical")
    assert model.column(bare_wire, "B", 80.0) == (0.0, 0.0)
    assert math.isfinite(dataclasses.replace(model.Decoder(), drawn={"typical": one, "worst": one}).target_ps)
