import numpy as np
import pytest

from rovref import modelbench as mb
from rovref.model import NOISE_SEEDS, SEEDS, DacEdges, Rational
from rovref.prbs import PERIOD
from tests import synth

CURRENT = (1.2 - synth.VG) / synth.RESISTANCE
ONE = CURRENT * PERIOD
ZERO = -synth.VG / synth.RESISTANCE * PERIOD


# KNOWN ANSWERS

@pytest.mark.parametrize("skew", [20e-12, -20e-12])
def test_dac_tables_of_a_skewed_dac(skew):
    waves, _, _ = synth.waveforms(cycles=120, edge=1e-12, rise_minus_fall=skew)
    charge, drawn, cycle = mb.dac_tables(waves, 4, 96)
    # Late rising and early falling: a 1 loses vref / R * skew / 2 to each neighbouring 0.
    # Early rising and late falling: a 0 gains as much from each neighbouring 1.
    shift = 1.2 / synth.RESISTANCE * abs(skew) / 2
    for p in (0, 1):
        for n in (0, 1):
            if skew > 0:
                zero, one = ZERO, ONE - shift * ((p == 0) + (n == 0))
            else:
                zero, one = ZERO + shift * ((p == 1) + (n == 1)), ONE
            assert charge[p, 0, n] == pytest.approx(zero, abs=2e-19)
            assert charge[p, 1, n] == pytest.approx(one, abs=2e-19)
    assert drawn[1, 1] == pytest.approx(ONE, rel=1e-3)
    if skew > 0:
        assert drawn[0, 0] == pytest.approx(0.0, abs=1e-20)
    assert cycle["rise_delay"] - cycle["fall_delay"] == pytest.approx(skew, abs=0.5e-12)


@pytest.mark.parametrize("rise, fall", [(45e-15, 20e-15), (20e-15, 45e-15)])
def test_dac_tables_keep_charge_drawn_before_the_switching_instant(rise, fall):
    waves, _, _ = synth.waveforms(cycles=120, edge=1e-12, rise_charge=rise, fall_charge=fall,
                                  charge_offset=-1.5e-9)
    _, drawn, _ = mb.dac_tables(waves, 4, 96)
    edges = DacEdges(np.zeros((2, 2, 2)) + [[[0, 0], [ONE, ONE]]] * 2, drawn, PERIOD, 1.2)
    assert edges.edge_charge[0, 1] == pytest.approx(rise, abs=0.05e-15)
    assert edges.edge_charge[1, 0] == pytest.approx(fall, abs=0.05e-15)
    assert drawn[1, 1] == pytest.approx(ONE, rel=1e-3)
    assert drawn[0, 0] == pytest.approx(0.0, abs=1e-19)


def test_loop_poles_pick_the_least_damped_pair():
    poles = [complex(-1e6, 1e7), complex(-1e6, -1e7), complex(-5e7, 6e7), complex(-5e7, -6e7)]
    for order in (poles, poles[2:] + poles[:2]):
        hertz, q = mb.loop_poles(Rational(order, [1j, -1j, 1j, -1j], 0.0))
        assert hertz == pytest.approx(abs(poles[0]) / (2 * np.pi))
        assert q == pytest.approx(abs(poles[0]) / 2e6)


def test_records_have_their_own_seeds():
    assert len(SEEDS) >= 8
    assert len(set(SEEDS + NOISE_SEEDS)) == len(SEEDS) + len(NOISE_SEEDS)
    assert len(NOISE_SEEDS) == len(SEEDS)


def test_printed_value():
    assert mb.printed("x = 1\nvref_end = 1.2000160000e+00\n", "vref_end") == pytest.approx(1.200016)


def test_cells_of_the_netlist_are_dropped(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt rovref_core a b\n.ends\n.SUBCKT rovref_dac c\n.ends\n")
    deck = ".include /p/cells/rovref_core.spice\n.include /p/cells/rovref.spice\n.include /p/cells/rovref_dac.spice\nR1 a b 1\n"
    assert mb.without_cells(deck, str(netlist)) == ".include /p/cells/rovref.spice\nR1 a b 1\n"


# MUST FAIL

def test_value_not_printed():
    with pytest.raises(mb.BenchError):
        mb.printed("vref = 1.2\n", "vref_end")


def test_dac_run_missing_a_neighbourhood():
    waves, _, _ = synth.waveforms(cycles=120)
    with pytest.raises(mb.BenchError):
        mb.dac_tables(waves, 4, 6)


def test_simulation_failure(tmp_path):
    with pytest.raises(mb.BenchError):
        mb.simulate(str(tmp_path), "broken", "broken deck\nR1 a 0\n.end\n")
