"""Waveform measurements for the ilmint benches."""

import math

import numpy as np


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def _series(x, y, name="waveform", least=2):
    x = np.asarray(x, dtype=float)
    y = np.asarray(y)
    if x.ndim != 1 or y.ndim != 1 or len(x) != len(y):
        raise MeasureError(f"{name}: x and y must be 1-D and of equal length")
    if len(x) < least:
        raise MeasureError(f"{name}: needs at least {least} points, got {len(x)}")
    if not np.all(np.isfinite(x)) or not np.all(np.isfinite(y)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name}: x must rise strictly")
    return x, y


def _crossing(x, y, level, start=0, rising=True):
    """First x at or after index start where y crosses level, by linear interpolation."""
    for k in range(max(start, 1), len(y)):
        before, after = y[k - 1] - level, y[k] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            return x[k - 1] + (x[k] - x[k - 1]) * before / (before - after)
    return None


# LINEARITY

def best_fit_inl(stimulus, response, full_scale=None):
    """Largest deviation from the least-squares line, in percent of full scale.

    Full scale defaults to the response's largest magnitude.
    """
    x, y = _series(stimulus, response, "inl", least=3)
    if len(np.unique(x)) < 3:
        raise MeasureError("inl: needs three distinct stimulus values")
    slope, offset = np.polyfit(x, y, 1)
    residual = y - (slope * x + offset)
    scale = float(np.max(np.abs(y))) if full_scale is None else float(full_scale)
    if not scale > 0:
        raise MeasureError("inl: full scale must be positive")
    return 100.0 * float(np.max(np.abs(residual))) / scale


# EDGES

def rise_time(time, signal, baseline=None, low=0.1, high=0.9):
    """10 to 90% rise of the first excursion towards the signal's peak.

    The peak is the largest departure from the baseline (first sample by default),
    so a falling output is timed just like a rising one.
    """
    t, v = _series(time, signal, "rise")
    v = v.astype(float)
    base = v[0] if baseline is None else float(baseline)
    excursion = v - base
    peak_index = int(np.argmax(np.abs(excursion)))
    peak = excursion[peak_index]
    if peak == 0:
        raise MeasureError("rise: the signal never leaves its baseline")
    normal = excursion / peak
    t_low = _crossing(t[:peak_index + 1], normal[:peak_index + 1], low)
    t_high = _crossing(t[:peak_index + 1], normal[:peak_index + 1], high)
    if t_low is None or t_high is None:
        raise MeasureError("rise: the edge starts before the record")
    return t_high - t_low


def peak_excursion(signal, baseline):
    """Largest departure of the signal from its baseline, signed."""
    v = np.asarray(signal, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise MeasureError("peak: empty or not finite")
    excursion = v - float(baseline)
    return float(excursion[int(np.argmax(np.abs(excursion)))])


def largest_departure(time, signal, rest, start, stop):
    """Largest |signal - rest| over start to stop, both ends included."""
    t, v = _series(time, signal, "departure")
    if not math.isfinite(float(rest)):
        raise MeasureError("departure: the rest level is not finite")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("departure: the window lies outside the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("departure: fewer than two samples in the window")
    return float(np.max(np.abs(v[inside].astype(float) - float(rest))))


# PAIR STEERING

def pair_steering(time, drain_one, drain_two, tail, start, stop):
    """Largest |I1 - I2| / |I_tail| of a differential pair over start to stop.

    Each sample is divided by the tail current of the same instant. The tail must
    keep one sign and not vanish, and neither drain may carry more than the tail.
    """
    t, one = _series(time, drain_one, "steering")
    _, two = _series(time, drain_two, "steering")
    _, bias = _series(time, tail, "steering")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("steering: the window lies outside the record")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("steering: fewer than two samples in the window")
    one, two, bias = (np.asarray(x[inside], dtype=float) for x in (one, two, bias))
    if not (np.all(bias > 0) or np.all(bias < 0)):
        raise MeasureError("steering: the tail current vanishes or changes sign")
    magnitude = np.abs(bias)
    if np.any(np.abs(one) > 1.05 * magnitude) or np.any(np.abs(two) > 1.05 * magnitude):
        raise MeasureError("steering: a drain carries more than the tail")
    return float(np.max(np.abs(one - two) / magnitude))


# DECAY

def decay_tau(time, signal, baseline, upper=0.8, lower=0.2):
    """Exponential time constant of the decay after the peak.

    The fit takes every sample after the peak whose excursion lies between
    lower and upper times the peak excursion.
    """
    t, v = _series(time, signal, "tau")
    excursion = v.astype(float) - float(baseline)
    peak_index = int(np.argmax(np.abs(excursion)))
    peak = excursion[peak_index]
    if peak == 0:
        raise MeasureError("tau: no excursion")
    ratio = excursion[peak_index:] / peak
    after = t[peak_index:]
    window = (ratio <= upper) & (ratio >= lower)
    if np.count_nonzero(window) < 5:
        raise MeasureError("tau: the record does not cover the decay window")
    if ratio[-1] > lower:
        raise MeasureError("tau: the decay does not reach the window's lower edge")
    slope, _ = np.polyfit(after[window], np.log(ratio[window]), 1)
    if not slope < 0:
        raise MeasureError("tau: the signal does not decay")
    return -1.0 / slope


def worst_from_centre(values, centre):
    """The value farthest from centre (for a two-sided window)."""
    values = [float(v) for v in values]
    if not values or not all(math.isfinite(v) for v in values):
        raise MeasureError("worst: needs finite values")
    return max(values, key=lambda v: abs(v - centre))


# CHARGE

def integrate(time, current, start, stop):
    """Trapezoidal integral of current from start to stop, with both ends interpolated."""
    t, i = _series(time, current, "charge")
    i = i.astype(float)
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError("charge: the window lies outside the record")
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[inside], [np.interp(stop, t, i)]))
    return float(np.trapezoid(values, ts))


# LOOP GAIN

def phase_margin(frequency, loop_gain):
    """Phase margin in degrees at the first unity crossing of a complex loop gain.

    The loop gain is the return ratio, positive at low frequency for negative feedback.
    """
    f, gain = _series(frequency, loop_gain, "loop")
    gain = gain.astype(complex)
    magnitude = np.abs(gain)
    if magnitude[0] <= 1:
        raise MeasureError("loop: gain is below unity at the first frequency")
    below = np.nonzero(magnitude <= 1)[0]
    if below.size == 0:
        raise MeasureError("loop: gain never falls to unity")
    k = int(below[0])
    log_f = np.log10(f[k - 1:k + 1])
    log_m = np.log10(magnitude[k - 1:k + 1])
    f_unity = 10 ** (log_f[0] + (log_f[1] - log_f[0]) * (0 - log_m[0]) / (log_m[1] - log_m[0]))
    phase = np.unwrap(np.angle(gain))
    phase_deg = np.degrees(phase - 2 * np.pi * np.round(phase[0] / (2 * np.pi)))
    if not -135.0 <= phase_deg[0] <= 45.0:
        raise MeasureError("loop: the feedback is not negative at the first frequency")
    phase_unity = float(np.interp(np.log10(f_unity), np.log10(f), phase_deg))
    return 180.0 + phase_unity, float(f_unity)


def return_ratio_double_injection(v_gate, v_return, i_gate):
    """Loop gain from Tian's double injection at a break beside an amplifier's gate.

    The loop is cut between the gate and the node that drives it (the return side).
    v_gate and v_return come from a unit series voltage between them, i_gate from a
    unit current into the return side with that voltage at zero: the part of it that
    flows on into the gate.
    """
    gate, back, into_gate = (np.asarray(values, dtype=complex) for values in (v_gate, v_return, i_gate))
    if gate.ndim != 1 or gate.size == 0 or gate.shape != back.shape or gate.shape != into_gate.shape:
        raise MeasureError("loop: the two injection runs need records of the same, non-zero length")
    if not (np.all(np.isfinite(gate)) and np.all(np.isfinite(back)) and np.all(np.isfinite(into_gate))):
        raise MeasureError("loop: an injection record holds a value that is not finite")
    if np.any(gate == 0):
        raise MeasureError("loop: no signal on the gate side")
    if not np.any(into_gate):
        raise MeasureError("loop: no current into the gate in the current run")

    # Middlebrook's voltage and current ratios, (Tv Ti - 1) / (Tv + Ti + 2) with
    # Ti = (1 - i) / i written out, so that a gate's tiny current at low frequency
    # leaves the result at Tv instead of dividing two huge numbers.
    voltage_ratio = -back / gate
    denominator = voltage_ratio * into_gate + into_gate + 1
    if np.any(denominator == 0):
        raise MeasureError("loop: the injection records give no finite loop gain")
    return (voltage_ratio * (1 - into_gate) - into_gate) / denominator


def return_ratio_injection(v_forward, v_return):
    """Loop gain from a series voltage injection into a high-impedance input.

    v_forward is the node on the input's side of the source, v_return the node on
    the side that the loop drives.
    """
    forward = np.asarray(v_forward, dtype=complex)
    back = np.asarray(v_return, dtype=complex)
    if np.any(forward == 0):
        raise MeasureError("loop: no signal on the forward side")
    return -back / forward


# NOISE

def band_noise_rms(frequency, density, f_low, f_high):
    """RMS noise over a band from a spectral density in V/rtHz.

    The density is interpolated on log-log axes at the band edges.
    """
    f, s = _series(frequency, density, "noise")
    s = s.astype(float)
    if np.any(f <= 0) or np.any(s < 0):
        raise MeasureError("noise: frequency must be positive and density not negative")
    if not f[0] <= f_low < f_high <= f[-1]:
        raise MeasureError("noise: the band lies outside the sweep")

    def density_at(x):
        return 10 ** np.interp(np.log10(x), np.log10(f), np.log10(np.maximum(s, 1e-30)))

    inside = (f > f_low) & (f < f_high)
    fs = np.concatenate(([f_low], f[inside], [f_high]))
    ss = np.concatenate(([density_at(f_low)], s[inside], [density_at(f_high)]))
    return math.sqrt(float(np.trapezoid(ss ** 2, fs)))


# RECOVERY

def x8_recovery(time, x8, integrator, rest_x8, rest_integrator, gain, tolerance):
    """Time from re-entry of the predicted x8 output until x8 stays within tolerance of it.

    The prediction is rest_x8 - gain * (integrator - rest_integrator). Re-entry is the
    last rise of the prediction through the record's own lowest x8 level plus the
    tolerance, where the clipped output could first meet it. Returns None when x8
    never settles within the record, and raises when the prediction never leaves or
    re-enters the output's range.
    """
    t, out = _series(time, x8, "recovery")
    _, vint = _series(time, integrator, "recovery")
    if not gain > 0:
        raise MeasureError("recovery: gain must be positive")
    if not tolerance > 0:
        raise MeasureError("recovery: tolerance must be positive")
    out = out.astype(float)
    predicted = rest_x8 - gain * (vint.astype(float) - rest_integrator)
    floor = float(np.min(out)) + tolerance
    below = np.nonzero(predicted < floor)[0]
    if below.size == 0:
        raise MeasureError("recovery: the predicted output never leaves its range")
    last_below = int(below[-1])
    if last_below == len(t) - 1:
        raise MeasureError("recovery: the predicted output does not re-enter its range")
    t_entry = _crossing(t, predicted, floor, start=last_below, rising=True)
    error = np.abs(out - predicted)
    outside = np.nonzero((error > tolerance) & (t >= t_entry))[0]
    if outside.size == 0:
        return 0.0
    settle = int(outside[-1])
    if settle == len(t) - 1:
        return None
    t_settle = t[settle] + (t[settle + 1] - t[settle]) * (error[settle] - tolerance) / (
        error[settle] - error[settle + 1])
    return float(t_settle - t_entry)


# OVERLOAD

def oxide_peak(waves, devices):
    """Largest voltage across any listed gate oxide over the record.

    waves maps a node name to its samples. devices maps a device name to its gate
    node and the nodes of its other terminals (body, source, drain). Returns the
    voltage, the device and the terminal node where it occurs.
    """
    if not devices:
        raise MeasureError("oxide: no devices")
    length = None
    worst = None
    for device, (gate, others) in devices.items():
        if not others:
            raise MeasureError(f"oxide: {device} has no terminals besides its gate")
        for node in (gate, *others):
            if node not in waves:
                raise MeasureError(f"oxide: no node {node} for {device}")
            values = np.asarray(waves[node], dtype=float)
            if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
                raise MeasureError(f"oxide: node {node} is empty or not finite")
            if length is None:
                length = values.size
            elif values.size != length:
                raise MeasureError(f"oxide: node {node} has {values.size} samples, not {length}")
        gate_v = np.asarray(waves[gate], dtype=float)
        for node in others:
            across = float(np.max(np.abs(gate_v - np.asarray(waves[node], dtype=float))))
            if worst is None or across > worst[0]:
                worst = (across, device, node)
    return worst


def return_time(time, signal, rest, tolerance, start):
    """Time after start until the signal comes back within tolerance of rest for good.

    Returns 0 when the signal never leaves the band after start, and raises when
    the record ends outside it.
    """
    t, v = _series(time, signal, "return")
    v = v.astype(float)
    if not tolerance > 0:
        raise MeasureError("return: tolerance must be positive")
    if not t[0] <= start < t[-1]:
        raise MeasureError("return: the start lies outside the record")
    error = np.abs(v - float(rest))
    if error[-1] > tolerance:
        raise MeasureError("return: the record ends before the signal comes back")
    outside = np.nonzero((error > tolerance) & (t >= start))[0]
    if outside.size == 0:
        return 0.0
    k = int(outside[-1])
    t_back = t[k] + (t[k + 1] - t[k]) * (error[k] - tolerance) / (error[k] - error[k + 1])
    return float(t_back - start)


def pulse_swing(time, signal, before, stop):
    """Largest departure, signed, from the level at time before, within before to stop."""
    t, v = _series(time, signal, "swing")
    v = v.astype(float)
    if not t[0] <= before < stop <= t[-1]:
        raise MeasureError("swing: the window lies outside the record")
    level = float(np.interp(before, t, v))
    inside = (t >= before) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("swing: fewer than two samples in the window")
    excursion = v[inside] - level
    return float(excursion[int(np.argmax(np.abs(excursion)))])
