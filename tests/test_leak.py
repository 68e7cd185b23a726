import os
import re
import shutil
import subprocess

import pytest

from rowdec.benches import leak
from rowdec.cells import rowdec64
from rowdec.sizing import gates

FIGURE = re.compile(r"^standby_na = (\S+)$", re.M)


def run(folder, stand_in):
    """The leak deck at typical in batch ngspice, with a stand-in for rowdec64's body: ngspice's output."""
    root, models = gates.models()
    title, rest = leak.deck().split("\n", 1)
    cell = f".subckt {rowdec64.NAME} {' '.join(rowdec64.PORTS)}\n{stand_in}\n.ends {rowdec64.NAME}"
    (folder / "deck.sp").write_text(f"{title}\n.lib {models}/cornerMOSlv.lib mos_tt\n{cell}\n{rest}")
    shutil.copy(root / "libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL,
                          env=dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root.parent), OMP_NUM_THREADS="1"))
    return done.stdout + done.stderr


def figures(output):
    return [float(value) for value in FIGURE.findall(output)]


def test_deck_has_the_title_the_instance_and_every_pin():
    text = leak.deck()
    assert text.startswith(f"* {rowdec64.NAME} standby leakage")
    instances = [line.split() for line in text.splitlines() if line.split()[-1:] == [rowdec64.NAME]]
    assert len(instances) == 1
    nets = instances[0][1:-1]
    assert nets == ["0" if port == "VSS" else port.lower() for port in rowdec64.PORTS]
    assert "vdecoder vdd 0 {vdd}" in text.splitlines()


def test_every_input_pin_has_a_bench_inverter_on_the_bench_supply():
    lines = leak.deck().splitlines()
    for pin in [f"a{bit}" for bit in range(2 * rowdec64.BITS)] + ["en"]:
        assert f"xp{pin} {pin} {pin}_in bench bench sg13_lv_pmos w=4u l=0.13u" in lines
        assert f"xn{pin} {pin} {pin}_in 0 0 sg13_lv_nmos w=2u l=0.13u" in lines


def test_levels_hold_en_low_and_the_address_bits():
    assert leak.levels(5) == [("a0", 1), ("a1", 0), ("a2", 1), ("a3", 0), ("a4", 0), ("a5", 0), ("en", 0)]
    assert [level for _, level in leak.levels(63)] == [1] * 6 + [0]
    assert "va0 a0_in 0 0" in leak.deck(1).splitlines()
    assert "va0 a0_in 0 {vdd}" in leak.deck(0).splitlines()


@pytest.mark.parametrize("address", [-1, 64, True, 1.0, "3", None])
def test_an_address_that_is_no_row_is_refused(address):
    with pytest.raises(ValueError, match="is not a row"):
        leak.levels(address)


def test_write_puts_the_deck_where_signoff_reads_it(tmp_path):
    path = leak.write(tmp_path)
    assert path == tmp_path / "rowdec64" / "benches" / "leak.sp"
    assert path.read_text() == leak.deck()


def test_a_steady_current_is_printed_in_na(tmp_path):
    assert figures(run(tmp_path, "r1 VDD VSS 120meg")) == [pytest.approx(10, rel=1e-6)]


@pytest.mark.parametrize("share, printed", [(0.9, True), (1.1, False)])
def test_a_current_that_leaves_its_operating_point_gives_no_figure(tmp_path, share, printed):
    moved = 10 * (1 + share * leak.DRIFT)
    output = run(tmp_path, f"i1 VDD VSS pwl(0 10n {leak.QUIET / 2}n 10n {leak.QUIET / 2 + 1}n {moved}n)")
    assert figures(output) == ([pytest.approx(moved, rel=1e-6)] if printed else [])
    assert printed or "Error: the decoder's VDD current moves off its operating point" in output


@pytest.mark.parametrize("stand_in", ["r1 A0 EN 1meg", "i1 VSS VDD 10n"])
def test_no_current_drawn_gives_no_figure(tmp_path, stand_in):
    output = run(tmp_path, stand_in)
    assert figures(output) == []
    assert "Error: no current drawn from VDD in the quiet window" in output


def test_a_run_that_fails_gives_no_figure(tmp_path):
    output = run(tmp_path, "v1 VDD VSS 0.5")
    assert not re.search(r"(?m)^standby_na", output)
    assert re.search(r"(?m)^Error", output)
