import math

import numpy as np
import pytest

from model import blocks, channel


def one_pole_tia(**changes):
    """Flat amplifier of gain 9 with no C_F: Z = -9 R_F / (10 + s C_in R_F)."""
    values = dict(temp_c=27.0, stage_gain=(9.0, 1.0, 1.0), stage_pole_hz=(1e15, 1e15, 1e15),
                  output_ohm=1e-9, output_pole_hz=1e15, r_f=1e3, c_f=0.0, c_in=1e-12, buffer_gain=1.0, buffer_pole_hz=1e15,
                  iref=5e-6, iref_source_ohm=20e6, viref=0.0, mirror_ratio=1.0, unit_output_ohm=1e30)
    values.update(changes)
    return channel.Parameters(**values)


# transimpedance and loop

def test_one_pole_tia_gain_and_pole():
    p = one_pole_tia()
    pole_hz = 10 / (2 * math.pi * 1e3 * 1e-12)
    low, at_pole = channel.core_transimpedance(np.array([1e3, pole_hz]), p)
    assert low.real == pytest.approx(-900, rel=1e-6)
    assert abs(at_pole) == pytest.approx(900 / math.sqrt(2), rel=1e-4)


def test_transimpedance_includes_the_buffer():
    p = one_pole_tia(buffer_gain=2.0)
    value = channel.transimpedance(np.array([1e3]), p)[0]
    assert value.real == pytest.approx(1800, rel=1e-6)


def test_output_resistance_carries_the_input_current_when_the_amplifier_is_off():
    # the current into in flows through R_F and then R_o to ground
    p = one_pole_tia(stage_gain=(0.0, 1.0, 1.0), output_ohm=250.0, c_in=0.0)
    assert channel.core_transimpedance(np.array([1e3]), p)[0].real == pytest.approx(250.0, rel=1e-6)


def test_output_resistance_lowers_the_loop_gain():
    p = one_pole_tia(output_ohm=1e3)
    # the output drives R_F into C_in, which is open at low frequency, so the gain is 9 still
    assert channel.loop_gain(np.array([1e3]), p)[0].real == pytest.approx(9.0, rel=1e-4)
    freq = np.array([1e9])
    assert abs(channel.loop_gain(freq, p)[0]) < abs(channel.loop_gain(freq, one_pole_tia())[0])


def test_closed_loop_pole_with_output_resistance():
    p = one_pole_tia(stage_pole_hz=(1e13, 1e13, 1e13), output_ohm=1e3)
    poles = channel.closed_loop_poles_hz(p)
    slowest = poles[np.argmin(np.abs(poles))]
    # s C_in (R_F + R_o) + 1 + a0 = 0
    assert slowest.real == pytest.approx(-10 / (2 * math.pi * 2e-9), rel=1e-3)


def test_closed_loop_pole_of_the_one_pole_tia():
    p = one_pole_tia(stage_pole_hz=(1e13, 1e13, 1e13))
    poles = channel.closed_loop_poles_hz(p)
    slowest = poles[np.argmin(np.abs(poles))]
    assert slowest.real == pytest.approx(-10 / (2 * math.pi * 1e-9), rel=1e-3)


def test_loop_gain_is_positive_at_low_frequency():
    p = one_pole_tia()
    assert channel.loop_gain(np.array([1e3]), p)[0].real == pytest.approx(9.0, rel=1e-6)


# noise and error rate

def test_resistor_noise():
    assert channel.resistor_noise(1e3, 27.0) == pytest.approx(4.07e-12, rel=2e-3)


def test_input_noise_of_a_quiet_amplifier_is_the_resistor():
    p = one_pole_tia()
    freq = np.array([1e6, 1e7])
    density = channel.input_noise(freq, p, np.zeros(2), np.zeros(2))
    assert density == pytest.approx(channel.resistor_noise(1e3, 27.0), rel=1e-9)


def test_amplifier_noise_drives_the_input_admittance():
    p = one_pole_tia()
    freq = np.array([1e9])
    density = channel.input_noise(freq, p, np.array([1e-9]), np.zeros(1))
    admittance = abs(1e-3 + 2j * math.pi * 1e9 * 1e-12)
    expected = math.hypot(channel.resistor_noise(1e3, 27.0), 1e-9 * admittance)
    assert density[0] == pytest.approx(expected, rel=1e-9)


def test_q_at_one_in_a_million_million():
    assert channel.q_inverse(1e-12) == pytest.approx(7.03, abs=0.01)
    assert channel.q_function(7.034) == pytest.approx(1e-12, rel=0.01)
    assert channel.q_function(0.0) == pytest.approx(0.5)


def test_sensitivity_is_twice_q_times_rms():
    assert channel.sensitivity(100e-9) == pytest.approx(1.4068e-6, rel=1e-3)


def test_bit_error_rate_falls_with_current():
    assert channel.bit_error_rate(2e-6, 100e-9) < channel.bit_error_rate(1e-6, 100e-9)


def test_q_inverse_rejects_a_probability_out_of_range():
    with pytest.raises(channel.ModelError):
        channel.q_inverse(0.7)


# supply rejection and injector

def test_rejection_of_a_known_path():
    assert channel.rejection_db(0.1, 0.0, 0.0, 0.5)[()] == pytest.approx(26.02, abs=0.01)


def test_load_on_the_regulator_divides_its_output():
    assert channel.loaded(1.0, 10.0, 0.1)[()] == pytest.approx(0.5)


def test_ideal_injector_has_no_error():
    assert channel.injector_error_db(one_pole_tia(), 12) == pytest.approx(0.0, abs=1e-9)


def test_reference_loss_lowers_the_current():
    p = one_pole_tia(viref=5.0)
    assert channel.reference_loss(p) == pytest.approx(0.05)
    assert channel.injector_error_db(p, 12) == pytest.approx(20 * math.log10(0.95), abs=1e-6)


def test_cascode_output_resistance_lowers_the_current_as_the_input_drops():
    p = one_pole_tia(unit_output_ohm=1e6)
    shift = 60e-6 * 1e3 / 10
    expected = 20 * math.log10(1 - shift / (5e-6 * 1e6))
    assert channel.injector_error_db(p, 12) == pytest.approx(expected, abs=1e-6)


# fits and inputs

def test_fit_of_an_inverting_pole():
    freq = np.logspace(5, 10, 101)
    gain, pole = blocks.fit_inverting_pole(freq, -3 / (1 + 1j * freq / 1e9))
    assert gain == pytest.approx(3, rel=1e-6)
    assert pole == pytest.approx(1e9, rel=1e-6)


def test_fit_refuses_a_stage_that_does_not_invert():
    freq = np.logspace(5, 10, 101)
    with pytest.raises(channel.ModelError):
        blocks.fit_inverting_pole(freq, 3 / (1 + 1j * freq / 1e9))


def test_capacitance_from_admittance():
    freq = np.logspace(5, 10, 101)
    assert blocks.capacitance(freq, 1e-3 + 2j * np.pi * freq * 2e-13) == pytest.approx(2e-13, rel=1e-3)


def test_values_read_and_refused(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("vin = 0.61\niload = -1.5e-3\n")
    assert blocks.read_values(good) == {"vin": 0.61, "iload": -1.5e-3}
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("vin = 0.61\nvtia 0.7\n")
    with pytest.raises(channel.ModelError):
        blocks.read_values(garbled)
    with pytest.raises(channel.ModelError):
        blocks.read_values(tmp_path / "missing.txt")


def test_corner_needs_signoff_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(channel.ModelError):
        blocks.corner_from_environment()


def test_frequency_outside_a_sweep_is_refused():
    with pytest.raises(channel.ModelError):
        blocks.at_frequency(np.array([1e6, 1e7]), np.array([1.0, 2.0]), 1e8)


# records

def fake_run(tmp_path, corner="tt"):
    import json
    from dataclasses import asdict
    folder = tmp_path / "spec" / "model" / corner
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(json.dumps({"parameters": asdict(one_pole_tia())}))
    freq = np.logspace(5, 10, 101)
    np.savez(folder / "model_curves.npz", frequency=freq, amplifier_noise=np.zeros(101), buffer_noise=np.zeros(101))
    return tmp_path


def test_error_rate_record_of_a_resistor_limited_tia(tmp_path):
    from model import records
    run = fake_run(tmp_path)
    p, curves = records.load_corner(run / "spec" / "model" / "tt")
    rms = records.rms_noise(p, curves)
    # the one-pole TIA's noise bandwidth is pi/2 times its pole, cut at 10 GHz
    pole_hz = 10 / (2 * math.pi * 1e-9)
    bandwidth = pole_hz * math.atan(1e10 / pole_hz)
    assert rms == pytest.approx(channel.resistor_noise(1e3, 27.0) * math.sqrt(bandwidth), rel=0.02)
    lines = records.error_rate_table(run)
    assert "| tt |" in lines[0]
    assert lines[-1].endswith(f"| {channel.sensitivity(rms) * 1e6:.2f} |")


def test_records_refuse_a_run_without_model_folders(tmp_path):
    from model import records
    with pytest.raises(channel.ModelError):
        records.error_rate_table(tmp_path)
    (tmp_path / "spec" / "model" / "tt").mkdir(parents=True)
    with pytest.raises(channel.ModelError):
        records.injector_table(tmp_path)
