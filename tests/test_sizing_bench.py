import json

import pytest

from rowdec.benches import sizing


def report(tmp_path, saving=37.64, wn=6.11, wp=12.22):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"chosen": "area", "area_saving_pct": saving,
                                "methods": {"area": {"wldrv2": {"inv_wn": wn, "inv_wp": wp}}}}))
    return path


def netlist(tmp_path, wn=6.11, wp=12.22, row=None, scale=1.0):
    """A flat netlist of 64 final stages, each folded into two fingers; one row's pfet scaled if row is given."""
    lines = [".subckt rowdec64 WL0 VDD VSS"]
    for k in range(sizing.ROWS):
        p = wp * (scale if k == row else 1.0)
        for finger in range(2):
            lines.append(f"X{k}n{finger} WL{k}__label{finger} in{k} VSS VSS sg13_lv_nmos w={wn / 2:.4f}u l=0.13u")
            lines.append(f"X{k}p{finger} VDD in{k} WL{k} VDD sg13_lv_pmos w={p / 2:.4f}u l=0.13u")
    lines += ["X999 n1 WL3 VSS VSS sg13_lv_nmos w=2u l=0.13u", ".ends"]
    path = tmp_path / "cells.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_saving_is_printed_for_the_block_of_the_sizing(tmp_path, capsys):
    assert sizing.run(report(tmp_path), netlist(tmp_path)) == 0
    assert capsys.readouterr().out == "area_saving_pct = 37.64\n"


def test_a_gate_on_a_wordline_is_not_its_driver(tmp_path):
    widths = sizing.wordline_widths(netlist(tmp_path))
    assert widths[3, "inv_wn"] == pytest.approx(6.11, abs=1e-3)


@pytest.mark.parametrize("scale, passes", [(1.009, True), (1.011, False), (0.991, True), (0.989, False), (0.25, False)])
def test_a_final_stage_past_one_percent_of_the_sizing_fails(tmp_path, capsys, scale, passes):
    assert (sizing.run(report(tmp_path), netlist(tmp_path, row=63, scale=scale)) == 0) is passes
    if not passes:
        assert "WL63: inv_wp" in capsys.readouterr().err


def test_missing_or_garbled_inputs_fail(tmp_path, capsys):
    assert sizing.run(report(tmp_path), None) == 1
    assert sizing.run(report(tmp_path), tmp_path / "missing.spice") == 1
    (tmp_path / "garbled.spice").write_text("X1 WL0 a VSS VSS sg13_lv_nmos l=0.13u w=garbled\n")
    assert sizing.run(report(tmp_path), tmp_path / "garbled.spice") == 1
    (tmp_path / "empty.spice").write_text("")
    assert sizing.run(report(tmp_path), tmp_path / "empty.spice") == 1
    good = netlist(tmp_path)
    assert sizing.run(tmp_path / "missing.json", good) == 1
    (tmp_path / "garbled.json").write_text("{ garbled")
    assert sizing.run(tmp_path / "garbled.json", good) == 1
    assert sizing.run(report(tmp_path, saving="37"), good) == 1
    assert sizing.run(report(tmp_path, saving=float("nan")), good) == 1
    assert "sizing:" in capsys.readouterr().err
