import pytest

from rowdec.benches import bridge
from rowdec.cells import rowdec64

ROOT_LIMITS = bridge.LIMITS


def extracted(missing=(), extra=()):
    ports = [port for port in rowdec64.PORTS if port not in missing] + list(extra)
    head = ".subckt rowdec64 " + " ".join(ports[:10]) + "\n+ " + " ".join(ports[10:])
    return f"* extracted\n{head}\nX1 WL32 a VSS VSS sg13_lv_nmos w=1u l=0.13u\n.ends\n"


def test_a_port_merged_by_a_named_short_is_joined_to_its_partner():
    text = bridge.wrapper(extracted(missing=["WL31"]), [("WL32", "WL31")])
    assert ".subckt rowdec64_extracted " in text
    outer = text.split(".subckt rowdec64 ")[1].splitlines()
    assert outer[0].split() == rowdec64.PORTS
    nets = outer[1].split()[1:-1]
    assert nets[rowdec64.PORTS.index("WL31")] == "WL32"
    assert nets[rowdec64.PORTS.index("WL30")] == "WL30"


def test_a_clean_extraction_keeps_every_port():
    text = bridge.wrapper(extracted(), [])
    nets = text.split(".subckt rowdec64 ")[1].splitlines()[1].split()[1:-1]
    assert nets == rowdec64.PORTS


@pytest.mark.parametrize("text, shorts, message", [
    (extracted(missing=["WL31"]), [], "no port WL31"),
    (extracted(missing=["WL31"]), [("WL30", "WL29")], "no port WL31"),
    (extracted(extra=["WLX"]), [], "ports that the block does not"),
    ("* nothing\n", [], "0 subcircuits"),
    (extracted() + extracted(), [], "2 subcircuits"),
])
def test_an_extraction_that_does_not_match_the_block_fails(text, shorts, message):
    with pytest.raises(bridge.BridgeError, match=message):
        bridge.wrapper(text, shorts)


@pytest.mark.parametrize("glitch, holds", [(120.0, True), (120.1, False), (1.3, True), (646.1, False)])
def test_the_glitch_is_judged_against_the_row_just_past_its_limit(glitch, holds):
    found, line = bridge.judge(glitch, 120)
    assert found is holds
    assert ("over" in line) is not holds


def test_the_limit_comes_from_the_specification(tmp_path):
    assert bridge.glitch_limit(ROOT_LIMITS) == 120
    with pytest.raises(bridge.BridgeError):
        bridge.glitch_limit(tmp_path / "missing.toml")
    (tmp_path / "garbled.toml").write_text("[[spec]\nname = ")
    with pytest.raises(bridge.BridgeError):
        bridge.glitch_limit(tmp_path / "garbled.toml")
    (tmp_path / "none.toml").write_text('[[spec]]\nname = "delay"\nmax = 700\n')
    with pytest.raises(bridge.BridgeError):
        bridge.glitch_limit(tmp_path / "none.toml")


def test_the_short_warnings_of_magic_are_read():
    log = 'Warning:  Ports "WL32" and "WL31" are electrically shorted.\n' * 2
    assert sorted(set(bridge.SHORTED.findall(log))) == [("WL32", "WL31")]


def test_a_missing_layout_fails(tmp_path):
    with pytest.raises(bridge.BridgeError, match="no layout"):
        bridge.extract(tmp_path / "missing.gds", tmp_path)
