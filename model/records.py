"""Longer records from the model: error rate against input current, and injector error by code."""

import json
import os
import sys

import numpy as np

from model import channel

CURRENTS_UAPP = (1, 1.5, 2, 2.5, 3, 3.5, 4, 5)
CODES = range(1, 16)
CORNER_ORDER = ("tt", "slow", "fast", "slow_lowrc", "fast_highrc")


def load_corner(folder):
    """Parameters and curves that the model bench left in one run folder."""
    try:
        with open(os.path.join(folder, "model_parameters.json")) as handle:
            saved = json.load(handle)
        curves = dict(np.load(os.path.join(folder, "model_curves.npz")))
        values = saved["parameters"]
        values["stage_gain"] = tuple(values["stage_gain"])
        values["stage_pole_hz"] = tuple(values["stage_pole_hz"])
        return channel.Parameters(**values), curves
    except (OSError, KeyError, TypeError, ValueError) as error:
        raise channel.ModelError(f"{folder}: {error}") from error


def corners(run):
    """Corner folders of a model run, in a fixed order."""
    base = os.path.join(run, "spec", "model")
    if not os.path.isdir(base):
        raise channel.ModelError(f"no model runs under {base}")
    found = sorted(os.listdir(base))
    names = [name for name in CORNER_ORDER if name in found] + [name for name in found if name not in CORNER_ORDER]
    if not names:
        raise channel.ModelError(f"{base} holds no corner")
    return [(name, os.path.join(base, name)) for name in names]


def rms_noise(p, curves):
    density = channel.input_noise(curves["frequency"], p, curves["amplifier_noise"], curves["buffer_noise"])
    return channel.rms_input_noise(curves["frequency"], p, density)


def error_rate_table(run):
    rows = [(name, *load_corner(folder)) for name, folder in corners(run)]
    noise = {name: rms_noise(p, curves) for name, p, curves in rows}
    header = "| Input current (uApp) | " + " | ".join(name for name, _, _ in rows) + " |"
    lines = [header, "|---" * (len(rows) + 1) + "|"]
    for current in CURRENTS_UAPP:
        cells = [f"{channel.bit_error_rate(current * 1e-6, noise[name]):.1e}" for name, _, _ in rows]
        lines.append(f"| {current:g} | " + " | ".join(cells) + " |")
    lines.append("| rms input noise (nA) | " + " | ".join(f"{noise[name] * 1e9:.0f}" for name, _, _ in rows) + " |")
    lines.append("| current for 1e-12 (uApp) | "
                 + " | ".join(f"{channel.sensitivity(noise[name]) * 1e6:.2f}" for name, _, _ in rows) + " |")
    return lines


def injector_table(run):
    rows = [(name, *load_corner(folder)) for name, folder in corners(run)]
    header = "| Code | " + " | ".join(name for name, _, _ in rows) + " |"
    lines = [header, "|---" * (len(rows) + 1) + "|"]
    for code in CODES:
        cells = [f"{channel.injector_error_db(p, code):+.4f}" for _, p, _ in rows]
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return lines


def main(run):
    print("## Error rate against input current")
    print()
    print("Noise-limited error rate of a decision at the middle of the swing, from the TIA and buffer noise "
          "alone over the channel's own noise bandwidth (no vreg noise, no offset, no ISI).")
    print()
    print("\n".join(error_rate_table(run)))
    print()
    print("## Injector error by code")
    print()
    print("Error of each code's current against code times 5 uA, in dB, from the unit current, the "
          "reference's loss in its 20 MOhm source, and the cascode's output resistance as the TIA input "
          "moves with the code. Every unit is the same cell, so the error hardly moves with the code.")
    print()
    print("\n".join(injector_table(run)))


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m model.records RUN_FOLDER")
    try:
        main(sys.argv[1])
    except channel.ModelError as error:
        sys.exit(f"model.records: {error}")
