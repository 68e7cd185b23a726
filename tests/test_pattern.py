import re
import tempfile

import pytest

from rowdec.benches import pattern
from rowdec.cells import rowdec64

VDD = 1.2


def level(pwl, at_ps):
    """The value of a rendered PWL text at a time, with {vdd} as 1."""
    fields = pwl.replace("{vdd}", "1").split()
    points = [(float(fields[0]) if fields[0] == "0" else float(fields[0][:-1]), float(fields[1]))]
    points += [(float(time[:-1]), float(value)) for time, value in zip(fields[2::2], fields[3::2])]
    value = points[0][1]
    for (start, low), (stop, high) in zip(points, points[1:]):
        if start <= at_ps <= stop:
            return low + (high - low) * (at_ps - start) / (stop - start) if stop > start else high
        if at_ps > stop:
            value = high
    return value


def waveform(reads=None, ends_ps=None):
    """wrdata text of the Q pins holding reads[slice row] (default: the expected word) around each strobe."""
    reads = reads or {}
    lines = ["time " + " ".join(f"v(q{column})" for column in range(pattern.COLUMNS))]
    for at, row, bits in pattern.strobes():
        shown = reads.get(row, bits)
        for time in (at - 100, at + 100):
            if ends_ps is not None and time > ends_ps:
                continue
            values = [shown[column] if isinstance(shown, list) else VDD * (shown >> column & 1)
                      for column in range(pattern.COLUMNS)]
            lines.append(f"{time * 1e-12:.6e} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def bitlines(splits=None, ends_ps=None):
    """wrdata text of every bitline pair around each read's sense time: 900 mV towards the written bit, or the
    signed split in mV that splits[(slice row, column)] gives."""
    splits = splits or {}
    names = " ".join(f"v(xslice.bl{column}) v(xslice.blb{column})" for column in range(pattern.COLUMNS))
    lines = [f"time {names}"]
    for at, row, bits in pattern.strobes():
        sense = at - pattern.STROBE_PS + pattern.SENSE_PS - pattern.EDGE_PS
        for time in (sense - 100, sense + 100):
            if ends_ps is not None and time > ends_ps:
                continue
            values = []
            for column in range(pattern.COLUMNS):
                signed = splits.get((row, column), 900) * 1e-3
                difference = signed if bits >> column & 1 else -signed
                values += [VDD + min(difference, 0), VDD - max(difference, 0)]
            lines.append(f"{time * 1e-12:.6e} " + " ".join(f"{value:.6e}" for value in values))
    return "\n".join(lines) + "\n"


def written(text):
    """A file holding text, as the deck's wrdata would leave it."""
    handle = tempfile.NamedTemporaryFile("w", suffix=".dat", delete=False)
    with handle:
        handle.write(text)
    return handle.name


def counted(text):
    times, values = pattern.read_samples(written(text))
    return pattern.count(times, values, VDD)


def test_rows_select_every_predecode_line_once():
    assert sorted(row % pattern.LINES for row in pattern.ROWS) == list(range(pattern.LINES))
    assert sorted(row // pattern.LINES for row in pattern.ROWS) == list(range(pattern.LINES))


def test_words_differ_and_rotate():
    words = [pattern.word(row) for row in range(len(pattern.ROWS))]
    assert len(set(words)) == len(words)
    assert words[0] == 0xA5C3 and words[1] == 0x4B87


def test_deck_wires_both_cells_and_loads_the_other_rows():
    text = pattern.deck("* stand-in load\n.subckt wlload wl far vpre\n.ends wlload")
    assert text.startswith("* rowdec64 write-and-read pattern on slice16")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    decoders = [line for line in lines if line[-1] == rowdec64.NAME]
    slices = [line for line in lines if line[-1] == pattern.SLICE]
    assert len(decoders) == 1 and len(slices) == 1
    assert decoders[0][1:-1] == ["0" if port == "VSS" else port.lower() for port in rowdec64.PORTS]
    nets = dict(zip(pattern.SLICE_PORTS, slices[0][1:-1]))
    assert [nets[f"WL{row}"] for row in range(8)] == [f"wl{row}" for row in pattern.ROWS]
    assert nets["VSS"] == "0" and nets["Q3"] == "q3" and nets["PCB"] == "pcb"
    loads = [line for line in lines if line[0].startswith("xload")]
    assert sorted(int(line[1][2:]) for line in loads if line[-1] == "wlload") == [row for row in range(64) if row not in pattern.ROWS]
    assert any(re.match(r"\.option .*rshunt=", " ".join(line)) for line in lines)
    written = [line for line in lines if line[0] == "wrdata"]
    assert written[0][1] == pattern.SAMPLES and written[0][2:] == [f"v(q{column})" for column in range(16)]
    assert written[1][1] == pattern.BITLINES and len(written[1]) == 2 + 32


def test_schedule_holds_each_phase_at_its_strobe():
    sources = pattern.sources()
    for index, (kind, row) in enumerate(pattern.cycles()):
        start = index * pattern.CYCLE_PS
        address = sum((1 - level(sources[f"in{bit}"], start + 1500)) * 2 ** bit for bit in range(pattern.BITS))
        assert address == pattern.ROWS[row]
        assert level(sources["en_in"], start + 200) == 1 and level(sources["en_in"], start + 1500) == 0
        assert level(sources["pcb"], start + 600) == 0 and level(sources["pcb"], start + 1500) == 1
        strobe = start + pattern.STROBE_PS
        if kind == "write":
            assert level(sources["we"], start + 1500) == 1 and level(sources["sae"], strobe) == 0
            stored = sum(level(sources[f"d{column}"], start + 1500) * 2 ** column for column in range(16))
            assert stored == pattern.word(row)
        else:
            assert level(sources["we"], start + 1500) == 0 and level(sources["sae"], strobe) == 1
            if index + 1 < len(pattern.cycles()):
                assert level(sources["sae"], start + pattern.CYCLE_PS + pattern.ADDRESS_PS) == 0


def test_a_clean_read_has_no_errors():
    found = counted(waveform())
    assert found["bit_errors"] == 0 and len(found["rows"]) == 8


def test_one_wrong_bit_is_counted():
    bits = pattern.word(5) ^ 1 << 7
    found = counted(waveform({5: bits}))
    assert found["bit_errors"] == 1 and found["worst"] == 5


def test_an_undecided_level_is_wrong_just_past_each_threshold():
    high = [VDD * (pattern.word(2) >> column & 1) for column in range(16)]
    one = next(column for column in range(16) if pattern.word(2) >> column & 1)
    zero = next(column for column in range(16) if not pattern.word(2) >> column & 1)
    high[one] = pattern.HIGH * VDD + 1e-3
    high[zero] = pattern.LOW * VDD - 1e-3
    assert counted(waveform({2: high}))["bit_errors"] == 0
    high[one] = pattern.HIGH * VDD - 1e-3
    high[zero] = pattern.LOW * VDD + 1e-3
    assert counted(waveform({2: high}))["bit_errors"] == 2


@pytest.mark.parametrize("first, second", [(3, 6), (6, 3)])
def test_the_worst_row_is_the_one_with_more_errors_in_both_orders(first, second):
    reads = {first: pattern.word(first) ^ 0b111, second: pattern.word(second) ^ 0b1}
    found = counted(waveform(reads))
    assert found["bit_errors"] == 4 and found["worst"] == first and found["rows"][second] == 1


def test_a_missing_strobe_fails():
    last = pattern.strobes()[-1][0]
    with pytest.raises(pattern.PatternError, match="no sample at the strobe"):
        counted(waveform(ends_ps=last - 50))


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("v(q0) time\n1 2\n", "lacks v\\(q1\\)"),
    ("time " + " ".join(f"v(q{column})" for column in range(16)) + ("\n1e-9 " + "0 " * 16) * 2 + "\n",
     "time does not rise"),
    ("time " + " ".join(f"v(q{column})" for column in range(15)) + "\n", "q15"),
    ("time " + " ".join(f"v(q{column})" for column in range(16)) + "\n0 " + "0 " * 15 + "\n", "where the head names"),
    ("time " + " ".join(f"v(q{column})" for column in range(16)) + "\n0 " + "x " * 16 + "\n", "not a number"),
    ("time " + " ".join(f"v(q{column})" for column in range(16)) + "\n0 " + "nan " * 16 + "\n", "not finite"),
])
def test_garbled_outputs_fail(text, message):
    with pytest.raises(pattern.PatternError, match=message):
        counted(text)


def split_of(text):
    times, lines = pattern.read_bitlines(written(text))
    return pattern.split(times, lines)


def test_the_least_split_is_signed_towards_the_written_bit():
    assert split_of(bitlines()) == (pytest.approx(900), 7, 0)
    least, row, column = split_of(bitlines({(4, 9): -35}))
    assert least == pytest.approx(-35) and (row, column) == (4, 9)


@pytest.mark.parametrize("first, second", [((2, 3), (5, 11)), ((5, 11), (2, 3))])
def test_the_least_split_is_found_in_both_orders(first, second):
    least, row, column = split_of(bitlines({first: 120, second: 480}))
    assert least == pytest.approx(120) and (row, column) == first


def test_the_split_needs_every_sense_time_and_every_bitline():
    last = pattern.strobes()[-1][0]
    with pytest.raises(pattern.PatternError, match="no sample"):
        split_of(bitlines(ends_ps=last - pattern.STROBE_PS + pattern.SENSE_PS - 200))
    with pytest.raises(pattern.PatternError, match="xslice.blb15"):
        split_of(bitlines().replace("v(xslice.blb15)", "v(xslice.blx15)"))


def test_post_needs_its_folder_samples_and_supply(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(pattern.PatternError, match="SIGNOFF_DIR"):
        pattern.post(vdd=VDD)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(pattern.PatternError, match="SIGNOFF_VDD"):
        pattern.post(tmp_path)
    with pytest.raises(pattern.PatternError, match="no waveform file .*pattern_q.dat"):
        pattern.post(tmp_path, vdd=VDD)
    (tmp_path / pattern.SAMPLES).write_text(waveform({0: pattern.word(0) ^ 1}))
    with pytest.raises(pattern.PatternError, match="no waveform file .*pattern_bl.dat"):
        pattern.post(tmp_path, vdd=VDD)
    (tmp_path / pattern.BITLINES).write_text(bitlines())
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pattern.post(tmp_path)["bit_errors"] == 1
    monkeypatch.setenv("SIGNOFF_VDD", "high")
    with pytest.raises(pattern.PatternError, match="not a voltage"):
        pattern.post(tmp_path)


def test_post_prints_the_figure_and_fails_without_samples(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert pattern.run_post() == 1
    (tmp_path / pattern.SAMPLES).write_text(waveform({4: pattern.word(4) ^ 0b11}))
    (tmp_path / pattern.BITLINES).write_text(bitlines({(6, 2): 250}))
    assert pattern.run_post() == 0
    out = capsys.readouterr().out
    assert re.search(r"^bit_errors = 2$", out, re.M) and re.search(r"^read_split_mv = 250\.0000$", out, re.M)


def test_the_slice_has_a_row_for_each_decoder_row_of_the_bench():
    from rowdec.cells import slice16
    assert slice16.ROWS == len(pattern.ROWS)
    assert [port for port in slice16.PORTS if port.startswith("WL")] == [f"WL{row}" for row in range(slice16.ROWS)]


def test_every_cell_starts_at_the_complement_of_its_word():
    text = pattern.deck("")
    levels = dict(re.findall(r"v\((xslice\.xc\d+_\d+_qb?)\)=(\{vdd\}|0)", text))
    assert len(levels) == 2 * 8 * 16
    for row in range(8):
        for column in range(16):
            bit = pattern.word(row) >> column & 1
            assert levels[f"xslice.xc{row}_{column}_q"] == ("0" if bit else "{vdd}")
            assert levels[f"xslice.xc{row}_{column}_qb"] == ("{vdd}" if bit else "0")
