import functools
import json

import numpy as np
import pytest

from rovref import model as rm
from rovref import modulator as md
from rovref.model import DacEdges, ModelError, ReferenceModel, modulator_feedback, sndr_db, sndr_of
from rovref.modelbench import dac_tables
from tests import synth
from tests.test_model import PERIOD, VREF, ideal_edges, single_pole
from tests.test_reference_noise import ideal_model, white
from tests.test_reference_noise import single_pole as noise_pole


def half_swing_share(skew):
    """The skew's term in feedback units: each changed cycle loses skew / period of the half-swing."""
    return skew / PERIOD


@functools.cache
def skewed_sndr(skew):
    model = ideal_model()
    return sndr_db(model.with_edges(model.edges.with_skew(skew)))


def ideal_records():
    return rm.ideal_records(rm.POINTS, rm.SEEDS)


def change_term_cost_db(share):
    """Cost of -share (1 - v_k v_k-1) / 2 on the ideal records' feedback, taken as the in-band
    power of the term over the records' own noise."""
    records, signal_bin = ideal_records()
    band = len(records[0]) // (2 * rm.OSR)
    tone = slice(signal_bin - md.SIGNAL_BINS, signal_bin + md.SIGNAL_BINS + 1)
    added = []
    for record in records:
        term = share / 2 * record * np.roll(record, 1)
        power = md.spectrum(term - np.mean(term))
        added.append(np.sum(power[md.SIGNAL_BINS + 1:band + 1]) - np.sum(power[tone]))
    powers = np.array([md.band_powers(record, rm.OSR, signal_bin) for record in records])
    return 10 * np.log10(1 + np.mean(added) / np.mean(powers[:, 1]))


# AVERAGED RECORDS

def test_spread_and_mean_of_two_records():
    """Noise powers a^2 and 9 a^2 give the mean 5 a^2, and each record its own SNDR."""
    points = 2 ** 14
    samples, signal_bin = md.sine(points, rm.OSR, -6)
    index = np.arange(points)
    records = [samples + amplitude * np.sin(2 * np.pi * 50 * index / points) for amplitude in (3e-4, 1e-4)]
    amplitude = 10 ** (-6 / 20)
    sndr = sndr_of(records, signal_bin)
    assert sndr.mean == pytest.approx(10 * np.log10(amplitude ** 2 / 5e-8), abs=1e-6)
    assert sndr.lowest == pytest.approx(20 * np.log10(amplitude / 3e-4), abs=1e-6)
    assert sndr.highest == pytest.approx(20 * np.log10(amplitude / 1e-4), abs=1e-6)


def test_ideal_records():
    assert len(rm.SEEDS) >= 8 and len(set(rm.SEEDS)) == len(rm.SEEDS)
    sndr = sndr_db()
    assert sndr.mean == pytest.approx(78.5, abs=0.3)
    assert sndr.lowest <= sndr.mean <= sndr.highest
    assert sndr.highest - sndr.lowest < 0.3
    assert sndr.linear == sndr.mean


def test_error_power_of_a_known_error():
    """A sine of amplitude a in band has power a^2 / 2, counted as the spectrum counts the tone."""
    points, amplitude = 2 ** 14, 1e-4
    samples, signal_bin = md.sine(points, rm.OSR, -6)
    error = amplitude * np.sin(2 * np.pi * 50 * np.arange(points) / points)
    tone_power = md.band_powers(samples + 1e-7 * np.sin(2 * np.pi * 60 * np.arange(points) / points),
                                rm.OSR, signal_bin)[0]
    ratio = md.error_power(error, rm.OSR, signal_bin) / tone_power
    assert ratio == pytest.approx(amplitude ** 2 / 10 ** (-6 / 10), rel=1e-6)
    assert md.error_power(error + 0.3, rm.OSR, signal_bin) == pytest.approx(md.error_power(error, rm.OSR, signal_bin))


@pytest.mark.parametrize("rms", [0.25e-3, 1e-3])
def test_linear_figure_of_a_white_term(rms):
    """A white term on the 1 cycles adds 0.5 (2 rms / vref)^2 over the record's half rate in
    every counted bin of the band, on top of the ideal records' noise."""
    records, signal_bin = ideal_records()
    signal, noise = np.mean([md.band_powers(record, rm.OSR, signal_bin) for record in records], axis=0)
    counted = len(records[0]) // (2 * rm.OSR) - md.SIGNAL_BINS - (2 * md.SIGNAL_BINS + 1)
    share = 0.5 * (2 * rms / VREF) ** 2 * counted / (len(records[0]) / 2)
    added = share * signal / (10 ** (-6 / 10) / 2)
    assert sndr_db(ideal_model(), white(rms)).linear == pytest.approx(10 * np.log10(signal / (noise + added)), abs=0.1)


# SKEW

@pytest.mark.parametrize("skew", [8e-12, -8e-12])
def test_skew_matches_a_skewed_dac(skew):
    """The tables of a DAC with a rise-fall skew are those of the same DAC without it, skewed."""
    plain, drawn, _ = dac_tables(synth.waveforms(cycles=120, edge=0.2e-12)[0], 4, 96)
    skewed, _, _ = dac_tables(synth.waveforms(cycles=120, edge=0.2e-12, rise_minus_fall=skew)[0], 4, 96)
    edges = DacEdges(plain, drawn, PERIOD, 1.2).with_skew(skew)

    # 80 aC moved, within the 0.5 aC spill of each 0.2 ps edge, which the skewed edges keep to one window
    assert np.allclose(edges.charge, skewed, rtol=0, atol=1.5e-18)
    assert DacEdges(skewed, drawn, PERIOD, 1.2).change_skew() == pytest.approx(skew, abs=0.1e-12)


def test_skew_adds_to_the_own():
    edges = ideal_edges().with_skew(3e-12)
    assert edges.change_skew() == pytest.approx(3e-12, rel=1e-9)
    assert edges.with_skew(-5e-12).change_skew() == pytest.approx(-2e-12, rel=1e-9)


def test_skew_takes_from_every_change_of_bit():
    """Rising or falling, a changed cycle's feedback is lower by skew / period; none other moves."""
    skew = 6e-12
    model = ideal_model()
    feedback = modulator_feedback(model.with_edges(model.edges.with_skew(skew)))
    outputs = [-1.0, 1.0, 1.0, -1.0, -1.0, 1.0, -1.0]
    expected = [-1.0, 1 - half_swing_share(skew), 1.0, -1 - half_swing_share(skew), -1.0,
                1 - half_swing_share(skew), -1 - half_swing_share(skew)]
    assert [feedback(v) for v in outputs] == pytest.approx(expected, rel=0, abs=1e-12)


def test_zero_skew_gives_the_plain_figure():
    model = ReferenceModel(single_pole(80.0, 30e-9), ideal_edges(5e-15))
    assert sndr_db(model.with_edges(model.edges.with_skew(0.0))) == sndr_db(model)


def test_larger_skew_costs_more():
    sndrs = [skewed_sndr(skew).mean for skew in (0.0, 10e-12, 20e-12)]
    assert sndrs[0] - sndrs[1] > 1.0
    assert sndrs[1] - sndrs[2] > 1.0
    assert skewed_sndr(-10e-12).mean == pytest.approx(sndrs[1], abs=0.5)


@pytest.mark.parametrize("skew", [10e-12, -10e-12])
def test_skew_costs_the_in_band_power_of_its_term(skew):
    """10 ps is 4e-4 of the half-swing on every change of bit. Its product of neighbouring bits,
    mostly the tone's second harmonic, costs what its in-band power adds to the records' noise."""
    expected = change_term_cost_db(half_swing_share(abs(skew)))
    assert skewed_sndr(0.0).mean - skewed_sndr(skew).mean == pytest.approx(expected, abs=0.4)
    assert skewed_sndr(0.0).linear - skewed_sndr(skew).linear == pytest.approx(expected, abs=0.2)


@pytest.mark.xfail(strict=True, reason=(
    "3.75 ps is 1.5e-4 of the half-swing, and these eight records lose -0.2 dB there. The term's "
    "in-band power gives 0.34 dB, 64 records 0.1 dB, and 2 dB comes only at about 4e-4 (10 ps)"))
def test_skew_cost_of_the_kit_notes():
    skew = 1.5e-4 * PERIOD
    cost = skewed_sndr(0.0).mean - skewed_sndr(skew).mean
    assert cost == pytest.approx(2.0, abs=0.7)


@pytest.mark.parametrize("skew", [17e-12, -17e-12])
def test_skew_cost_of_the_corrected_note(skew):
    """3.75 ps costs less than the spread of eight records; 6 ps about 1 dB; 17 ps 4 to 5 dB."""
    plain = skewed_sndr(0.0).mean
    assert abs(plain - skewed_sndr(1.5e-4 * PERIOD).mean) < 0.4
    assert plain - skewed_sndr(6e-12).mean == pytest.approx(1.0, abs=0.4)
    assert plain - skewed_sndr(skew).mean == pytest.approx(4.5, abs=0.6)


# TERMS

def test_without_edges():
    model = ReferenceModel(single_pole(80.0, 30e-9), ideal_edges(5e-15).with_skew(4e-12))
    edges = model.edges.without_edges()
    assert edges.change_skew() == 0.0
    assert np.all(edges.edge_charge == 0.0)
    assert edges.conductance == pytest.approx(model.edges.conductance)
    assert np.array_equal(edges.steady, model.edges.steady)


def test_steady_load_without_edges_costs_nothing():
    """A load that the two bit values share leaves vref still, so only the edges can cost."""
    edges = ideal_edges(5e-15).with_skew(4e-12)
    edges = DacEdges(edges.charge, [[edges.drawn[1, 1], edges.drawn[0, 1]], [edges.drawn[1, 1]] * 2], PERIOD, VREF)
    model = ReferenceModel(single_pole(80.0, 30e-9), edges)
    assert sndr_db(model.with_edges(edges.without_edges())).linear == pytest.approx(sndr_db().mean, abs=1e-3)
    assert sndr_db(model).linear < sndr_db().mean - 0.2


def test_noise_needs_a_model_and_a_seed_for_each_record():
    noise = noise_pole(2e6)
    with pytest.raises(ModelError):
        rm.sndr_records(noise=noise, points=4096)
    with pytest.raises(ModelError):
        rm.sndr_records(ideal_model(), noise, points=4096, seeds=(1, 2), noise_seeds=(101,))


# COMMAND

def write_parameters(path, noise=True):
    model = ReferenceModel(single_pole(80.0, 30e-9), ideal_edges(5e-15))
    values = {"offset_mv": 0.1, **model.to_dict()}
    if noise:
        values["reference_noise"] = noise_pole(2e6).to_dict()
    path.write_text(json.dumps(values))
    return model


def test_command_prints_each_term_and_skew(tmp_path, capsys):
    path = tmp_path / "model_parameters.json"
    model = write_parameters(path)
    assert rm.main([str(path), "--skew-ps", "0,10", "--points", "16384"]) == 0
    lines = dict(line.split(" = ", 1) for line in capsys.readouterr().out.splitlines()[1:])
    assert list(lines) == ["model_skew_ps", "sndr_ideal_db", "sndr_droop_db", "sndr_db", "sndr_noise_db",
                           "sndr_db at +0 ps", "sndr_db at +10 ps"]
    for name, edges in (("sndr_db", model.edges), ("sndr_db at +10 ps", model.edges.with_skew(10e-12))):
        sndr = sndr_db(model.with_edges(edges), points=16384)
        assert lines[name] == f"{sndr.mean:.2f} ({sndr.lowest:.2f} to {sndr.highest:.2f}), linear {sndr.linear:.2f}"
    assert lines["sndr_db at +0 ps"] == lines["sndr_db"]


def test_command_without_noise(tmp_path, capsys):
    path = tmp_path / "model_parameters.json"
    write_parameters(path, noise=False)
    assert rm.main([str(path), "--points", "16384"]) == 0
    assert "sndr_noise_db" not in capsys.readouterr().out


# MUST FAIL

def test_skew_not_finite():
    with pytest.raises(ModelError):
        ideal_edges().with_skew(float("nan"))
    with pytest.raises(SystemExit):
        rm.main(["unused.json", "--skew-ps", "3,nan"])
    with pytest.raises(SystemExit):
        rm.main(["unused.json", "--skew-ps", "3,x"])


def test_command_without_parameters(tmp_path):
    assert rm.main([str(tmp_path / "missing.json")]) == 1
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"impedance": {"poles": [[-1e6, 0]],')
    assert rm.main([str(garbled)]) == 1
    values = ReferenceModel(single_pole(80.0, 30e-9), ideal_edges()).to_dict()
    values["reference_noise"] = noise_pole(2e6).to_dict()
    values["reference_noise"]["density"][5] = None
    garbled.write_text(json.dumps(values))
    assert rm.main([str(garbled)]) == 1
