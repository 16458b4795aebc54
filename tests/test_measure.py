import numpy as np
import pytest

from rovref import measure as m
from rovref.prbs import PERIOD
from tests import synth

WARMUP, CYCLES = 40, 200
SPAN = slice(WARMUP, WARMUP + CYCLES)


def run(waves):
    return m.measure(waves, WARMUP, CYCLES, synth.VG)


def transitions(bits):
    """Number of bit changes next to each measured cycle."""
    before = bits[SPAN] != bits[WARMUP - 1:WARMUP + CYCLES - 1]
    after = bits[SPAN] != bits[WARMUP + 1:WARMUP + CYCLES + 1]
    return before.astype(int) + after.astype(int)


def rms_about_bit_means(deviation, bits):
    ones = bits[SPAN] == 1
    centred = np.where(ones, deviation - deviation[ones].mean(), deviation - deviation[~ones].mean())
    return np.sqrt(np.mean(centred ** 2)) * 1e3


# KNOWN ANSWERS

def test_pure_delay_reads_zero():
    waves, _, _ = synth.waveforms(delay=3e-9)
    figures = run(waves)
    assert figures["ref_error_rms_mv"] < 0.005
    assert figures["ref_error_spill_removed_mv"] < 0.005
    assert figures["t0_ps"] == pytest.approx(3000, abs=1)
    assert figures["charge_one_fc"] == pytest.approx(250, rel=1e-3)
    assert figures["charge_zero_fc"] == pytest.approx(-250, rel=1e-3)


def test_symmetric_edge_is_spill_only():
    edge = 100e-12
    waves, bits, _ = synth.waveforms(edge=edge)
    figures = run(waves)
    # Each neighbouring change moves a window's charge by I * edge / 4
    per_change = edge / (4 * PERIOD) * (1.2 - synth.VG)
    expected = rms_about_bit_means(per_change * transitions(bits), bits)
    assert expected == pytest.approx(0.42, abs=0.03)
    assert figures["ref_error_rms_mv"] == pytest.approx(expected, rel=0.03)
    assert figures["ref_error_spill_removed_mv"] < 0.01


@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_rise_fall_asymmetry(skew):
    waves, bits, _ = synth.waveforms(edge=10e-12, rise_minus_fall=skew)
    figures = run(waves)
    ones = bits[SPAN] == 1
    # A 1 cycle loses I * |skew| for each neighbouring 0; 0 cycles keep their charge
    loss = np.where(ones, abs(skew) / PERIOD * (1.2 - synth.VG) * transitions(bits), 0.0)
    expected = rms_about_bit_means(loss, bits)
    assert expected == pytest.approx(0.23, abs=0.02)
    assert figures["ref_error_rms_mv"] == pytest.approx(expected, rel=0.03)
    assert figures["ref_error_spill_removed_mv"] == pytest.approx(expected, rel=0.05)
    assert figures["rise_minus_fall_ps"] == pytest.approx(skew * 1e12, abs=0.5)


@pytest.mark.parametrize("amplitude", [1e-3, 2e-3])
def test_reference_ripple(amplitude):
    frequency = 1.3e6
    waves, bits, edges = synth.waveforms(ripple=amplitude, ripple_hz=frequency)
    figures = run(waves)
    start = edges[SPAN] + figures["t0_ps"] * 1e-12
    omega = 2 * np.pi * frequency
    window_mean = amplitude * (np.cos(omega * start) - np.cos(omega * (start + PERIOD))) / (omega * PERIOD)
    ones = bits[SPAN] == 1
    expected = rms_about_bit_means(np.where(ones, window_mean, 0.0), bits)
    assert expected == pytest.approx(0.49 * amplitude / 1e-3, rel=0.05)
    assert figures["ref_error_rms_mv"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_reference_error_sign(offset):
    waves, _, _ = synth.waveforms(vref=1.2 + offset)
    assert run(waves)["vref_error_mv"] == pytest.approx(offset * 1e3, abs=0.01)


@pytest.mark.parametrize("first,second", [(5e-3, -3e-3), (-5e-3, 3e-3), (3e-3, -5e-3)])
def test_peak_deviation_picks_the_larger(first, second):
    bumps = ((2.0e-6, first, 1e-9), (4.0e-6, second, 1e-9))
    waves, _, _ = synth.waveforms(bumps=bumps)
    assert run(waves)["peak_dev_mv"] == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("idd,idig", [(123e-6, 45e-6), (45e-6, 123e-6)])
def test_supply_currents(idd, idig):
    figures = run(synth.waveforms(idd=idd, idig=idig)[0])
    assert figures["idd_ua"] == pytest.approx(idd * 1e6, rel=1e-6)
    assert figures["idig_ua"] == pytest.approx(idig * 1e6, rel=1e-6)


def test_file_round_trip(tmp_path):
    waves, _, _ = synth.waveforms(edge=50e-12)
    path = tmp_path / "switching.txt"
    synth.write(path, waves)
    direct = run(waves)
    assert m.main([str(path)]) == 0
    assert m.measure(m.read_waveforms(str(path)), WARMUP, CYCLES, synth.VG)["ref_error_rms_mv"] == \
        pytest.approx(direct["ref_error_rms_mv"], rel=1e-6)


@pytest.mark.parametrize("skew", [10e-12, -10e-12])
def test_lower_level_from_vg_column(tmp_path, skew):
    waves, _, _ = synth.waveforms(vref=0.9, vg=0.45, rise_minus_fall=skew)
    path = tmp_path / "dac.txt"
    synth.write(path, waves, m.COLUMNS + ("vg",))
    figures = m.measure(m.read_waveforms(str(path), m.COLUMNS + ("vg",)), WARMUP, CYCLES, 0.45)
    assert figures["charge_one_fc"] == pytest.approx(0.45 / synth.RESISTANCE * PERIOD * 1e15, rel=0.02)
    assert figures["rise_minus_fall_ps"] == pytest.approx(skew * 1e12, abs=0.5)
    assert m.main([str(path), "--vg-column"]) == 0


@pytest.mark.parametrize("rise, fall", [(40e-15, 15e-15), (15e-15, 40e-15)])
@pytest.mark.parametrize("offset", [-1.5e-9, 1e-9])
def test_edge_charge_around_the_switching_instant(rise, fall, offset):
    """Charge drawn between the clock edge and the switching instant counts to the change."""
    waves, _, _ = synth.waveforms(edge=20e-12, rise_charge=rise, fall_charge=fall, charge_offset=offset)
    figures = run(waves)
    assert figures["edge_charge_rise_fc"] == pytest.approx(rise * 1e15, abs=0.05)
    assert figures["edge_charge_fall_fc"] == pytest.approx(fall * 1e15, abs=0.05)
    assert figures["edge_charge_fc"] == pytest.approx(40, abs=0.05)


def test_steady_load_is_no_edge_charge():
    figures = run(synth.waveforms(edge=20e-12)[0])
    assert abs(figures["edge_charge_rise_fc"]) < 0.05
    assert abs(figures["edge_charge_fall_fc"]) < 0.05


def test_edge_charge_from_iref_column(tmp_path):
    waves, _, _ = synth.waveforms(vref=0.9, vg=0.45, rise_charge=-12e-15)
    path = tmp_path / "dac.txt"
    synth.write(path, waves, m.COLUMNS + ("vg", "iref"))
    assert m.main([str(path), "--vg-column", "--iref-column"]) == 0
    figures = m.measure(m.read_waveforms(str(path), m.COLUMNS + ("vg", "iref")), WARMUP, CYCLES, 0.45)
    assert figures["edge_charge_rise_fc"] == pytest.approx(-12, abs=0.05)
    assert figures["edge_charge_fc"] == pytest.approx(12, abs=0.05)


# MUST FAIL

def test_missing_iref_column(tmp_path):
    waves, _, _ = synth.waveforms()
    path = tmp_path / "dac.txt"
    synth.write(path, waves, m.COLUMNS + ("vg",))
    assert m.main([str(path), "--vg-column", "--iref-column"]) == 1


def test_missing_vg_column(tmp_path):
    waves, _, _ = synth.waveforms(vref=0.9, vg=0.45)
    path = tmp_path / "dac.txt"
    synth.write(path, waves)
    assert m.main([str(path), "--vg-column"]) == 1


def test_level_without_its_vg():
    """A 0.9 V level read against 0.6 V of vg gives 1.5 times the ideal charge."""
    waves, _, _ = synth.waveforms(vref=0.9, vg=0.45)
    with pytest.raises(m.MeasureError):
        m.measure(waves, WARMUP, CYCLES, 0.6)


def test_missing_file(tmp_path):
    with pytest.raises(m.MeasureError):
        m.read_waveforms(str(tmp_path / "none.txt"))
    assert m.main([str(tmp_path / "none.txt")]) == 1


@pytest.mark.parametrize("name", ["garbled.txt", "missing_column.txt", "short_row.txt"])
def test_bad_file(name):
    with pytest.raises(m.MeasureError):
        m.read_waveforms(f"tests/cases/{name}")


def test_not_a_number(tmp_path):
    waves, _, _ = synth.waveforms()
    waves["vref"][len(waves["vref"]) // 2] = np.nan
    path = tmp_path / "nan.txt"
    synth.write(path, waves)
    with pytest.raises(m.MeasureError):
        m.read_waveforms(str(path))
    assert m.main([str(path)]) == 1


def test_too_few_cycles():
    waves, _, _ = synth.waveforms(cycles=120)
    with pytest.raises(m.MeasureError):
        run(waves)


def test_stuck_at_one():
    waves, _, _ = synth.waveforms(stuck=1)
    with pytest.raises(m.MeasureError):
        run(waves)


def test_inverted_dac():
    waves, _, _ = synth.waveforms(invert=True)
    with pytest.raises(m.MeasureError):
        run(waves)


def test_dropped_bit():
    waves, _, _ = synth.waveforms(drop=WARMUP + 77)
    with pytest.raises(m.MeasureError):
        run(waves)


def test_low_dac_current():
    waves, _, _ = synth.waveforms()
    waves["idac"] = waves["idac"] * 0.7
    with pytest.raises(m.MeasureError):
        run(waves)
