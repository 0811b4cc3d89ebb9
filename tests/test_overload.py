import io
import math
import os
import shutil

import numpy as np
import pytest

from ilmint import post
from ilmint.measure import MeasureError, oxide_peak, pulse_swing, return_time

CASES = os.path.join(os.path.dirname(__file__), "cases")


# OXIDE

def _two_devices(first_drain, second_drain):
    waves = {
        "g": np.array([1.0, 1.2, 1.1]),
        "vss": np.zeros(3),
        "a": np.array([1.0, first_drain, 1.0]),
        "b": np.array([0.5, 0.5, second_drain]),
    }
    devices = {"first": ("g", ["vss", "a"]), "second": ("g", ["b"])}
    return waves, devices


def test_oxide_known_answer():
    waves, devices = _two_devices(0.2, 0.4)
    volts, device, node = oxide_peak(waves, devices)
    assert volts == pytest.approx(1.2)
    assert (device, node) == ("first", "vss")


@pytest.mark.parametrize("first_drain, second_drain, expected, device",
                         [(-0.9, 0.5, 2.1, "first"), (1.0, -1.0, 2.1, "second")])
def test_oxide_worst_in_either_device(first_drain, second_drain, expected, device):
    waves, devices = _two_devices(first_drain, second_drain)
    volts, worst, _ = oxide_peak(waves, devices)
    assert volts == pytest.approx(expected)
    assert worst == device


def test_oxide_counts_a_terminal_above_the_gate():
    waves = {"g": np.array([0.0, 0.0]), "d": np.array([0.3, 1.98])}
    assert oxide_peak(waves, {"m": ("g", ["d"])})[0] == pytest.approx(1.98)


def test_oxide_missing_node_fails():
    waves, devices = _two_devices(0.2, 0.4)
    del waves["b"]
    with pytest.raises(MeasureError):
        oxide_peak(waves, devices)


@pytest.mark.parametrize("bad", [np.array([1.0, float("nan"), 1.0]), np.array([1.0, 1.0]), np.array([])])
def test_oxide_garbled_node_fails(bad):
    waves, devices = _two_devices(0.2, 0.4)
    waves["a"] = bad
    with pytest.raises(MeasureError):
        oxide_peak(waves, devices)


def test_oxide_needs_devices():
    with pytest.raises(MeasureError):
        oxide_peak({"g": np.zeros(2)}, {})


# RETURN TO REST

def _decay(amplitude, tau=2e-6, start=50e-9, stop=40e-6):
    t = np.linspace(0, stop, 400001)
    return t, 0.3 + amplitude * np.where(t > start, np.exp(-(t - start) / tau), 0.0)


@pytest.mark.parametrize("amplitude", [1.3, -1.3])
def test_return_time_of_an_exponential(amplitude):
    t, v = _decay(amplitude)
    expected = 2e-6 * math.log(1.3 / 0.008)
    assert return_time(t, v, 0.3, 0.008, 50e-9) == pytest.approx(expected, rel=1e-4)


def test_return_time_tracks_tau():
    t, v = _decay(1.3, tau=4e-6)
    assert return_time(t, v, 0.3, 0.008, 50e-9) == pytest.approx(4e-6 * math.log(1.3 / 0.008), rel=1e-4)


def test_return_time_when_the_record_ends_outside_fails():
    t, v = _decay(1.3, stop=8e-6)
    with pytest.raises(MeasureError):
        return_time(t, v, 0.3, 0.008, 50e-9)


def test_return_time_of_a_quiet_signal_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert return_time(t, np.full_like(t, 0.303), 0.3, 0.008, 0.0) == 0.0


def test_return_time_start_outside_fails():
    t, v = _decay(1.3)
    with pytest.raises(MeasureError):
        return_time(t, v, 0.3, 0.008, 50e-6)


# PULSE SWING

def _pulse(level, slope, height, peak):
    t = np.linspace(0, 2e-6, 20001)
    shape = np.clip((t - (peak - 20e-9)) / 40e-9, 0, 1) * np.exp(-np.maximum(t - peak - 20e-9, 0) / 2e-6)
    return t, level + slope * t - height * shape


def test_swing_from_the_level_before():
    t, v = _pulse(1.28, 0.0, 0.8, 1e-6)
    assert pulse_swing(t, v, 0.95e-6, 1.95e-6) == pytest.approx(-0.8, rel=1e-4)


def test_swing_sign_of_a_rising_pulse():
    t, v = _pulse(0.3, 0.0, -0.4, 1e-6)
    assert pulse_swing(t, v, 0.95e-6, 1.95e-6) == pytest.approx(0.4, rel=1e-4)


def test_swing_window_outside_fails():
    t, v = _pulse(1.28, 0.0, 0.8, 1e-6)
    with pytest.raises(MeasureError):
        pulse_swing(t, v, 1.5e-6, 2.5e-6)


# WHOLE POST ON A SYNTHETIC RUN

def _write_table(path, columns):
    names = list(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def _record(t, x1, vint, sum_dip=0.0, gate_drop=0.0):
    columns = {"time": t, "v(x1)": x1, "v(xch.int)": vint}
    rest = {vector: 0.3 for vector in post.OXIDE_COLUMNS.values()}
    rest.update({"v(vdd)": 1.8, "v(xch.xcore.xfb_lg)": 1.3, "v(xch.xcore.xamp_tail)": 1.0,
                 "v(xch.xcore.xclamp_tail)": 1.1, "v(xch.xcore.xclamp_nb)": 0.7,
                 "v(xch.xcore.xclamp_pb)": 0.8, "v(xch.xcore.xclamp_e)": 1.8,
                 "v(xch.xcore.xclamp_g)": 0.08, "v(xch.xcore.xclamp_vl)": 0.08})
    for vector, level in rest.items():
        if vector not in columns:
            columns[vector] = np.full_like(t, level)
    dip = np.exp(-((t - 50e-9) / 10e-9) ** 2)
    columns["v(xch.sum)"] = columns["v(xch.sum)"] - sum_dip * dip
    columns["v(xch.xcore.xfb_lg)"] = columns["v(xch.xcore.xfb_lg)"] + 0.5 * (vint - 0.3)
    columns["v(xch.xcore.xclamp_g)"] = columns["v(xch.xcore.xclamp_g)"] - gate_drop * dip
    return columns


def _overload_folder(folder, second_gain=1.005, gate_drop=0.0):
    shutil.copy(os.path.join(CASES, "log_clean.txt"), folder / "run.log")
    with open(folder / "op.txt", "w") as handle:
        handle.write("int 0.3\nvcm 0.3\nvg 1.2\nx1 1.3\nx8 1.3\nvdd 1.8\n")
    with open(folder / "marks.txt", "w") as handle:
        handle.write("tpk 50e-9\ntpk_second 10.05e-6\n")

    t = np.linspace(0, 40e-6, 40001)
    excess = 1.3 * np.where(t > 50e-9, np.exp(-(t - 50e-9) / 2e-6), 0.0)
    _write_table(folder / "alone.txt", _record(t, 1.3 - excess, 0.3 + excess, sum_dip=0.28, gate_drop=gate_drop))

    t = np.linspace(0, 12e-6, 12001)
    # the first pulse's tail ends before the second, so the second swing is exact
    excess = 1.3 * np.where((t > 50e-9) & (t < 9e-6), np.exp(-(t - 50e-9) / 2e-6), 0.0)
    second = 0.8 * second_gain * np.clip((t - 10.03e-6) / 40e-9, 0, 1)
    _write_table(folder / "pair.txt", _record(t, 1.3 - excess - second, 0.3 + excess + second, sum_dip=0.28))

    t = np.linspace(0, 2e-6, 2001)
    single = 0.8 * np.clip((t - 30e-9) / 40e-9, 0, 1)
    _write_table(folder / "single.txt", _record(t, 1.3 - single, 0.3 + single))


def _figures(folder):
    out = io.StringIO()
    post.overload(str(folder), post.Report(out))
    return {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines())}


@pytest.mark.parametrize("second_gain, expected", [(1.005, 0.5), (0.99, -1.0)])
def test_overload_post_second_pulse_error(tmp_path, second_gain, expected):
    _overload_folder(tmp_path, second_gain)
    figures = _figures(tmp_path)
    assert figures["second_pulse_error_pct_fs"] == pytest.approx(expected, rel=1e-3)
    assert figures["x1_isolated_swing_v"] == pytest.approx(0.8, rel=1e-6)


def test_overload_post_levels_and_return(tmp_path):
    _overload_folder(tmp_path)
    figures = _figures(tmp_path)
    assert figures["sum_min_v"] == pytest.approx(0.02, abs=1e-3)
    assert figures["lg_peak_v"] == pytest.approx(1.3 + 0.5 * 1.3, rel=1e-3)
    expected_us = 2.0 * math.log(1.3 / 0.008)
    assert figures["int_return_us"] == pytest.approx(expected_us, rel=1e-3)
    assert figures["x1_return_us"] == pytest.approx(expected_us, rel=1e-3)
    # LG against VSS on the leak string is the worst oxide here
    assert figures["oxide_v"] == pytest.approx(1.3 + 0.5 * 1.3, rel=1e-3)


def test_overload_post_sees_the_catcher_gate(tmp_path):
    _overload_folder(tmp_path, gate_drop=0.5)
    # MC's gate falls to -0.42 V against its drain on VDD
    assert _figures(tmp_path)["oxide_v"] == pytest.approx(1.8 + 0.42, abs=2e-3)


def test_overload_post_without_a_node_gives_no_oxide(tmp_path):
    _overload_folder(tmp_path)
    table = post.read_table(str(tmp_path / "pair.txt"))
    del table["v(xch.xcore.xfb_lk5)"]
    _write_table(tmp_path / "pair.txt", table)
    figures = _figures(tmp_path)
    assert "oxide_v" not in figures
    assert "second_pulse_error_pct_fs" in figures


def test_overload_post_without_the_isolated_pulse(tmp_path):
    _overload_folder(tmp_path)
    os.remove(tmp_path / "single.txt")
    with pytest.raises(MeasureError):
        post.overload(str(tmp_path), post.Report(io.StringIO()))


def test_overload_post_without_the_second_pulse_time(tmp_path):
    _overload_folder(tmp_path)
    with open(tmp_path / "marks.txt", "w") as handle:
        handle.write("tpk 50e-9\n")
    with pytest.raises(MeasureError):
        post.overload(str(tmp_path), post.Report(io.StringIO()))
