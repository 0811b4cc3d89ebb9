import numpy as np
import pytest

from ilmint import fit, model
from ilmint.measure import MeasureError

FREQUENCY = np.logspace(0, 9, 91)


# NETWORK

def network_record(r1=200.0, r2=250.0, c_tap=33e-12, v_in=0.2, v_sum=0.3):
    current = (v_in - v_sum) / (r1 + r2)
    op = {"in": v_in, "tap": v_in - current * r1, "sum": v_sum, "current": current}
    frequency = np.logspace(5, 10, 51)
    tap_gain = 1.0 / (1 + r1 / r2 + 2j * np.pi * frequency * r1 * c_tap)
    return op, frequency, tap_gain


def test_network_known_answer():
    result = fit.network(*network_record())
    assert result["r1"] == pytest.approx(200.0, rel=1e-6)
    assert result["r2"] == pytest.approx(250.0, rel=1e-6)
    assert result["c_tap"] == pytest.approx(33e-12, rel=1e-3)


def test_network_resistors_in_both_orders():
    result = fit.network(*network_record(r1=250.0, r2=200.0))
    assert result["r1"] == pytest.approx(250.0, rel=1e-6)
    assert result["r2"] == pytest.approx(200.0, rel=1e-6)


def test_network_missing_or_garbled():
    op, frequency, tap_gain = network_record()
    with pytest.raises(MeasureError):
        fit.network({key: op[key] for key in ("in", "tap", "sum")}, frequency, tap_gain)
    with pytest.raises(MeasureError):
        fit.network(dict(op, current=0.0), frequency, tap_gain)
    with pytest.raises(MeasureError):
        fit.network(op, frequency, 2 * tap_gain)
    with pytest.raises(MeasureError):
        fit.network(op, frequency[:10], tap_gain)


# INTEGRATOR

LOOP = {"a0": 5.2e4, "f_p1": 2.1e4, "f_p2": 4.5e5, "f_z": 5.2e6, "f_p3": 5.1e7}


def test_loop_gain_known_answer():
    result = fit.loop_gain(FREQUENCY, fit.loop_response(FREQUENCY, **LOOP))
    for key, value in LOOP.items():
        assert result[key] == pytest.approx(value, rel=0.01), key


def test_loop_gain_refuses_inverted_or_short():
    gain = fit.loop_response(FREQUENCY, **LOOP)
    with pytest.raises(MeasureError):
        fit.loop_gain(FREQUENCY, -gain)
    with pytest.raises(MeasureError):
        fit.loop_gain(FREQUENCY[:5], gain[:5])
    with pytest.raises(MeasureError):
        fit.loop_gain(FREQUENCY, gain / 1e4)


def test_steering_known_answer():
    assert fit.steering({"pair_tail": 0.87e-3, "pair_gm": 3.7e-3})["v_steer"] == pytest.approx(0.2351, rel=1e-3)
    with pytest.raises(MeasureError):
        fit.steering({"pair_tail": 0.87e-3})
    with pytest.raises(MeasureError):
        fit.steering({"pair_tail": 0.87e-3, "pair_gm": -3.7e-3})


# FEEDBACK

def test_feedback_known_answer():
    frequency = np.logspace(4, 7, 31)
    admittance = 10e-6 + 2j * np.pi * frequency * 18.3e-12
    result = fit.feedback(frequency, admittance)
    assert result["c_f"] == pytest.approx(18.3e-12, rel=1e-6)
    assert result["g_leak"] == pytest.approx(10e-6, rel=1e-6)


def test_feedback_refuses_wrong_sign_or_moving_leak():
    frequency = np.logspace(4, 7, 31)
    with pytest.raises(MeasureError):
        fit.feedback(frequency, 10e-6 - 2j * np.pi * frequency * 18.3e-12)
    with pytest.raises(MeasureError):
        fit.feedback(frequency, 10e-6 * frequency / 1e5 + 2j * np.pi * frequency * 18.3e-12)


def leak_decay(fall, g_leak=10e-6, c_f=18.3e-12, step=0.85):
    time = np.linspace(0, 1e-6, 2001)
    across = np.empty_like(time)
    across[0] = step
    for k in range(1, len(time)):
        dt = time[k] - time[k - 1]
        across[k] = across[k - 1] - dt * g_leak * across[k - 1] / (1 + fall * across[k - 1]) / c_f
    rest = 0.0
    return time, across + 0.3, np.full_like(time, 0.3), np.zeros_like(time), rest


def test_leak_fall_known_answer():
    for fall in (-0.2, -0.05, 0.1, 0.4):
        time, v_int, v_sum, i_network, _ = leak_decay(fall)
        # the record starts from rest, then steps
        time = np.concatenate([[-1e-9], time])
        v_int = np.concatenate([[0.3], v_int])
        v_sum = np.concatenate([[0.3], v_sum])
        i_network = np.concatenate([[0.0], i_network])
        result = fit.leak_fall(time, v_int, v_sum, i_network, 18.3e-12, 10e-6)
        assert result["leak_fall"] == pytest.approx(fall, rel=0.05, abs=0.01)


def test_leak_fall_refuses_rising_conductance_and_short_record():
    time, v_int, v_sum, i_network, _ = leak_decay(0.3)
    time = np.concatenate([[-1e-9], time])
    v_int = np.concatenate([[0.3], v_int])
    v_sum = np.concatenate([[0.3], v_sum])
    i_network = np.concatenate([[0.0], i_network])
    with pytest.raises(MeasureError):
        fit.leak_fall(time, v_int, v_sum, i_network, 18.3e-12, 5e-6)
    with pytest.raises(MeasureError):
        fit.leak_fall(time[:5], v_int[:5], v_sum[:5], i_network[:5], 18.3e-12, 10e-6)


def test_catcher_known_answer():
    v_sum = np.linspace(0.2, -0.05, 26)
    catcher_current = 0.08 * 0.01 * np.logaddexp(0.0, (0.095 - v_sum) / 0.01)
    v_in = np.full_like(v_sum, 0.27)
    pull = catcher_current + (v_in - v_sum) / 450.0
    result = fit.catcher(pull, v_sum, v_in, 450.0)
    assert result["catch_g"] == pytest.approx(0.08, rel=0.03)
    assert result["catch_v"] == pytest.approx(0.095, abs=3e-3)
    assert result["catch_soft"] == pytest.approx(0.01, rel=0.2)
    with pytest.raises(MeasureError):
        fit.catcher(pull[:2], v_sum[:2], v_in[:2], 450.0)


# SERVO

def test_servo_known_answer():
    frequency = np.logspace(0, 4, 41)
    gm, go, c_s, k = 47e-9, 2.5e-12, 51e-12, 0.0387
    own = 1.0 / (go + 2j * np.pi * frequency * c_s)
    gain = -gm * own
    divider = np.full_like(frequency, k, dtype=complex)
    input_voltage = 0.3 * own * 1e-6 + 0.01j
    impedance = own - gm * own * input_voltage
    result = fit.servo(frequency, gain, divider, impedance, input_voltage)
    assert result["servo_gm"] == pytest.approx(gm, rel=1e-3)
    assert result["servo_go"] == pytest.approx(go, rel=1e-3)
    assert result["servo_c"] == pytest.approx(c_s, rel=1e-3)
    assert result["servo_k"] == pytest.approx(k, rel=1e-6)
    with pytest.raises(MeasureError):
        fit.servo(frequency, -gain, divider, impedance + 2 * gm * own * input_voltage, input_voltage)


# OUTPUT AMPLIFIERS

def test_amplifier_known_answer():
    frequency = np.logspace(3, 9, 61)
    response = -8.0 / (1 + 1j * frequency / 14e6)
    result = fit.amplifier(frequency, response, "x8")
    assert result["x8_gain"] == pytest.approx(8.0, rel=1e-6)
    assert result["x8_f3db"] == pytest.approx(14e6, rel=0.02)
    with pytest.raises(MeasureError):
        fit.amplifier(frequency, -response, "x8")


def test_output_range():
    sweep = np.concatenate([np.full(20, 1.79), np.linspace(1.79, 0.01, 30), np.full(20, 0.01)])
    assert fit.output_range(sweep, "x8") == {"x8_low": pytest.approx(0.01), "x8_high": pytest.approx(1.79)}
    with pytest.raises(MeasureError):
        fit.output_range(np.full(30, 1.3), "x8")
    with pytest.raises(MeasureError):
        fit.output_range(np.array([1.0, np.nan] * 10), "x8")


def test_model_card_sorted():
    assert fit.model_card("m", {"r2": 250.0, "r1": 200.0}) == ".model m ilmint_channel r1=200 r2=250\n"


# AGREEMENT

def test_agreement_known_answer_in_both_orders():
    transistor = np.array([0.008, 0.08, 0.8])
    assert model.agreement_pct_fs(transistor, transistor + [0.0, 0.004, -0.002]) == pytest.approx(0.5)
    assert model.agreement_pct_fs(transistor, transistor + [0.0, -0.002, 0.004]) == pytest.approx(0.5)
    assert model.agreement_pct_fs(transistor, transistor * 1.02) == pytest.approx(2.0)


def test_agreement_refuses_garbled():
    with pytest.raises(MeasureError):
        model.agreement_pct_fs([0.1, 0.8], [0.1])
    with pytest.raises(MeasureError):
        model.agreement_pct_fs([0.0, 0.0], [0.1, 0.2])
    with pytest.raises(MeasureError):
        model.agreement_pct_fs([0.1, np.nan], [0.1, 0.2])


def test_render_refuses_missing_value(tmp_path):
    template = tmp_path / "deck.sp"
    template.write_text("* deck\n.include @HEADER@\n.include @NETLIST@\n")
    with pytest.raises(MeasureError):
        model.render(str(template), str(tmp_path / "out.sp"), {"HEADER": "h.spice"})
    model.render(str(template), str(tmp_path / "out.sp"), {"HEADER": "h.spice", "NETLIST": "n.spice"})
    assert "@" not in (tmp_path / "out.sp").read_text()


def test_swings_refuses_missing_point(tmp_path):
    with pytest.raises(MeasureError):
        model.swings(str(tmp_path), "point", 1)


# FINE SWEEPS

def _top_loss(heights, loss):
    """Swings of an ideal 80 V/A channel whose top height alone falls short by loss, and their INL.

    The INL is taken from the top point's leverage h in the least-squares line, so
    its residual there is the shortfall times 1 - h.
    """
    x = np.asarray(heights)
    swings = 80.0 * x
    shortfall = loss * swings[-1]
    swings[-1] -= shortfall
    leverage = 1 / x.size + (x[-1] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2)
    return swings, 100 * shortfall * (1 - leverage) / np.max(swings)


def test_fine_inl_known_answers_for_a_top_loss():
    log_swings, log_inl = _top_loss(model.FINE_POINTS, 0.014)
    linear_swings, linear_inl = _top_loss(model.LINEAR_POINTS, 0.014)
    result = model.fine_inl(log_swings, linear_swings)
    assert result["inl_fine_log_pct_fs"] == pytest.approx(log_inl, rel=1e-6)
    assert result["inl_fine_linear_pct_fs"] == pytest.approx(linear_inl, rel=1e-6)
    assert result["inl_fine_log_pct_fs"] == pytest.approx(1.274, abs=0.002)
    assert result["inl_fine_linear_pct_fs"] == pytest.approx(1.359, abs=0.002)
    assert result["inl_fine_pct_fs"] == result["inl_fine_linear_pct_fs"]


def test_fine_sweeps_span_the_range_in_both_spacings():
    for heights in (model.FINE_POINTS, model.LINEAR_POINTS):
        assert len(heights) == 101
        assert heights[0] == pytest.approx(1e-4) and heights[-1] == pytest.approx(1e-2)
    assert np.ptp(np.diff(model.LINEAR_POINTS)) == pytest.approx(0, abs=1e-12)
    assert np.ptp(np.diff(np.log(model.FINE_POINTS))) == pytest.approx(0, abs=1e-9)


def test_fine_inl_takes_the_worse_in_both_orders():
    log_line = 80.0 * np.asarray(model.FINE_POINTS)
    linear_line = 80.0 * np.asarray(model.LINEAR_POINTS)
    log_bowed, log_inl = _top_loss(model.FINE_POINTS, 0.02)
    linear_bowed, linear_inl = _top_loss(model.LINEAR_POINTS, 0.005)
    first = model.fine_inl(log_bowed, linear_line)
    assert first["inl_fine_pct_fs"] == pytest.approx(log_inl, rel=1e-6)
    assert first["inl_fine_linear_pct_fs"] == pytest.approx(0, abs=1e-9)
    second = model.fine_inl(log_line, linear_bowed)
    assert second["inl_fine_pct_fs"] == pytest.approx(linear_inl, rel=1e-6)
    assert second["inl_fine_log_pct_fs"] == pytest.approx(0, abs=1e-9)


def test_fine_inl_refuses_a_missing_or_short_sweep():
    swings = 80.0 * np.asarray(model.FINE_POINTS)
    with pytest.raises(MeasureError):
        model.fine_inl(swings, [])
    with pytest.raises(MeasureError):
        model.fine_inl(swings[:50], swings)
    with pytest.raises(MeasureError):
        model.fine_inl(swings, np.where(np.arange(101) == 7, np.nan, swings))
# SWEEP LINES AND RATIO

def test_point_lines_set_each_height_without_a_reset():
    text = model.point_lines([1e-4, 1e-2], "point", "v(x1)")
    assert "reset" not in text and "alterparam" not in text
    assert text.index("alter vheight dc=0.0001") < text.index("wrdata point0.txt v(x1)")
    assert text.index("alter vheight dc=0.01") < text.index("wrdata point1.txt v(x1)")
    assert text.count(model.TRAN) == 2


def write_ratio_run(path, x1_drop, x8_drop):
    time = np.linspace(0, 400e-9, 81)
    shape = np.exp(-((time - 150e-9) / 40e-9) ** 2)
    rows = np.column_stack([time, 1.3 - x1_drop * shape, 1.3 - x8_drop * shape])
    np.savetxt(path, rows, header="time v(x1) v(x8)", comments="")


def test_peak_ratio_known_answer(tmp_path):
    path = tmp_path / "ratio0.txt"
    write_ratio_run(path, 0.08, 0.64)
    assert model.peak_ratio(str(path)) == pytest.approx(8.0, rel=1e-6)
    write_ratio_run(path, 0.08, 0.32)
    assert model.peak_ratio(str(path)) == pytest.approx(4.0, rel=1e-6)


def test_peak_ratio_refuses_missing_or_dead_runs(tmp_path):
    path = tmp_path / "ratio0.txt"
    with pytest.raises(MeasureError):
        model.peak_ratio(str(path))
    write_ratio_run(path, -0.08, 0.64)
    with pytest.raises(MeasureError):
        model.peak_ratio(str(path))
    path.write_text("time v(x1)\n0 1.3\n1e-9 1.2\n")
    with pytest.raises(MeasureError):
        model.peak_ratio(str(path))


def test_main_refuses_an_unknown_bench():
    assert model.main(["fine"]) == 2
    assert model.main(["ratio", "channel"]) == 2
