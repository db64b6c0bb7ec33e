# Loop gain of the classab_buffer follower from the small-signal circuit of its operating point

import numpy as np

from ... import tables
from . import topology

# Quantities of each device that the loop and the saturation margins read
SMALL_SIGNAL = ("gm", "gmb", "gds", "cgg", "cgd", "cdg", "cdd", "cjd", "csb", "cjs", "cgsol", "cgdol", "vdsat")

# The small-signal circuit is the topology's own: every transistor on its nets, the rails and INP
# at AC ground, IBIAS open (its source is ideal), the test signal at INN and the loop broken there
GROUND = ("VDD", "VSS", "INP")
DRIVEN = "INN"
NETS = {net for nets in topology.TRANSISTORS.values() for net in nets} | {net for nets in topology.CAPACITORS.values() for net in nets}
NODES = tuple(sorted(NETS - set(GROUND) - {DRIVEN})) + (DRIVEN,)
INDEX = {name: index for index, name in enumerate(NODES)}
GROUP_OF = {device: group for group, (_, devices) in topology.GROUPS.items() for device in devices}

# Frequencies of the loop gain from 10 Hz to 3 GHz: one a decade up to 100 kHz, where the phase only
# needs to be followed, 5 a decade up to 1 MHz, and 20 a decade above, which holds every unity-gain
# frequency of the rows and the resonance of the cascode compensation that can rise above 0 dB again
FREQUENCIES = np.concatenate([np.logspace(1, 5, 5), np.logspace(5, 6, 6)[1:], np.logspace(6, 9.5, 71)[1:]])

# Frequencies solved at once, which bounds the memory of the admittance matrices
CHUNK = 16

# Loop gain of a point without a local maximum above its first crossing, in dB
NO_PEAK_DB = -200.0


def small_signal(groups, point, quantities=SMALL_SIGNAL):
    """Small-signal values scaled to the width of one device of each group at its bias, and of each
    device of point.instances at its own: {group or device: {quantity: array}}."""
    found = {}
    biases = [(name, name, bias) for name, bias in point.devices.items()]
    biases += [(name, GROUP_OF[name], bias) for name, bias in point.instances.items()]
    for name, group_name, (vgs, vds, vsb, _) in biases:
        group = groups[group_name]
        device = group.device
        vds = np.clip(vds, device.vds[0], device.vds[-1])
        vsb = np.clip(vsb, device.vsb[0], device.vsb[-1])
        vgs = np.clip(vgs, device.vgs[0], device.vgs[-1])
        values = device.at(group.l, vgs, vds, vsb, quantities=quantities, finger_um=group.finger)
        found[name] = {q: (v if q in tables.BIAS_QUANTITIES else v * group.w) for q, v in values.items()}
    return found


def admittances(values, cm, load_ohm, cload, frequencies=FREQUENCIES):
    """Admittance matrices over the nodes of NODES, shape (points, frequencies, node, node).

    values holds the small-signal values of one device of each group as arrays over the points,
    which every device of the group takes unless values holds the device's own. cm is the
    capacitance of each compensation capacitor and cload the load, arrays over the points or
    numbers; loop_gains() passes no load and adds each one afterwards.
    """
    conductance, capacitance, count = stamps(values, cm, load_ohm, cload)
    return combined(conductance, capacitance, frequencies), count


def combined(conductance, capacitance, frequencies):
    omega = 2j * np.pi * np.asarray(frequencies)
    return conductance[:, None] + omega[None, :, None, None] * capacitance[:, None]


def stamps(values, cm, load_ohm, cload):
    """Conductance and capacitance matrices over the nodes of NODES, shape (points, node, node)."""
    count = np.broadcast(*(np.asarray(v["gm"]) for v in values.values()), np.asarray(cm), np.asarray(cload)).shape
    points = int(np.prod(count)) if count else 1
    size = len(NODES)
    conductance = np.zeros((points, size, size))
    capacitance = np.zeros((points, size, size))

    def flat(value):
        return np.broadcast_to(np.asarray(value, dtype=float), count).reshape(points)

    def index(net):
        return None if net in GROUND else INDEX[net]

    def add(matrix, a, b, value):
        # A two-terminal element from net a to net b
        i, j, value = index(a), index(b), flat(value)
        if i is not None:
            matrix[:, i, i] += value
        if j is not None:
            matrix[:, j, j] += value
        if i is not None and j is not None:
            matrix[:, i, j] -= value
            matrix[:, j, i] -= value

    def controlled(drain, gate, source, gm, matrix=conductance):
        # The current gm * (v(gate) - v(source)) from drain to source, or its time derivative
        # with a capacitance in the capacitance matrix
        gm = flat(gm)
        for node, sign in ((drain, 1), (source, -1)):
            row = index(node)
            if row is None:
                continue
            if index(gate) is not None:
                matrix[:, row, index(gate)] += sign * gm
            if index(source) is not None:
                matrix[:, row, index(source)] -= sign * gm

    for name, (drain, gate, source, body) in topology.TRANSISTORS.items():
        device = values[name] if name in values else values[GROUP_OF[name]]
        gate_other, drain_other, gate_drain = tables.node_capacitances(device)
        junction = np.maximum(device["csb"] + device["cjs"], 0.0)
        controlled(drain, gate, source, device["gm"])
        controlled(drain, body, source, device["gmb"])

        # The drain's charge follows the gate with the transcapacitance Cdg less the reciprocal
        # part already in gate_drain, a lag of about (Cdg - Cgd)/gm in the drain current
        controlled(drain, gate, source, -np.maximum(device["cdg"] - np.maximum(device["cgd"], 0.0), 0.0), capacitance)
        add(conductance, drain, source, device["gds"])
        add(capacitance, gate, source, gate_other)
        add(capacitance, drain, body, drain_other)
        add(capacitance, gate, drain, gate_drain)
        add(capacitance, source, body, junction)

    # Compensation, load resistor and load capacitor
    for top, bottom in topology.CAPACITORS.values():
        add(capacitance, top, bottom, cm)
    add(conductance, "OUT", "VSS", 1.0 / load_ohm)
    add(capacitance, "OUT", "VSS", cload)
    return conductance, capacitance, count


def loop_gain(values, cm, load_ohm, cload, frequencies=FREQUENCIES):
    """The follower's loop gain -V(OUT)/V(INN), shape (points..., frequencies), with 1 V at INN."""
    matrix, count = admittances(values, cm, load_ohm, cload, frequencies)
    driven = INDEX[DRIVEN]
    voltages = np.linalg.solve(matrix[..., :driven, :driven], -matrix[..., :driven, driven][..., None])[..., 0]
    return (-voltages[..., INDEX["OUT"]]).reshape(count + (len(frequencies),))


def loop_gains(values, cm, load_ohm, loads, frequencies=FREQUENCIES):
    """The loop gain at each load capacitance of loads, shape (points..., loads, frequencies).

    The circuit is solved once without a load capacitor, for the test signal and for a unit current
    into OUT. A load C at OUT then scales the output to v / (1 + sC z), where v is the output
    without it and z the impedance at OUT, so every load costs no further solution.
    """
    frequencies = np.asarray(frequencies)
    driven, out = INDEX[DRIVEN], INDEX["OUT"]
    conductance, capacitance, count = stamps(values, cm, load_ohm, 0.0)
    parts = []
    for start in range(0, len(frequencies), CHUNK):
        matrix = combined(conductance, capacitance, frequencies[start:start + CHUNK])
        inner = matrix[..., :driven, :driven]
        sources = np.zeros(inner.shape[:-1] + (2,), dtype=complex)
        sources[..., 0] = -matrix[..., :driven, driven]
        sources[..., out, 1] = 1.0
        parts.append(np.linalg.solve(inner, sources))
    solved = np.concatenate(parts, axis=1)
    voltage, impedance = solved[..., out, 0], solved[..., out, 1]
    omega = 2j * np.pi * frequencies
    capacitance = np.asarray(loads, dtype=float)[None, :, None]
    gain = -voltage[:, None, :] / (1 + omega[None, None, :] * capacitance * impedance[:, None, :])
    return gain.reshape(count + (len(loads), len(frequencies)))


def margin_and_gbw(gain, frequencies=FREQUENCIES):
    """Phase margin in degrees and unity-gain frequency in Hz of loop gains over frequency.

    Every fall of the magnitude through 1 is found by interpolation in log frequency, and the
    phase, unwrapped from the lowest frequency, is read there. The margin is the least over every
    fall, and the unity-gain frequency that of the first. A loop gain that never falls through 1
    in the range gives a margin of -180 and a unity-gain frequency of 0, which fail every bound.
    """
    margin, unity, _ = loop_figures(gain, frequencies)
    return margin, unity


def loop_figures(gain, frequencies=FREQUENCIES):
    """Least margin over every fall, unity-gain frequency of the first, and the greatest loop gain in
    dB at a local maximum of the magnitude above the first fall (NO_PEAK_DB where it has none)."""
    magnitude = np.log(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain), axis=-1))
    above = magnitude > 0
    falls = above[..., :-1] & ~above[..., 1:]
    found = falls.any(axis=-1)
    first = np.argmax(falls, axis=-1)

    # Interpolate every fall in log frequency
    log_f = np.log(np.asarray(frequencies))
    low, high = magnitude[..., :-1], magnitude[..., 1:]
    step = np.where(low - high != 0, low - high, 1.0)
    share = np.where(falls, low / step, 0.0)
    log_at = log_f[:-1] + share * np.diff(log_f)
    phase_at = phase[..., :-1] + share * np.diff(phase, axis=-1)
    margins = np.where(falls, 180.0 + phase_at, np.inf)
    margin = np.where(found, np.min(margins, axis=-1), -180.0)
    unity = np.where(found, np.exp(np.take_along_axis(log_at, first[..., None], axis=-1)[..., 0]), 0.0)

    # Local maxima above the first fall
    index = np.arange(magnitude.shape[-1])
    peaks = np.zeros(magnitude.shape, dtype=bool)
    peaks[..., 1:-1] = (magnitude[..., 1:-1] > magnitude[..., :-2]) & (magnitude[..., 1:-1] >= magnitude[..., 2:])
    peaks &= index > first[..., None]
    peaks &= found[..., None]
    peak = np.max(np.where(peaks, magnitude, -np.inf), axis=-1) * 20 / np.log(10)
    return margin, unity, np.maximum(peak, NO_PEAK_DB)
