import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("margins", ROOT / "studies" / "cell_margins" / "margins.py")
margins = importlib.util.module_from_spec(spec)
spec.loader.exec_module(margins)

SWEEP = [step / 1000 for step in range(1001)]
FLOORS = {"hold": margins.HOLD_FLOOR, "read": margins.READ_FLOOR, "write": margins.WRITE_FLOOR}


def inverter(middle=0.5, gain=5.0, low=0.0):
    """Transfer curve over SWEEP of a 1 V inverter, linear through (middle, 0.5 V) and clipped at low and 1 V."""
    return [min(1.0, max(low, 0.5 - gain * (x - middle))) for x in SWEEP]


def ramp(flip, q_starts_high):
    """Times in ns, a drive falling from 1 V at 2 ns to 0 V at 8 ns, and nodes q and qb that swap as it passes flip."""
    times = [step / 10 for step in range(101)]
    drive = [min(1.0, max(0.0, 1 - (time - 2) / 6)) for time in times]
    sign = 1 if q_starts_high else -1
    q = [min(1.0, max(0.0, 0.5 + sign * 5 * (value - flip))) for value in drive]
    return times, drive, q, [1 - value for value in q]


def sample(vdd, **fractions):
    """Cell result 0.1 % above every floor at vdd, unless a margin is given here as a fraction of vdd."""
    fraction = {name: 1.001 * floor for name, floor in FLOORS.items()} | fractions
    return margins.CellResult(hold_snm=fraction["hold"] * vdd, read_snm=fraction["read"] * vdd,
                              write_bl=fraction["write"] * vdd, write_blb=fraction["write"] * vdd)


def corner(name, vdd, *results, ok=True):
    return margins.Run(name, margins.Corner(name, "mos_tt", vdd, 25), [], ok=ok, results=list(results))


# butterfly

def test_symmetric_butterfly():
    # both curves sit on a rail outside 0.4 to 0.6 V, so the largest square of each lobe
    # runs from (0.6, 0) to (1, 0.4) and the snm is 0.4 V
    assert margins.butterfly_snm(SWEEP, inverter(), inverter()) == pytest.approx(0.4, abs=1e-3)


@pytest.mark.parametrize("middle", [0.4, 0.6])
def test_asymmetric_butterfly_takes_the_smaller_lobe(middle):
    # steep inverters make the lobes rectangles of 0.5 V by 0.4 V and 0.5 V by 0.6 V, whose squares are 0.4 V and 0.5 V
    snm = margins.butterfly_snm(SWEEP, inverter(gain=1000), inverter(middle, gain=1000))
    assert snm == pytest.approx(0.4, abs=2e-3)


@pytest.mark.parametrize("left, right", [
    (inverter(), inverter(low=0.6)),
    (inverter(low=0.6), inverter()),
    (inverter(gain=0.5), inverter(gain=0.5)),
], ids=["upset_q", "upset_qb", "low_gain"])
def test_monostable_butterfly(left, right):
    assert margins.butterfly_snm(SWEEP, left, right) is None


def test_butterfly_of_a_short_curve_fails():
    with pytest.raises(ValueError):
        margins.butterfly_snm(SWEEP, inverter()[:-100], inverter())


# write trip

@pytest.mark.parametrize("q_starts_high", [True, False])
def test_trip_at_the_crossing(q_starts_high):
    assert margins.trip(*ramp(0.33, q_starts_high), 2, 8, q_starts_high) == pytest.approx(0.33)


def test_trip_without_a_crossing_is_no_write():
    assert margins.trip(*ramp(-1, True), 2, 8, True) is None


@pytest.mark.parametrize("waveform, start, stop, q_starts_high", [
    (ramp(0.33, False), 2, 8, True),
    (ramp(0.33, True), 20, 30, True),
], ids=["wrong_way", "outside_waveform"])
def test_trip_of_a_bad_ramp_fails(waveform, start, stop, q_starts_high):
    with pytest.raises(ValueError):
        margins.trip(*waveform, start, stop, q_starts_high)


@pytest.mark.parametrize("bl, blb", [(0.3, 0.4), (0.4, 0.3)])
def test_write_trip_is_the_lower_ramp(bl, blb):
    assert margins.CellResult(write_bl=bl, write_blb=blb).write_trip == 0.3
    assert margins.CellResult(write_bl=bl).write_trip is None


# wordline charge

def test_charge_of_a_triangle():
    # 2 mA peak over 1 ns
    assert margins.charge([0.0, 0.5e-9, 1e-9, 2e-9], [0.0, 2e-3, 0.0, 0.0]) == pytest.approx(1e-12)


@pytest.mark.parametrize("times, current", [([], []), ([0.0], [1e-3]), ([0.0, 1e-9], [1e-3])])
def test_charge_of_a_missing_waveform_fails(times, current):
    with pytest.raises(ValueError):
        margins.charge(times, current)


# corners and floors

def test_worst_is_the_lowest_fraction_in_either_order():
    slow = corner("slow", 1.08, margins.CellResult(read_snm=0.216))
    fast = corner("fast", 1.32, margins.CellResult(read_snm=0.231))
    for runs in ([slow, fast], [fast, slow]):
        assert margins.worst(runs, 0, "read_snm") == (pytest.approx(0.175), "fast", "")


def test_worst_of_an_absent_margin_is_no_number():
    lost = sample(1.20)
    lost.read_snm = None
    good = corner("slow", 1.08, sample(1.08))
    assert margins.worst([good, corner("typical", 1.20, lost)], 0, "read_snm") == (None, "typical", "monostable")
    assert margins.worst([good, corner("fast", 1.32, ok=False)], 0, "read_snm") == (None, "fast", "run failed")
    assert not margins.passes([good, corner("typical", 1.20, lost)], 0)


@pytest.mark.parametrize("metric", FLOORS)
def test_passes_fails_just_below_each_floor(metric):
    good = corner("typical", 1.20, sample(1.20))
    low = corner("slow", 1.08, sample(1.08, **{metric: 0.999 * FLOORS[metric]}))
    assert margins.passes([good, corner("slow", 1.08, sample(1.08))], 0)
    assert not margins.passes([good, low], 0)
    assert not margins.passes([low, good], 0)


@pytest.mark.parametrize("metric", ["read", "write"])
def test_mismatch_fails_on_one_sample_just_below_a_floor(metric):
    samples = [sample(1.20) for _ in range(3)]
    assert margins.mismatch_passes(corner("typical", 1.20, *samples))
    samples[1] = sample(1.20, **{metric: 0.999 * FLOORS[metric]})
    assert not margins.mismatch_passes(corner("typical", 1.20, *samples))


# ngspice tables

def test_load_reads_a_table():
    table = margins.load(CASES / "margins_table.txt")
    assert table == {"v-sweep": [0.0, 1e-3], "v(xc0.q)": [1.2, 1.2], "v(xc0.qb)": [1.2001648, 1.200164]}


@pytest.mark.parametrize("name", ["margins_missing.txt", "margins_garbled.txt", "margins_nan.txt",
                                  "margins_ragged.txt"])
def test_load_of_a_bad_table_fails_and_names_it(name):
    with pytest.raises((OSError, ValueError), match=name):
        margins.load(CASES / name)
