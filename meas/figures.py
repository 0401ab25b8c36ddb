"""Figures from the curves that the testbenches write with ngspice's wrdata."""

import math
from collections import namedtuple

import numpy as np


class MeasureError(Exception):
    """A figure that cannot be taken from the data it was given."""


# wrdata files

def read_wrdata(path):
    """Read a file written with wr_singlescale and wr_vecnames.

    A name that appears twice in the header is a complex vector (real, imaginary).
    """
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two data rows")
    header, rows = lines[0], lines[1:]
    try:
        data = np.array([[float(value) for value in row] for row in rows])
    except ValueError as error:
        raise MeasureError(f"{path}: unparsed line: {error}") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")

    vectors = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return vectors


def _need(vectors, *names):
    missing = [name for name in names if name not in vectors]
    if missing:
        raise MeasureError(f"missing vectors {missing}; have {sorted(vectors)}")
    return [vectors[name] for name in names]


def _log_interp(freq, values, at):
    if at < freq[0] or at > freq[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return np.interp(math.log10(at), np.log10(freq), values)


def _first_crossing(freq, values, level):
    """Frequency where values first fall through level, interpolated on a log axis."""
    below = np.nonzero(values < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise MeasureError(f"no crossing of {level:g} inside the sweep")
    index = below[0]
    x0, x1 = math.log10(freq[index - 1]), math.log10(freq[index])
    y0, y1 = values[index - 1], values[index]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


# transimpedance and bandwidth

def transimpedance(freq, zt, reference_hz=1e6):
    """Low-frequency transimpedance in dBOhm and its -3 dB bandwidth in MHz."""
    freq = np.asarray(freq, dtype=float)
    gain_db = 20 * np.log10(np.abs(zt))
    zt_db = _log_interp(freq, gain_db, reference_hz)
    bw_hz = _first_crossing(freq, gain_db, zt_db - 3.0)
    return zt_db, bw_hz / 1e6


def magnitude_db_at(freq, response, at):
    """Magnitude of a complex response in dB at one frequency."""
    freq = np.asarray(freq, dtype=float)
    return _log_interp(freq, 20 * np.log10(np.abs(response)), at)


# loop stability

def phase_margin(freq, loop_gain):
    """Phase margin in degrees of a return ratio that is positive and real at low frequency."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    if abs(loop_gain[0]) <= 1:
        raise MeasureError(f"loop gain {abs(loop_gain[0]):.3g} is not above 1 at {freq[0]:g} Hz")
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain starts at {phase[0]:.1f} degrees; the return ratio has the wrong sign")
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    unity_hz = _first_crossing(freq, magnitude_db, 0.0)
    return 180.0 + _log_interp(freq, phase, unity_hz), unity_hz


def gain_margin(freq, loop_gain):
    """Gain margin in dB: the smallest of -|T| in dB where the phase passes -180 degrees
    (or -540, and so on) above the unity-gain crossing."""
    freq = np.asarray(freq, dtype=float)
    loop_gain = np.asarray(loop_gain, dtype=complex)
    _, unity_hz = phase_margin(freq, loop_gain)
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    magnitude_db = 20 * np.log10(np.abs(loop_gain))
    # phase measured from -180 modulo 360, so every odd crossing counts
    shifted = np.mod(phase + 180.0 + 180.0, 360.0) - 180.0
    margins = []
    for index in range(1, len(freq)):
        if freq[index] < unity_hz:
            continue
        y0, y1 = shifted[index - 1], shifted[index]
        if y0 * y1 <= 0 and abs(y1 - y0) < 180:
            fraction = y0 / (y0 - y1) if y0 != y1 else 0.0
            margins.append(-(magnitude_db[index - 1] + fraction * (magnitude_db[index] - magnitude_db[index - 1])))
    if not margins:
        raise MeasureError("the phase never passes -180 degrees above the unity-gain crossing inside the sweep")
    return min(margins)


def double_injection(va, vb, ia, injected=1.0):
    """Return ratio at a loop break from a voltage run and a current run.

    Voltage run: a series source sets vb - va, with a on the driving side and b on
    the loaded side. Current run: the source is shorted and a current is injected
    at the break, of which ia flows into the driving side.
    """
    va, vb, ia = (np.asarray(vector, dtype=complex) for vector in (va, vb, ia))
    if np.any(vb == 0) or np.any(ia == injected):
        raise MeasureError("the break carries no signal on one side")
    voltage_ratio = -va / vb
    current_ratio = ia / (injected - ia)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def worst(figures):
    """The least of several named figures, with its name."""
    if not figures:
        raise MeasureError("no figures to choose from")
    name = min(figures, key=figures.get)
    return name, figures[name]


# noise

def average_noise(freq, density, low_hz=1e6, high_hz=200e6):
    """Power average of a noise density over a band, in the density's unit."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq[0] > low_hz * 1.001 or freq[-1] < high_hz * 0.999:
        raise MeasureError(f"the sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover the band")
    inside = (freq > low_hz) & (freq < high_hz)
    grid = np.concatenate(([low_hz], freq[inside], [high_hz]))
    power = np.interp(np.log10(grid), np.log10(freq), density ** 2)
    return math.sqrt(np.trapezoid(power, grid) / (high_hz - low_hz))


# start-up

def startup(time, vreg, target, tolerance=0.02):
    """Settling time (s) into a band around the target and overshoot above it (V).

    A run that ends outside the band gets a settling time one microsecond past its end.
    """
    time = np.asarray(time, dtype=float)
    vreg = np.asarray(vreg, dtype=float)
    if target <= 0:
        raise MeasureError(f"target {target:g} V is not positive")
    overshoot = max(0.0, float(np.max(vreg)) - target)
    outside = np.nonzero(np.abs(vreg - target) > tolerance * target)[0]
    if len(outside) == 0:
        return float(time[0]), overshoot
    last = outside[-1]
    if last == len(time) - 1:
        return float(time[-1]) + 1e-6, overshoot
    return float(time[last + 1]), overshoot


def settle_after(time, signal, start, band, tail=0.05):
    """Time (s) from start until a signal stays within band of its final level, and its
    largest excursion from that level after start (V). The final level is the mean over
    the last tail of the run, and a signal still outside the band there has not settled."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"start {start:g} s lies outside the run")
    last_part = time >= time[-1] - tail * (time[-1] - time[0])
    final = float(np.mean(signal[last_part]))
    after = time >= start
    deviation = np.abs(signal[after] - final)
    outside = np.nonzero(deviation > band)[0]
    if len(outside) and time[after][outside[-1]] >= time[last_part][0]:
        raise MeasureError(f"the signal is still more than {band:g} V from its final level at the end of the run")
    settled = float(time[after][outside[-1] + 1]) if len(outside) else start
    return settled - start, float(np.max(deviation))


def _curves(names, time, *signals):
    """Arrays of a run's time and its signals, checked to share one increasing time axis."""
    time = np.asarray(time, dtype=float)
    signals = [np.asarray(signal, dtype=float) for signal in signals]
    if len(time) < 3 or any(len(signal) != len(time) for signal in signals):
        raise MeasureError(f"{names} differ in length or are too short")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time does not increase")
    return (time, *signals)


# load steps

LoadStep = namedtuple("LoadStep", "rising start duration deviation settle")


def level_before(time, signal, at, span):
    """Mean of a signal over the span that ends at a given time."""
    window = (time >= at - span) & (time < at)
    if at - span < time[0] or not np.any(window):
        raise MeasureError(f"no samples in the {span:g} s before {at:g} s")
    return float(np.mean(signal[window]))


def _edge_times(time, signal, level, rising):
    """Times where a signal crosses a level upward (rising) or downward."""
    return rising_edges(time, signal, level) if rising else falling_edges(time, signal, level)


def load_steps(time, vreg, program, tolerance=2e-3, hold=1e-6):
    """Deviation and settling of vreg at every edge of a load that steps between two levels.

    The edges are found in the programmed load current. An edge starts where the straight
    line through its 10% and 90% points leaves the old level. The deviation is taken against
    the level that vreg holds over the last `hold` before the edge: the dip below it for a
    rising load and the rise above it for a falling one. vreg has settled once it stays
    within the tolerance of the level it holds over the last `hold` before the next edge (or
    the end of the run). If vreg still moves by more than half the tolerance over that span,
    the settling time is one microsecond longer than the window it had.

    Returns a LoadStep per edge in time order: its start and duration in s, the deviation
    in V and the settling time in s, counted from the start of the edge.
    """
    time, vreg, program = _curves("time, vreg and load", time, vreg, program)

    grid = np.linspace(time[0], time[-1], 20001)
    uniform = np.interp(grid, time, program)
    low, high = np.percentile(uniform, 25), np.percentile(uniform, 75)
    step = high - low
    if step <= 0.1 * max(abs(high), abs(low), 1e-12):
        raise MeasureError(f"the load does not step (levels {low:g} and {high:g})")

    middle = low + step / 2
    edges = sorted([(at, True) for at in _edge_times(time, program, middle, True)]
                   + [(at, False) for at in _edge_times(time, program, middle, False)])
    if not edges:
        raise MeasureError("the load has no edge")

    steps = []
    for at, rising in edges:
        early = _edge_times(time, program, low + 0.1 * step if rising else high - 0.1 * step, rising)
        late = _edge_times(time, program, low + 0.9 * step if rising else high - 0.9 * step, rising)
        early, late = early[early <= at], late[late >= at]
        if len(early) == 0 or len(late) == 0:
            raise MeasureError(f"the edge at {at:g} s has no 10% or 90% point")
        ten, ninety = early[-1], late[0]
        steps.append((rising, ten - (ninety - ten) / 8, (ninety - ten) / 0.8))

    result = []
    for index, (rising, start, duration) in enumerate(steps):
        last = index + 1 == len(steps)
        stop = time[-1] if last else steps[index + 1][1]
        previous = steps[index - 1][1] + steps[index - 1][2] if index else time[0]
        if start - hold < previous or stop - hold < start + duration:
            raise MeasureError(f"the edge at {start:g} s leaves less than {hold:g} s of steady level")

        during = (time >= start) & ((time <= stop) if last else (time < stop))
        after = during & (time >= stop - hold)
        level = level_before(time, vreg, start, hold)
        level_after = float(np.mean(vreg[after]))
        if rising:
            deviation = level - float(np.min(vreg[during]))
        else:
            deviation = float(np.max(vreg[during])) - level

        if np.ptp(vreg[after]) > tolerance / 2:
            settle = stop - start + 1e-6
        else:
            window = np.nonzero(during)[0]
            outside = window[np.abs(vreg[window] - level_after) > tolerance]
            settle = 0.0 if len(outside) == 0 else time[outside[-1] + 1] - start
        result.append(LoadStep(rising, start, duration, deviation, float(settle)))
    return result


# supply power

def average_power(time, supply_voltage, supply_current, start, stop):
    """Mean power drawn between two times; the current is positive into the circuit."""
    time = np.asarray(time, dtype=float)
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run")
    grid = np.linspace(start, stop, 2001)
    power = np.interp(grid, time, np.asarray(supply_voltage) * np.asarray(supply_current))
    return float(np.trapezoid(power, grid) / (stop - start))


# logic levels

def logic_word(levels, vdd, bits_msb_first):
    """Decode analog levels of a bus into an integer; a level near mid-rail is not a bit."""
    word = 0
    for name in bits_msb_first:
        if name not in levels:
            raise MeasureError(f"bit {name} was not written")
        level = levels[name] / vdd
        if level > 0.8:
            bit = 1
        elif level < 0.2:
            bit = 0
        else:
            raise MeasureError(f"bit {name} sits at {levels[name]:.3f} V, neither 0 nor 1")
        word = 2 * word + bit
    return word


def selftest_errors(levels, vdd):
    """Error count of the self-test; 127 unless done is asserted."""
    done = logic_word(levels, vdd, ["done"])
    errors = logic_word(levels, vdd, [f"errors{index}" for index in range(7, -1, -1)])
    return errors if done else 127


# decisions

def decisions(sent, reference_minus_out, dout, vdd):
    """Wrong decisions and the worst margin (V) at the sampling instants.

    A sent 1 pulls out below the reference, so reference - out must be positive for a 1
    and negative for a 0, and dout must equal the sent bit.
    """
    if not (len(sent) == len(reference_minus_out) == len(dout)) or len(sent) == 0:
        raise MeasureError("sent bits, margins and decisions differ in length or are empty")
    errors = 0
    margin = math.inf
    for bit, difference, level in zip(sent, reference_minus_out, dout):
        decided = logic_word({"dout": level}, vdd, ["dout"])
        errors += decided != bit
        margin = min(margin, difference if bit else -difference)
    return errors, margin


def rising_edges(time, signal, threshold):
    """Times where a signal rises through a threshold, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal >= threshold
    starts = np.nonzero(~above[:-1] & above[1:])[0]
    edges = []
    for index in starts:
        y0, y1 = signal[index], signal[index + 1]
        edges.append(time[index] + (threshold - y0) * (time[index + 1] - time[index]) / (y1 - y0))
    return np.array(edges)


def falling_edges(time, signal, threshold):
    """Times where a signal falls through a threshold, interpolated."""
    return rising_edges(time, -np.asarray(signal, dtype=float), -threshold)


def sampled_decisions(time, clock, sent, difference, dout, vdd, settle=1e-9, skip=0, lead=50e-12):
    """Decisions read at each rising clock edge of the comparator.

    The sent bit and reference - out are taken just ahead of the edge, before the
    latch kicks back, and dout once it has settled.
    """
    time = np.asarray(time, dtype=float)
    edges = rising_edges(time, clock, vdd / 2)
    edges = edges[(edges + settle) < time[-1]][skip:]
    if len(edges) == 0:
        raise MeasureError("the comparator clock has no rising edge to sample at")
    bits = [logic_word({"bit": level}, vdd, ["bit"]) for level in np.interp(edges - lead, time, sent)]
    margins = np.interp(edges - lead, time, difference)
    levels = np.interp(edges + settle, time, dout)
    errors, margin = decisions(bits, margins, levels, vdd)
    ones = [m for b, m in zip(bits, margins) if b]
    zeros = [-m for b, m in zip(bits, margins) if not b]
    if not ones or not zeros:
        raise MeasureError("the sampled bits are not both 0 and 1")
    return errors, margin, min(ones), min(zeros), len(edges)


def wrong_way_excursion(time, bit, out, vdd, direction, window=2e-9, lead=100e-12):
    """Largest move of out against its settling direction after a bit edge (V).

    A sent 1 pulls out down, so after a rising bit (direction +1) any rise of out over
    its level just ahead of the edge is wrong-way, and after a falling bit (direction
    -1) any drop. The level is read lead before the edge and the excursion within
    window after it. Edges too close to either end of the run are left out.
    """
    if direction not in (1, -1):
        raise MeasureError(f"direction {direction} is neither 1 nor -1")
    time = np.asarray(time, dtype=float)
    out = np.asarray(out, dtype=float)
    if len(time) != len(out) or len(time) != len(bit):
        raise MeasureError("time, bit and out differ in length")
    edges = _edge_times(time, np.asarray(bit, dtype=float), vdd / 2, direction == 1)
    edges = edges[(edges - lead >= time[0]) & (edges + window <= time[-1])]
    if len(edges) == 0:
        raise MeasureError("the bit has no edge of that direction inside the run")
    worst_excursion = 0.0
    for edge in edges:
        level = np.interp(edge - lead, time, out)
        inside = (time >= edge - lead) & (time <= edge + window)
        excursion = direction * (out[inside] - level)
        worst_excursion = max(worst_excursion, float(np.max(excursion)))
    return worst_excursion


# disturbance within a clock period

def _mean_over(time, signal, start, stop):
    """Time-weighted mean of a signal between two times, so that the dense steps around
    the clock edges count no more than the sparse ones between them."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(grid, time, signal)
    return float(np.trapezoid(values, grid) / (stop - start))


def period_disturbance(time, signal, clock, min_periods=10):
    """Worst peak-to-peak of a signal within one clock period with the drift of its idle
    level taken out (V), the drift over the window (V) and the number of periods.

    Periods run from one rising clock edge to the next, and samples outside the whole
    periods are left out. The drift is a straight line fitted to the time-weighted means of
    the periods at their centres. A disturbance that repeats every period moves every mean
    alike, so the line leaves it whole.
    """
    time, signal, clock = _curves("time, signal and clock", time, signal, clock)

    low, high = float(np.min(clock)), float(np.max(clock))
    if high - low <= 0.5 * max(abs(high), abs(low), 1e-3):
        raise MeasureError(f"the clock does not toggle (levels {low:g} to {high:g} V)")
    edges = rising_edges(time, clock, (low + high) / 2)
    periods = max(len(edges) - 1, 0)
    if periods < min_periods:
        raise MeasureError(f"{periods} whole clock periods in the window, fewer than {min_periods}")

    bounds = list(zip(edges[:-1], edges[1:]))
    centres = (edges[:-1] + edges[1:]) / 2
    means = [_mean_over(time, signal, start, stop) for start, stop in bounds]
    slope, offset = np.polyfit(centres - centres[0], means, 1)
    residual = signal - (offset + slope * (time - centres[0]))

    worst_pp = 0.0
    for start, stop in bounds:
        inside = (time > start) & (time < stop)
        values = np.concatenate((np.interp([start, stop], time, residual), residual[inside]))
        worst_pp = max(worst_pp, float(np.ptp(values)))
    return worst_pp, float(slope * (edges[-1] - edges[0])), periods
