"""The post-processing command fails on missing or garbled inputs."""

import subprocess
import sys

import numpy as np
import pytest

from tests.test_figures import RESPONSES, kicked_run, step_run

ROOT = __file__.rsplit("/tests/", 1)[0]


def run(bench, folder):
    return subprocess.run([sys.executable, "-m", "meas.post", bench], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_unknown_bench_is_refused(tmp_path):
    assert run("nobench", tmp_path).returncode == 2


@pytest.mark.parametrize("bench", ["ac", "noise", "psr", "tia_loop", "ldo_loop", "ldo_start",
                                   "injector", "prbs", "decision", "glitch", "ldo_step", "power", "test_entry",
                                   "test_exit", "in_use"])
def test_missing_curves_fail(bench, tmp_path):
    result = run(bench, tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_ac_prints_its_figures(tmp_path):
    freq = np.logspace(5, 10, 201)
    zt = 1500 / (1 + 1j * freq / 300e6)
    rows = "\n".join(f"{f:.9e} {z.real:.9e} {z.imag:.9e}" for f, z in zip(freq, zt))
    (tmp_path / "ac_zt.txt").write_text("frequency zt zt\n" + rows + "\n")
    result = run("ac", tmp_path)
    assert result.returncode == 0
    values = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(values["zt_dbohm"]) == pytest.approx(63.52, abs=0.02)
    assert float(values["bw_mhz"]) == pytest.approx(300, rel=0.01)


def test_injector_refuses_a_rising_output(tmp_path):
    (tmp_path / "injector_pd.txt").write_text("i v(out)\n0 0.70\n6e-5 0.60\n")
    (tmp_path / "injector_code.txt").write_text("v v(out)\n0 0.60\n1.8 0.70\n")
    assert run("injector", tmp_path).returncode == 1


def values_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def write_step_run(folder, time, vreg, program):
    load = program * 1.02
    rows = "\n".join(f"{t:.9e} {v:.9e} {p:.9e} {l:.9e}" for t, v, p, l in zip(time, vreg, program, load))
    (folder / "ldo_step.txt").write_text("time vreg program load\n" + rows + "\n")


def test_ldo_step_prints_each_edge_rate(tmp_path):
    write_step_run(tmp_path, *step_run(RESPONSES))
    values = values_of(run("ldo_step", tmp_path))
    assert values["under_100n_mv"] == pytest.approx(81.0, abs=0.01)
    assert values["over_100n_mv"] == pytest.approx(51.0, abs=0.01)
    assert values["under_1n_mv"] == pytest.approx(151.0, abs=0.01)
    assert values["over_1n_mv"] == pytest.approx(121.0, abs=0.01)
    assert values["settle_rise_100n_us"] == pytest.approx(0.2 * np.log(40), abs=0.01)
    assert values["settle_fall_100n_us"] == pytest.approx(0.3 * np.log(25), abs=0.01)
    assert values["settle_100n_us"] == values["settle_fall_100n_us"]
    assert values["settle_1n_us"] == values["settle_fall_1n_us"] == pytest.approx(0.4 * np.log(60), abs=0.01)
    assert values["load_light_ma"] == pytest.approx(0.102, rel=1e-3)
    assert values["load_heavy_ma"] == pytest.approx(5.1, rel=1e-3)


def test_ldo_step_worst_settling_in_both_orders(tmp_path):
    slow_rise = [(0.080, 600e-9), (0.050, 300e-9), (0.150, 100e-9), (0.120, 400e-9)]
    write_step_run(tmp_path, *step_run(slow_rise))
    values = values_of(run("ldo_step", tmp_path))
    assert values["settle_100n_us"] == values["settle_rise_100n_us"] == pytest.approx(0.6 * np.log(40), abs=0.01)


def test_ldo_step_refuses_fast_edges_first(tmp_path):
    time, vreg, program = step_run(RESPONSES)
    swapped = np.interp(time, [0, 2e-6, 2.001e-6, 12e-6, 12.001e-6, 22e-6, 22.1e-6, 32e-6, 32.1e-6, 42e-6],
                        [1e-4, 1e-4, 5e-3, 5e-3, 1e-4, 1e-4, 5e-3, 5e-3, 1e-4, 1e-4])
    write_step_run(tmp_path, time, vreg, swapped)
    result = run("ldo_step", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def loop_file(folder, name, gain, pole_hz, second_hz, third_hz=1e12):
    # ideal break: a voltage driver into a high input impedance returns the loop gain itself
    freq = np.logspace(2, 9, 141)
    loop = gain / ((1 + 1j * freq / pole_hz) * (1 + 1j * freq / second_hz) * (1 + 1j * freq / third_hz))
    z_out, z_in = 1e-3, 1e9
    va = -(loop + z_out / z_in)
    node = 1 / (1 / z_in + (1 + loop) / z_out)
    ia = node * (1 + loop) / z_out
    columns = [freq, va.real, va.imag, np.ones_like(freq), np.zeros_like(freq), ia.real, ia.imag]
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns))
    (folder / name).write_text("frequency va va vb vb ia ia\n" + rows + "\n")


# every fast loop has a third pole, so its phase passes -180 degrees inside the sweep
LOOPS = {
    "ldo_fast_light.txt": ("light", 100, 1e4, 3e7, 1e8),
    "ldo_fast_heavy.txt": ("heavy", 1000, 1e3, 2e7, 2e8),
    "ldo_fast_8ma.txt": ("8ma", 300, 1e4, 2e6, 5e7),
    "ldo_fast_channel.txt": ("channel", 300, 1e4, 3e6, 1e7),
}


def gain_margin_of(gain, poles):
    freq = np.logspace(2, 10, 800001)
    loop = gain / np.prod([1 + 1j * freq / pole for pole in poles], axis=0)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    index = np.nonzero(phase < -180)[0][0]
    return -20 * np.log10(abs(loop[index]))


@pytest.mark.parametrize("slow_order", [(2e6, 4e6), (4e6, 2e6)])
def test_ldo_loop_prints_each_margin_from_its_own_run(tmp_path, slow_order):
    for name, (_, gain, pole_hz, second_hz, third_hz) in LOOPS.items():
        loop_file(tmp_path, name, gain, pole_hz, second_hz, third_hz)
    loop_file(tmp_path, "ldo_slow_light.txt", 30, 1e4, slow_order[0])
    loop_file(tmp_path, "ldo_slow_heavy.txt", 30, 1e4, slow_order[1])
    values = values_of(run("ldo_loop", tmp_path))

    for name, gain, pole_hz, second_hz, third_hz in LOOPS.values():
        poles = (pole_hz, second_hz, third_hz)
        assert values[f"t0_{name}"] == pytest.approx(gain / abs(np.prod([1 + 1j * 100 / pole for pole in poles])), rel=1e-4)
        unity = values[f"ugf_{name}_mhz"] * 1e6
        expected = 180 - np.degrees(sum(np.arctan(unity / pole) for pole in poles))
        assert values[f"pm_{name}_deg"] == pytest.approx(expected, abs=0.5)
        assert values[f"gm_{name}_db"] == pytest.approx(gain_margin_of(gain, poles), abs=0.2)
    assert values["pm_8ma_deg"] < 60 < values["pm_light_deg"]
    margins = {name: values[f"gm_{name}_db"] for name in ("light", "heavy", "8ma")}
    assert values["gm_db"] == min(margins.values())
    assert values["gm_channel_db"] < values["gm_db"]

    worse = "light" if slow_order[0] < slow_order[1] else "heavy"
    unity = values[f"ugf_slow_{worse}_mhz"] * 1e6
    assert values["pm_slow_deg"] == values[f"pm_slow_{worse}_deg"]
    assert values["pm_slow_deg"] == pytest.approx(180 - np.degrees(np.arctan(unity / 1e4) + np.arctan(unity / 2e6)), abs=0.5)


def prbs_run(folder, clock_runs, errors, done, one_margin=0.03, zero_margin=0.03):
    """A short PRBS record whose self-test outputs hold a count at the end."""
    vdd = 1.8
    time = np.linspace(0, 40e-9, 4001)
    clock = vdd * ((time % 4e-9) > 2e-9) if clock_runs else np.zeros_like(time)
    sent = vdd * ((time // 4e-9) % 2)
    out = 0.6 - 0.05 * sent / vdd
    difference = np.where(sent > 0, one_margin, -zero_margin)
    dout = sent.copy()
    columns = {"time": time, "v(vdd)": np.full_like(time, vdd), "v(clk_cmp)": clock, "sent": sent,
               "difference": difference, "v(out)": out, "v(dout)": dout, "v(done)": np.full_like(time, vdd * done)}
    for index in range(8):
        columns[f"v(errors{index})"] = np.full_like(time, vdd * ((errors >> index) & 1))
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(*columns.values()))
    (folder / "prbs.txt").write_text(" ".join(columns) + "\n" + rows + "\n")


def test_prbs_with_a_stopped_comparator_clock_keeps_the_self_test_count(tmp_path):
    prbs_run(tmp_path, clock_runs=False, errors=64, done=1)
    values = values_of(run("prbs", tmp_path))
    assert values["errors"] == 64
    assert values["decisions"] == 0


def test_prbs_counts_decisions_of_a_running_clock(tmp_path):
    prbs_run(tmp_path, clock_runs=True, errors=0, done=1)
    values = values_of(run("prbs", tmp_path))
    assert values["errors"] == 0
    assert values["decisions"] == 5
    assert values["worst_one_mv"] == pytest.approx(30)


@pytest.mark.parametrize("one_margin, zero_margin, offset", [(0.04, 0.02, 10.0), (0.02, 0.04, -10.0)])
def test_prbs_threshold_offset_points_toward_the_idle_level(tmp_path, one_margin, zero_margin, offset):
    prbs_run(tmp_path, clock_runs=True, errors=0, done=1, one_margin=one_margin, zero_margin=zero_margin)
    values = values_of(run("prbs", tmp_path))
    assert values["threshold_offset_mv"] == pytest.approx(offset)


def test_entry_settling_takes_the_slower_of_vreg_and_ref(tmp_path):
    # vreg dips 20 mV with tau = 100 ns, ref rises 30 mV with tau = 200 ns, from test at 1 us
    time = np.linspace(0, 4e-6, 8001)
    after = np.maximum(time - 1e-6, 0)
    test = np.where(time < 1e-6, 0.0, 1.8)
    vreg = 1.4 - np.where(time < 1e-6, 0.0, 0.02 * np.exp(-after / 100e-9))
    ref = 0.6 - np.where(time < 1e-6, 0.03, 0.03 * np.exp(-after / 200e-9))
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in zip(time, test, vreg, ref))
    (tmp_path / "test_entry.txt").write_text("time test vreg v(ref)\n" + rows + "\n")
    values = values_of(run("test_entry", tmp_path))
    assert values["vreg_step_mv"] == pytest.approx(20, rel=0.01)
    assert values["vreg_settle_us"] == pytest.approx(0.1 * np.log(10), rel=0.02)
    assert values["ref_settle_us"] == pytest.approx(0.2 * np.log(30), rel=0.02)
    assert values["settle_us"] == values["ref_settle_us"]


def test_decision_screened_out_at_dc_prints_no_transient(tmp_path):
    (tmp_path / "screened.txt").write_text("screened out at DC\n")
    values = values_of(run("decision", tmp_path))
    assert values == {"transient": 0}


def test_ldo_loop_without_a_phase_crossover_keeps_its_phase_margins(tmp_path):
    for name, (_, gain, pole_hz, second_hz, third_hz) in LOOPS.items():
        loop_file(tmp_path, name, gain, pole_hz, second_hz, third_hz)
    loop_file(tmp_path, "ldo_fast_heavy.txt", 1000, 1e3, 2e7)
    loop_file(tmp_path, "ldo_slow_light.txt", 30, 1e4, 2e6)
    loop_file(tmp_path, "ldo_slow_heavy.txt", 30, 1e4, 4e6)
    result = run("ldo_loop", tmp_path)
    values = values_of(result)
    assert "pm_heavy_deg" in values and "gm_light_db" in values
    assert "gm_heavy_db" not in values and "gm_db" not in values
    assert "gm_heavy_db not measured" in result.stderr


def write_columns(path, columns):
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in zip(*columns.values()))
    path.write_text(" ".join(columns) + "\n" + rows + "\n")


def exit_run(folder, test_from=1.8, test_to=0.0):
    # vreg rises 40 mV with tau = 200 ns and out 15 mV with tau = 300 ns, from test at 0.2 us
    time = np.linspace(0, 5e-6, 10001)
    after = np.maximum(time - 0.2e-6, 0)
    step = time >= 0.2e-6
    test = np.where(step, test_to, test_from)
    vreg = 1.393 + np.where(step, 0.04 * np.exp(-after / 200e-9), 0.0)
    out = 0.673 + np.where(step, 0.015 * np.exp(-after / 300e-9), 0.0)
    write_columns(folder / "test_exit.txt", {"time": time, "test": test, "vreg": vreg, "v(out)": out})


def test_exit_settling_takes_the_slower_of_vreg_and_out(tmp_path):
    exit_run(tmp_path)
    values = values_of(run("test_exit", tmp_path))
    assert values["vreg_step_mv"] == pytest.approx(40, rel=0.01)
    assert values["out_step_mv"] == pytest.approx(15, rel=0.01)
    assert values["vreg_settle_us"] == pytest.approx(0.2 * np.log(20), rel=0.02)
    assert values["out_settle_us"] == pytest.approx(0.3 * np.log(15), rel=0.02)
    assert values["settle_us"] == values["out_settle_us"]


def test_exit_refuses_a_rising_test(tmp_path):
    exit_run(tmp_path, test_from=0.0, test_to=1.8)
    result = run("test_exit", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_exit_refuses_a_missing_column(tmp_path):
    exit_run(tmp_path)
    text = (tmp_path / "test_exit.txt").read_text().replace("v(out)", "v(ref)")
    (tmp_path / "test_exit.txt").write_text(text)
    assert run("test_exit", tmp_path).returncode == 1


def in_use_run(folder, kicks, held=0, clock_runs=True):
    time, out, clock = kicked_run(kicks)
    write_columns(folder / "in_use.txt", {
        "time": time, "v(clk_cmp)": clock if clock_runs else np.zeros_like(time), "v(out)": out,
        "v(mark)": clock, "v(held)": np.full_like(time, held)})


def test_in_use_prints_the_kick_in_microvolts(tmp_path):
    in_use_run(tmp_path, [2e-3] * 30)
    values = values_of(run("in_use", tmp_path))
    assert values["disturbance_uvpp"] == pytest.approx(2000, rel=0.03)
    assert values["periods"] == 30
    assert "floor_uvpp" not in values


def test_in_use_held_clock_prints_the_floor_under_its_own_name(tmp_path):
    in_use_run(tmp_path, [5e-6] * 30, held=1, clock_runs=False)
    values = values_of(run("in_use", tmp_path))
    assert values["floor_uvpp"] == pytest.approx(5, rel=0.03)
    assert "disturbance_uvpp" not in values


@pytest.mark.parametrize("held, clock_runs", [(0, False), (1, True), (0.5, True)])
def test_in_use_refuses_a_clock_that_disagrees_with_the_run(tmp_path, held, clock_runs):
    in_use_run(tmp_path, [2e-3] * 30, held=held, clock_runs=clock_runs)
    result = run("in_use", tmp_path)
    assert result.returncode == 1
    assert result.stdout == ""


def test_in_use_refuses_a_short_window_or_a_missing_column(tmp_path):
    in_use_run(tmp_path, [2e-3] * 5)
    assert run("in_use", tmp_path).returncode == 1
    in_use_run(tmp_path, [2e-3] * 30)
    text = (tmp_path / "in_use.txt").read_text().replace("v(out)", "v(ref)")
    (tmp_path / "in_use.txt").write_text(text)
    assert run("in_use", tmp_path).returncode == 1
