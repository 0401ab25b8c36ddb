"""Datasheet tables and plots from a finished signoff run of the channel."""

import argparse
import csv
import io
import json
import math
import os
import re
import sys
import tomllib
from collections import namedtuple

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from meas import figures, records
from meas.figures import MeasureError

matplotlib.use("Agg")

COLUMNS = ["row", "where", "value", "unit", "netlist"]

# Netlist behind each bench's figures. "extracted" means the six drawn blocks are their
# extracted netlists and the regulator is its schematic.
SOURCES = {
    "ac": "extracted",
    "noise": "extracted",
    "psr": "extracted",
    "injector": "extracted",
    "prbs": "extracted",
    "decision": "extracted",
    "tia_loop": "extracted",
    "power": "extracted",
    "glitch": "extracted",
    "ldo_start": "extracted",
    "in_use": "extracted",
    "ldo_loop": "schematic",
    "ldo_step": "schematic",
    "model": "model",
    "logic": "RTL",
    "flow": "routed netlist",
}

STEP_FIGURES = [
    ("under_100n_mv", "Undershoot, 100 ns (mV)"),
    ("over_100n_mv", "Overshoot, 100 ns (mV)"),
    ("settle_100n_us", "Settling, 100 ns (us)"),
    ("under_1n_mv", "Undershoot, 1 ns (mV)"),
    ("over_1n_mv", "Overshoot, 1 ns (mV)"),
    ("settle_1n_us", "Settling, 1 ns (us)"),
]

Row = namedtuple("Row", "name bench minimum maximum unit about stretch own")
Config = namedtuple("Config", "path rows corners")


# configuration

def _read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from error


def read_config(path):
    """Rows and corners of a configuration and the files it includes, included ones first."""
    top = _read_toml(path)
    root = os.path.dirname(os.path.dirname(os.path.abspath(path)))
    included = top.get("include", [])
    if isinstance(included, str):
        included = [included]

    parts = [(_read_toml(os.path.join(root, name)), False) for name in included] + [(top, True)]
    rows, corners = [], []
    for table, own in parts:
        corners += [corner["name"] for corner in table.get("corner", [])]
        for entry in table.get("spec", []):
            name, figure = entry.get("name"), entry.get("figure", "")
            if not name or "." not in figure:
                raise MeasureError(f"{path}: a [[spec]] row has no name or no BENCH.NAME figure: {entry}")
            rows.append(Row(name, figure.split(".")[0], entry.get("min"), entry.get("max"),
                            entry.get("unit", ""), entry.get("about", name), bool(entry.get("stretch")), own))
    if not rows:
        raise MeasureError(f"{path}: no [[spec]] rows")
    return Config(path, rows, corners)


def source(row):
    if row.bench not in SOURCES:
        raise MeasureError(f"no netlist is known for bench {row.bench} (row {row.name})")
    return SOURCES[row.bench]


# values.csv

def read_values(path, rows):
    """{row: [(where, value)]} from a run's values.csv, in file order."""
    known = {row.name: row for row in rows}
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}; has the run finished?") from error
    if not lines or lines[0] != COLUMNS:
        raise MeasureError(f"{path}: the header is not {','.join(COLUMNS)}")

    values = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(COLUMNS):
            raise MeasureError(f"{path}, line {number}: {len(line)} fields")
        name, where, text, unit, _ = line
        if name not in known:
            raise MeasureError(f"{path}, line {number}: row {name} is not in the configuration")
        if unit != known[name].unit:
            raise MeasureError(f"{path}, line {number}: unit {unit!r} where the row has {known[name].unit!r}")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: value {text!r} is not a number") from None
        if not math.isfinite(value) or not where.strip():
            raise MeasureError(f"{path}, line {number}: no finite value or no condition")
        values.setdefault(name, []).append((where, value))
    return values


def run_folder(where):
    """Folder name of the run behind a condition in values.csv ("slow temp=70" is slow_temp_70)."""
    return re.sub(r"[ =]", "_", where.strip())


# electrical table

def margin(row, value):
    bounds = [value - row.minimum] if row.minimum is not None else []
    bounds += [row.maximum - value] if row.maximum is not None else []
    return min(bounds, default=0.0)


def _is_sample(where):
    return " sample " in f" {where} "


def summarize(row, measured):
    """Min, typical and max cells (numbers or None) and the worst (where, value)."""
    if not measured:
        raise MeasureError(f"row {row.name} has no values")
    worst = min(measured, key=lambda pair: margin(row, pair[1]))
    numbers = [value for _, value in measured]
    least, greatest = min(numbers), max(numbers)
    if any(_is_sample(where) for where, _ in measured):
        return least, None, greatest, worst

    typical = [value for where, value in measured if where.split()[0] == "tt"]
    if len(measured) == 1:
        if typical:
            return None, typical[0], None, worst
        return (least if row.minimum is not None else None, None,
                greatest if row.maximum is not None or row.minimum is None else None, worst)
    return least, typical[0] if len(typical) == 1 else None, greatest, worst


def _number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def limit_text(row):
    if row.minimum is not None and row.maximum is not None:
        text = f"{_number(row.minimum)} to {_number(row.maximum)}"
    elif row.minimum is not None:
        text = f"at least {_number(row.minimum)}"
    elif row.maximum is not None:
        text = f"at most {_number(row.maximum)}"
    else:
        text = "none"
    if row.stretch:
        return text + " (stretch)"
    return text + " (own row)" if row.own else text


def _condition(token):
    name, value = token.split("=", 1)
    unit = {"vdd": "V", "temp": "C"}.get(name)
    return f"{float(value):g} {unit}" if unit else f"{name} {value}"


def run_text(command, measured, worst):
    """The run and the conditions behind a row's figures."""
    corners, conditions, samples = [], [], []
    for where, _ in measured:
        words = where.split()
        if words[0] not in corners:
            corners.append(words[0])
        for token in words[1:]:
            if "=" in token and token not in conditions:
                conditions.append(token)
        if _is_sample(where):
            samples.append(words[-1])

    text = f"{command}, corner{'s' * (len(corners) > 1)} {' '.join(corners)}"
    if conditions:
        text += " at " + ", ".join(_condition(token) for token in conditions)
    if samples:
        text += f", {len(samples)} mismatch samples"
        spread = len({value for _, value in measured}) > 1
        text += f", worst sample {worst[0].split()[-1]}" if spread else ", every sample equal"
    return text


def electrical_table(config, values, command):
    lines = ["| Parameter | Min | Typ | Max | Limit | Unit | Status | Netlist | Run |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in config.rows:
        netlist = source(row)
        measured = values.get(row.name, [])
        if measured:
            least, typical, greatest, worst = summarize(row, measured)
            cells = [_number(least), _number(typical), _number(greatest)]
            status = "met" if margin(row, worst[1]) >= 0 else "missed"
            run = run_text(command, measured, worst)
        else:
            cells, status, run = ["", "not measured", ""], "not measured", ""
        about = row.about.replace("|", r"\|")
        lines.append(f"| {about} | " + " | ".join(cells + [limit_text(row), row.unit, status, netlist, run]) + " |")
    return "\n".join(lines)


# model beside the transistors

MODEL_FIGURES = [
    ("zt_dbohm", "tr_zt_dbohm", "Z_T (dBOhm)"),
    ("bw_mhz", "tr_bw_mhz", "Bandwidth (MHz)"),
    ("zt100m_dbohm", "tr_zt100m_dbohm", "Z_T at 100 MHz (dBOhm)"),
]
MODEL_ONLY = [
    ("err100m_db", "Error at 100 MHz (dB)"),
    ("pm_deg", "Loop margin (deg)"),
    ("noise_pa", "Noise (pA/rtHz)"),
    ("psr100k_db", "Rejection at 100 kHz (dB)"),
    ("psr10m_db", "Rejection at 10 MHz (dB)"),
    ("inj_err_db", "Injector error (dB)"),
    ("sens_uapp", "Sensitivity (uApp)"),
]


def model_table(run, corners):
    """The model's figures at each corner, with the whole channel's transistor figures beside the first ones."""
    titles = [f"{title}, model / transistors" for _, _, title in MODEL_FIGURES] + [title for _, title in MODEL_ONLY]
    lines = ["| Corner | " + " | ".join(titles) + " |", "|---" * (len(titles) + 1) + "|"]
    for corner in corners:
        path = os.path.join(run, "spec", "model", corner, "model_parameters.json")
        try:
            with open(path) as handle:
                found = json.load(handle)["figures"]
        except (OSError, KeyError, ValueError) as error:
            raise MeasureError(f"cannot read the model's figures at {corner}: {error}") from error
        needed = [name for pair in MODEL_FIGURES for name in pair[:2]] + [name for name, _ in MODEL_ONLY]
        missing = [name for name in needed if not isinstance(found.get(name), (int, float))]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)}")
        cells = [f"{found[model]:.4g} / {found[transistor]:.4g}" for model, transistor, _ in MODEL_FIGURES]
        cells += [f"{found[name]:.3g}" for name, _ in MODEL_ONLY]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


# self-test at code 12

SELFTEST_FIGURES = [
    ("errors", "Errors", "{:.0f}"),
    ("decisions", "Decisions", "{:.0f}"),
    ("worst_one_mv", "Worst one (mV)", "{:.1f}"),
    ("worst_zero_mv", "Worst zero (mV)", "{:.1f}"),
    ("glitch_rise_mv", "Glitch at a rising bit (mV)", "{:.1f}"),
    ("threshold_offset_mv", "Threshold offset (mV)", "{:+.1f}"),
]


def bench_figures(run, bench, corner, names):
    """The named figures that one run of a bench printed, every one of them."""
    folder = os.path.join(run, "spec", bench, corner)
    if not os.path.isdir(folder):
        raise MeasureError(f"no {bench} run at {corner} in {run}")
    found = records.run_figures(folder)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{folder}: no {', '.join(missing)}")
    return found


def selftest_table(run, corners):
    """PRBS figures at each corner: the count and the margins of out against ref at the sampling instants."""
    lines = ["| Corner | " + " | ".join(title for _, title, _ in SELFTEST_FIGURES) + " |",
             "|---" * (len(SELFTEST_FIGURES) + 1) + "|"]
    for corner in corners:
        found = bench_figures(run, "prbs", corner, [name for name, _, _ in SELFTEST_FIGURES])
        lines.append(f"| {corner} | " + " | ".join(form.format(found[name]) for name, _, form in SELFTEST_FIGURES) + " |")
    return "\n".join(lines)


# load steps

def step_table(step_folder, corners):
    lines = ["| Corner | " + " | ".join(title for _, title in STEP_FIGURES) + " |",
             "|---" * (len(STEP_FIGURES) + 1) + "|"]
    for corner in corners:
        found = bench_figures(step_folder, "ldo_step", corner, [name for name, _ in STEP_FIGURES])
        lines.append(f"| {corner} | " + " | ".join(f"{found[name]:.3g}" for name, _ in STEP_FIGURES) + " |")
    return "\n".join(lines)


# plots

def condition_label(where):
    corner, *conditions = where.split()
    return ", ".join([corner] + [_condition(token) for token in conditions])


def _plot_runs(run, bench, row, values, pick=None):
    """(label, curves) for every run of a row, read from the bench's wrdata file."""
    if row not in values:
        raise MeasureError(f"row {row} has no values, so its {bench} runs cannot be plotted")
    wheres = [where for where, _ in values[row] if not _is_sample(where)]
    if pick:
        wheres = [where for where in wheres if where.split()[0] == pick]
        if not wheres:
            raise MeasureError(f"row {row} did not run at {pick}")
    name = {"ac": "ac_zt.txt"}.get(bench, f"{bench}.txt")
    return [(condition_label(where), figures.read_wrdata(os.path.join(run, "spec", bench, run_folder(where), name)))
            for where in wheres]


def _figure(height=3.2):
    return Figure(figsize=(6.4, height), dpi=100)


def _png(figure):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png")
    return buffer.getvalue()


def plot_zt(runs, least_dbohm, least_mhz):
    figure = _figure()
    axes = figure.add_subplot()
    for name, data in runs:
        freq, zt = figures._need(data, "frequency", "zt")
        axes.semilogx(freq, 20 * np.log10(np.abs(zt)), label=name)
    axes.axhline(least_dbohm, color="gray", linestyle="--", linewidth=0.8, label=f"{least_dbohm:g} dBOhm")
    axes.axvline(least_mhz * 1e6, color="gray", linestyle=":", linewidth=0.8, label=f"{least_mhz:g} MHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("|Z_T| (dBOhm)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return _png(figure)


def plot_noise(runs):
    figure = _figure()
    axes = figure.add_subplot()
    for name, data in runs:
        freq, density = figures._need(data, "frequency", "inoise_spectrum")
        average = figures.average_noise(freq, density) * 1e12
        axes.semilogx(freq, density * 1e12, label=name)
        axes.hlines(average, 1e6, 200e6, color="gray", linestyle="--", linewidth=0.8,
                    label=f"average 1 to 200 MHz, {average:.2f} pA/rtHz")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (pA/rtHz)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return _png(figure)


def plot_psr(runs, limits):
    figure = _figure()
    axes = figure.add_subplot()
    for name, data in runs:
        freq, response = figures._need(data, "frequency", "h")
        axes.semilogx(freq, -20 * np.log10(np.abs(response)), label=name)
    frequencies, levels = zip(*limits)
    axes.plot(frequencies, levels, marker="^", color="gray", linestyle="none", label="limits")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Ripple rejection at tia_out (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    return _png(figure)


def plot_start(runs):
    figure = _figure()
    axes = figure.add_subplot()
    for name, data in runs:
        time, vreg, vset = figures._need(data, "time", "vreg", "vset_source")
        axes.plot(time * 1e6, vreg, label=name)
    axes.axhline(2 * float(vset[-1]), color="gray", linestyle="--", linewidth=0.8)
    axes.set_xlabel("Time (us)")
    axes.set_ylabel("vreg (V)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    return _png(figure)


STEP_WINDOW = (-0.5e-6, 3e-6)


def plot_step(runs):
    """vreg around each of the four load edges, every corner in each panel."""
    time, vreg, program = figures._need(runs[0][1], "time", "vreg", "program")
    steps = figures.load_steps(time, vreg, program)
    if len(steps) != 4:
        raise MeasureError(f"the ldo_step run at {runs[0][0]} has {len(steps)} load edges, not 4")

    figure = _figure(4.8)
    panels = figure.subplots(2, 2, sharey=True)
    for panel, step, title in zip(panels.flat, steps, ("0.1 to 5 mA in 100 ns", "5 to 0.1 mA in 100 ns",
                                                       "0.1 to 5 mA in 1 ns", "5 to 0.1 mA in 1 ns")):
        for name, data in runs:
            time, vreg = figures._need(data, "time", "vreg")
            inside = (time >= step.start + STEP_WINDOW[0]) & (time <= step.start + STEP_WINDOW[1])
            panel.plot((time[inside] - step.start) * 1e6, vreg[inside], label=name, linewidth=0.8)
        panel.set_title(title, fontsize=9)
        panel.grid(True, alpha=0.3)
    for panel in panels[:, 0]:
        panel.set_ylabel("vreg (V)")
    for panel in panels[1]:
        panel.set_xlabel("Time from the edge (us)")
    panels[0, 1].legend(fontsize=7)
    return _png(figure)


PRBS_WINDOW = (60e-9, 160e-9)


def sampling_instants(time, clock, vdd, window):
    """Rising edges of clk_cmp inside a time window."""
    edges = figures.rising_edges(time, clock, vdd / 2)
    edges = edges[(edges >= window[0]) & (edges <= window[1])]
    if len(edges) == 0:
        raise MeasureError(f"clk_cmp has no rising edge from {window[0]:g} to {window[1]:g} s")
    return edges


def plot_prbs(runs):
    (name, data), = runs
    time, vdd, clock, sent, difference, out, dout = figures._need(
        data, "time", "v(vdd)", "v(clk_cmp)", "sent", "difference", "v(out)", "v(dout)")
    inside = (time >= PRBS_WINDOW[0]) & (time <= PRBS_WINDOW[1])
    if np.count_nonzero(inside) < 10:
        raise MeasureError(f"the prbs run at {name} does not cover {PRBS_WINDOW[0]:g} to {PRBS_WINDOW[1]:g} s")
    edges = sampling_instants(time, clock, float(np.mean(vdd[-10:])), PRBS_WINDOW)

    figure = _figure(4.2)
    analog_axes, logic_axes = figure.subplots(2, 1, sharex=True, height_ratios=[2, 1])
    nanoseconds = time[inside] * 1e9
    analog_axes.plot(nanoseconds, out[inside], label="out", linewidth=0.9)
    analog_axes.plot(nanoseconds, (difference + out)[inside], label="ref", linewidth=0.9)
    logic_axes.plot(nanoseconds, dout[inside], label="dout", linewidth=0.9)
    # sent is the sum of the injector bits, so it is drawn as a logic level
    supply = float(np.mean(vdd[-10:]))
    logic_axes.plot(nanoseconds, supply * (sent[inside] > supply / 2), label="sent bit", linewidth=0.7,
                    linestyle="--")
    for axes in (analog_axes, logic_axes):
        for edge in edges:
            axes.axvline(edge * 1e9, color="gray", linewidth=0.5, alpha=0.6)
        axes.legend(fontsize=8, loc="upper left", bbox_to_anchor=(1.0, 1.0))
    analog_axes.set_ylabel("V")
    logic_axes.set_ylabel("V")
    logic_axes.set_xlabel(f"Time (ns), {name}, gray lines at the rising edges of clk_cmp")
    return _png(figure)


def make_figures(run, values, step_folder, config):
    minimum = {row.name: row.minimum for row in config.rows if row.minimum is not None}
    needed = ["transimpedance", "bandwidth", "ripple_100k", "ripple_10m"]
    if missing := [name for name in needed if name not in minimum]:
        raise MeasureError(f"the configuration has no lower limit on {', '.join(missing)}")
    limit = {name: minimum[name] for name in needed}
    step_runs = []
    for corner in config.corners:
        path = os.path.join(step_folder, "spec", "ldo_step", corner, "ldo_step.txt")
        step_runs.append((corner, figures.read_wrdata(path)))
    return {
        "zt": plot_zt(_plot_runs(run, "ac", "transimpedance", values), limit["transimpedance"], limit["bandwidth"]),
        "noise": plot_noise(_plot_runs(run, "noise", "noise", values)),
        "psr": plot_psr(_plot_runs(run, "psr", "ripple_100k", values),
                        [(1e5, limit["ripple_100k"]), (1e7, limit["ripple_10m"])]),
        "ldo_start": plot_start(_plot_runs(run, "ldo_start", "ldo_start_settle", values)),
        "ldo_step": plot_step(step_runs),
        "prbs": plot_prbs(_plot_runs(run, "prbs", "prbs", values, pick="slow")),
    }


# template

MARKER = re.compile(r"^<!-- datasheet: (\w+) -->$")


def fill_template(text, parts):
    """Put each generated part where its marker line stands; every marker and part must match."""
    used, lines = set(), []
    for line in text.splitlines():
        match = MARKER.match(line.strip())
        if not match:
            lines.append(line)
            continue
        name = match.group(1)
        if name not in parts or name in used:
            raise MeasureError(f"marker {name} is unknown or repeated in the template")
        used.add(name)
        lines.append(parts[name])
    if missing := sorted(set(parts) - used):
        raise MeasureError(f"the template has no marker for {', '.join(missing)}")
    return "\n".join(lines) + "\n"


def check_links(text, folder_name, names):
    linked = set(re.findall(rf"\]\({re.escape(folder_name)}/(\w+)\.png\)", text))
    if linked != set(names):
        raise MeasureError(f"the template links the plots {sorted(linked)}, and the plots are {sorted(names)}")


def read_command(path):
    try:
        with open(path) as handle:
            command = handle.read().strip()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not command.startswith("signoff sim ") or "\n" in command:
        raise MeasureError(f"{path} does not hold one signoff sim command")
    return command


def build(config_path, run, step_folder, template_path, command):
    config = read_config(config_path)
    if not os.path.isdir(run):
        raise MeasureError(f"no run folder {run}")
    values = read_values(os.path.join(run, "spec", "values.csv"), config.rows)
    step_command = read_command(step_folder.rstrip("/") + ".command")
    notice = (f"The tables and plots below are generated by `make datasheet` from `{command}` at the corners "
              f"{', '.join(config.corners)}, and the load steps from `{step_command}`.")
    parts = {
        "source": notice,
        "electrical": electrical_table(config, values, command),
        "load_step": step_table(step_folder, config.corners),
        "model": model_table(run, config.corners),
        "selftest": selftest_table(run, config.corners),
    }
    try:
        with open(template_path) as handle:
            template = handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {template_path}: {error}") from error
    plots = make_figures(run, values, step_folder, config)
    return fill_template(template, parts), plots


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m meas.datasheet")
    parser.add_argument("--config", default="signoff/kregfront.toml")
    parser.add_argument("--run", default="build/signoff/kregfront", help="output folder of signoff run")
    parser.add_argument("--load-step", default="build/datasheet/ldo_step", help="--out folder of the ldo_step runs")
    parser.add_argument("--template", default="doc/datasheet.in.md")
    parser.add_argument("--out", default="doc/datasheet.md")
    parser.add_argument("--plots", default="doc/datasheet", help="folder of the plots, beside --out")
    args = parser.parse_args(argv[1:])

    command = f"signoff run {args.config}"
    try:
        text, plots = build(args.config, args.run, args.load_step, args.template, command)
        check_links(text, os.path.relpath(args.plots, os.path.dirname(args.out) or "."), plots)
    except MeasureError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    header = f"<!-- Generated by make datasheet from {args.template} and {command}; edit the template. -->\n"
    os.makedirs(args.plots, exist_ok=True)
    for name, data in plots.items():
        with open(os.path.join(args.plots, f"{name}.png"), "wb") as handle:
            handle.write(data)
    with open(args.out, "w") as handle:
        handle.write(header + text)
    for name, data in plots.items():
        print(f"{args.plots}/{name}.png: {len(data) // 1024} KB")
    print(f"{args.out}: {len(text.splitlines())} lines")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
