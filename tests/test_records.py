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


def test_mismatch_report_counts_failures(tmp_path):
    write_run(tmp_path, "decision", "tt_sample_1", post_log="errors = 0\nmargin_mv = 40\n")
    write_run(tmp_path, "decision", "tt_sample_2", post_log="errors = 2\nmargin_mv = -3\n")
    report = records.mismatch_report(tmp_path)
    assert "failing_samples = 1" in report
    assert "worst_margin_mv = -3.00" in report
    assert "failing: tt_sample_2" in report


def test_missing_margin_fails(tmp_path):
    write_run(tmp_path, "decision", "tt_sample_1", post_log="errors = 0\nmargin_mv = 40\n")
    write_run(tmp_path, "decision", "tt_sample_2", post_log="errors = 0\n")
    with pytest.raises(MeasureError):
        records.mismatch_report(tmp_path)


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
