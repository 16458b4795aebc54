import numpy as np
import pytest

from rovref import netlist, rawfile, transient


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    lines = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    data = np.column_stack([vectors[name] for name in names]).astype("<f8")
    with open(path, "wb") as handle:
        handle.write(("\n".join(lines) + "\nBinary:\n").encode())
        handle.write(data.tobytes())


# SETTLING

def test_exponential_settles_at_known_time():
    time = np.linspace(0, 20e-6, 200001)
    start, tau = 1e-6, 1e-6
    vref = np.where(time < start, 0.0, 1.2 * (1 - np.exp(-(time - start) / tau)))
    settle = transient.settle_time(time, vref, start, 1.2)
    assert settle == pytest.approx(tau * np.log(100), rel=1e-3)


@pytest.mark.parametrize("early,late", [(0.05, 0.02), (0.02, 0.05)])
def test_settling_counts_the_last_excursion(early, late):
    time = np.linspace(0, 20e-6, 20001)
    vref = np.full_like(time, 1.2)
    vref[time < 1e-6] = 0.0
    vref[(time > 3e-6) & (time < 3.5e-6)] += early
    vref[(time > 6e-6) & (time < 6.5e-6)] -= late
    assert transient.settle_time(time, vref, 1e-6, 1.2) == pytest.approx(5.5e-6, abs=2e-9)


def test_never_settles():
    time = np.linspace(0, 10e-6, 1001)
    with pytest.raises(transient.FigureError):
        transient.settle_time(time, 1.0 + 0.0 * time, 1e-6, 1.2)


def start_vectors(taus, rises=(1e-6, 16e-6), falls=(12e-6,)):
    """en pulses with an exponential reference start of its own time constant after each rise."""
    time = np.linspace(0, 28e-6, 28001)
    high = np.zeros_like(time, dtype=bool)
    for rise in rises:
        fall = min([instant for instant in falls if instant > rise], default=np.inf)
        high |= (time >= rise) & (time < fall)
    vref = np.zeros_like(time)
    for rise, tau in zip(rises, taus):
        fall = min([instant for instant in falls if instant > rise], default=np.inf)
        window = (time >= rise) & (time < fall)
        vref[window] = 1.2 * (1 - np.exp(-(time[window] - rise) / tau))
    return {"time": time, "v(vref)": vref, "v(vdig)": np.full_like(time, 1.2), "v(en)": np.where(high, 1.2, 0.0),
            "v(vbg_src)": np.full_like(time, 1.2)}


@pytest.mark.parametrize("first,second", [(1e-6, 0.5e-6), (0.5e-6, 1e-6)])
def test_startup_reports_the_slowest_start(first, second):
    figures = transient.startup(start_vectors((first, second)), 0.5e-6)
    assert figures["starts"] == 2
    assert figures["settle_us"] == pytest.approx(max(first, second) * np.log(100) * 1e6, rel=2e-3)


def test_start_cut_short_fails():
    vectors = start_vectors((1e-6, 1e-6), rises=(1e-6, 1.3e-6), falls=(1.2e-6,))
    with pytest.raises(transient.FigureError):
        transient.startup(vectors, 0.5e-6)


@pytest.mark.parametrize("scale", [0.0, 0.5, 1.02])
def test_start_that_ends_away_from_the_bandgap_fails(scale):
    vectors = start_vectors((1e-6, 0.5e-6))
    vectors["v(vref)"] = vectors["v(vref)"] * scale
    with pytest.raises(transient.FigureError):
        transient.startup(vectors, 0.5e-6)


def test_missing_bandgap_vector_fails():
    vectors = start_vectors((1e-6, 0.5e-6))
    del vectors["v(vbg_src)"]
    with pytest.raises(rawfile.RawError):
        transient.startup(vectors, 0.5e-6)


def test_en_that_never_rises_fails():
    vectors = start_vectors((1e-6, 1e-6))
    vectors["v(en)"] = np.zeros_like(vectors["time"])
    with pytest.raises(transient.FigureError):
        transient.startup(vectors, 0.5e-6)


# CURRENT WITH EN LOW

def off_vectors(floors, rises=(1e-6, 16e-6), falls=(12e-6,), tau=0.2e-6):
    """Start vectors with a main-supply current of 250 uA while en is high, and after each fall
    a decay from 10 uA onto that stretch's own floor."""
    vectors = start_vectors((1e-6, 1e-6), rises, falls)
    time = vectors["time"]
    supply = np.where(vectors["v(en)"] > 0.6, 250e-6, 0.0)
    for fall, floor in zip(falls, floors):
        end = min([instant for instant in rises if instant > fall], default=np.inf)
        window = (time >= fall) & (time < end)
        supply[window] = floor + 10e-6 * np.exp(-(time[window] - fall) / tau)
    vectors["i(vdd)"] = -supply
    return vectors


def test_off_current_is_the_settled_mean():
    assert transient.off_current(off_vectors((0.05e-6,)), 0.5e-6) == pytest.approx(0.05, rel=1e-3)


@pytest.mark.parametrize("floors", [(0.04e-6, 0.08e-6), (0.08e-6, 0.04e-6)])
def test_off_current_takes_the_worst_stretch(floors):
    vectors = off_vectors(floors, rises=(1e-6, 10e-6, 20e-6), falls=(6e-6, 15e-6))
    assert transient.off_current(vectors, 0.5e-6) == pytest.approx(0.08, rel=1e-3)


def test_off_current_leaves_out_the_operating_point():
    vectors = off_vectors((0.05e-6,))
    vectors["i(vdd)"][vectors["time"] < 1e-6] = -1e-3
    assert transient.off_current(vectors, 0.5e-6) == pytest.approx(0.05, rel=1e-3)


def test_off_current_reads_a_current_still_decaying():
    vectors = off_vectors((0.05e-6,), tau=2e-6)
    assert transient.off_current(vectors, 0.5e-6) > 0.5


@pytest.mark.parametrize("falls,rises", [((), (1e-6,)), ((12e-6,), (1e-6, 12.6e-6))])
def test_off_current_needs_a_long_enough_low_stretch(falls, rises):
    vectors = off_vectors((0.05e-6,), rises=rises, falls=falls)
    with pytest.raises(transient.FigureError):
        transient.off_current(vectors, 0.5e-6)


def test_off_current_needs_the_supply_current():
    vectors = off_vectors((0.05e-6,))
    del vectors["i(vdd)"]
    with pytest.raises(transient.FigureError):
        transient.off_current(vectors, 0.5e-6)


# DEVICE STRESS

@pytest.mark.parametrize("low,high", [(3.0, 3.4), (3.4, 3.0)])
def test_gate_stress_picks_the_worst(low, high):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "g1": np.full(11, low), "g2": np.zeros(11), "s2": np.full(11, high), "d": np.zeros(11)}
    devices = [("x.m1", "sg13_hv_nmos", ["d", "g1", "0", "0"]),
               ("x.m2", "sg13_hv_pmos", ["d", "g2", "s2", "s2"])]
    worst, name = transient.voltage_stress(vectors, devices, "vgs")
    assert worst == pytest.approx(max(low, high))
    assert name == ("x.m2" if high > low else "x.m1")


@pytest.mark.parametrize("drain_one,drain_two", [(3.6, 0.5), (0.5, 3.6)])
def test_gate_drain_stress_picks_the_worst(drain_one, drain_two):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "g": np.zeros(11), "d1": np.full(11, drain_one), "d2": np.full(11, drain_two)}
    devices = [("x.m1", "sg13_hv_nmos", ["d1", "g", "0", "0"]),
               ("x.m2", "sg13_hv_nmos", ["d2", "g", "0", "0"])]
    assert transient.voltage_stress(vectors, devices, "vgs") == (0.0, "x.m1")
    worst, name = transient.voltage_stress(vectors, devices, "vgd")
    assert worst == pytest.approx(3.6)
    assert name == ("x.m1" if drain_one > drain_two else "x.m2")


def test_stress_takes_the_largest_over_time():
    time = np.linspace(0, 1e-6, 101)
    gate = np.where((time > 0.4e-6) & (time < 0.5e-6), -3.5, 1.0)
    vectors = {"time": time, "g": gate, "d": np.full(101, 2.0)}
    devices = [("x.m1", "sg13_hv_nmos", ["d", "g", "0", "0"])]
    assert transient.voltage_stress(vectors, devices, "vgs")[0] == pytest.approx(3.5)
    assert transient.voltage_stress(vectors, devices, "vgd")[0] == pytest.approx(5.5)
    assert transient.voltage_stress(vectors, devices, "vds")[0] == pytest.approx(2.0)


@pytest.mark.parametrize("kind", ["sg13_hv_nmos", "sg13_hv_pmos"])
def test_extracted_diffusion_names_do_not_matter(kind):
    time = np.linspace(0, 1e-6, 11)
    vectors = {"time": time, "g": np.full(11, 0.5), "a": np.full(11, 3.6), "b": np.full(11, 0.2)}
    named = [("x.m1", kind, ["a", "g", "b", "0"])]
    swapped = [("x.m1", kind, ["b", "g", "a", "0"])]
    for pair in transient.STRESS:
        assert transient.voltage_stress(vectors, named, pair) == transient.voltage_stress(vectors, swapped, pair)
    # an NMOS's source is the lower diffusion, a PMOS's the higher
    expected = (0.3, 3.1) if kind == "sg13_hv_nmos" else (3.1, 0.3)
    assert transient.voltage_stress(vectors, named, "vgs")[0] == pytest.approx(expected[0])
    assert transient.voltage_stress(vectors, named, "vgd")[0] == pytest.approx(expected[1])


def test_source_follows_the_lower_diffusion_over_time():
    time = np.linspace(0, 1e-6, 101)
    first = np.where(time < 0.5e-6, 0.0, 3.0)
    vectors = {"time": time, "g": np.full(101, 3.3), "a": first, "b": 3.0 - first}
    devices = [("x.m1", "sg13_hv_nmos", ["a", "g", "b", "0"])]
    assert transient.voltage_stress(vectors, devices, "vgs")[0] == pytest.approx(3.3)
    assert transient.voltage_stress(vectors, devices, "vgd")[0] == pytest.approx(0.3)


def test_missing_gate_node_fails():
    vectors = {"time": np.zeros(2)}
    with pytest.raises(rawfile.RawError):
        transient.voltage_stress(vectors, [("x.m1", "sg13_hv_nmos", ["d", "g", "0", "0"])], "vgs")


def test_no_device_fails():
    with pytest.raises(transient.FigureError):
        transient.voltage_stress({"time": np.zeros(2)}, [], "vgs")
    with pytest.raises(transient.FigureError):
        transient.junction_forward({"time": np.zeros(2)}, [])


# JUNCTIONS

@pytest.mark.parametrize("kind,drain,source,bulk,forward", [
    ("sg13_hv_nmos", 1.0, -0.4, 0.0, 0.4),
    ("sg13_lv_nmos", -0.3, 0.5, 0.0, 0.3),
    ("sg13_hv_pmos", 3.5, 3.0, 3.3, 0.2),
    ("sg13_lv_pmos", 0.5, 1.45, 1.2, 0.25),
    ("sg13_hv_nmos", 1.0, 0.5, 0.0, -0.5),
    ("sg13_hv_pmos", 1.0, 3.0, 3.3, -0.3),
])
def test_junction_forward_known_answers(kind, drain, source, bulk, forward):
    vectors = {"d": np.full(3, drain), "s": np.full(3, source), "b": np.full(3, bulk)}
    signed, name = transient.junction_forward(vectors, [("x.m1", kind, ["d", "g", "s", "b"])])
    assert signed == pytest.approx(forward)
    assert name == "x.m1"


def test_reverse_junctions_print_zero_and_signed():
    vectors = {"d": np.full(3, 1.0), "g": np.full(3, 0.5), "s": np.full(3, 0.3), "n": np.full(3, 3.0)}
    devices = [("x.m1", "sg13_hv_nmos", ["d", "g", "s", "0"]),
               ("x.m2", "sg13_lv_pmos", ["d", "g", "s", "n"])]
    figures, worst = transient.stress_figures(vectors, devices)
    assert figures["junction_fwd_signed_v"] == pytest.approx(-0.3)
    assert figures["junction_fwd_max_v"] == 0.0
    assert worst["junction_fwd"] == "x.m1"


def test_one_class_missing_fails():
    vectors = {"d": np.full(3, 1.0), "g": np.full(3, 0.5)}
    with pytest.raises(transient.FigureError):
        transient.stress_figures(vectors, [("x.m1", "sg13_hv_nmos", ["d", "g", "0", "0"])])
    with pytest.raises(transient.FigureError):
        transient.stress_figures(vectors, [("x.m1", "sg13_lv_pmos", ["d", "g", "0", "0"])])


# STRESS DECK

STRESS_DECK = "tests/cases/stress/run.sp"
NETS = {"vdd": 3.3, "in": 3.0, "vdig": 1.2, "out": 0.2, "xdut.mid": 0.8, "xdut.xcore.xota_d2": 2.0,
        "xdut.xcore.xota_s": 0.5, "xdut.xbuf.xup.src": 1.1}
STRESS_ANSWERS = {
    "hv_vgs": (2.5, "xdut.xcore.x0"),
    "hv_vgd": (1.2, "xdut.xcore.xm1"),
    "hv_vds": (2.5, "xdut.xcore.xm1"),
    "lv_vgs": (1.2, "xdut.xbuf.xmn"),
    "lv_vgd": (1.0, "xdut.xbuf.xmn"),
    "lv_vds": (0.9, "xdut.xbuf.xup.xmp"),
    "junction_fwd": (0.0, "xdut.xcore.xm1"),
}


def stress_devices():
    subcircuits, top = netlist.read_deck(STRESS_DECK)
    nodes, cell = netlist.top_instance(top, "xdut")
    return netlist.devices(subcircuits, cell, "xdut", nodes)


def stress_vectors(points=101):
    vectors = {"time": np.linspace(0, 1e-6, points)}
    vectors.update({f"v({net})": np.full(points, value) for net, value in NETS.items()})
    return vectors


def test_stress_deck_known_answers():
    figures, worst = transient.stress_figures(stress_vectors(), stress_devices())
    for name, (value, device) in STRESS_ANSWERS.items():
        figure = "junction_fwd_max_v" if name == "junction_fwd" else f"{name}_max_v"
        assert figures[figure] == pytest.approx(value, abs=1e-12), name
        assert worst[name] == device, name
    assert figures["junction_fwd_signed_v"] == 0.0
    assert (figures["hv_devices"], figures["lv_devices"]) == (2, 2)


@pytest.mark.parametrize("lift,dip", [(0.2, 0.0), (0.0, 0.4), (0.2, 0.4), (0.4, 0.2)])
def test_stress_deck_forward_junctions(lift, dip):
    vectors = stress_vectors()
    vectors["v(out)"][30:33] = 1.2 + lift
    vectors["v(xdut.xcore.xota_s)"][70:72] = -dip
    figures, worst = transient.stress_figures(vectors, stress_devices())
    assert figures["junction_fwd_max_v"] == pytest.approx(max(lift, dip))
    assert figures["junction_fwd_signed_v"] == pytest.approx(max(lift, dip))
    assert worst["junction_fwd"] == ("xdut.xbuf.xup.xmp" if lift > dip else "xdut.xcore.x0")


def test_stress_deck_missing_node_fails():
    vectors = stress_vectors()
    del vectors["v(xdut.xbuf.xup.src)"]
    with pytest.raises(rawfile.RawError):
        transient.stress_figures(vectors, stress_devices())


def ramp_raw(path, drop=None):
    vectors = stress_vectors()
    vectors.update({"v(vref)": np.full(101, 1.2), "v(vbg_src)": np.full(101, 1.2),
                    "v(xdut.xdac.sw)": np.zeros(101), "i(vvg)": np.full(101, -10e-6)})
    if drop:
        del vectors[drop]
    write_raw(path, vectors)


def test_main_prints_figures_and_devices(tmp_path, capsys):
    ramp_raw(tmp_path / "ramp.raw")
    assert transient.main(["ramp", "--parked", "0", "--raw", str(tmp_path / "ramp.raw"),
                           "--deck", STRESS_DECK]) == 0
    lines = capsys.readouterr().out.splitlines()
    names = [line.split()[0] for line in lines]
    assert names[:3] == ["vref_error_pct", "vref_final_v", "vref_peak_v"]
    assert names[-8] == "dac_ua"
    assert "hv_vgs_max_v = 2.5" in lines
    assert "lv_vds_max_v = 0.9" in lines
    assert "junction_fwd_max_v = 0" in lines
    assert "junction_fwd_signed_v = 0" in lines
    assert "lv_devices = 2" in lines
    for name, (_, device) in STRESS_ANSWERS.items():
        assert f"{name}_worst_device: {device}" in lines


@pytest.mark.parametrize("drop,deck", [("v(xdut.xcore.xota_d2)", STRESS_DECK),
                                       (None, "tests/cases/stress/none.sp")])
def test_main_fails_on_missing_input(tmp_path, capsys, drop, deck):
    ramp_raw(tmp_path / "ramp.raw", drop)
    assert transient.main(["ramp", "--parked", "0", "--raw", str(tmp_path / "ramp.raw"), "--deck", deck]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert len(captured.err.splitlines()) == 1


# RAW FILES

def test_raw_round_trip(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "v(vref)": time * 2, "i(vvg)": -time})
    vectors = rawfile.read(str(tmp_path / "a.raw"))
    assert np.allclose(rawfile.voltage(vectors, "vref"), time * 2)
    assert np.allclose(vectors["i(vvg)"], -time)


def test_truncated_raw_fails(tmp_path):
    time = np.linspace(0, 1e-6, 5)
    write_raw(tmp_path / "a.raw", {"time": time, "v(vref)": time})
    content = (tmp_path / "a.raw").read_bytes()
    (tmp_path / "b.raw").write_bytes(content[:-8])
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(tmp_path / "b.raw"))


def test_missing_raw_fails(tmp_path):
    with pytest.raises(rawfile.RawError):
        rawfile.read(str(tmp_path / "none.raw"))


@pytest.mark.parametrize("bit,switch,vref", [(1, 1.19, 1.2), (0, 0.01, 1.2)])
def test_parked_dac_accepted(bit, switch, vref):
    vectors = {"i(vvg)": np.array([0.0, 9.9e-6]), "v(xdut.xdac.sw)": np.array([0.0, switch]),
               "v(vref)": np.array([0.0, vref])}
    assert transient.dac_current(vectors, bit) == pytest.approx(9.9)


@pytest.mark.parametrize("bit,switch", [(1, 0.01), (0, 1.19), (1, 0.6), (1, 1.16), (0, 0.04)])
def test_parked_dac_refused(bit, switch):
    vectors = {"i(vvg)": np.array([0.0, 1e-6]), "v(xdut.xdac.sw)": np.array([0.0, switch]),
               "v(vref)": np.array([0.0, 1.2])}
    with pytest.raises(transient.FigureError):
        transient.dac_current(vectors, bit)
