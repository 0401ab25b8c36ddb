"""Datasheet tables from a run's values.csv."""

import os

import numpy as np
import pytest

from meas import datasheet
from meas.figures import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases", "datasheet")
CONFIG = os.path.join(CASES, "signoff", "channel.toml")


def config():
    return datasheet.read_config(CONFIG)


def values(name="values.csv"):
    return datasheet.read_values(os.path.join(CASES, name), config().rows)


def row(name):
    return next(entry for entry in config().rows if entry.name == name)


# configuration

def test_config_rows_and_corners():
    loaded = config()
    assert loaded.corners == ["tt", "slow", "fast"]
    assert [entry.name for entry in loaded.rows][0] == "transimpedance"
    assert loaded.rows[-1].name == "ldo_fast_gain_light" and loaded.rows[-1].own
    assert not row("transimpedance").own
    assert row("ripple_10m").stretch


# min, typical and max

@pytest.mark.parametrize("name", ["values.csv", "values_reversed.csv"])
def test_min_typ_max_over_corners(name):
    least, typical, greatest, worst = datasheet.summarize(row("transimpedance"), values(name)["transimpedance"])
    assert (least, typical, greatest) == (62.1, 63.9, 65.2)
    assert worst == ("slow", 62.1)


@pytest.mark.parametrize("name", ["values.csv", "values_reversed.csv"])
def test_worst_follows_the_limit(name):
    # ripple_100k has a min, so its worst is its least value, at fast
    assert datasheet.summarize(row("ripple_100k"), values(name)["ripple_100k"])[3] == ("fast vdd=1.62", 38.2)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_in_both_orders(order):
    measured = [("tt sample 1", 0.1), ("tt sample 2", 0.3), ("tt sample 3", 0.2)][::order]
    least, typical, greatest, worst = datasheet.summarize(row("injector_error_mismatch"), measured)
    assert (least, typical, greatest) == (0.1, None, 0.3)
    assert worst == ("tt sample 2", 0.3)
    text = datasheet.run_text("signoff run x.toml", measured, worst)
    assert text == "signoff run x.toml, corner tt, 3 mismatch samples, worst sample 2"


@pytest.mark.parametrize("order", [1, -1])
def test_worst_sample_of_a_min_row(order):
    measured = [("tt sample 4", 31.0), ("tt sample 5", 12.0)][::order]
    assert datasheet.summarize(row("transimpedance"), measured)[3] == ("tt sample 5", 12.0)


def test_single_corner_stands_on_the_limit_side():
    assert datasheet.summarize(row("noise"), [("slow temp=70", 5.95)])[:3] == (None, None, 5.95)
    assert datasheet.summarize(row("transimpedance"), [("slow", 61.0)])[:3] == (61.0, None, None)
    assert datasheet.summarize(row("transimpedance"), [("tt", 63.0)])[:3] == (None, 63.0, None)


# netlist of each bench

def test_source_mapping():
    assert datasheet.source(row("transimpedance")) == "extracted"
    assert datasheet.source(row("ldo_fast_gain_light")) == "schematic"
    assert datasheet.source(row("model_agreement")) == "model"
    assert datasheet.source(row("transimpedance")._replace(bench="logic")) == "RTL"
    assert datasheet.source(row("transimpedance")._replace(bench="flow")) == "routed netlist"
    with pytest.raises(MeasureError):
        datasheet.source(row("transimpedance")._replace(bench="nobench"))


# the table

def test_table_keeps_every_row():
    table = datasheet.electrical_table(config(), values(), "signoff run signoff/channel.toml").splitlines()
    assert len(table) == 2 + len(config().rows)
    by_name = {line.split(" | ")[0].lstrip("| "): line.split(" | ") for line in table[2:]}
    assert by_name["Transimpedance"][1:8] == ["62.1", "63.9", "65.2", "at least 60", "dBOhm", "met", "extracted"]
    assert by_name["Input noise"][1:4] == ["", "", "5.95"]
    assert "corner slow at 70 C" in by_name["Input noise"][8]
    assert by_name["Model against transistors"][2] == "not measured"
    assert by_name["Model against transistors"][6] == "not measured"
    assert by_name["Ripple rejection at 10 MHz"][4:7] == ["at least 20 (stretch)", "dB", "missed"]
    assert by_name["LDO fast-loop gain"][4] == "at least 10 (own row)"
    assert "corners tt slow fast at 1.62 V" in by_name["Ripple rejection at 100 kHz"][8]


def test_run_folder_names():
    assert datasheet.run_folder("slow temp=70") == "slow_temp_70"
    assert datasheet.run_folder("tt vdd=1.62") == "tt_vdd_1.62"
    assert datasheet.run_folder("tt sample 3") == "tt_sample_3"


# missing or garbled inputs

@pytest.mark.parametrize("name", ["values_absent.csv", "values_empty.csv", "values_garbled_header.csv",
                                  "values_garbled_number.csv", "values_garbled_fields.csv",
                                  "values_unknown_row.csv", "values_wrong_unit.csv", "values_nan.csv"])
def test_bad_values_fail(name):
    with pytest.raises(MeasureError):
        values(name)


def test_main_writes_nothing_from_a_garbled_run(tmp_path, capsys):
    run = tmp_path / "run"
    (run / "spec").mkdir(parents=True)
    (run / "spec" / "values.csv").write_text(open(os.path.join(CASES, "values_garbled_number.csv")).read())
    out = tmp_path / "doc" / "datasheet.md"
    status = datasheet.main(["datasheet", "--config", CONFIG, "--run", str(run), "--template",
                             os.path.join(CASES, "template.md"), "--out", str(out),
                             "--plots", str(tmp_path / "doc" / "datasheet")])
    assert status == 1
    assert "6x.1" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(MeasureError):
        datasheet.build(CONFIG, str(tmp_path / "absent"), str(tmp_path / "steps"),
                        os.path.join(CASES, "template.md"), "signoff run x")


def test_missing_curve_file_fails(tmp_path):
    os.makedirs(tmp_path / "spec" / "ac" / "tt")
    with pytest.raises(MeasureError, match="ac_zt.txt"):
        datasheet._plot_runs(str(tmp_path), "ac", "transimpedance", values())


# template and plots

def test_template_markers():
    text = "# Sheet\n<!-- datasheet: source -->\n<!-- datasheet: electrical -->\n"
    assert datasheet.fill_template(text, {"source": "A.", "electrical": "| x |"}) == "# Sheet\nA.\n| x |\n"
    with pytest.raises(MeasureError):
        datasheet.fill_template(text, {"source": "A."})
    with pytest.raises(MeasureError):
        datasheet.fill_template(text, {"source": "A.", "electrical": "", "load_step": ""})


def test_zt_plot_is_a_small_png():
    freq = np.logspace(5, 10, 201)
    runs = [(corner, {"frequency": freq, "zt": resistance / (1 + 1j * freq / 3e8)})
            for corner, resistance in (("tt", 1500.0), ("slow", 1200.0))]
    data = datasheet.plot_zt(runs, 60, 200)
    assert data.startswith(b"\x89PNG")
    assert len(data) < 100_000


def test_sampling_instants_are_rising_edges():
    time = np.linspace(0, 40e-9, 4001)
    clock = np.where((time % 4e-9) >= 3e-9, 1.8, 0.0)
    edges = datasheet.sampling_instants(time, clock, 1.8, (10e-9, 30e-9))
    assert edges * 1e9 == pytest.approx([11, 15, 19, 23, 27], abs=0.02)
    with pytest.raises(MeasureError):
        datasheet.sampling_instants(time, np.zeros_like(time), 1.8, (10e-9, 30e-9))


def _model_run(tmp_path, figures):
    import json
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(json.dumps({"figures": figures}))
    return tmp_path


def test_model_table_puts_the_model_beside_the_transistors(tmp_path):
    names = [name for pair in datasheet.MODEL_FIGURES for name in pair[:2]] + [n for n, _ in datasheet.MODEL_ONLY]
    figures = {name: 1.0 for name in names}
    figures.update(zt_dbohm=63.9, tr_zt_dbohm=64.1)
    table = datasheet.model_table(str(_model_run(tmp_path, figures)), ["tt"])
    assert "| tt | 63.9 / 64.1 |" in table


def test_model_table_refuses_a_missing_figure(tmp_path):
    run = _model_run(tmp_path, {"zt_dbohm": 63.9})
    with pytest.raises(MeasureError):
        datasheet.model_table(str(run), ["tt"])
    with pytest.raises(MeasureError):
        datasheet.model_table(str(run), ["slow"])


def test_selftest_table_reads_each_corner(tmp_path):
    folder = tmp_path / "spec" / "prbs" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("errors = 0\ndecisions = 134\nworst_one_mv = 53.0\nworst_zero_mv = 45.1\n"
                                     "glitch_rise_mv = 1.1\nthreshold_offset_mv = 3.95\n")
    assert "| tt | 0 | 134 | 53.0 | 45.1 | 1.1 | +4.0 |" in datasheet.selftest_table(str(tmp_path), ["tt"])
    (folder / "post.log").write_text("errors = 0\ndecisions = 134\nworst_one_mv = 45.1\nworst_zero_mv = 53.0\n"
                                     "glitch_rise_mv = 1.1\nthreshold_offset_mv = -3.95\n")
    assert "| tt | 0 | 134 | 45.1 | 53.0 | 1.1 | -4.0 |" in datasheet.selftest_table(str(tmp_path), ["tt"])
    (folder / "post.log").write_text("errors = 0\n")
    with pytest.raises(MeasureError):
        datasheet.selftest_table(str(tmp_path), ["tt"])
