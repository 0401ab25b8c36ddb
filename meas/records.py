"""Records of runs too long for CI: the crossings and the 200-sample decision run.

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


def mismatch_report(out_folder, figure="margin_mv", errors="errors"):
    runs = bench_runs(out_folder).get("decision")
    if not runs:
        raise MeasureError(f"{out_folder}: the decision bench did not run")
    missing = [run for run, values in runs.items() if figure not in values or errors not in values]
    if missing:
        raise MeasureError(f"runs without {figure} or {errors}: {missing}")
    worst, mean, sigma = margin_statistics([values[figure] for values in runs.values()])
    failing = sorted(run for run, values in runs.items() if values[errors] != 0)
    lines = [
        f"samples = {len(runs)}",
        f"failing_samples = {len(failing)}",
        f"worst_margin_mv = {worst:.2f}",
        f"mean_margin_mv = {mean:.2f}",
        f"sigma_margin_mv = {sigma:.2f}",
        f"mean_over_sigma = {mean / sigma:.2f}" if sigma > 0 else "mean_over_sigma = inf",
    ]
    lines += [f"failing: {run}" for run in failing]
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
    if len(argv) != 3 or argv[1] not in ("mismatch", "crossings"):
        print("usage: python3 -m meas.records {mismatch,crossings} FOLDER", file=sys.stderr)
        return 2
    try:
        text = mismatch_report(argv[2]) if argv[1] == "mismatch" else crossings_report(argv[2])
    except MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
