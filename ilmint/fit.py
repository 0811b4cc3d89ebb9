"""Parameters of the channel's Verilog-A model, fitted to the block runs."""

import numpy as np
from scipy.optimize import least_squares, minimize_scalar

from .measure import MeasureError

TWO_PI = 2.0 * np.pi


def _band(frequency, values, low, high, name, least=3):
    frequency = np.asarray(frequency, dtype=float)
    values = np.asarray(values)
    if frequency.ndim != 1 or values.shape != frequency.shape:
        raise MeasureError(f"{name}: frequency and values must be 1-D and of equal length")
    if not np.all(np.isfinite(frequency)) or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name}: holds a value that is not finite")
    keep = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(keep) < least:
        raise MeasureError(f"{name}: fewer than {least} points between {low:g} and {high:g} Hz")
    return frequency[keep], values[keep]


def _positive(name, value):
    if not np.isfinite(value) or value <= 0:
        raise MeasureError(f"{name}: fitted value {value:g} is not positive")
    return float(value)


# NETWORK

def network(op, frequency, tap_gain, low=1e6, high=1e8):
    """R1 and R2 from the DC run, C_tap from the tap's response to IN with SUM held.

    op holds 'in', 'tap', 'sum' (V) and 'current' (A, from IN towards SUM).
    With SUM held, 1/H = 1 + R1/R2 + j w R1 C_tap.
    """
    for key in ("in", "tap", "sum", "current"):
        if key not in op:
            raise MeasureError(f"network: no {key} in the operating point")
    if abs(op["current"]) < 1e-9:
        raise MeasureError("network: no current through the network")
    r1 = _positive("network r1", (op["in"] - op["tap"]) / op["current"])
    r2 = _positive("network r2", (op["tap"] - op["sum"]) / op["current"])

    f, h = _band(frequency, tap_gain, low, high, "network")
    inverse = 1.0 / h
    omega = TWO_PI * f
    expected = 1.0 + r1 / r2
    if np.max(np.abs(inverse.real - expected)) > 0.1 * expected:
        raise MeasureError("network: the tap's response does not fit R1, R2 and one capacitor")
    c_tap = np.sum(omega * r1 * inverse.imag) / np.sum((omega * r1) ** 2)
    return {"r1": r1, "r2": r2, "c_tap": _positive("network c_tap", c_tap)}


# INTEGRATOR

def loop_response(frequency, a0, f_p1, f_p2, f_z, f_p3):
    """A0 (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)(1 + s/wp3)), the model's integrator."""
    s = 1j * np.asarray(frequency, dtype=float)
    return a0 * (1 + s / f_z) / ((1 + s / f_p1) * (1 + s / f_p2) * (1 + s / f_p3))


def loop_gain(frequency, gain, low=1.0, floor=0.3, tolerance_db=2.0):
    """A0, its poles and the zero, fitted to the op-amp's gain up to where it falls to floor."""
    f, a = _band(frequency, gain, low, np.inf, "loop gain", least=10)
    magnitude = np.abs(a)
    if magnitude[0] < 100:
        raise MeasureError(f"loop gain: {magnitude[0]:.3g} at {f[0]:g} Hz is no op-amp's gain")
    if np.real(a[0]) < 0:
        raise MeasureError("loop gain: inverted at low frequency")
    below = np.nonzero(magnitude < floor)[0]
    if below.size == 0:
        raise MeasureError(f"loop gain: never falls to {floor}")
    f, a, magnitude = f[:below[0]], a[:below[0]], magnitude[:below[0]]
    crossing = np.nonzero(magnitude < 1.0)[0]
    if crossing.size == 0 or crossing[0] == 0:
        raise MeasureError("loop gain: no unity-gain crossing in the record")
    f_t = float(f[crossing[0]])
    a0 = float(magnitude[0])
    half = np.nonzero(magnitude < a0 / np.sqrt(2))[0]
    f_p1 = float(f[half[0]]) if half.size else f_t / a0

    def residual(log_parameters):
        model = loop_response(f, *np.exp(log_parameters))
        ratio = np.log(model / a)
        return np.concatenate([ratio.real, ratio.imag])

    start = np.log([a0, f_p1, 10 * f_p1, f_t / 30, 3 * f_t])
    result = least_squares(residual, start, method="lm", max_nfev=2000)
    if not result.success:
        raise MeasureError(f"loop gain: fit did not converge ({result.message})")
    a0, f_p1, f_p2, f_z, f_p3 = np.exp(result.x)
    worst = float(np.max(np.abs(residual(result.x)[:len(f)]))) * 20 / np.log(10)
    if worst > tolerance_db:
        raise MeasureError(f"loop gain: fit misses the record by {worst:.2f} dB")
    if not f_p1 < f_p2 < f_z < f_p3:
        raise MeasureError("loop gain: poles and zero out of order "
                           f"({f_p1:.3g}, {f_p2:.3g}, {f_z:.3g}, {f_p3:.3g} Hz)")
    return {"a0": float(a0), "f_p1": float(f_p1), "f_p2": float(f_p2),
            "f_z": float(f_z), "f_p3": float(f_p3), "loop_fit_db": worst}


def steering(op):
    """Differential input at which the pair's current would leave its tail: I_tail / gm."""
    for key in ("pair_tail", "pair_gm"):
        if key not in op:
            raise MeasureError(f"steering: no {key} in the operating point")
    gm = _positive("steering pair_gm", op["pair_gm"])
    tail = _positive("steering pair_tail", op["pair_tail"])
    return {"v_steer": tail / gm}


# FEEDBACK

def feedback(frequency, admittance, low=2e4, high=1e6):
    """Cf and the leak's conductance from Y = G + j w Cf between SUM and INT."""
    f, y = _band(frequency, admittance, low, high, "feedback")
    omega = TWO_PI * f
    c_f = _positive("feedback c_f", np.sum(omega * y.imag) / np.sum(omega ** 2))
    g_leak = _positive("feedback g_leak", float(np.mean(y.real)))
    if np.max(np.abs(y.real - g_leak)) > 0.25 * g_leak:
        raise MeasureError("feedback: the leak's conductance moves by more than 25% across the band")
    return {"c_f": c_f, "g_leak": g_leak}


LEAK_FALL_LEAST = -0.3  # 1/V, keeps 1 + fall |v| above 0.4 over INT's whole range


def leak_fall(time, v_int, v_sum, i_network, c_f, g_leak, start=150e-9, stop=400e-9):
    """How fast the leak's conductance falls with its voltage, from the decay after a large step.

    The leak carries what leaves SUM into the network less what charges Cf. Its
    conductance over the window, against g_leak, gives g_leak / (1 + fall v). A
    gate drive a little above the leak's need makes the fall slightly negative.
    """
    time = np.asarray(time, dtype=float)
    across = np.asarray(v_int, dtype=float) - np.asarray(v_sum, dtype=float)
    i_network = np.asarray(i_network, dtype=float)
    if not (time.shape == across.shape == i_network.shape) or time.ndim != 1 or time.size < 10:
        raise MeasureError("leak: records must be 1-D, of equal length and not short")
    if not np.all(np.isfinite(across)) or not np.all(np.isfinite(i_network)) or np.any(np.diff(time) <= 0):
        raise MeasureError("leak: a value is not finite or time does not rise")
    current = i_network - c_f * np.gradient(across, time)
    step = across - across[0]
    keep = (time >= start) & (time <= stop)
    if np.count_nonzero(keep) < 5:
        raise MeasureError("leak: fewer than five points in the window")
    if np.min(step[keep]) < 0.1:
        raise MeasureError("leak: the step is under 0.1 V in the window")
    conductance = float(np.sum(current[keep] * step[keep]) / np.sum(step[keep] ** 2))
    conductance = _positive("leak conductance at large signal", conductance)
    fall = (g_leak / conductance - 1.0) / float(np.mean(step[keep]))
    if fall < LEAK_FALL_LEAST:
        raise MeasureError(f"leak: conductance rises with voltage faster than the model carries "
                           f"({conductance:.4g} S against {g_leak:.4g} S)")
    return {"leak_fall": fall}


def catcher(pull, v_sum, v_in, r_net, least_current=0.5e-3):
    """The overload catcher's trip level and slope, from SUM pulled past INT's range.

    The catcher's current is what the pull takes beyond the network's share.
    Returns catch_v (where the straight part meets zero), catch_g, and the width
    catch_soft of the knee, g s ln(1 + exp((catch_v - v) / s)), that fits every
    point where the catcher carries current.
    """
    pull = np.asarray(pull, dtype=float)
    v_sum = np.asarray(v_sum, dtype=float)
    v_in = np.asarray(v_in, dtype=float)
    if not (pull.shape == v_sum.shape == v_in.shape) or pull.ndim != 1:
        raise MeasureError("catcher: records must be 1-D and of equal length")
    if not np.all(np.isfinite(pull)) or not np.all(np.isfinite(v_sum)) or not np.all(np.isfinite(v_in)):
        raise MeasureError("catcher: holds a value that is not finite")
    current = pull - (v_in - v_sum) / r_net
    keep = current >= least_current
    if np.count_nonzero(keep) < 3:
        raise MeasureError("catcher: fewer than three points where the catcher carries current")
    slope, offset = np.polyfit(v_sum[keep], current[keep], 1)
    catch_g = _positive("catcher catch_g", -slope)
    catch_v = float(offset / catch_g)

    conducting = current > least_current / 100

    def misfit(soft):
        model = catch_g * soft * np.logaddexp(0.0, (catch_v - v_sum[conducting]) / soft)
        return float(np.sum((model - current[conducting]) ** 2))

    knee = minimize_scalar(misfit, bounds=(1e-4, 0.1), method="bounded")
    return {"catch_v": catch_v, "catch_g": catch_g, "catch_soft": float(knee.x)}


# SERVO

def servo(frequency, gain, divider, impedance, input_voltage, low=3.0, high=300.0):
    """The OTA's gm and output conductance, C_S, and the gain from C_S to VPLUS.

    gain = V(CS)/V(INT) with INT driven; impedance and input_voltage are V(CS) and
    V(INT) with 1 A driven into CS. Both runs are in the closed channel, so the
    node's own impedance Zo is V(CS) + P V(INT) of the second, with P = -gain.
    """
    f, g = _band(frequency, gain, low, high, "servo gain")
    _, d = _band(frequency, divider, low, high, "servo divider")
    _, z = _band(frequency, impedance, low, high, "servo impedance")
    _, v = _band(frequency, input_voltage, low, high, "servo input")
    own = z - g * v
    transconductance = -g / own
    servo_gm = _positive("servo gm", float(np.median(transconductance.real)))
    servo_go = _positive("servo go", float(np.median((1.0 / own).real)))
    servo_c = _positive("servo c", float(np.median((1.0 / own).imag / (TWO_PI * f))))
    servo_k = _positive("servo k", float(np.median(d.real)))
    return {"servo_gm": servo_gm, "servo_go": servo_go, "servo_c": servo_c, "servo_k": servo_k}


# OUTPUT AMPLIFIERS

def amplifier(frequency, response, name):
    """Inverting gain at the lowest frequency, and the -3 dB frequency."""
    f, h = _band(frequency, response, 0.0, np.inf, name)
    if np.real(h[0]) >= 0:
        raise MeasureError(f"{name}: not inverting at {f[0]:g} Hz")
    gain = float(-np.real(h[0]))
    magnitude = np.abs(h)
    below = np.nonzero(magnitude < magnitude[0] / np.sqrt(2))[0]
    if below.size == 0 or below[0] == 0:
        raise MeasureError(f"{name}: no -3 dB point in the record")
    k = below[0]
    level = magnitude[0] / np.sqrt(2)
    share = (magnitude[k - 1] - level) / (magnitude[k - 1] - magnitude[k])
    f3db = float(np.exp(np.log(f[k - 1]) + share * (np.log(f[k]) - np.log(f[k - 1]))))
    return {f"{name}_gain": _positive(f"{name} gain", gain), f"{name}_f3db": f3db}


def output_range(output, name):
    """Lowest and highest output over a DC sweep of the input."""
    v = np.asarray(output, dtype=float)
    if v.ndim != 1 or v.size < 10 or not np.all(np.isfinite(v)):
        raise MeasureError(f"{name}: output sweep missing, short or not finite")
    low, high = float(np.min(v)), float(np.max(v))
    if high - low < 0.5:
        raise MeasureError(f"{name}: output moves only {high - low:.3f} V over the sweep")
    return {f"{name}_low": low, f"{name}_high": high}


def model_card(name, parameters):
    """A .model line for the OSDI device, parameters sorted by name."""
    words = " ".join(f"{key}={value:.8g}" for key, value in sorted(parameters.items()))
    return f".model {name} ilmint_channel {words}\n"
