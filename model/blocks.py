"""Block simulations at one corner, and the model's parameters taken from them."""

import math
import os
import string
import subprocess
from dataclasses import dataclass

import numpy as np

from meas.figures import _need, read_wrdata
from model.channel import ModelError, Parameters

DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

# bench values the decks share with the channel's testbenches
PHOTODIODE_F = 490e-15
INPUT_WIRE_F = 30e-15
IREF_A = 5e-6
IREF_SOURCE_OHM = 20e6
FIT_BAND_HZ = (1e7, 1e9)
LOW_HZ = 1e6
SPOT_HZ = 1e8


@dataclass
class Corner:
    folder: str
    header: str
    netlist: str
    kitcells: str
    root: str
    vdd: float
    temp_c: float


def corner_from_environment():
    """The corner that signoff hands to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP", "PDK_ROOT"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"missing environment {missing}")
    kitcells = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.ref", "sky130_fd_sc_hd", "spice",
                            "sky130_fd_sc_hd.spice")
    for path in (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], kitcells):
        if not os.path.isfile(path):
            raise ModelError(f"missing {path}")
    return Corner(folder=os.environ["SIGNOFF_DIR"], header=os.environ["SIGNOFF_HEADER"],
                  netlist=os.environ["SIGNOFF_NETLIST"], kitcells=kitcells, root=os.getcwd(),
                  vdd=float(os.environ["SIGNOFF_VDD"]), temp_c=float(os.environ["SIGNOFF_TEMP"]))


# running decks

def run_deck(corner, name, **values):
    """Fill in a deck from model/decks, run it in the corner's folder and check its log."""
    with open(os.path.join(DECKS, name)) as handle:
        template = string.Template(handle.read())
    values.update(header=corner.header, netlist=corner.netlist, kitcells=corner.kitcells,
                  root=corner.root, vdd=f"{corner.vdd:g}")
    text = template.substitute({key: value if isinstance(value, str) else f"{value:.9g}"
                                for key, value in values.items()})
    os.makedirs(corner.folder, exist_ok=True)
    with open(os.path.join(corner.folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    deck = os.path.join(corner.folder, "model_" + name)
    with open(deck, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=corner.folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(deck[:-3] + ".log", "w") as handle:
        handle.write(log)
    errors = [line for line in log.splitlines() if line.lower().startswith("error") or "fatal" in line.lower()]
    if result.returncode != 0 or errors:
        raise ModelError(f"{name} failed (exit {result.returncode}): {errors[:3]}")


def read_values(path):
    """Lines of 'name = number' that a deck echoed."""
    values = {}
    try:
        with open(path) as handle:
            lines = [line.strip() for line in handle if line.strip()]
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    for line in lines:
        name, equals, number = line.partition("=")
        try:
            if not equals:
                raise ValueError(line)
            values[name.strip()] = float(number)
        except ValueError as error:
            raise ModelError(f"{path}: unparsed line {line!r}") from error
        if not math.isfinite(values[name.strip()]):
            raise ModelError(f"{path}: {line!r} is not a number")
    return values


def _curves(corner, name):
    return read_wrdata(os.path.join(corner.folder, name))


# fits

def at_frequency(freq, response, at):
    """Complex response at one frequency, interpolated on a log axis."""
    freq = np.asarray(freq, dtype=float)
    if not freq[0] <= at <= freq[-1]:
        raise ModelError(f"{at:g} Hz lies outside {freq[0]:g} to {freq[-1]:g} Hz")
    response = np.asarray(response, dtype=complex)
    axis = np.log10(freq)
    return complex(np.interp(math.log10(at), axis, response.real), np.interp(math.log10(at), axis, response.imag))


def on_grid(freq, response, grid):
    """A response moved onto another frequency grid that it covers."""
    freq = np.asarray(freq, dtype=float)
    if grid[0] < freq[0] * 0.999 or grid[-1] > freq[-1] * 1.001:
        raise ModelError(f"{freq[0]:g} to {freq[-1]:g} Hz does not cover {grid[0]:g} to {grid[-1]:g} Hz")
    response = np.asarray(response)
    axis, target = np.log10(freq), np.log10(grid)
    if np.iscomplexobj(response):
        return np.interp(target, axis, response.real) + 1j * np.interp(target, axis, response.imag)
    return np.interp(target, axis, response)


def fit_inverting_pole(freq, transfer, low_hz=LOW_HZ, band=FIT_BAND_HZ):
    """Gain and pole of -a0 / (1 + j f / fp) that fit an inverting stage."""
    low = at_frequency(freq, transfer, low_hz)
    if low.real >= 0:
        raise ModelError(f"the stage does not invert at {low_hz:g} Hz ({low:.3g})")
    return fit_pole(freq, -np.asarray(transfer), low_hz, band)


def fit_pole(freq, response, low_hz=LOW_HZ, band=FIT_BAND_HZ):
    """Value and pole of h0 / (1 + j f / fp) that fit a response.

    Im(h0 / response) = f / fp, fitted by least squares over the band.
    """
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    low = at_frequency(freq, response, low_hz)
    if low.real <= 0:
        raise ModelError(f"the response is not positive at {low_hz:g} Hz ({low:.3g})")
    gain = abs(low)
    inside = (freq >= band[0]) & (freq <= band[1])
    if inside.sum() < 3:
        raise ModelError("too few points in the fitting band")
    slope = np.imag(gain / response[inside])
    pole = np.sum(freq[inside] ** 2) / np.sum(freq[inside] * slope)
    if not pole > 0:
        raise ModelError(f"no pole found ({pole:g} Hz)")
    return gain, pole


def capacitance(freq, admittance, at=SPOT_HZ):
    return at_frequency(freq, admittance, at).imag / (2 * math.pi * at)


# the blocks

def characterise(corner):
    """Run every block deck at the corner; return the parameters and the curves."""
    curves = {}

    # core first at the nominal rail, then at the regulator's own level for the load it sees
    run_deck(corner, "core.sp", vreg=1.40)
    load = read_values(os.path.join(corner.folder, "core_op.txt"))
    run_deck(corner, "ldo.sp", iload=-_need(load, "iload")[0])
    vreg = _need(read_values(os.path.join(corner.folder, "ldo_op.txt")), "vreg")[0]
    run_deck(corner, "core.sp", vreg=vreg)
    core_op = read_values(os.path.join(corner.folder, "core_op.txt"))
    vin, vtia, vref, iload = _need(core_op, "vin", "vtia", "vref", "iload")

    run_deck(corner, "feedback.sp", vreg=vreg, vin=vin, vtia=vtia, vref=vref)
    run_deck(corner, "buffer.sp", vreg=vreg, vtia=vtia, vref=vref)
    run_deck(corner, "injector.sp", vin=vin, vin_low=vin - 0.05, vin_high=vin + 0.05)

    # feedback network from the held core
    feedback = _curves(corner, "feedback_ac.txt")
    y_f = feedback["feedback"]
    low = at_frequency(feedback["frequency"], y_f, LOW_HZ)
    if low.real <= 0:
        raise ModelError(f"feedback admittance {low:.3g} S has no positive conductance")
    r_f = 1 / low.real
    c_f = capacitance(feedback["frequency"], y_f)

    # open-loop stages, and the input admittance left after the feedback network
    open_loop = _curves(corner, "open_ac.txt")
    freq = open_loop["frequency"]
    stage1, stage2, tia_out = (open_loop[name] for name in ("xtia.stage1", "xtia.stage2", "v(tia_out)"))
    fits = [fit_inverting_pole(freq, ratio) for ratio in (stage1, stage2 / stage1, tia_out / stage2)]
    y_f_open = on_grid(feedback["frequency"], y_f, freq)
    c_core = capacitance(freq, -open_loop["i(vin)"] - y_f_open)

    # output impedance of the third stage with the buffer on it
    output = _curves(corner, "output_ac.txt")
    output_ohm, output_pole = fit_pole(output["frequency"], output["v(tia_out)"])

    injector = _curves(corner, "injector_ac.txt")
    c_injector = capacitance(injector["frequency"], -injector["i(vin)"])

    buffer = _curves(corner, "buffer_ac.txt")
    buffer_gain, buffer_pole = fit_inverting_pole(buffer["frequency"], buffer["v(out)"])

    # injector reference, unit and output resistance
    injector_op = read_values(os.path.join(corner.folder, "injector_op.txt"))
    viref, ioff, iunit = _need(injector_op, "viref", "ioff", "iunit")
    unit = ioff - iunit
    sweep = _curves(corner, "injector_code12.txt")
    sink = -sweep["i(vin)"]
    slope = np.polyfit(sweep["v-sweep"], sink, 1)[0]
    if not slope > 0:
        raise ModelError(f"code 12 sink current falls as its drain rises ({slope:g} S)")
    loss = viref / (IREF_SOURCE_OHM * IREF_A)

    parameters = Parameters(
        temp_c=corner.temp_c,
        stage_gain=tuple(gain for gain, _ in fits),
        stage_pole_hz=tuple(pole for _, pole in fits),
        output_ohm=output_ohm, output_pole_hz=output_pole,
        r_f=r_f, c_f=c_f,
        c_in=PHOTODIODE_F + INPUT_WIRE_F + c_core + c_injector,
        buffer_gain=buffer_gain, buffer_pole_hz=buffer_pole,
        iref=IREF_A, iref_source_ohm=IREF_SOURCE_OHM, viref=viref,
        mirror_ratio=unit / (IREF_A * (1 - loss)),
        unit_output_ohm=12 / slope,
    )

    # noise and supply curves on the core's grid
    amplifier_noise = _curves(corner, "amplifier_noise.txt")
    buffer_noise = _curves(corner, "buffer_noise.txt")
    vreg_curves = _curves(corner, "core_vreg.txt")
    supply = _curves(corner, "ldo_supply.txt")
    impedance = _curves(corner, "ldo_impedance.txt")
    ldo_noise = _curves(corner, "ldo_noise.txt")
    curves["frequency"] = freq
    curves["amplifier_noise"] = on_grid(amplifier_noise["frequency"], amplifier_noise["inoise_spectrum"], freq)
    curves["buffer_noise"] = on_grid(buffer_noise["frequency"], buffer_noise["inoise_spectrum"], freq)
    curves["vreg_noise"] = on_grid(ldo_noise["frequency"], ldo_noise["onoise_spectrum"], freq)
    curves["vreg_to_output"] = on_grid(vreg_curves["frequency"], vreg_curves["v(tia_out)"], freq)
    buffer_vreg = _curves(corner, "buffer_vreg.txt")
    curves["vreg_to_buffer"] = on_grid(buffer_vreg["frequency"], buffer_vreg["v(out)"], freq)
    curves["load_admittance"] = on_grid(vreg_curves["frequency"], -vreg_curves["i(vreg)"], freq)
    curves["supply_gain"] = on_grid(supply["frequency"], supply["v(vreg)"], freq)
    curves["output_impedance"] = on_grid(impedance["frequency"], impedance["v(vreg)"], freq)

    operating = {"vreg": vreg, "vin": vin, "vtia": vtia, "vref": vref, "iload": -iload,
                 "c_core": c_core, "c_injector": c_injector, "reference_loss": loss}
    return parameters, curves, operating


def channel_transimpedance(corner):
    """The whole channel on transistors, photodiode path."""
    run_deck(corner, "channel.sp")
    data = _curves(corner, "channel_ac.txt")
    return data["frequency"], data["v(out)"]

