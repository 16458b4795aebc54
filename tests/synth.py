"""Synthetic switching-bench waveforms with known answers."""

import numpy as np

from rovref.prbs import EDGE, FIRST_EDGE, PERIOD, prbs9

RESISTANCE = 60e3
VG = 0.6


def waveforms(cycles=242, delay=2e-9, edge=1e-12, rise_minus_fall=0.0, vref=1.2,
              ripple=0.0, ripple_hz=1.3e6, bumps=(), vbg=1.2, idd=250e-6, idig=30e-6,
              stuck=None, invert=False, drop=None, vg=VG, rise_charge=0.0, fall_charge=0.0,
              charge_offset=-0.2e-9, charge_width=0.1e-9):
    """Clock, DAC current, reference, bandgap and supply current of an ideal DAC.

    The switch node ramps linearly over `edge` between 0 and vref, centred on the switching
    instant, which lies `delay` after the clock's 50% point, rising late and falling early
    by half of rise_minus_fall. `bumps` are (time, height, width) Gaussians on vref. At each
    rising and falling change the reference current also carries a rectangle of charge
    rise_charge or fall_charge, charge_width long and starting charge_offset from the switching
    instant.
    """
    bits = np.array(prbs9(cycles), dtype=float)
    if drop is not None:
        bits[drop] = 1 - bits[drop]
    if stuck is not None:
        bits[:] = stuck
    edges = FIRST_EDGE + EDGE / 2 + PERIOD * np.arange(cycles)

    switch_t, switch_s = [0.0], [bits[0]]
    pulses = []
    for k in range(1, cycles):
        if bits[k] == bits[k - 1]:
            continue
        rising = bits[k] > bits[k - 1]
        shift = rise_minus_fall / 2 if rising else -rise_minus_fall / 2
        centre = edges[k] + delay + shift
        switch_t += [centre - edge / 2, centre + edge / 2]
        switch_s += [bits[k - 1], bits[k]]
        pulses.append((centre + charge_offset, rise_charge if rising else fall_charge))
    stop = edges[-1] + PERIOD
    switch_t.append(stop)
    switch_s.append(switch_s[-1])

    clock_t, clock_s = [0.0], [0.0]
    for start in edges - EDGE / 2:
        clock_t += [start, start + EDGE, start + PERIOD / 2, start + PERIOD / 2 + EDGE]
        clock_s += [0.0, 1.0, 1.0, 0.0]
    ramp = charge_width / 100
    pulse_t = [start + offset for start, _ in pulses for offset in (0.0, ramp, charge_width, charge_width + ramp)]
    grid = [switch_t, clock_t, pulse_t]
    if ripple or bumps:
        grid.append(np.arange(0.0, stop, 0.1e-9))
    time = np.unique(np.concatenate(grid))
    time = time[time <= stop]

    reference = vref + ripple * np.sin(2 * np.pi * ripple_hz * time)
    for centre, height, width in bumps:
        reference = reference + height * np.exp(-0.5 * ((time - centre) / width) ** 2)
    connected = np.interp(time, switch_t, switch_s)
    switch = connected * reference
    current = (switch - vg) / RESISTANCE
    if invert:
        current = -current
    drawn = connected * (reference - vg) / RESISTANCE
    for start, charge in pulses:
        height = charge / charge_width
        corners = [start, start + ramp, start + charge_width, start + charge_width + ramp]
        drawn = drawn + np.interp(time, corners, [0.0, height, height, 0.0], 0.0, 0.0)
    return {
        "time": time,
        "clk": 1.2 * np.interp(time, clock_t, clock_s),
        "idac": current,
        "vref": reference,
        "vbg": np.full_like(time, vbg),
        "idd": np.full_like(time, idd),
        "idig": np.full_like(time, idig),
        "vg": np.full_like(time, vg),
        "iref": drawn,
    }, bits, edges


def write(path, waves, columns=("time", "clk", "idac", "vref", "vbg", "idd", "idig")):
    data = np.column_stack([waves[name] for name in columns])
    np.savetxt(path, data, fmt="%.12e", header=" ".join(columns), comments=" ")
