"""Figures of the flow run from its timing, DRC and routing reports."""

import subprocess
import sys

import pytest

from meas import flow
from meas.figures import MeasureError

ROOT = __file__.rsplit("/tests/", 1)[0]

DRC_TWO = """violation type: Short
	srcs: net:prbs\\[5\\] net:net33
	bbox = (18.1000, 42.2600) - (18.2400, 42.4000) on Layer met1
violation type: Metal Spacing
	srcs: net:clknet_0_clk
	bbox = (34.3400, 33.5600) - (34.4300, 33.5900) on Layer met2
"""

ROUTE_LOG = """[INFO DRT-0198] Complete detail routing.
[INFO ANT-0002] Found 4 net violations.
[INFO ANT-0001] Found 5 pin violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 3 pin violations.
"""


def sta_report(folder, corner, setup, hold):
    path = folder / f"sta_{corner}.txt"
    path.write_text(f"corner {corner}\nsetup_slack {setup}\nhold_slack {hold}\n")
    return str(path)


def run(folder, timing, drc=DRC_TWO, route_log=ROUTE_LOG):
    paths = {}
    for name, text in (("drc.rpt", drc), ("5_2_route.log", route_log)):
        paths[name] = folder / name
        if text is not None:
            paths[name].write_text(text)
    return subprocess.run([sys.executable, "-m", "meas.flow", "--drc", str(paths["drc.rpt"]),
                           "--route-log", str(paths["5_2_route.log"]), *timing],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_known_answer(tmp_path):
    timing = [sta_report(tmp_path, "slow", "0.1619", "0.1981"),
              sta_report(tmp_path, "fast", "0.4659", "0.0610")]
    result = run(tmp_path, timing)
    assert result.returncode == 0
    assert figures(result) == {"setup_slack_ns": "0.1619", "hold_slack_ns": "0.0610", "violations": "5"}


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_worst_in_either_order(order):
    corners = {"a": ("slow", -0.25, 0.30), "b": ("fast", 0.40, -0.05)}
    assert flow.worst_slacks([corners[name] for name in order]) == (-0.25, -0.05)


def test_clean_reports_count_zero(tmp_path):
    timing = [sta_report(tmp_path, "slow", "0.1", "0.2")]
    result = run(tmp_path, timing, drc="", route_log="[INFO ANT-0002] Found 0 net violations.\n")
    assert result.returncode == 0
    assert figures(result)["violations"] == "0"


@pytest.mark.parametrize("setup", ["nan", "-1e+30", "1e30", "0.1x", ""])
def test_unreadable_slack_fails(tmp_path, setup):
    timing = [sta_report(tmp_path, "slow", setup, "0.2")]
    result = run(tmp_path, timing)
    assert result.returncode == 1
    assert result.stdout == ""


def test_missing_timing_report_fails(tmp_path):
    timing = [sta_report(tmp_path, "slow", "0.1", "0.2"), str(tmp_path / "sta_fast.txt")]
    result = run(tmp_path, timing)
    assert result.returncode == 1
    assert result.stdout == ""


@pytest.mark.parametrize("drc, route_log", [
    (None, ROUTE_LOG),
    (DRC_TWO, None),
    ("garbled\n", ROUTE_LOG),
    (DRC_TWO, "[INFO DRT-0198] Complete detail routing.\n"),
])
def test_missing_or_garbled_route_reports_fail(tmp_path, drc, route_log):
    timing = [sta_report(tmp_path, "slow", "0.1", "0.2")]
    result = run(tmp_path, timing, drc=drc, route_log=route_log)
    assert result.returncode == 1
    assert result.stdout == ""


def test_report_without_hold_fails(tmp_path):
    path = tmp_path / "sta_slow.txt"
    path.write_text("corner slow\nsetup_slack 0.1\n")
    with pytest.raises(MeasureError):
        flow.corner_slacks(str(path))


def test_corner_timed_twice_fails():
    with pytest.raises(MeasureError):
        flow.worst_slacks([("slow", 0.1, 0.2), ("slow", 0.3, 0.4)])
