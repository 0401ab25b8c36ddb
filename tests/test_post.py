"""The post-processing command fails on missing or garbled inputs."""

import subprocess
import sys

import numpy as np
import pytest

ROOT = __file__.rsplit("/tests/", 1)[0]


def run(bench, folder):
    return subprocess.run([sys.executable, "-m", "meas.post", bench], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
                          capture_output=True, text=True)


def test_unknown_bench_is_refused(tmp_path):
    assert run("nobench", tmp_path).returncode == 2


@pytest.mark.parametrize("bench", ["ac", "noise", "psr", "tia_loop", "ldo_loop", "ldo_start",
                                   "injector", "prbs", "decision", "glitch", "power"])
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
