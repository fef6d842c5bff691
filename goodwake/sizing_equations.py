"""Input stage closed forms"""

import cmath
import math

BOLTZMANN = 1.380649e-23
T0 = 290.0


def number(name, value, positive=False):
    """Return value as a float, refusing a missing, garbled or non-finite one."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value) or (positive and value <= 0):
        raise ValueError(f"{name} is {value!r}, not a {'positive' if positive else 'finite'} number")
    return float(value)


def impedance(name, value):
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        value = complex(value)
    if not isinstance(value, complex) or not cmath.isfinite(value) or value.real <= 0:
        raise ValueError(f"{name} is {value!r}, not an impedance with a positive real part")
    return value


def admittance(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float, complex)) or not cmath.isfinite(value):
        raise ValueError(f"{name} is {value!r}, not a finite admittance")
    return complex(value)


# shunt-feedback inverter

def intrinsic_gain(gm, rl):
    return number("gm", gm, True) * number("rl", rl, True)


def degenerated(value, gm, r):
    """value / (1 + gm Rs), for a device whose source sits on a switch of Rs"""
    return number("value", value) / (1 + number("gm", gm, True) * number("r", r))


def tia_input_resistance(gm, rl, rf):
    """Rin = (Rf + RL) / (1 + gm RL)"""
    gm, rl, rf = number("gm", gm, True), number("rl", rl, True), number("rf", rf, True)
    return (rf + rl) / (1 + gm * rl)


def tia_gain(gm, rl, rf):
    """|Av| = RL (gm Rf - 1) / (Rf + RL), gate to output"""
    gm, rl, rf = number("gm", gm, True), number("rl", rl, True), number("rf", rf, True)
    return rl * (gm * rf - 1) / (rf + rl)


def feedback_for_input(rin, gm, a0):
    """Rf = Rin (1 + A0) - A0 / gm, with RL = A0 / gm"""
    rin, gm, a0 = number("rin", rin, True), number("gm", gm, True), number("a0", a0, True)
    return rin * (1 + a0) - a0 / gm


def load_conductance(gm, a0, output_conductance):
    """Conductance the self-biased load must add so that gm / (gds + gload) = A0"""
    gm, a0 = number("gm", gm, True), number("a0", a0, True)
    return gm / a0 - number("output_conductance", output_conductance)


# noise factor, source at T0

def rf_excess_noise(gm, rf, source, source_ohm, kelvin):
    """F - 1 of Rf: (T / T0) |1 + gm Zs|^2 / (Rf Rs |gm - 1/Rf|^2)"""
    gm, rf = number("gm", gm, True), number("rf", rf, True)
    source, source_ohm = impedance("source", source), number("source_ohm", source_ohm, True)
    kelvin = number("kelvin", kelvin, True)
    return kelvin / T0 * abs(1 + gm * source) ** 2 / (rf * source_ohm * abs(gm - 1 / rf) ** 2)


def channel_excess_noise(drain_psd, gm, rf, source, source_ohm):
    """F - 1 of the drain current noise: Sid |1 + Zs/Rf|^2 / (4 k T0 Rs |gm - 1/Rf|^2)"""
    drain_psd = number("drain_psd", drain_psd, True)
    gm, rf = number("gm", gm, True), number("rf", rf, True)
    source, source_ohm = impedance("source", source), number("source_ohm", source_ohm, True)
    return drain_psd * abs(1 + source / rf) ** 2 / (4 * BOLTZMANN * T0 * source_ohm * abs(gm - 1 / rf) ** 2)


def drain_noise_gamma(drain_psd, gm, kelvin):
    """gamma = Sid / (4 k T gm)"""
    return number("drain_psd", drain_psd, True) / (4 * BOLTZMANN * number("kelvin", kelvin, True)
                                                    * number("gm", gm, True))


def noise_figure_db(*excess):
    if not excess:
        raise ValueError("no noise contributions")
    return 10 * math.log10(1 + sum(number("excess noise", value) for value in excess))


# input capacitance

def miller_capacitance(c_gate, c_bridge, gain):
    """Cin = Cg + Cgd (1 + |Av|)"""
    return number("c_gate", c_gate) + number("c_bridge", c_bridge) * (1 + number("gain", gain))


def series_load(coil, c_load, hertz):
    """Y = 1 / (Zcoil + 1 / (jw C)), a coil into a gate"""
    omega = 2 * math.pi * number("hertz", hertz, True)
    return 1 / (impedance("coil", coil) + 1 / (1j * omega * number("c_load", c_load, True)))


def input_admittance(gm, rl, rf, c_gate, c_bridge, c_out, hertz, y_load=0j):
    """Y = jw Cg + Yf (1 - Av), Yf = 1/Rf + jw Cgd, Av = -(gm - Yf) / (1/RL + jw Cout + Yload + Yf)"""
    gm, rl, rf = number("gm", gm, True), number("rl", rl, True), number("rf", rf, True)
    omega = 2 * math.pi * number("hertz", hertz, True)
    feedback = 1 / rf + 1j * omega * number("c_bridge", c_bridge)
    output = 1 / rl + 1j * omega * number("c_out", c_out) + admittance("y_load", y_load)
    gain = -(gm - feedback) / (output + feedback)
    return 1j * omega * number("c_gate", c_gate) + feedback * (1 - gain)


def input_capacitance(gm, rl, rf, c_gate, c_bridge, c_out, hertz, y_load=0j):
    """Cin = Im(Y) / w"""
    return input_admittance(gm, rl, rf, c_gate, c_bridge, c_out, hertz, y_load).imag / (2 * math.pi * hertz)


# intercepts

def intercept_amplitude(a1, a3):
    """A = sqrt(4/3 |a1 / a3|), peak input amplitude of IIP3"""
    a1, a3 = number("a1", a1), number("a3", a3)
    if a3 == 0:
        raise ValueError("a3 is zero, so the stage has no third-order term")
    return math.sqrt(4 / 3 * abs(a1 / a3))


def cascade_intercept(amplitudes, gains):
    """1/A^2 = 1/A1^2 + G1^2/A2^2 + (G1 G2)^2/A3^2 + ..."""
    if not amplitudes or len(gains) != len(amplitudes) - 1:
        raise ValueError(f"{len(amplitudes)} stage intercepts need {max(len(amplitudes) - 1, 0)} gains, "
                         f"got {len(gains)}")
    total, ahead = 0.0, 1.0
    for index, amplitude in enumerate(amplitudes):
        total += ahead ** 2 / number("amplitude", amplitude, True) ** 2
        if index < len(gains):
            ahead *= number("gain", gains[index], True)
    return 1 / math.sqrt(total)


def dbm_at_source(peak, source_ohm=50.0):
    """Available power of a matched source whose input node swings `peak` volts"""
    # The matched node sees half the EMF, so the available power is (2 A)^2 / (8 Rs).
    peak, source_ohm = number("peak", peak, True), number("source_ohm", source_ohm, True)
    return 10 * math.log10((2 * peak) ** 2 / (8 * source_ohm) / 1e-3)


# wells

def well_forward_bias(vdd, vss, vnw, vpw):
    """Forward bias of the n-well below VDD and of the p-well above VSS"""
    vdd, vss = number("vdd", vdd), number("vss", vss)
    return vdd - number("vnw", vnw), number("vpw", vpw) - vss


def worst_well(nwell, pwell):
    """Name and forward bias of the well that is biased harder"""
    nwell, pwell = number("nwell", nwell), number("pwell", pwell)
    return ("VNW", nwell) if nwell >= pwell else ("VPW", pwell)
