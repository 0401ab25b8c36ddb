import os

import pytest

from meas import records
from meas.figures import MeasureError


def write_run(folder, bench, run, run_log="", post_log=None):
    path = os.path.join(folder, "spec", bench, run)
    os.makedirs(path)
    with open(os.path.join(path, "run.log"), "w") as handle:
        handle.write(run_log)
    if post_log is not None:
        with open(os.path.join(path, "post.log"), "w") as handle:
            handle.write(post_log)


def test_figures_from_both_logs(tmp_path):
    write_run(tmp_path, "decision", "tt_sample_1", "Doing analysis\nvth = 0.42\n", "errors = 0\nmargin_mv = 31.5\n")
    runs = records.bench_runs(tmp_path)
    assert runs == {"decision": {"tt_sample_1": {"vth": 0.42, "errors": 0.0, "margin_mv": 31.5}}}


def test_statistics_known_answer():
    worst, mean, sigma = records.margin_statistics([10.0, 20.0, 30.0])
    assert worst == 10.0
    assert mean == pytest.approx(20.0)
    assert sigma == pytest.approx(10.0)


def test_worst_in_both_orders():
    assert records.margin_statistics([5.0, 40.0])[0] == 5.0
    assert records.margin_statistics([40.0, 5.0])[0] == 5.0


def screen_runs(folder, corner, eyes, offsets):
    for number, (eye, offset) in enumerate(zip(eyes, offsets), start=1):
        write_run(folder, "decision", f"{corner}_sample_{number}",
                  f"offset_mv = {offset}\neye_min_mv = {eye}\n", "transient = 0\n")


def nominal_run(folder, corner, eye_min):
    write_run(folder, "decision", corner, f"eye_min_mv = {eye_min}\neye_one_mv = 52\neye_zero_mv = 48\n",
              "errors = 0\nworst_one_mv = 50\nworst_zero_mv = 40\n")


def test_screen_level_known_answer(tmp_path):
    nominal_run(tmp_path, "slow", 40)
    nominal_run(tmp_path, "tt", 60)
    assert records.screen_level(tmp_path, "slow", 0.75) == pytest.approx(30)
    assert records.screen_level(tmp_path, "tt", 0.5) == pytest.approx(30)


def test_screen_level_needs_the_nominal_eye_and_a_fraction(tmp_path):
    write_run(tmp_path, "decision", "slow", "offset_mv = 1\n")
    with pytest.raises(MeasureError):
        records.screen_level(tmp_path, "slow", 0.75)
    nominal_run(tmp_path, "tt", 60)
    for fraction in (0, 1.5, -0.5):
        with pytest.raises(MeasureError):
            records.screen_level(tmp_path, "tt", fraction)
    with pytest.raises(MeasureError):
        records.screen_level(tmp_path, "fast", 0.75)


def test_screen_report_known_answer(tmp_path):
    screen_runs(tmp_path / "screen", "slow", [40, 30, 50], [-5, 5, 15])
    write_run(tmp_path / "worst", "decision", "slow_sample_2", "eye_min_mv = 30\n",
              "transient = 1\nerrors = 0\nmargin_mv = 27.5\n")
    write_run(tmp_path / "worst", "decision", "slow_sample_1", "eye_min_mv = 40\n", "transient = 0\n")
    write_run(tmp_path / "nominal", "decision", "slow", "eye_one_mv = 52\neye_zero_mv = 48\n",
              "errors = 0\nworst_one_mv = 50\nworst_zero_mv = 40\n")
    report = records.screen_report(tmp_path / "screen", tmp_path / "worst", tmp_path / "nominal", "slow", count=1)
    assert "offset_mean_mv = 5.00" in report
    assert "offset_sigma_mv = 10.00" in report
    assert "nominal_eye_half_mv = 40.00" in report
    assert "nominal_transient_loss_mv = 8.00" in report
    assert "eye_half_over_sigma = 4.00" in report
    assert "transient_samples = 1" in report
    assert "sample 2: dc eye 30.00 mV, errors 0, margin 27.50 mV" in report


def test_screen_report_needs_a_transient(tmp_path):
    screen_runs(tmp_path / "screen", "slow", [40, 30], [1, 2])
    screen_runs(tmp_path / "worst", "slow", [40, 30], [1, 2])
    write_run(tmp_path / "nominal", "decision", "slow", "eye_one_mv = 52\neye_zero_mv = 48\n",
              "errors = 0\nworst_one_mv = 50\nworst_zero_mv = 40\n")
    with pytest.raises(MeasureError):
        records.screen_report(tmp_path / "screen", tmp_path / "worst", tmp_path / "nominal", "slow")


def test_screen_report_needs_the_worst_samples_run(tmp_path):
    # the worst DC sample must have run its transient, whichever order the samples come in
    for name, eyes in (("a", [40, 30, 50]), ("b", [30, 50, 40])):
        folder = tmp_path / name
        screen_runs(folder / "screen", "slow", eyes, [1, 2, 3])
        nominal_run(folder / "nominal", "slow", 45)
        best = eyes.index(max(eyes)) + 1
        write_run(folder / "worst", "decision", f"slow_sample_{best}", f"eye_min_mv = {max(eyes)}\n",
                  "transient = 1\nerrors = 0\nmargin_mv = 40\n")
        with pytest.raises(MeasureError):
            records.screen_report(folder / "screen", folder / "worst", folder / "nominal", "slow", count=1)
        worst = eyes.index(min(eyes)) + 1
        write_run(folder / "worst", "decision", f"slow_sample_{worst}", f"eye_min_mv = {min(eyes)}\n",
                  "transient = 1\nerrors = 0\nmargin_mv = 25\n")
        report = records.screen_report(folder / "screen", folder / "worst", folder / "nominal", "slow", count=1)
        assert "transient_samples = 2" in report


def test_missing_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        records.bench_runs(tmp_path / "nothing")
    os.makedirs(tmp_path / "spec" / "decision" / "tt_sample_1")
    with pytest.raises(MeasureError):
        records.bench_runs(tmp_path)


def test_crossings_report_needs_verdicts(tmp_path):
    write_run(tmp_path / "ss_cold", "ac", "slow_lowrc", post_log="zt_dbohm = 63.3\n")
    (tmp_path / "ss_cold.command").write_text("signoff sim x ac --corner slow_lowrc\n")
    with pytest.raises(MeasureError):
        records.crossings_report(tmp_path)
    (tmp_path / "ss_cold.log").write_text("ac slow_lowrc: zt_dbohm=63.3\nrow transimpedance, met on the schematic: 63.3 dBOhm\n")
    report = records.crossings_report(tmp_path)
    assert "- row transimpedance, met on the schematic: 63.3 dBOhm" in report
    assert "zt_dbohm = 63.3" in report
