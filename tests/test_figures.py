"""Known-answer tests of the figure extraction."""

import math

import numpy as np
import pytest

from meas import figures
from meas.figures import MeasureError


def write(path, header, rows):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


# wrdata reader

def test_reader_pairs_complex_columns(tmp_path):
    path = write(tmp_path / "a.txt", ["frequency", "zt", "zt", "v(a)"], [[1, 2, -3, 4], [10, 5, 6, 7]])
    data = figures.read_wrdata(path)
    assert data["zt"][1] == 5 + 6j
    assert data["v(a)"][0] == 4


def test_reader_fails_on_missing_file(tmp_path):
    with pytest.raises(MeasureError):
        figures.read_wrdata(tmp_path / "absent.txt")


def test_reader_fails_on_garbled_line(tmp_path):
    path = tmp_path / "b.txt"
    path.write_text("time v(a)\n0 1\n1e-9 oops\n2e-9 3\n")
    with pytest.raises(MeasureError):
        figures.read_wrdata(path)


def test_reader_fails_on_short_row(tmp_path):
    path = tmp_path / "c.txt"
    path.write_text("time v(a)\n0 1\n1e-9\n2e-9 3\n")
    with pytest.raises(MeasureError):
        figures.read_wrdata(path)


def test_reader_fails_on_nan(tmp_path):
    path = tmp_path / "d.txt"
    path.write_text("time v(a)\n0 1\n1e-9 nan\n2e-9 3\n")
    with pytest.raises(MeasureError):
        figures.read_wrdata(path)


# transimpedance

def single_pole(resistance, pole_hz):
    freq = np.logspace(5, 10, 501)
    return freq, resistance / (1 + 1j * freq / pole_hz)


def test_transimpedance_of_a_single_pole():
    zt_db, bw_mhz = figures.transimpedance(*single_pole(1500.0, 300e6))
    assert zt_db == pytest.approx(20 * math.log10(1500.0), abs=0.01)
    assert bw_mhz == pytest.approx(300.0, rel=0.01)


def test_transimpedance_without_a_crossing_fails():
    freq = np.logspace(5, 7, 50)
    with pytest.raises(MeasureError):
        figures.transimpedance(freq, np.full(50, 1500.0 + 0j))


def test_magnitude_outside_sweep_fails():
    freq, response = single_pole(1.0, 1e6)
    with pytest.raises(MeasureError):
        figures.magnitude_db_at(freq, response, 1e3)


def test_magnitude_of_a_tenth_is_minus_twenty():
    freq = np.logspace(3, 8, 51)
    assert figures.magnitude_db_at(freq, np.full(51, 0.1 + 0j), 1e5) == pytest.approx(-20.0)


# phase margin

def two_pole(gain, first_hz, second_hz):
    freq = np.logspace(0, 9, 2001)
    return freq, gain / ((1 + 1j * freq / first_hz) * (1 + 1j * freq / second_hz))


def test_phase_margin_of_two_poles():
    # unity gain at x = f / 1 MHz with x^2 (1 + x^2) = 1, so the margin is 90 - atan(0.786)
    margin, unity_hz = figures.phase_margin(*two_pole(1e4, 100.0, 1e6))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.3)
    assert unity_hz == pytest.approx(x * 1e6, rel=0.01)


def test_phase_margin_refuses_the_wrong_sign():
    freq, loop_gain = two_pole(1e4, 100.0, 1e6)
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, -loop_gain)


def test_phase_margin_needs_gain_above_one():
    freq, loop_gain = two_pole(0.5, 100.0, 1e6)
    with pytest.raises(MeasureError):
        figures.phase_margin(freq, loop_gain)


def three_pole(gain, pole_hz):
    freq = np.logspace(3, 10, 4001)
    return freq, gain / (1 + 1j * freq / pole_hz) ** 3


def test_gain_margin_of_three_equal_poles():
    # each pole gives 60 degrees at sqrt(3) times its frequency, where |T| = gain / 8
    assert figures.gain_margin(*three_pole(4.0, 1e6)) == pytest.approx(20 * math.log10(2), abs=0.05)
    assert figures.gain_margin(*three_pole(2.0, 1e6)) == pytest.approx(20 * math.log10(4), abs=0.05)


def crossing_pair(first_db, second_db):
    # phase falls linearly on a log axis through -180 at 10^5.1 Hz and -540 at 10^9.3 Hz
    freq = np.logspace(3, 10, 7001)
    decades = np.log10(freq)
    phase = -600.0 * (decades - 3) / 7
    magnitude_db = np.interp(decades, [3, 5, 5.1, 7, 9.3, 10], [20, 0, first_db, -30, second_db, -40])
    return freq, 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))


def test_gain_margin_takes_the_worse_crossing_in_both_orders():
    assert figures.gain_margin(*crossing_pair(-12.0, -3.0)) == pytest.approx(3.0, abs=0.05)
    assert figures.gain_margin(*crossing_pair(-3.0, -12.0)) == pytest.approx(3.0, abs=0.05)


def test_gain_margin_needs_a_phase_crossover():
    with pytest.raises(MeasureError):
        figures.gain_margin(*two_pole(1e4, 100.0, 1e6))


def test_worst_in_both_orders():
    assert figures.worst({"main": 50.0, "replica": 40.0}) == ("replica", 40.0)
    assert figures.worst({"replica": 40.0, "main": 50.0}) == ("replica", 40.0)
    assert figures.worst({"main": 40.0, "replica": 50.0}) == ("main", 40.0)


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        figures.worst({})


# noise

def test_average_of_white_noise():
    freq = np.logspace(6, math.log10(200e6), 301)
    assert figures.average_noise(freq, np.full(301, 5e-12)) == pytest.approx(5e-12, rel=1e-6)


def test_average_is_a_power_average():
    # density k sqrt(f) has mean power k^2 (f1 + f2) / 2
    freq = np.linspace(1e6, 200e6, 4001)
    k = 1e-15
    expected = k * math.sqrt((1e6 + 200e6) / 2)
    assert figures.average_noise(freq, k * np.sqrt(freq)) == pytest.approx(expected, rel=0.002)


def test_noise_band_not_covered_fails():
    freq = np.logspace(6, 8, 101)
    with pytest.raises(MeasureError):
        figures.average_noise(freq, np.full(101, 1e-12))


# start-up

def start_waveform(final=1.40, peak=1.45):
    time = np.arange(0, 15e-6, 1e-9)
    ramp = peak * time / 2e-6
    decay = final + (peak - final) * np.exp(-(time - 2e-6) / 1e-6)
    return time, np.where(time < 2e-6, ramp, decay)


def test_startup_overshoot_and_settling():
    time, vreg = start_waveform()
    settle, overshoot = figures.startup(time, vreg, 1.40)
    assert overshoot == pytest.approx(0.05, abs=1e-4)
    assert settle == pytest.approx(2e-6 + math.log(0.05 / 0.028) * 1e-6, abs=3e-9)


def test_startup_that_never_regulates_fails_the_settling_time():
    time = np.arange(0, 15e-6, 1e-9)
    settle, overshoot = figures.startup(time, np.full(len(time), 0.6), 1.40)
    assert settle > 15e-6
    assert overshoot == 0.0


def test_startup_undershoot_is_not_overshoot():
    time, vreg = start_waveform(final=1.40, peak=1.35)
    settle, overshoot = figures.startup(time, vreg, 1.40)
    assert overshoot == 0.0
    assert settle < 3e-6


def test_startup_needs_a_target():
    time, vreg = start_waveform()
    with pytest.raises(MeasureError):
        figures.startup(time, vreg, 0.0)


# power

def test_average_power():
    time = np.linspace(0, 1e-6, 101)
    assert figures.average_power(time, np.full(101, 1.8), np.full(101, 1e-3), 0.5e-6, 1e-6) == pytest.approx(1.8e-3)


def test_power_window_outside_run_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasureError):
        figures.average_power(time, np.full(101, 1.8), np.full(101, 1e-3), 0.5e-6, 2e-6)


# logic

def test_logic_word_is_msb_first():
    levels = {f"errors{index}": 0.0 for index in range(8)}
    levels["errors0"] = levels["errors2"] = 1.8
    order = [f"errors{index}" for index in range(7, -1, -1)]
    assert figures.logic_word(levels, 1.8, order) == 5
    assert figures.logic_word(levels, 1.8, list(reversed(order))) == 160


def test_logic_word_refuses_mid_rail_and_missing_bits():
    with pytest.raises(MeasureError):
        figures.logic_word({"done": 0.9}, 1.8, ["done"])
    with pytest.raises(MeasureError):
        figures.logic_word({}, 1.8, ["done"])


def test_selftest_errors_need_done():
    levels = {f"errors{index}": 0.0 for index in range(8)}
    levels["done"] = 1.8
    assert figures.selftest_errors(levels, 1.8) == 0
    levels["done"] = 0.0
    assert figures.selftest_errors(levels, 1.8) == 127


def test_decisions_count_and_margin():
    assert figures.decisions([1, 0, 1], [0.03, -0.02, 0.01], [1.8, 0.0, 1.8], 1.8) == (0, 0.01)
    errors, margin = figures.decisions([1, 0, 1], [0.03, 0.02, 0.01], [1.8, 1.8, 1.8], 1.8)
    assert errors == 1
    assert margin == pytest.approx(-0.02)


def test_rising_edges_of_a_square_wave():
    time = np.linspace(0, 20e-9, 2001)
    clock = np.where((time % 4e-9) >= 2e-9, 1.8, 0.0)
    edges = figures.rising_edges(time, clock, 0.9)
    assert len(edges) == 5
    assert edges[0] == pytest.approx(2e-9, abs=2e-11)
    assert np.allclose(np.diff(edges), 4e-9, atol=2e-11)


def test_sampled_decisions_read_at_the_clock():
    time = np.linspace(0, 40e-9, 4001)
    sent = np.where((time // 4e-9) % 2 == 1, 1.8, 0.0)
    clock = np.where(((time - 3e-9) % 4e-9) < 2e-9, 1.8, 0.0) * (time >= 3e-9)
    difference = np.where(sent > 0.9, 0.040, -0.030)
    dout = np.interp(time - 1e-9, time, sent)
    errors, margin, worst_one, worst_zero, count = figures.sampled_decisions(time, clock, sent, difference, dout, 1.8)
    assert errors == 0
    assert worst_one == pytest.approx(0.040)
    assert worst_zero == pytest.approx(0.030)
    assert margin == pytest.approx(0.030)
    stuck = np.zeros_like(time)
    assert figures.sampled_decisions(time, clock, sent, difference, stuck, 1.8)[0] == count // 2


def test_double_injection_recovers_a_loaded_loop():
    # driver of gain A and output impedance Zo into a load Zin: T = A Zin / (Zin + Zo)
    freq = np.logspace(3, 9, 61)
    gain = 100 / (1 + 1j * freq / 1e6)
    z_out = 50 + 1j * freq * 1e-8
    z_in = 1e3 / (1 + 1j * freq / 1e8)
    va = -(gain + z_out / z_in)
    vb = np.ones_like(va)
    node = 1 / (1 / z_in + (1 + gain) / z_out)
    ia = node * (1 + gain) / z_out
    expected = gain * z_in / (z_in + z_out)
    assert np.allclose(figures.double_injection(va, vb, ia), expected, rtol=1e-9)
    assert not np.allclose(figures.double_injection(vb, va, ia), expected, rtol=1e-2)


def test_double_injection_without_signal_fails():
    with pytest.raises(MeasureError):
        figures.double_injection([1.0], [0.0], [0.5])


# switching glitch

def glitch_waveform(spikes, step=-0.12, bit_period=4e-9, delay=0.4e-9):
    """Bits alternate 0, 1 from t = 2 ns. out follows each bit with a delayed
    exponential of step, and each rising bit k adds a wrong-way spike of spikes[k]
    that is over before out starts to move."""
    time = np.arange(0, 2e-9 + 2 * bit_period * len(spikes) + 2e-9, 5e-12)
    bit = np.zeros_like(time)
    target = np.zeros_like(time)
    out = np.full_like(time, 0.7)
    for index, spike in enumerate(spikes):
        rise = 2e-9 + 2 * index * bit_period + bit_period
        bit[(time >= rise) & (time < rise + bit_period)] = 1.8
        target[(time >= rise + delay) & (time < rise + bit_period + delay)] = step
        out += spike * np.exp(-((time - rise - 0.15e-9) / 0.05e-9) ** 2)
    settled = np.zeros_like(time)
    for index in range(1, len(time)):
        settled[index] = settled[index - 1] + (target[index] - settled[index - 1]) * (1 - math.exp(-5e-12 / 0.3e-9))
    return time, bit, out + settled


def test_glitch_finds_the_largest_spike_in_both_orders():
    for spikes in ([0.030, 0.080], [0.080, 0.030]):
        time, bit, out = glitch_waveform(spikes)
        assert figures.wrong_way_excursion(time, bit, out, 1.8, 1) == pytest.approx(0.080, abs=0.002)


def test_glitch_of_a_clean_step_is_near_zero():
    time, bit, out = glitch_waveform([0.0, 0.0])
    assert figures.wrong_way_excursion(time, bit, out, 1.8, 1) < 0.001
    # the fall after a rising bit is the right way, so it never counts
    assert figures.wrong_way_excursion(time, bit, out, 1.8, -1) < 0.001


def test_glitch_direction_matters():
    time, bit, out = glitch_waveform([0.040, 0.040])
    assert figures.wrong_way_excursion(time, bit, out, 1.8, 1) == pytest.approx(0.040, abs=0.002)
    # the mirrored channel has its spikes after falling bits
    assert figures.wrong_way_excursion(time, 1.8 - bit, 1.4 - out, 1.8, -1) == pytest.approx(0.040, abs=0.002)
    # with the sign of out swapped, the whole step is wrong-way
    assert figures.wrong_way_excursion(time, bit, 1.4 - out, 1.8, 1) == pytest.approx(0.120, abs=0.003)


def test_glitch_needs_edges_and_matching_vectors():
    time = np.linspace(0, 10e-9, 101)
    with pytest.raises(MeasureError):
        figures.wrong_way_excursion(time, np.zeros(101), np.zeros(101), 1.8, 1)
    with pytest.raises(MeasureError):
        figures.wrong_way_excursion(time, np.zeros(100), np.zeros(101), 1.8, 1)
    with pytest.raises(MeasureError):
        figures.wrong_way_excursion(time, np.zeros(101), np.zeros(101), 1.8, 0)


# load steps

EDGES = [(2e-6, 100e-9, True), (12e-6, 100e-9, False), (22e-6, 1e-9, True), (32e-6, 1e-9, False)]


def step_run(responses, light=1.392, heavy=1.391):
    """Programmed load and vreg with an exponential recovery of (size, time constant) at each edge."""
    coarse = np.arange(0, 42e-6 + 1e-12, 5e-9)
    fine = [np.arange(start - 5e-9, start + duration + 5e-9, 5e-11) for start, duration, _ in EDGES]
    time = np.unique(np.round(np.concatenate([coarse] + fine), 15))
    corners_t, corners_i = [0.0], [1e-4]
    for start, duration, rising in EDGES:
        corners_t += [start, start + duration]
        corners_i += [corners_i[-1], 5e-3 if rising else 1e-4]
    program = np.interp(time, corners_t + [42e-6], corners_i + [1e-4])
    vreg = np.full_like(time, light)
    for (start, _, rising), (size, constant) in zip(EDGES, responses):
        after = time >= start
        level = heavy if rising else light
        sign = -1 if rising else 1
        vreg[after] = level + sign * size * np.exp(-(time[after] - start) / constant)
    return time, vreg, program


RESPONSES = [(0.080, 200e-9), (0.050, 300e-9), (0.150, 100e-9), (0.120, 400e-9)]


def test_load_steps_known_answers():
    steps = figures.load_steps(*step_run(RESPONSES))
    assert [step.rising for step in steps] == [True, False, True, False]
    for step, (start, duration, _), (size, constant) in zip(steps, EDGES, RESPONSES):
        assert step.start == pytest.approx(start, abs=2e-11)
        assert step.duration == pytest.approx(duration, rel=0.01)
        # 1 mV of load regulation lies between the level before the edge and the one after
        assert step.deviation == pytest.approx(size + 0.001, abs=1e-6)
        assert step.settle == pytest.approx(constant * math.log(size / 0.002), abs=6e-9)


def test_load_steps_sign_of_the_deviation():
    time, vreg, program = step_run(RESPONSES)
    mirrored = 2 * 1.3915 - vreg
    steps = figures.load_steps(time, mirrored, program)
    assert steps[0].deviation < 0 and steps[1].deviation < 0


def test_load_steps_that_never_settle():
    time, vreg, program = step_run(RESPONSES[:3] + [(0.120, 20e-6)])
    last = figures.load_steps(time, vreg, program)[-1]
    assert last.settle == pytest.approx(42e-6 - 32e-6 + 1e-6, abs=1e-9)


def test_load_steps_need_a_step_and_steady_levels():
    time, vreg, program = step_run(RESPONSES)
    with pytest.raises(MeasureError):
        figures.load_steps(time, vreg, np.full_like(time, 1e-4))
    with pytest.raises(MeasureError):
        figures.load_steps(time[time > 1.5e-6], vreg[time > 1.5e-6], program[time > 1.5e-6])
    with pytest.raises(MeasureError):
        figures.load_steps(time, vreg[:-1], program)
    with pytest.raises(MeasureError):
        figures.load_steps(time[::-1], vreg, program)


def test_level_before():
    time = np.linspace(0, 3e-6, 3001)
    signal = np.where(time < 2e-6, 1.0, 2.0)
    assert figures.level_before(time, signal, 2e-6, 1e-6) == pytest.approx(1.0)
    assert figures.level_before(time, signal, 3e-6, 0.5e-6) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        figures.level_before(time, signal, 0.5e-6, 1e-6)


@pytest.mark.parametrize("step", [0.02, -0.02])
def test_settle_after_an_exponential_step(step):
    # from a step of 20 mV with tau = 100 ns, the 1 mV band is reached at tau ln 20
    time = np.linspace(0, 3e-6, 30001)
    signal = 1.4 + np.where(time < 1e-6, 0.0, step * np.exp(-(time - 1e-6) / 100e-9))
    settle, excursion = figures.settle_after(time, signal, 1e-6, 1e-3)
    assert settle == pytest.approx(100e-9 * math.log(20), rel=0.01)
    assert excursion == pytest.approx(abs(step), rel=0.01)


def test_settle_after_refuses_a_run_that_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        figures.settle_after(time, 1.4 + 0.01 * np.sin(2 * np.pi * 20e6 * time), 0.1e-6, 1e-3)


def test_settle_after_refuses_a_start_outside_the_run():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(MeasureError):
        figures.settle_after(time, np.ones_like(time), 2e-6, 1e-3)


# disturbance within a clock period

PERIOD = 4e-9


def kicked_run(kicks, drift_per_period=200e-6, start=0.0):
    """Clock at 250 MHz and an idle level at 0.6 V with a straight drift, kicked up by a
    square pulse of kicks[k] from 0.2 to 1.2 ns after the k-th rising edge. The time grid
    is coarse between edges and fine around them, as a simulator steps."""
    count = len(kicks)
    coarse = np.arange(start, start + (count + 1) * PERIOD, 20e-12)
    fine = [np.arange(edge - 0.1e-9, edge + 1.4e-9, 1e-12) for edge in start + 1e-9 + PERIOD * np.arange(count + 1)]
    time = np.unique(np.round(np.concatenate([coarse] + fine), 15))
    phase = np.mod(time - start - 1e-9, PERIOD)
    clock = np.interp(phase, [0, 50e-12, 2e-9, 2.05e-9, PERIOD], [0, 1.8, 1.8, 0, 0])
    index = np.clip(((time - start - 1e-9) // PERIOD).astype(int), 0, count - 1)
    kick = np.where((time >= start + 1e-9) & (phase >= 0.2e-9) & (phase < 1.2e-9), np.asarray(kicks)[index], 0.0)
    out = 0.6 + drift_per_period * (time - start) / PERIOD + kick
    return time, out, clock


def test_disturbance_of_a_square_kick_with_drift():
    time, out, clock = kicked_run([100e-6] * 30)
    disturbance, drift, periods = figures.period_disturbance(time, out, clock)
    assert disturbance == pytest.approx(100e-6, rel=0.03)
    assert drift == pytest.approx(200e-6 * 30, rel=0.01)
    assert periods == 30


def test_disturbance_scales_with_the_kick_and_is_gone_without_it():
    time, out, clock = kicked_run([200e-6] * 30)
    assert figures.period_disturbance(time, out, clock)[0] == pytest.approx(200e-6, rel=0.03)
    time, out, clock = kicked_run([0.0] * 30)
    assert figures.period_disturbance(time, out, clock)[0] < 3e-6


def test_disturbance_without_drift_removal_would_read_high():
    # the drift alone moves out by twice the kick in one period, which the figure must not count
    time, out, clock = kicked_run([100e-6] * 30, drift_per_period=-200e-6, start=0.3e-6)
    disturbance, drift, _ = figures.period_disturbance(time, out, clock)
    assert disturbance == pytest.approx(100e-6, rel=0.03)
    assert drift < 0


@pytest.mark.parametrize("order", [(300e-6, 150e-6), (150e-6, 300e-6)])
def test_disturbance_takes_the_worst_period_in_both_orders(order):
    kicks = [100e-6] * 30
    kicks[5], kicks[20] = order
    time, out, clock = kicked_run(kicks)
    assert figures.period_disturbance(time, out, clock)[0] == pytest.approx(300e-6, rel=0.03)


def test_disturbance_needs_enough_periods():
    time, out, clock = kicked_run([100e-6] * 8)
    with pytest.raises(MeasureError):
        figures.period_disturbance(time, out, clock)
    assert figures.period_disturbance(time, out, clock, min_periods=5)[2] == 8


def test_disturbance_needs_a_toggling_clock():
    time, out, clock = kicked_run([100e-6] * 30)
    with pytest.raises(MeasureError):
        figures.period_disturbance(time, out, np.zeros_like(time))
    with pytest.raises(MeasureError):
        figures.period_disturbance(time, out, np.full_like(time, 1.8))
    with pytest.raises(MeasureError):
        figures.period_disturbance(time, out[:-1], clock)
    with pytest.raises(MeasureError):
        figures.period_disturbance(time[::-1], out, clock)
