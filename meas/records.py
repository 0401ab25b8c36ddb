"""Records of runs too long for CI: the crossings and the mismatch screen of the decision.

Both read the run folders that `signoff sim --out FOLDER` leaves, where each run's
figures stand as "name = number" lines in run.log (ngspice's echo and print) and
post.log (meas.post).
"""

import math
import os
import re
import sys

from meas.figures import MeasureError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def run_figures(folder):
    """Every "name = number" line of one run folder's logs; a later line wins."""
    values = {}
    found = False
    for log in ("run.log", "post.log"):
        path = os.path.join(folder, log)
        if not os.path.exists(path):
            continue
        found = True
        with open(path) as handle:
            for line in handle:
                match = FIGURE.match(line)
                if match:
                    values[match.group(1)] = float(match.group(2))
    if not found:
        raise MeasureError(f"{folder}: no run.log or post.log")
    return values


def bench_runs(out_folder):
    """{bench: {run: figures}} for every run under a signoff --out folder."""
    spec = os.path.join(out_folder, "spec")
    if not os.path.isdir(spec):
        raise MeasureError(f"{out_folder}: no spec folder; did the run start?")
    result = {}
    for bench in sorted(os.listdir(spec)):
        bench_folder = os.path.join(spec, bench)
        if not os.path.isdir(bench_folder):
            continue
        result[bench] = {run: run_figures(os.path.join(bench_folder, run))
                         for run in sorted(os.listdir(bench_folder))
                         if os.path.isdir(os.path.join(bench_folder, run))}
    if not result:
        raise MeasureError(f"{out_folder}: no bench ran")
    return result


def margin_statistics(margins):
    """Worst, mean and sample sigma of a list of margins."""
    margins = [float(value) for value in margins]
    if len(margins) < 2:
        raise MeasureError("fewer than two samples")
    if not all(math.isfinite(value) for value in margins):
        raise MeasureError("a margin is nan or inf")
    mean = sum(margins) / len(margins)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in margins) / (len(margins) - 1))
    return min(margins), mean, sigma


def _samples(out_folder, corner, needed):
    runs = bench_runs(out_folder).get("decision")
    if not runs:
        raise MeasureError(f"{out_folder}: the decision bench did not run")
    # a run at a parameter setting is named CORNER_PARAMETER_VALUE_sample_N
    pattern = re.compile(re.escape(corner) + r"(_[a-z_]+_[-+0-9.e]+)?_sample_([0-9]+)")
    samples = {int(match.group(2)): values for run, values in runs.items()
               for match in [pattern.fullmatch(run)] if match}
    if not samples:
        raise MeasureError(f"{out_folder}: no sample at {corner}")
    missing = sorted(number for number, values in samples.items() if any(name not in values for name in needed))
    if missing:
        raise MeasureError(f"samples at {corner} without {needed}: {missing}")
    return samples


def screen_level(nominal_folder, corner, fraction):
    """The DC eye half below which a sample runs its transient: a fraction of the nominal
    sample's, in mV."""
    if not 0 < fraction < 1:
        raise MeasureError(f"a screen fraction of {fraction} is not between 0 and 1")
    nominal = bench_runs(nominal_folder).get("decision", {}).get(corner)
    if nominal is None or "eye_min_mv" not in nominal:
        raise MeasureError(f"{nominal_folder}: no nominal decision at {corner} with eye_min_mv")
    return fraction * nominal["eye_min_mv"]


def screen_report(screen_folder, worst_folder, nominal_folder, corner, count=3):
    """One corner of the mismatch record: the DC screen's threshold statistics, the nominal
    transient's eye against the DC eye, and the transients of the worst samples."""
    samples = _samples(screen_folder, corner, ["offset_mv", "eye_min_mv"])
    _, offset_mean, offset_sigma = margin_statistics([values["offset_mv"] for values in samples.values()])
    worst_eye, _, _ = margin_statistics([values["eye_min_mv"] for values in samples.values()])

    nominal = bench_runs(nominal_folder).get("decision", {}).get(corner)
    needed = ["eye_one_mv", "eye_zero_mv", "worst_one_mv", "worst_zero_mv", "errors"]
    if nominal is None or any(name not in nominal for name in needed):
        raise MeasureError(f"{nominal_folder}: no nominal transient at {corner} with {needed}")
    eye_half = min(nominal["worst_one_mv"], nominal["worst_zero_mv"])
    loss = max(nominal["eye_one_mv"] - nominal["worst_one_mv"], nominal["eye_zero_mv"] - nominal["worst_zero_mv"])

    transients = {number: values for number, values in _samples(worst_folder, corner, ["transient"]).items()
                  if values["transient"] == 1}
    if not transients:
        raise MeasureError(f"{worst_folder}: no transient of a screened sample at {corner}")
    worst = sorted(samples, key=lambda number: samples[number]["eye_min_mv"])[:count]
    untried = [number for number in worst if number not in transients]
    if untried:
        raise MeasureError(f"the worst samples at {corner} by DC eye ran no transient: {untried}")
    incomplete = sorted(number for number, values in transients.items() if "errors" not in values or "margin_mv" not in values)
    if incomplete:
        raise MeasureError(f"transients at {corner} without errors or margin: {incomplete}")

    lines = [
        f"samples = {len(samples)}",
        f"offset_mean_mv = {offset_mean:.2f}",
        f"offset_sigma_mv = {offset_sigma:.2f}",
        f"worst_dc_eye_mv = {worst_eye:.2f}",
        f"nominal_eye_half_mv = {eye_half:.2f}",
        f"nominal_transient_loss_mv = {loss:.2f}",
        f"eye_half_over_sigma = {eye_half / offset_sigma:.2f}" if offset_sigma > 0 else "eye_half_over_sigma = inf",
        f"transient_samples = {len(transients)}",
        f"transient_errors = {sum(int(values['errors']) for values in transients.values())}",
    ]
    lines += [f"sample {number}: dc eye {transients[number]['eye_min_mv']:.2f} mV, "
              f"errors {int(transients[number]['errors'])}, margin {transients[number]['margin_mv']:.2f} mV"
              for number in sorted(transients)]
    return "\n".join(lines)


def crossings_report(folder):
    """Markdown record of every crossing run under folder (one --out folder each)."""
    names = sorted(name for name in os.listdir(folder) if os.path.isdir(os.path.join(folder, name)))
    if not names:
        raise MeasureError(f"{folder}: no crossing was run")
    lines = []
    for name in names:
        out_folder = os.path.join(folder, name)
        command_path = os.path.join(folder, name + ".command")
        verdict_path = os.path.join(folder, name + ".log")
        for path in (command_path, verdict_path):
            if not os.path.exists(path):
                raise MeasureError(f"{path} is missing")
        with open(command_path) as handle:
            command = handle.read().strip()
        with open(verdict_path) as handle:
            verdicts = [line.rstrip() for line in handle if line.startswith(("row ", "SIGNOFF", "Error", "error"))]
        lines += [f"## {name}", "", f"Run: `{command}`", ""]
        lines += [f"- {verdict}" for verdict in verdicts] or ["- no row was judged"]
        lines.append("")
        for bench, runs in bench_runs(out_folder).items():
            for run, values in runs.items():
                figures = ", ".join(f"{key} = {value:.4g}" for key, value in values.items())
                lines.append(f"- `{bench}` ({run}): {figures}")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    commands = {"crossings": 3, "level": 5, "screen": 6}
    if len(argv) < 2 or commands.get(argv[1]) != len(argv):
        print("usage: python3 -m meas.records crossings FOLDER | level NOMINAL CORNER FRACTION"
              " | screen SCREEN WORST NOMINAL CORNER", file=sys.stderr)
        return 2
    try:
        if argv[1] == "crossings":
            text = crossings_report(argv[2])
        elif argv[1] == "level":
            try:
                fraction = float(argv[4])
            except ValueError as error:
                raise MeasureError(f"the screen fraction {argv[4]!r} is not a number") from error
            text = f"{screen_level(argv[2], argv[3], fraction):.4f}"
        else:
            text = screen_report(*argv[2:])
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
