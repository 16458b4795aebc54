"""Start-up and supply-ramp figures from a bench's raw file: settling, peak and device stress."""

import argparse
import os
import sys

import numpy as np

from rovref import netlist, rawfile

DAC_TOLERANCE = 0.05
SETTLE_BAND = 0.01
DRAIN, GATE, SOURCE, BULK = range(4)
STRESS = ("vgs", "vgd", "vds")


class FigureError(Exception):
    pass


def settle_time(time, signal, start, final, band=SETTLE_BAND):
    """Time from start until signal enters band * final around final and stays there."""
    outside = np.nonzero(np.abs(signal - final) > band * abs(final))[0]
    if len(outside) == 0:
        raise FigureError("the reference is within its band before the start")
    last = outside[-1]
    if last == len(time) - 1:
        raise FigureError("the reference never settles")
    if time[last] < start:
        raise FigureError("the reference settled before the start")
    return time[last + 1] - start


def oriented(vectors, kind, terminals):
    """Gate, source and drain voltages of one device over the run.

    The source is the diffusion that the channel current leaves from at each instant, the
    lower of the two in an NMOS and the higher in a PMOS, because an extracted netlist names
    either diffusion of a symmetric device as its source.
    """
    gate = rawfile.voltage(vectors, terminals[GATE])
    first = rawfile.voltage(vectors, terminals[DRAIN])
    second = rawfile.voltage(vectors, terminals[SOURCE])
    low, high = np.minimum(first, second), np.maximum(first, second)
    return (gate, high, low) if kind in netlist.PMOS else (gate, low, high)


def voltage_stress(vectors, devices, pair):
    """Largest magnitude of vgs, vgd or vds over every device and the run, and the device."""
    worst, name = -1.0, None
    for path, kind, terminals in devices:
        gate, source, drain = oriented(vectors, kind, terminals)
        difference = {"vgs": gate - source, "vgd": gate - drain, "vds": drain - source}[pair]
        stress = float(np.max(np.abs(difference)))
        if stress > worst:
            worst, name = stress, path
    if name is None:
        raise FigureError("no device to measure")
    return worst, name


def junction_forward(vectors, devices):
    """Largest forward voltage of any drain or source junction over the run, signed, and the device."""
    worst, name = -np.inf, None
    for path, kind, terminals in devices:
        bulk = rawfile.voltage(vectors, terminals[BULK])
        for terminal in (terminals[DRAIN], terminals[SOURCE]):
            difference = rawfile.voltage(vectors, terminal) - bulk
            forward = float(np.max(difference if kind in netlist.PMOS else -difference))
            if forward > worst:
                worst, name = forward, path
    if name is None:
        raise FigureError("no device to measure")

    # Adding zero turns -0.0, which would print as -0, into 0.0
    return worst + 0.0, name


def stress_figures(vectors, devices):
    """Stress figures of the hv and lv devices, and the worst device of each."""
    figures, worst = {}, {}
    groups = {"hv": [], "lv": []}
    for member in devices:
        groups["hv" if member[1] in netlist.HV_MOS else "lv"].append(member)

    for group, members in groups.items():
        if not members:
            raise FigureError(f"no {group} device found below xdut")
        for pair in STRESS:
            value, device = voltage_stress(vectors, members, pair)
            figures[f"{group}_{pair}_max_v"], worst[f"{group}_{pair}"] = value, device

    # The sign-off tool fails a lone maximum that is met only by a negative figure, so the
    # bounded figure stops at zero and the signed one is printed beside it.
    signed, worst["junction_fwd"] = junction_forward(vectors, devices)
    figures["junction_fwd_max_v"] = signed if signed > 0 else 0.0
    figures["junction_fwd_signed_v"] = signed
    figures["hv_devices"] = len(groups["hv"])
    figures["lv_devices"] = len(groups["lv"])
    return figures, worst


def dac_current(vectors, parked_bit, vg=0.6):
    """DAC current at the end of the run, which must be within 5% of its parked value.

    The current through the DAC resistor is (v(sw) - vg) / R, so it is within 5% of its
    parked value exactly when the switch node is within 5% of the parked rail, from vg.
    """
    if "i(vvg)" not in vectors:
        raise FigureError("no current of source vvg in the raw file")
    switch = float(rawfile.voltage(vectors, "xdut.xdac.sw")[-1])
    rail = float(rawfile.voltage(vectors, "vref")[-1]) if parked_bit else 0.0
    if abs(switch - rail) > DAC_TOLERANCE * abs(rail - vg):
        raise FigureError(f"DAC switch node at {switch:.3f} V, parked rail {rail:.3f} V")
    return float(vectors["i(vvg)"][-1]) * 1e6


def crossings(time, signal, level):
    """Times at which signal rises through level and falls through it."""
    above = signal > level
    rising, falling = [], []
    for k in np.nonzero(above[1:] != above[:-1])[0] + 1:
        instant = time[k - 1] + (level - signal[k - 1]) / (signal[k] - signal[k - 1]) * (time[k] - time[k - 1])
        (rising if above[k] else falling).append(instant)
    return rising, falling


def startup(vectors, hold):
    """Settling after every rising edge of en, each until en falls again or the run ends.

    The final value of each start is the mean over its last hold, and the figure is the
    slowest start. A start whose final value is not the bandgap input has not started.
    """
    time = vectors["time"]
    vref = rawfile.voltage(vectors, "vref")
    vbg = rawfile.voltage(vectors, "vbg_src")
    vdig = rawfile.voltage(vectors, "vdig")
    rising, falling = crossings(time, rawfile.voltage(vectors, "en") - vdig / 2, 0.0)
    if not rising:
        raise FigureError("en never rises")
    settles, final = [], None
    for start in rising:
        end = min([instant for instant in falling if instant > start], default=time[-1])
        window = (time >= start) & (time <= end)
        if end - start < 2 * hold:
            raise FigureError(f"en high for only {(end - start) * 1e6:.3g} us, too short to settle")
        tail = window & (time > end - hold)
        final = float(np.mean(vref[tail]))
        target = float(np.mean(vbg[tail]))
        if abs(final - target) > SETTLE_BAND * target:
            raise FigureError(f"the reference ends at {final:.4g} V after the start at "
                              f"{start * 1e6:.3g} us, not at the bandgap input {target:.4g} V")
        settles.append(settle_time(time[window], vref[window], start, final))
    return {"settle_us": max(settles) * 1e6, "starts": len(rising), "vref_final_v": final}


def off_current(vectors, hold):
    """Main-supply current with en low, the time average over the last hold of every stretch
    that begins when en falls, in uA. The figure is the largest of them.

    The stretch from the start of the run is left out, because it begins at the operating
    point and not from a core that was running.
    """
    time = vectors["time"]
    if "i(vdd)" not in vectors:
        raise FigureError("no current of source vdd in the raw file")
    supply = -vectors["i(vdd)"]
    vdig = rawfile.voltage(vectors, "vdig")
    rising, falling = crossings(time, rawfile.voltage(vectors, "en") - vdig / 2, 0.0)
    if not falling:
        raise FigureError("en never falls")
    currents = []
    for fall in falling:
        end = min([instant for instant in rising if instant > fall], default=time[-1])
        if end - fall < 2 * hold:
            raise FigureError(f"en low for only {(end - fall) * 1e6:.3g} us, too short to settle")
        tail = (time >= end - hold) & (time <= end)
        currents.append(np.trapezoid(supply[tail], time[tail]) / (time[tail][-1] - time[tail][0]))
    return max(currents) * 1e6


def ramp(vectors, hold):
    time = vectors["time"]
    tail = time > time[-1] - hold
    vref = float(np.mean(rawfile.voltage(vectors, "vref")[tail]))
    vbg = float(np.mean(rawfile.voltage(vectors, "vbg_src")[tail]))
    return {"vref_error_pct": abs(vref - vbg) / vbg * 100, "vref_final_v": vref}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=("startup", "ramp"))
    parser.add_argument("--raw", help="raw file (default: BENCH.raw in $SIGNOFF_DIR)")
    parser.add_argument("--deck", help="deck that was simulated (default: run.sp in $SIGNOFF_DIR)")
    parser.add_argument("--parked", type=int, choices=(0, 1), required=True, help="bit the bench parks")
    parser.add_argument("--hold", type=float, default=0.5e-6, help="final stretch that gives the final value, s")
    args = parser.parse_args(argv)
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = args.raw or os.path.join(folder, f"{args.bench}.raw")
    deck = args.deck or os.path.join(folder, "run.sp")
    try:
        subcircuits, top = netlist.read_deck(deck)
        nodes, cell = netlist.top_instance(top, "xdut")
        devices = netlist.devices(subcircuits, cell, "xdut", nodes)
        if not devices:
            raise FigureError("no MOS device found below xdut")
        vectors = rawfile.read(path)
        dac = dac_current(vectors, args.parked)
        if args.bench == "startup":
            figures = startup(vectors, args.hold)
            figures["off_ua"] = off_current(vectors, args.hold)
        else:
            figures = ramp(vectors, args.hold)
        stress, worst = stress_figures(vectors, devices)
    except (FigureError, rawfile.RawError, netlist.NetlistError, KeyError) as error:
        print(f"transient: {error}", file=sys.stderr)
        return 1
    figures["vref_peak_v"] = float(np.max(rawfile.voltage(vectors, "vref")))
    figures.update(stress)
    figures["dac_ua"] = dac
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, device in worst.items():
        print(f"{name}_worst_device: {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
