"""Small-signal model of the receiver channel: TIA, buffer, regulator and injector."""

import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
LSB_A = 5e-6
BER_TARGET = 1e-12


class ModelError(Exception):
    pass


@dataclass
class Parameters:
    """Everything the model needs, as taken from the block simulations at one corner."""

    temp_c: float
    stage_gain: tuple        # |a1|, |a2|, |a3| at low frequency, output unloaded by R_F and C_F
    stage_pole_hz: tuple     # f1, f2, f3
    output_ohm: float        # amplifier's output resistance
    output_pole_hz: float    # and the pole of its output impedance
    r_f: float
    c_f: float
    c_in: float              # photodiode, wiring, core input and injector
    buffer_gain: float
    buffer_pole_hz: float
    iref: float              # injector reference current from the tester
    iref_source_ohm: float
    viref: float             # injector reference diode voltage
    mirror_ratio: float      # unit sink current over the current that reaches the diode
    unit_output_ohm: float   # one unit sink's cascode output resistance


# amplifier and feedback

def stage(freq, gain, pole_hz):
    """Inverting stage with one pole."""
    return -gain / (1 + 1j * np.asarray(freq) / pole_hz)


def amplifier(freq, p):
    """Three stages in cascade."""
    result = np.ones(len(np.atleast_1d(freq)), dtype=complex)
    for gain, pole in zip(p.stage_gain, p.stage_pole_hz):
        result = result * stage(freq, gain, pole)
    return result


def feedback_admittance(freq, r_f, c_f):
    return 1 / r_f + 2j * math.pi * np.asarray(freq) * c_f


def output_impedance(freq, p):
    return p.output_ohm / (1 + 1j * np.asarray(freq) / p.output_pole_hz)


def input_admittance(freq, p):
    """Everything at the TIA input to ground, plus the feedback network."""
    return 2j * math.pi * np.asarray(freq) * p.c_in + feedback_admittance(freq, p.r_f, p.c_f)


def loaded_gain(freq, p):
    """Amplifier gain from in to out once R_F and C_F load its output.

    The amplifier is A with output impedance Z_o, and the feedback network also carries
    the input forward: v_out = v_in (A + y_F Z_o) / (1 + y_F Z_o).
    """
    y_f = feedback_admittance(freq, p.r_f, p.c_f)
    z_o = output_impedance(freq, p)
    return (amplifier(freq, p) + y_f * z_o) / (1 + y_f * z_o)


def core_transimpedance(freq, p):
    """Current into the TIA input to the TIA output.

    At the input node, i = v_in (s C_in + y_F) - v_out y_F, and v_out = A_L v_in with the
    loaded gain, so Z = A_L / (s C_in + y_F (1 - A_L)).
    """
    gain = loaded_gain(freq, p)
    y_f = feedback_admittance(freq, p.r_f, p.c_f)
    return gain / (2j * math.pi * np.asarray(freq) * p.c_in + y_f * (1 - gain))


def buffer(freq, p):
    return stage(freq, p.buffer_gain, p.buffer_pole_hz)


def transimpedance(freq, p):
    """Photodiode current to the buffer output."""
    return core_transimpedance(freq, p) * buffer(freq, p)


def loop_gain(freq, p):
    """Return ratio with the loop broken at the amplifier input.

    The output drives Z_o, then Z_F into C_in: T = -A / (1 + s C_in (Z_F + Z_o)).
    """
    s_c = 2j * math.pi * np.asarray(freq) * p.c_in
    z_f = 1 / feedback_admittance(freq, p.r_f, p.c_f)
    return -amplifier(freq, p) / (1 + s_c * (z_f + output_impedance(freq, p)))


def closed_loop_poles_hz(p):
    """Roots of s C_in (1 + y_F Z_o) + y_F (1 - A) over the common denominator.

    With y_F = (1 + s tau_F) / R_F, Z_o = R_o / (1 + s / w_o) and A = -a0 / D(s), that is
    s C_in (R_F (1 + s / w_o) + R_o (1 + s tau_F)) D + (1 + s tau_F)(1 + s / w_o)(D + a0).
    """
    stages = np.poly1d([1.0])
    for pole in p.stage_pole_hz:
        stages = stages * np.poly1d([1 / (2 * math.pi * pole), 1.0])
    feedback = np.poly1d([p.r_f * p.c_f, 1.0])
    output = np.poly1d([1 / (2 * math.pi * p.output_pole_hz), 1.0])
    a0 = float(np.prod(p.stage_gain))
    input_side = np.poly1d([p.c_in, 0.0]) * (p.r_f * output + p.output_ohm * feedback) * stages
    characteristic = input_side + feedback * output * (stages + a0)
    return np.roots(characteristic.coeffs) / (2 * math.pi)


# noise

def resistor_noise(r, temp_c):
    """Thermal noise current density of a resistor, A/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / r)


def input_noise(freq, p, amplifier_noise, buffer_noise, vreg_noise=None, vreg_to_out=None):
    """Input-referred noise current density, A/rtHz.

    R_F adds its own current. The amplifier's input noise voltage drives the whole input
    admittance. The buffer's noise is referred back through the core's transimpedance, and
    vreg's noise, which reaches out through both the core and the buffer, through the whole
    channel's.
    """
    power = resistor_noise(p.r_f, p.temp_c) ** 2 * np.ones(len(freq))
    power = power + (np.asarray(amplifier_noise) * np.abs(input_admittance(freq, p))) ** 2
    power = power + (np.asarray(buffer_noise) / np.abs(core_transimpedance(freq, p))) ** 2
    if vreg_noise is not None:
        power = power + (np.asarray(vreg_noise) * np.abs(vreg_to_out) / np.abs(transimpedance(freq, p))) ** 2
    return np.sqrt(power)


def vreg_to_out(freq, p, vreg_to_tia, vreg_to_buffer):
    """vreg to the buffer output, through the core and the buffer and through the buffer alone."""
    return np.asarray(vreg_to_buffer) + buffer(freq, p) * np.asarray(vreg_to_tia)


def response_shape(freq, p, reference_hz=1e6):
    """|Z_T(f)| over its low-frequency value."""
    return np.abs(transimpedance(np.asarray(freq, dtype=float), p)) / abs(transimpedance(np.array([reference_hz]), p)[0])


def rms_input_noise(freq, p, density, reference_hz=1e6):
    """Input noise current, rms, over the channel's own noise bandwidth."""
    shape = response_shape(freq, p, reference_hz)
    return math.sqrt(np.trapezoid((np.asarray(density) * shape) ** 2, np.asarray(freq, dtype=float)))


def noise_bandwidth_hz(freq, p, reference_hz=1e6):
    return float(np.trapezoid(response_shape(freq, p, reference_hz) ** 2, np.asarray(freq, dtype=float)))


def q_function(x):
    """Gaussian tail probability."""
    return 0.5 * math.erfc(x / math.sqrt(2))


def q_inverse(probability):
    if not 0 < probability < 0.5:
        raise ModelError(f"no Q inverse for {probability}")
    low, high = 0.0, 40.0
    for _ in range(200):
        middle = (low + high) / 2
        if q_function(middle) > probability:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def bit_error_rate(current_pp, rms_noise):
    """Noise-limited error rate of a decision at the middle of the swing."""
    return q_function(current_pp / (2 * rms_noise))


def sensitivity(rms_noise, ber=BER_TARGET):
    """Peak-to-peak input current that gives the error rate."""
    return 2 * q_inverse(ber) * rms_noise


# supply rejection

def loaded(unloaded, regulator_impedance, load_admittance):
    """What the regulator puts on vreg (a supply transfer or a noise voltage) with the channel on it."""
    return np.asarray(unloaded) / (1 + np.asarray(regulator_impedance) * np.asarray(load_admittance))


def rejection_db(supply_gain, regulator_impedance, load_admittance, vreg_to_output):
    """Ripple rejection from vdd to the TIA output, dB."""
    transfer = loaded(supply_gain, regulator_impedance, load_admittance) * np.asarray(vreg_to_output)
    return -20 * np.log10(np.abs(transfer))


# injector

def reference_loss(p):
    """Share of the tester's reference current lost in its source resistance."""
    return p.viref / (p.iref_source_ohm * p.iref)


def unit_current(p):
    return p.mirror_ratio * p.iref * (1 - reference_loss(p))


def input_shift(p, current):
    """Drop of the TIA input when it takes a current: the closed loop's DC input resistance."""
    gain = loaded_gain(np.array([0.0]), p)[0].real
    return current * p.r_f / (1 - gain)


def injected_current(p, code):
    """Current of a code, with the unit's cascode seeing the TIA input move."""
    nominal = code * unit_current(p)
    return nominal - code * input_shift(p, nominal) / p.unit_output_ohm


def injector_error_db(p, code):
    return 20 * math.log10(injected_current(p, code) / (code * LSB_A))
