"""Print a testbench's figures from the curves its deck wrote into $SIGNOFF_DIR."""

import os
import sys

import numpy as np

from meas import figures


def _load(name):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return figures.read_wrdata(os.path.join(folder, name))


def _supply(vectors):
    return float(np.mean(figures._need(vectors, "v(vdd)")[0][-10:]))


def ac():
    data = _load("ac_zt.txt")
    freq, zt = figures._need(data, "frequency", "zt")
    zt_db, bw_mhz = figures.transimpedance(freq, zt)
    return {"zt_dbohm": zt_db, "bw_mhz": bw_mhz}


def noise():
    data = _load("noise.txt")
    freq, density = figures._need(data, "frequency", "inoise_spectrum")
    return {"in_avg_pa": figures.average_noise(freq, density) * 1e12}


def psr():
    data = _load("psr.txt")
    freq, response = figures._need(data, "frequency", "h")
    return {
        "psr100k_db": -figures.magnitude_db_at(freq, response, 1e5),
        "psr10m_db": -figures.magnitude_db_at(freq, response, 1e7),
    }


def _margins(files, gain_margins=()):
    result = {}
    for name, path in files.items():
        freq, va, vb, ia = figures._need(_load(path), "frequency", "va", "vb", "ia")
        loop_gain = figures.double_injection(va, vb, ia)
        margin, unity_hz = figures.phase_margin(freq, loop_gain)
        result[f"pm_{name}_deg"] = margin
        result[f"t0_{name}"] = abs(loop_gain[0])
        result[f"ugf_{name}_mhz"] = unity_hz / 1e6
        if name in gain_margins:
            # A loop whose phase never reaches -180 degrees has no gain margin to print; its
            # phase margin still stands, and a row on the gain margin is then not measured.
            try:
                result[f"gm_{name}_db"] = figures.gain_margin(freq, loop_gain)
            except figures.MeasureError as error:
                print(f"gm_{name}_db not measured: {error}", file=sys.stderr)
    return result


def tia_loop():
    result = _margins({"main": "tia_loop_main.txt", "replica": "tia_loop_replica.txt"})
    result["pm_deg"] = figures.worst({k: result[k] for k in ("pm_main_deg", "pm_replica_deg")})[1]
    return result


def ldo_loop():
    result = _margins({
        "light": "ldo_fast_light.txt",
        "heavy": "ldo_fast_heavy.txt",
        "8ma": "ldo_fast_8ma.txt",
        "slow_light": "ldo_slow_light.txt",
        "slow_heavy": "ldo_slow_heavy.txt",
        "channel": "ldo_fast_channel.txt",
    }, gain_margins=("light", "heavy", "8ma", "channel"))
    loads = ("light", "heavy", "8ma")
    if all(f"gm_{load}_db" in result for load in loads):
        result["gm_db"] = figures.worst({load: result[f"gm_{load}_db"] for load in loads})[1]
    result["pm_slow_deg"] = figures.worst({k: result[k] for k in ("pm_slow_light_deg", "pm_slow_heavy_deg")})[1]
    return result


def ldo_start():
    data = _load("ldo_start.txt")
    time, vreg, vset = figures._need(data, "time", "vreg", "vset_source")
    target = 2 * float(vset[-1])
    settle, overshoot = figures.startup(time, vreg, target)
    return {"settle_us": settle * 1e6, "overshoot_mv": overshoot * 1e3, "vreg_end_v": float(vreg[-1])}


def ldo_step():
    data = _load("ldo_step.txt")
    time, vreg, program, load = figures._need(data, "time", "vreg", "program", "load")
    steps = figures.load_steps(time, vreg, program)
    if [step.rising for step in steps] != [True, False, True, False]:
        raise figures.MeasureError(f"expected a rise and a fall at each edge rate, found {len(steps)} edges")
    if min(steps[0].duration, steps[1].duration) <= max(steps[2].duration, steps[3].duration):
        raise figures.MeasureError("the first pair of edges is not the slower one")

    result = {}
    for name, (up, down) in (("100n", steps[0:2]), ("1n", steps[2:4])):
        result[f"under_{name}_mv"] = up.deviation * 1e3
        result[f"over_{name}_mv"] = down.deviation * 1e3
        result[f"settle_rise_{name}_us"] = up.settle * 1e6
        result[f"settle_fall_{name}_us"] = down.settle * 1e6
        result[f"settle_{name}_us"] = max(up.settle, down.settle) * 1e6
    result["load_light_ma"] = figures.level_before(time, load, steps[0].start, 1e-6) * 1e3
    result["load_heavy_ma"] = figures.level_before(time, load, steps[1].start, 1e-6) * 1e3
    return result


def test_entry():
    data = _load("test_entry.txt")
    time, test, vreg, ref = figures._need(data, "time", "test", "vreg", "v(ref)")
    rises = figures.rising_edges(time, test, float(np.max(test)) / 2)
    if len(rises) != 1:
        raise figures.MeasureError(f"expected one rise of test, found {len(rises)}")
    vreg_settle, vreg_step = figures.settle_after(time, vreg, rises[0], 2e-3)
    ref_settle, _ = figures.settle_after(time, ref, rises[0], 1e-3)
    return {"vreg_step_mv": vreg_step * 1e3, "vreg_settle_us": vreg_settle * 1e6,
            "ref_settle_us": ref_settle * 1e6, "settle_us": max(vreg_settle, ref_settle) * 1e6}


def test_exit():
    data = _load("test_exit.txt")
    time, test, vreg, out = figures._need(data, "time", "test", "vreg", "v(out)")
    middle = float(np.max(test)) / 2
    falls = figures.falling_edges(time, test, middle)
    if len(falls) != 1 or len(figures.rising_edges(time, test, middle)):
        raise figures.MeasureError(f"expected test to fall once and never rise, found {len(falls)} falls")
    vreg_settle, vreg_step = figures.settle_after(time, vreg, falls[0], 2e-3)
    out_settle, out_step = figures.settle_after(time, out, falls[0], 1e-3)
    return {"vreg_step_mv": vreg_step * 1e3, "vreg_settle_us": vreg_settle * 1e6,
            "out_step_mv": out_step * 1e3, "out_settle_us": out_settle * 1e6,
            "settle_us": max(vreg_settle, out_settle) * 1e6}


def in_use():
    data = _load("in_use.txt")
    time, clock, out, mark, held = figures._need(data, "time", "v(clk_cmp)", "v(out)", "v(mark)", "v(held)")

    if np.all(held == 0):
        disturbance, drift, periods = figures.period_disturbance(time, out, clock)
        return {"disturbance_uvpp": disturbance * 1e6, "drift_uv": drift * 1e6, "periods": periods}

    # The floor run holds the comparator clock and cuts its window at the marks instead,
    # and prints under another name, so that no row can take it for the disturbance.
    if np.all(held == 1):
        if np.ptp(clock) > 0.1 * np.ptp(mark):
            raise figures.MeasureError("the comparator clock runs in a run that should hold it")
        floor, drift, periods = figures.period_disturbance(time, out, mark)
        return {"floor_uvpp": floor * 1e6, "drift_uv": drift * 1e6, "periods": periods}

    raise figures.MeasureError(f"held is neither 0 nor 1 throughout (from {np.min(held):g} to {np.max(held):g})")


def injector():
    photodiode = figures._need(_load("injector_pd.txt"), "v(out)")[0]
    injected = figures._need(_load("injector_code.txt"), "v(out)")[0]
    step_pd = photodiode[0] - photodiode[-1]
    step_injector = injected[0] - injected[-1]
    if step_pd <= 0 or step_injector <= 0:
        raise figures.MeasureError(f"out does not fall for a sunk current ({step_pd:g} V, {step_injector:g} V)")
    return {
        "err_db": abs(20 * np.log10(step_injector / step_pd)),
        "step_pd_mv": step_pd * 1e3,
        "step_injector_mv": step_injector * 1e3,
    }


def _decisions(data, skip):
    time, clock, sent, difference, dout = figures._need(
        data, "time", "v(clk_cmp)", "sent", "difference", "v(dout)")
    return figures.sampled_decisions(time, clock, sent, difference, dout, _supply(data), skip=skip)


def prbs():
    data = _load("prbs.txt")
    vdd = _supply(data)
    final = {name: float(vector[-1]) for name, vector in data.items()}
    names = ["done"] + [f"errors{index}" for index in range(8)]
    levels = {name: final[f"v({name})"] for name in names if f"v({name})" in final}
    time, clock, sent, out = figures._need(data, "time", "v(clk_cmp)", "sent", "v(out)")
    result = {
        "errors": figures.selftest_errors(levels, vdd),
        "glitch_rise_mv": figures.wrong_way_excursion(time, sent, out, vdd, 1) * 1e3,
        "glitch_fall_mv": figures.wrong_way_excursion(time, sent, out, vdd, -1) * 1e3,
    }

    # A comparator clock that never rises leaves no sampling instant, and the self-test's
    # own count is then the only figure of the run.
    if len(figures.rising_edges(time, clock, vdd / 2)) == 0:
        result["decisions"] = 0
        return result

    # The deck resets at 12 ns and enables at 20 ns; the comparator edges at 4, 8, 12,
    # 16 and 20 ns come before the first PRBS bit and are not decisions of the test.
    _, margin, worst_one, worst_zero, count = _decisions(data, skip=5)
    result.update(worst_one_mv=worst_one * 1e3, worst_zero_mv=worst_zero * 1e3, decisions=count)

    # Centre of the inner eye against ref; positive when ref sits toward the idle level (a zero)
    result["threshold_offset_mv"] = (worst_one - worst_zero) / 2 * 1e3
    return result


def decision():
    # A sample that the DC screen left out has no transient, and its rows are not measured.
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if os.path.exists(os.path.join(folder, "screened.txt")) and not os.path.exists(os.path.join(folder, "decision.txt")):
        return {"transient": 0}

    # the first edge at 4 ns only sets the output latch from its power-up state
    errors, margin, worst_one, worst_zero, count = _decisions(_load("decision.txt"), skip=1)
    return {"errors": errors, "margin_mv": margin * 1e3, "worst_one_mv": worst_one * 1e3,
            "worst_zero_mv": worst_zero * 1e3, "decisions": count, "transient": 1}


def glitch():
    result = {}
    for name, path, bit in (("glitch", "glitch_injector.txt", "v(xbench.bit3)"),
                            ("photodiode", "glitch_photodiode.txt", "v(sent)")):
        data = _load(path)
        time, sent, out = figures._need(data, "time", bit, "v(out)")
        vdd = _supply(data)
        result[f"{name}_rise_mv"] = figures.wrong_way_excursion(time, sent, out, vdd, 1) * 1e3
        result[f"{name}_fall_mv"] = figures.wrong_way_excursion(time, sent, out, vdd, -1) * 1e3
    return result


def power():
    data = _load("power.txt")
    time, voltage, current = figures._need(data, "time", "v(vdd)", "i(vdd)")
    start = time[-1] / 2
    return {"p_mw": figures.average_power(time, voltage, -current, start, time[-1]) * 1e3}


BENCHES = {name: globals()[name] for name in (
    "ac", "noise", "psr", "tia_loop", "ldo_loop", "ldo_start", "ldo_step", "injector", "prbs", "decision", "glitch",
    "power", "test_entry", "test_exit", "in_use")}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m meas.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        values = BENCHES[argv[1]]()
    except figures.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
