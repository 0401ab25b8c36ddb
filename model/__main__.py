"""Model bench: characterise the blocks at signoff's corner, then compare with the whole channel."""

import json
import math
import os
import sys
from dataclasses import asdict

import numpy as np

from meas import figures
from model import blocks, channel

AGREEMENT_HZ = 1e8


def evaluate(p, curves):
    """The model's own figures at one corner."""
    freq = curves["frequency"]
    zt = channel.transimpedance(freq, p)
    zt_db, bw_mhz = figures.transimpedance(freq, zt)
    margin, unity_hz = figures.phase_margin(freq, channel.loop_gain(freq, p))

    tia_and_buffer = channel.input_noise(freq, p, curves["amplifier_noise"], curves["buffer_noise"])
    vreg_noise = np.abs(channel.loaded(curves["vreg_noise"], curves["output_impedance"], curves["load_admittance"]))
    total = channel.input_noise(freq, p, curves["amplifier_noise"], curves["buffer_noise"],
                                vreg_noise, channel.vreg_to_out(freq, p, curves["vreg_to_output"],
                                                                curves["vreg_to_buffer"]))
    rms = channel.rms_input_noise(freq, p, tia_and_buffer)

    rejection = channel.rejection_db(curves["supply_gain"], curves["output_impedance"],
                                     curves["load_admittance"], curves["vreg_to_output"])
    poles = channel.closed_loop_poles_hz(p)
    return {
        "zt_dbohm": zt_db,
        "bw_mhz": bw_mhz,
        "zt100m_dbohm": figures.magnitude_db_at(freq, zt, AGREEMENT_HZ),
        "pm_deg": margin,
        "ugf_mhz": unity_hz / 1e6,
        "noise_pa": figures.average_noise(freq, total) * 1e12,
        "noise_tia_pa": figures.average_noise(freq, tia_and_buffer) * 1e12,
        "rms_noise_na": rms * 1e9,
        "noise_bw_mhz": channel.noise_bandwidth_hz(freq, p) / 1e6,
        "sens_uapp": channel.sensitivity(rms) * 1e6,
        "psr100k_db": float(np.interp(5.0, np.log10(freq), rejection)),
        "psr10m_db": float(np.interp(7.0, np.log10(freq), rejection)),
        "inj_err_db": abs(channel.injector_error_db(p, 12)),
        "slowest_pole_mhz": float(np.min(np.abs(poles))) / 1e6,
    }


def main():
    corner = blocks.corner_from_environment()
    p, curves, operating = blocks.characterise(corner)
    result = evaluate(p, curves)

    freq, zt = blocks.channel_transimpedance(corner)
    transistor_db = figures.magnitude_db_at(freq, zt, AGREEMENT_HZ)
    transistor_zt_db, transistor_bw_mhz = figures.transimpedance(freq, zt)
    result["tr_zt100m_dbohm"] = transistor_db
    result["tr_zt_dbohm"] = transistor_zt_db
    result["tr_bw_mhz"] = transistor_bw_mhz
    result["err100m_db"] = abs(result["zt100m_dbohm"] - transistor_db)

    result.update({
        "r_f_ohm": p.r_f,
        "c_f_ff": p.c_f * 1e15,
        "c_in_ff": p.c_in * 1e15,
        "loop_gain": float(np.prod(p.stage_gain)),
        "r_o_ohm": p.output_ohm,
        "buffer_gain": p.buffer_gain,
        "unit_ua": channel.unit_current(p) * 1e6,
    })

    with open(os.path.join(corner.folder, "model_parameters.json"), "w") as handle:
        json.dump({"parameters": asdict(p), "operating": operating, "figures": result}, handle, indent=1)
    np.savez(os.path.join(corner.folder, "model_curves.npz"), **curves)

    for name, value in result.items():
        if not math.isfinite(value):
            raise channel.ModelError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (channel.ModelError, figures.MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
