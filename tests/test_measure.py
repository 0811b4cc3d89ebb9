import math

import numpy as np
import pytest

from ilmint.measure import (MeasureError, band_noise_rms, best_fit_inl, decay_tau, integrate,
                            largest_departure, pair_steering, peak_excursion, phase_margin,
                            return_ratio_double_injection, return_ratio_injection, rise_time,
                            worst_from_centre, x8_recovery)


# INL

def test_inl_of_a_line_is_zero():
    x = np.linspace(0.1, 10, 8)
    assert best_fit_inl(x, 0.08 * x + 0.01) == pytest.approx(0, abs=1e-9)


def test_inl_known_bow():
    x = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    bow = np.array([0.0, 0.0, 1.0, 0.0, 0.0])
    y = 10 * x + bow
    # residuals of the best line through that bump: 0.8 at the middle point
    assert best_fit_inl(x, y, full_scale=40) == pytest.approx(2.0, rel=1e-6)


def test_inl_needs_three_points():
    with pytest.raises(MeasureError):
        best_fit_inl([1, 2], [1, 2])


def test_inl_rejects_nan():
    with pytest.raises(MeasureError):
        best_fit_inl([1, 2, 3], [1, float("nan"), 3])


# RISE

def _ramp(t, start, length, height):
    return height * np.clip((t - start) / length, 0, 1)


def test_rise_of_a_ramp():
    t = np.linspace(0, 200e-9, 2001)
    v = 0.3 + _ramp(t, 20e-9, 50e-9, 0.8)
    assert rise_time(t, v) == pytest.approx(40e-9, rel=1e-3)


def test_rise_of_a_falling_output():
    t = np.linspace(0, 200e-9, 2001)
    v = 1.3 - _ramp(t, 20e-9, 25e-9, 0.8)
    assert rise_time(t, v) == pytest.approx(20e-9, rel=1e-3)


def test_rise_of_a_first_order_step():
    t = np.linspace(0, 500e-9, 50001)
    tau = 20e-9
    v = np.where(t > 10e-9, 1 - np.exp(-(t - 10e-9) / tau), 0)
    assert rise_time(t, v) == pytest.approx(tau * math.log(9), rel=1e-3)


def test_rise_needs_an_edge_in_the_record():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError):
        rise_time(t, np.zeros(11))


def test_peak_excursion_sign():
    assert peak_excursion([1.3, 1.0, 0.5, 0.9], 1.3) == pytest.approx(-0.8)
    assert peak_excursion([0.3, 0.9, 1.1, 0.5], 0.3) == pytest.approx(0.8)


# SUMMING NODE DEPARTURE

def _dip(t, centre, depth):
    return depth * np.exp(-((t - centre) ** 2) / (2 * (10e-9) ** 2))


def test_departure_of_a_dip():
    t = np.linspace(0, 1e-6, 10001)
    v = 0.3 - _dip(t, 60e-9, 0.082)
    assert largest_departure(t, v, 0.3, 0, 1e-6) == pytest.approx(0.082, rel=1e-6)


def test_departure_takes_the_worst_side_in_both_orders():
    t = np.linspace(0, 1e-6, 10001)
    down_first = 0.3 - _dip(t, 60e-9, 0.040) + _dip(t, 400e-9, 0.020)
    up_first = 0.3 + _dip(t, 60e-9, 0.020) - _dip(t, 400e-9, 0.040)
    assert largest_departure(t, down_first, 0.3, 0, 1e-6) == pytest.approx(0.040, rel=1e-6)
    assert largest_departure(t, up_first, 0.3, 0, 1e-6) == pytest.approx(0.040, rel=1e-6)


def test_departure_is_from_the_rest_level():
    t = np.linspace(0, 1e-6, 10001)
    v = 0.3 - _dip(t, 60e-9, 0.050)
    assert largest_departure(t, v, 0.31, 0, 1e-6) == pytest.approx(0.060, rel=1e-6)


def test_departure_ignores_what_lies_outside_the_window():
    t = np.linspace(0, 2e-6, 20001)
    v = 0.3 - _dip(t, 60e-9, 0.030) - _dip(t, 1.5e-6, 0.090)
    assert largest_departure(t, v, 0.3, 0, 1e-6) == pytest.approx(0.030, rel=1e-6)


def test_departure_refuses_bad_input():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        largest_departure(t, np.full(11, 0.3), 0.3, 0, 2e-6)
    with pytest.raises(MeasureError):
        largest_departure(t, np.full(10, 0.3), 0.3, 0, 1e-6)
    with pytest.raises(MeasureError):
        largest_departure(t, np.where(t > 0.5e-6, np.nan, 0.3), 0.3, 0, 1e-6)
    with pytest.raises(MeasureError):
        largest_departure(t, np.full(11, 0.3), float("nan"), 0, 1e-6)


# PAIR STEERING

def _pair(t, share, tail=0.55e-3, centre=60e-9):
    """Drain currents that steer share of the tail towards the first device at the peak."""
    steer = share * tail * np.exp(-((t - centre) ** 2) / (2 * (10e-9) ** 2))
    return tail / 2 + steer / 2, tail / 2 - steer / 2, np.full_like(t, tail)


def test_steering_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    assert pair_steering(t, *_pair(t, 0.49), 0, 1e-6) == pytest.approx(0.49, rel=1e-6)


def test_steering_is_the_same_either_way_round():
    t = np.linspace(0, 1e-6, 10001)
    one, two, tail = _pair(t, 0.30)
    assert pair_steering(t, one, two, tail, 0, 1e-6) == pytest.approx(0.30, rel=1e-6)
    assert pair_steering(t, two, one, tail, 0, 1e-6) == pytest.approx(0.30, rel=1e-6)


def test_steering_divides_by_the_tail_of_the_same_instant():
    # 304 uA steered of a tail that has risen to 0.57 mA, not of its 0.55 mA rest
    t = np.linspace(0, 1e-6, 10001)
    tail = np.where(t > 30e-9, 0.57e-3, 0.55e-3)
    one = np.where((t > 50e-9) & (t < 70e-9), 437e-6, tail / 2)
    two = tail - one
    assert pair_steering(t, one, two, tail, 0, 1e-6) == pytest.approx(304 / 570, rel=1e-6)


def test_steering_takes_the_worst_in_both_orders():
    t = np.linspace(0, 1e-6, 10001)
    first = _pair(t, 0.45, centre=60e-9)
    second = _pair(t, -0.20, centre=500e-9)
    early = [a + b - c for a, b, c in zip(first, second, _pair(t, 0.0))]
    first = _pair(t, -0.20, centre=60e-9)
    second = _pair(t, 0.45, centre=500e-9)
    late = [a + b - c for a, b, c in zip(first, second, _pair(t, 0.0))]
    assert pair_steering(t, *early, 0, 1e-6) == pytest.approx(0.45, rel=1e-6)
    assert pair_steering(t, *late, 0, 1e-6) == pytest.approx(0.45, rel=1e-6)


def test_steering_with_the_tail_read_as_negative():
    t = np.linspace(0, 1e-6, 10001)
    one, two, tail = _pair(t, 0.40)
    assert pair_steering(t, -one, -two, -tail, 0, 1e-6) == pytest.approx(0.40, rel=1e-6)


def test_steering_refuses_bad_input():
    t = np.linspace(0, 1e-6, 101)
    one, two, tail = _pair(t, 0.40)
    with pytest.raises(MeasureError):
        pair_steering(t, one, two, np.zeros_like(t), 0, 1e-6)
    with pytest.raises(MeasureError):
        pair_steering(t, one, two, np.where(t > 0.5e-6, -tail, tail), 0, 1e-6)
    with pytest.raises(MeasureError):
        pair_steering(t, one, tail, one, 0, 1e-6)
    with pytest.raises(MeasureError):
        pair_steering(t, one[:-1], two, tail, 0, 1e-6)
    with pytest.raises(MeasureError):
        pair_steering(t, np.where(t > 0.5e-6, np.inf, one), two, tail, 0, 1e-6)
    with pytest.raises(MeasureError):
        pair_steering(t, one, two, tail, 0, 2e-6)


# TAU

def test_tau_of_an_exponential():
    t = np.linspace(0, 8e-6, 8001)
    v = 0.3 + 0.8 * np.where(t > 0.1e-6, np.exp(-(t - 0.1e-6) / 2e-6), t / 0.1e-6)
    assert decay_tau(t, v, 0.3) == pytest.approx(2e-6, rel=1e-3)


def test_tau_window_not_reached():
    t = np.linspace(0, 1e-6, 1001)
    v = 0.3 + 0.8 * np.exp(-t / 2e-6)
    with pytest.raises(MeasureError):
        decay_tau(t, v, 0.3)


def test_worst_from_centre_both_orders():
    assert worst_from_centre([1.8, 2.6], 2.0) == 2.6
    assert worst_from_centre([2.6, 1.8], 2.0) == 2.6
    assert worst_from_centre([1.3, 2.4], 2.0) == 1.3
    assert worst_from_centre([2.4, 1.3], 2.0) == 1.3


def test_worst_rejects_empty():
    with pytest.raises(MeasureError):
        worst_from_centre([], 2.0)


# CHARGE

def test_integral_of_a_constant_with_interpolated_ends():
    t = np.linspace(0, 1e-6, 11)
    assert integrate(t, np.full(11, 2e-3), 0.05e-6, 0.75e-6) == pytest.approx(1.4e-9)


def test_integral_of_a_gaussian():
    t = np.linspace(0, 200e-9, 4001)
    sigma = 5.93e-9
    i = 10e-3 * np.exp(-((t - 50e-9) ** 2) / (2 * sigma ** 2))
    assert integrate(t, i, 0, 200e-9) == pytest.approx(10e-3 * sigma * math.sqrt(2 * math.pi), rel=1e-6)


def test_integral_window_outside_record():
    with pytest.raises(MeasureError):
        integrate([0, 1, 2], [1, 1, 1], 0, 3)


def test_integral_rejects_time_going_back():
    with pytest.raises(MeasureError):
        integrate([0, 2, 1], [1, 1, 1], 0, 1)


# LOOP GAIN

def _two_pole(f, dc, first, second):
    s = 1j * f
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_poles():
    f = np.logspace(0, 9, 2000)
    gain = _two_pole(f, 1e4, 100.0, 1e6)
    margin, unity = phase_margin(f, gain)
    # unity near 1 MHz x 0.786, phase there -90 - atan(0.786)
    exact_unity = 1e6 * math.sqrt((math.sqrt(5) - 1) / 2)
    assert unity == pytest.approx(exact_unity, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(exact_unity / 1e6)), abs=0.5)


def test_phase_margin_of_a_single_pole_is_ninety():
    f = np.logspace(0, 8, 800)
    margin, unity = phase_margin(f, _two_pole(f, 1000.0, 1e3, 1e12))
    assert margin == pytest.approx(90, abs=0.5)
    assert unity == pytest.approx(1e6, rel=0.01)


def test_phase_margin_needs_a_crossing():
    f = np.logspace(0, 3, 30)
    with pytest.raises(MeasureError):
        phase_margin(f, np.full(30, 10 + 0j))
    with pytest.raises(MeasureError):
        phase_margin(f, np.full(30, 0.5 + 0j))


def test_phase_margin_refuses_positive_feedback():
    f = np.logspace(0, 8, 800)
    with pytest.raises(MeasureError):
        phase_margin(f, -_two_pole(f, 1e4, 100.0, 1e6))


def test_phase_margin_of_an_integrating_loop():
    f = np.logspace(-1, 6, 700)
    gain = 1e3 / (1j * f) / (1 + 1j * f / 1e4)
    margin, unity = phase_margin(f, gain)
    assert unity == pytest.approx(1e3, rel=0.01)
    assert margin == pytest.approx(90 - math.degrees(math.atan(0.1)), abs=0.5)


# A known loop whose two inputs reach the output differently. The amplifier's output
# source is a_ref(s) v_ref - a_gate(s) v_gate behind R_OUT, the feedback divider
# R_TOP over R_BOTTOM returns to the gate, and the gate holds C_GATE. The reference
# input has one more pole than the gate's input, as through a current mirror.
A_DC, POLE_1, POLE_2, POLE_REF = 1e4, 1e3, 1e7, 5e6
R_OUT, R_TOP, R_BOTTOM, C_GATE = 1e3, 10e3, 10e3, 1e-12


def _known_loop(f, reference=0.0, series=0.0, shunt=0.0, control=None):
    """Node voltages and break current of the known loop, broken beside the gate.

    The series source lifts the gate above the return node, the shunt current
    enters the return node, and control, when given, drives the amplifier's gate
    input in place of the gate's voltage. Returns v_gate, v_return and the current
    from the return node into the gate.
    """
    s = 1j * f
    a_gate = A_DC / ((1 + s / POLE_1) * (1 + s / POLE_2))
    a_ref = a_gate / (1 + s / POLE_REF)
    y_gate = 2j * np.pi * f * C_GATE
    results = []
    for k in range(f.size):
        # unknowns: v_out, v_return, v_gate, i_break
        matrix = np.zeros((4, 4), dtype=complex)
        rhs = np.zeros(4, dtype=complex)
        matrix[0, :2] = [1 / R_OUT + 1 / R_TOP, -1 / R_TOP]
        rhs[0] = a_ref[k] * reference / R_OUT
        if control is None:
            matrix[0, 2] = a_gate[k] / R_OUT
        else:
            rhs[0] -= a_gate[k] * control / R_OUT
        matrix[1] = [-1 / R_TOP, 1 / R_TOP + 1 / R_BOTTOM, 0, 1]
        rhs[1] = shunt
        matrix[2] = [0, 0, y_gate[k], -1]
        matrix[3] = [0, -1, 1, 0]
        rhs[3] = series
        results.append(np.linalg.solve(matrix, rhs))
    _, v_return, v_gate, i_break = np.array(results).T
    return v_gate, v_return, i_break


def test_double_injection_gives_the_margin_that_a_reference_drive_misses():
    f = np.logspace(0, 10, 2001)
    v_gate, _, _ = _known_loop(f, control=1.0)
    exact, exact_unity = phase_margin(f, -v_gate)

    v_gate, v_return, _ = _known_loop(f, series=1.0)
    _, _, i_gate = _known_loop(f, shunt=1.0)
    margin, unity = phase_margin(f, return_ratio_double_injection(v_gate, v_return, i_gate))
    assert exact == pytest.approx(58.51, abs=0.05)
    assert margin == pytest.approx(exact, abs=0.01)
    assert unity == pytest.approx(exact_unity, rel=1e-4)

    # The drive at the reference reads about 7 degrees high, and the series source
    # alone, which ignores the gate's capacitance, about as much.
    v_feedback, _, _ = _known_loop(f, reference=1.0)
    reference_margin, _ = phase_margin(f, v_feedback / (1 - v_feedback))
    voltage_only, _ = phase_margin(f, -v_return / v_gate)
    assert reference_margin - exact > 6
    assert voltage_only - exact > 6


def test_double_injection_of_a_known_split():
    # A gain of 10 behind a return impedance r = 0.25 of the gate's: T = 10 / 1.25.
    amplifier, ratio = 10.0, 0.25
    v_gate = np.array([1.0 + 0j, 2.0 + 0j])
    v_return = -(amplifier + ratio) * v_gate
    i_gate = np.full(2, ratio / (ratio + amplifier + 1) + 0j)
    assert np.allclose(return_ratio_double_injection(v_gate, v_return, i_gate), 8.0)
    # with the two voltages swapped the loop gain is wrong, not merely rotated
    assert not np.allclose(return_ratio_double_injection(v_return, v_gate, i_gate), 8.0, rtol=0.5)


def test_double_injection_refuses_bad_records():
    good = np.array([1.0 + 0j, 0.5 + 0.1j])
    with pytest.raises(MeasureError):
        return_ratio_double_injection(good, good[:1], good)
    with pytest.raises(MeasureError):
        return_ratio_double_injection(np.array([]), np.array([]), np.array([]))
    with pytest.raises(MeasureError):
        return_ratio_double_injection(np.array([0j, 1 + 0j]), good, good)
    with pytest.raises(MeasureError):
        return_ratio_double_injection(good, good, np.zeros(2, dtype=complex))
    with pytest.raises(MeasureError):
        return_ratio_double_injection(good, np.array([np.nan, 1.0]), good)


def test_return_ratio_from_injection():
    loop = np.array([100 + 0j, 3 - 4j])
    forward = np.array([0.01 + 0j, 0.2 + 0.1j])
    assert np.allclose(return_ratio_injection(forward, -loop * forward), loop)


# NOISE

def test_white_noise_over_a_band():
    f = np.logspace(3, 9, 601)
    density = np.full(601, 10e-9)
    assert band_noise_rms(f, density, 1e4, 1e8) == pytest.approx(10e-9 * math.sqrt(1e8 - 1e4), rel=1e-6)


def test_noise_of_a_first_order_roll_off():
    f = np.logspace(2, 10, 4001)
    corner = 1e6
    density = 20e-9 / np.sqrt(1 + (f / corner) ** 2)
    expected = 20e-9 * math.sqrt(corner * (math.atan(1e8 / corner) - math.atan(1e4 / corner)))
    assert band_noise_rms(f, density, 1e4, 1e8) == pytest.approx(expected, rel=2e-3)


def test_noise_band_outside_sweep():
    with pytest.raises(MeasureError):
        band_noise_rms([1e4, 1e6], [1e-9, 1e-9], 1e3, 1e6)


# X8 RECOVERY

def _recovery_case(lag, clip=0.02):
    t = np.linspace(0, 8e-6, 80001)
    rest_int, rest_x8, gain = 0.30, 1.30, 8.0
    vint = rest_int + 0.83 * np.where(t > 0.1e-6, np.exp(-(t - 0.1e-6) / 2e-6), 0)
    predicted = rest_x8 - gain * (vint - rest_int)
    x8 = np.maximum(predicted, clip)
    if lag is not None:
        entry = t[np.nonzero(predicted < clip + 0.011)[0][-1]]
        late = (t > entry) & (t < entry + lag)
        x8 = np.where(late, clip, x8)
    else:
        x8 = np.where(t > 1e-6, clip, x8)
    return t, x8, vint, rest_x8, rest_int, gain


def test_recovery_with_known_lag():
    t, x8, vint, rest_x8, rest_int, gain = _recovery_case(200e-9)
    delay = x8_recovery(t, x8, vint, rest_x8, rest_int, gain, 0.011)
    assert delay == pytest.approx(200e-9, abs=2e-9)


def test_short_lag_below_the_old_range_edge():
    # clipped at 10 mV, the prediction needs about 200 ns to climb to 0.15 V, so a
    # timer started there would read this 60 ns lag as zero
    t, x8, vint, rest_x8, rest_int, gain = _recovery_case(60e-9, clip=0.01)
    delay = x8_recovery(t, x8, vint, rest_x8, rest_int, gain, 0.011)
    assert delay == pytest.approx(60e-9, abs=2e-9)


def test_recovery_with_no_lag():
    t, x8, vint, rest_x8, rest_int, gain = _recovery_case(0.0)
    assert x8_recovery(t, x8, vint, rest_x8, rest_int, gain, 0.011) < 2e-9


def test_no_recovery_in_the_record():
    t, x8, vint, rest_x8, rest_int, gain = _recovery_case(None)
    assert x8_recovery(t, x8, vint, rest_x8, rest_int, gain, 0.011) is None


def test_recovery_needs_a_clipping_pulse():
    t = np.linspace(0, 1e-6, 101)
    vint = np.full(101, 0.3)
    with pytest.raises(MeasureError):
        x8_recovery(t, np.full(101, 1.3), vint, 1.3, 0.3, 8.0, 0.011)


def test_output_stuck_low_after_clipping_is_no_recovery():
    # x8 comes back 60 mV low and stays there: the rest level from before the
    # pulse must expose it, where a fit over the end of the record would not
    t, x8, vint, rest_x8, rest_int, gain = _recovery_case(0.0)
    entry = t[np.nonzero(rest_x8 - gain * (vint - rest_int) < 0.031)[0][-1]]
    x8 = np.where(t > entry, x8 - 0.060, x8)
    assert x8_recovery(t, x8, vint, rest_x8, rest_int, gain, 0.011) is None


def test_gain_error_reads_as_slow_recovery():
    # a prediction 3% off in gain is not fitted away: x8 only meets it once INT has decayed
    t, x8, vint, rest_x8, rest_int, gain = _recovery_case(0.0)
    assert x8_recovery(t, x8, vint, rest_x8, rest_int, gain * 0.97, 0.011) > 1e-6
