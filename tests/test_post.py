import io
import math
import os
import shutil

import numpy as np
import pytest

from ilmint import post
from ilmint.measure import MeasureError
from ilmint.waves import read_table, read_values

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


# TABLES

def test_ac_table_joins_real_and_imaginary_parts():
    table = read_table(case("ac_two_vectors.txt"))
    assert table["frequency"].tolist() == [1e3, 1e4]
    assert table["v(a)"][0] == 2 - 1j
    assert table["v(b)"][1] == pytest.approx(0.25 + 0.1j)


def test_tran_table():
    table = read_table(case("tran_one_vector.txt"))
    assert table["v(x)"].tolist() == pytest.approx([0.3, 0.35, 0.4])


@pytest.mark.parametrize("name", ["tran_garbled.txt", "tran_ragged.txt", "no_such_table.txt"])
def test_bad_tables_fail(name):
    with pytest.raises(MeasureError):
        read_table(case(name))


def test_values():
    assert read_values(case("op_good.txt"))["vg"] == pytest.approx(1.21)
    with pytest.raises(MeasureError):
        read_values(case("op_garbled.txt"))
    with pytest.raises(MeasureError):
        read_values(case("no_such_values.txt"))


# OPERATING POINT

def _log(name):
    with open(case(name)) as handle:
        return handle.read()


def test_transient_fallback_is_seen():
    assert post.transient_fallback(_log("log_transient_op.txt"))
    assert not post.transient_fallback(_log("log_clean.txt"))


def test_good_operating_point():
    assert post.operating_point_problems(read_values(case("op_good.txt")), _log("log_clean.txt")) == []


def test_fallback_refuses_a_good_operating_point():
    problems = post.operating_point_problems(read_values(case("op_good.txt")), _log("log_transient_op.txt"))
    assert problems and "transient" in problems[0]


@pytest.mark.parametrize("name, value", [("int", 0.33), ("int", 0.27), ("vg", 1.65), ("vg", 0.5),
                                         ("x1", 0.05), ("x8", 1.75)])
def test_operating_point_out_of_window(name, value):
    values = read_values(case("op_good.txt"))
    values[name] = value
    assert post.operating_point_problems(values, "")


def test_operating_point_needs_its_values():
    values = read_values(case("op_good.txt"))
    del values["int"]
    assert post.operating_point_problems(values, "")


# CHARGE SHARE

def _share_case(percent, rest_drop=1e-3):
    t = np.linspace(0, 1e-6, 20001)
    q_pulse, r_net, r2 = 155e-12, 450.0, 250.0
    charge = percent / 100 * q_pulse * 50 / (50 + r_net)
    sigma = 8e-9
    current = charge / (sigma * math.sqrt(2 * math.pi)) * np.exp(-((t - 100e-9) ** 2) / (2 * sigma ** 2))
    v_sum = np.full_like(t, 0.3)
    v_tap = v_sum - rest_drop - current * r2
    return t, v_tap, v_sum, r2, q_pulse, r_net


def test_charge_share_known_97_percent():
    assert post.charge_share_pct(*_share_case(97.0)) == pytest.approx(97.0, abs=0.01)


def test_charge_share_sign():
    t, v_tap, v_sum, r2, q_pulse, r_net = _share_case(97.0)
    assert post.charge_share_pct(t, v_sum, v_tap, r2, q_pulse, r_net) == pytest.approx(-97.0, abs=0.01)


def test_charge_share_rejects_zero_resistance():
    t, v_tap, v_sum, r2, q_pulse, r_net = _share_case(97.0)
    with pytest.raises(MeasureError):
        post.charge_share_pct(t, v_tap, v_sum, 0.0, q_pulse, r_net)


# X8 GAIN AND SETTLING

def test_x8_gain_from_an_unclipped_decay():
    t = np.linspace(0, 3e-6, 3001)
    vint = 0.3 + 0.04 * np.where(t > 0.1e-6, np.exp(-(t - 0.1e-6) / 2e-6), t / 0.1e-6)
    assert post.x8_gain(t, vint, 1.302 - 7.9 * (vint - 0.3)) == pytest.approx(7.9, rel=1e-6)


def test_settling_time_of_an_exponential():
    t = np.linspace(0, 5e-3, 50001)
    v = 0.3 - 0.3 * np.exp(-t / 0.5e-3)
    final = 0.3 * math.exp(-4.9e-3 / 0.5e-3)
    expected = -0.5e-3 * math.log(1e-3 / 0.3 + final / 0.3)
    assert post.settling_time(t, v, 4.9e-3, 1e-3) == pytest.approx(expected, abs=0.2e-6)


# WHOLE POSTS ON SYNTHETIC RUNS

def _write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_linearity_post_on_a_known_bow(tmp_path):
    heights = [float(f"{1e-4 * 100 ** (k / 7):.6g}") for k in range(8)]
    with open(tmp_path / "points.txt", "w") as handle:
        handle.write("vcm 0.3\nvdd 1.8\n")
        for k, height in enumerate(heights):
            handle.write(f"ipk{k} {height:.6g}\n")
    t = np.linspace(0, 600e-9, 601)
    swings = []
    for k, height in enumerate(heights):
        swing = 80.0 * height * (1 + 0.01 * (k == 4))
        swings.append(swing)
        shape = np.clip((t - 50e-9) / 40e-9, 0, 1)
        _write_table(tmp_path / f"point{k}.txt", ["time", "v(xch.int)", "v(x1)"],
                     [t, 0.3 + swing * shape, 1.3 - swing * shape])
    with open(tmp_path / "run.log", "w") as handle:
        handle.write("clean\n")
    out = io.StringIO()
    post.linearity(str(tmp_path), post.Report(out))
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    slope, offset = np.polyfit(heights, swings, 1)
    expected = 100 * max(abs(np.array(swings) - (slope * np.array(heights) + offset))) / max(swings)
    assert float(figures["inl_pct_fs"]) == pytest.approx(expected, rel=1e-4)
    assert 0.01 < float(figures["inl_pct_fs"]) < 0.2


def test_ratio_post_reads_both_outputs(tmp_path):
    with open(tmp_path / "op.txt", "w") as handle:
        handle.write("int 0.3\nvcm 0.3\nvg 1.2\nx1 1.30\nx8 1.31\nvdd 1.8\n")
    with open(tmp_path / "run.log", "w") as handle:
        handle.write("clean\n")
    t = np.linspace(0, 600e-9, 601)
    shape = np.clip((t - 50e-9) / 40e-9, 0, 1)
    _write_table(tmp_path / "pulse.txt", ["time", "v(x1)", "v(x8)"],
                 [t, 1.30 - 0.08 * shape, 1.31 - 0.64 * 1.01 * shape])
    out = io.StringIO()
    post.ratio(str(tmp_path), post.Report(out))
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    assert float(figures["x8_x1"]) == pytest.approx(8.08, rel=1e-4)


def _catcher_current(t, charge, rest=0.0):
    """A catcher current of a known charge in a 5 ns pulse at 60 ns, on a rest current."""
    sigma = 5e-9
    pulse = np.exp(-((t - 60e-9) ** 2) / (2 * sigma ** 2)) / (sigma * math.sqrt(2 * math.pi))
    return rest + charge * pulse


def _fullscale_run(folder, pair=True, sum_rest=True, catcher_charge=0.4e-15, catcher_rest=-3e-12):
    with open(folder / "op.txt", "w") as handle:
        handle.write("int 0.3\nvcm 0.3\nvg 1.2\nx1 1.30\nx8 1.30\nvdd 1.8\n")
        if sum_rest:
            handle.write("sum 0.301\n")
    with open(folder / "network.txt", "w") as handle:
        handle.write("copy_current 2e-3\ncopy_tap 0.8\n")
    with open(folder / "run.log", "w") as handle:
        handle.write("clean\n")
    t = np.linspace(0, 1e-6, 10001)
    dip = np.exp(-((t - 60e-9) ** 2) / (2 * (10e-9) ** 2))
    shape = np.clip((t - 40e-9) / 40e-9, 0, 1)
    _write_table(folder / "fine.txt",
                 ["time", "v(in)", "v(xch.sum)", "v(xch.xnet.tap)", "v(xch.int)", "v(x1)", "v(x8)",
                  "i(vpmt_probe)", "i(vterm_probe)"],
                 [t, 0.3 - 0.1 * dip, 0.301 - 0.064 * dip, 0.3 - 0.08 * dip, 0.3 + 0.8 * shape,
                  1.3 - 0.8 * shape, 1.3 - 0.8 * shape, 10e-3 * dip, 9e-3 * dip])
    if pair:
        _write_table(folder / "pair.txt", ["time", "pair_one", "pair_two", "pair_tail"],
                     [t, 0.435e-3 + 0.15e-3 * dip, 0.435e-3 - 0.15e-3 * dip, np.full_like(t, 0.87e-3)])
    if catcher_charge is not None:
        _write_table(folder / "catcher.txt", ["time", "catcher_current"],
                     [t, _catcher_current(t, catcher_charge, catcher_rest)])


def _fullscale_figures(folder):
    out = io.StringIO()
    report = post.Report(out)
    post.fullscale(str(folder), report)
    return dict(line.split(" = ") for line in out.getvalue().splitlines()), report.failed


def test_fullscale_post_gives_steering_and_excursion(tmp_path):
    _fullscale_run(tmp_path)
    figures, _ = _fullscale_figures(tmp_path)
    assert float(figures["pair_steering_pct"]) == pytest.approx(100 * 0.30 / 0.87, rel=1e-4)
    assert float(figures["sum_excursion_mv"]) == pytest.approx(64.0, rel=1e-4)


def test_fullscale_post_without_pair_currents(tmp_path):
    _fullscale_run(tmp_path, pair=False)
    figures, failed = _fullscale_figures(tmp_path)
    assert "pair_steering_pct" not in figures and "pair_steering_pct" in failed
    assert "sum_excursion_mv" in figures


def test_fullscale_post_with_garbled_pair_currents(tmp_path):
    _fullscale_run(tmp_path)
    with open(tmp_path / "pair.txt", "a") as handle:
        handle.write("1.1e-6 4.3e-4 oops 8.7e-4\n")
    figures, failed = _fullscale_figures(tmp_path)
    assert "pair_steering_pct" not in figures and "pair_steering_pct" in failed


def test_fullscale_post_without_the_sum_rest_level(tmp_path):
    _fullscale_run(tmp_path, sum_rest=False)
    figures, failed = _fullscale_figures(tmp_path)
    assert "sum_excursion_mv" not in figures and "sum_excursion_mv" in failed


# CATCHER CHARGE

def test_catcher_charge_known_answer():
    t = np.linspace(0, 1e-6, 10001)
    assert post.catcher_charge_fc(t, _catcher_current(t, 0.4e-15), 0, 1e-6) == pytest.approx(0.4, rel=1e-4)
    assert post.catcher_charge_fc(t, _catcher_current(t, 0.8e-15), 0, 1e-6) == pytest.approx(0.8, rel=1e-4)


def test_catcher_charge_keeps_its_sign():
    t = np.linspace(0, 1e-6, 10001)
    assert post.catcher_charge_fc(t, -_catcher_current(t, 0.4e-15), 0, 1e-6) == pytest.approx(-0.4, rel=1e-4)


def test_catcher_charge_counts_the_rest_current():
    t = np.linspace(0, 1e-6, 101)
    assert post.catcher_charge_fc(t, np.full_like(t, 2e-9), 0, 1e-6) == pytest.approx(2.0, rel=1e-9)


def test_fullscale_post_gives_catcher_charge_and_sum_minimum(tmp_path):
    _fullscale_run(tmp_path)
    figures, _ = _fullscale_figures(tmp_path)
    assert float(figures["catcher_fc"]) == pytest.approx(0.4 - 0.003, rel=1e-4)
    assert float(figures["sum_min_v"]) == pytest.approx(0.301 - 0.064, abs=1e-6)


def test_fullscale_post_catcher_charge_twice_and_reversed(tmp_path):
    _fullscale_run(tmp_path, catcher_charge=0.8e-15, catcher_rest=0.0)
    figures, _ = _fullscale_figures(tmp_path)
    assert float(figures["catcher_fc"]) == pytest.approx(0.8, rel=1e-4)
    _fullscale_run(tmp_path, catcher_charge=-0.4e-15, catcher_rest=0.0)
    figures, _ = _fullscale_figures(tmp_path)
    assert float(figures["catcher_fc"]) == pytest.approx(-0.4, rel=1e-4)


def test_fullscale_post_without_the_catcher_record(tmp_path):
    _fullscale_run(tmp_path, catcher_charge=None)
    figures, failed = _fullscale_figures(tmp_path)
    assert "catcher_fc" not in figures and "catcher_fc" in failed
    assert "pair_steering_pct" in figures


def test_fullscale_post_with_a_garbled_catcher_record(tmp_path):
    _fullscale_run(tmp_path)
    with open(tmp_path / "catcher.txt", "a") as handle:
        handle.write("1.1e-6 oops\n")
    figures, failed = _fullscale_figures(tmp_path)
    assert "catcher_fc" not in figures and "catcher_fc" in failed


def test_fullscale_post_with_a_short_catcher_record(tmp_path):
    _fullscale_run(tmp_path)
    t = np.linspace(0, 0.5e-6, 5001)
    _write_table(tmp_path / "catcher.txt", ["time", "catcher_current"], [t, _catcher_current(t, 0.4e-15)])
    figures, failed = _fullscale_figures(tmp_path)
    assert "catcher_fc" not in figures and "catcher_fc" in failed


def test_post_without_a_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert post.main(["ratio"]) == 2


def test_post_with_an_empty_run_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["fullscale"]) == 1


# DEVICE TABLE

def test_device_table_over_two_blocks():
    devices = post.read_device_table(case("show_two_blocks.txt"))
    assert devices["m.xcore.xamp.xmt.msk"] == {"vds": 0.54, "vdsat": 0.22}
    assert devices["m.xx1.xm6.msky130_fd_"]["vdsat"] == pytest.approx(0.1)
    assert devices["m.xservo.xmpb.msky13"]["vds"] == pytest.approx(-0.3)


def test_device_table_with_a_short_row_fails():
    with pytest.raises(MeasureError):
        post.read_device_table(case("show_short_row.txt"))


def test_device_table_missing():
    with pytest.raises(MeasureError):
        post.read_device_table(case("no_such_table.txt"))


def test_headroom_margins_and_sign(tmp_path):
    shutil.copy(case("op_good.txt"), tmp_path / "op.txt")
    shutil.copy(case("log_clean.txt"), tmp_path / "run.log")
    shutil.copy(case("show_two_blocks.txt"), tmp_path / "devices.txt")
    out = io.StringIO()
    post.headroom(str(tmp_path), post.Report(out))
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    assert float(figures["margin_m_xcore_xamp_xmt_msk_v"]) == pytest.approx(0.32)
    assert float(figures["margin_m_xservo_xmpb_msky13_v"]) == pytest.approx(-0.05)


# START-UP

def _startup_folder(folder, offset, x1_rest=1.29):
    t = np.linspace(0, 5.008e-3, 50081)
    vcm = np.full_like(t, 0.3)
    vint = 0.3 + offset - 0.3 * np.exp(-t / 2e-4)
    since = np.maximum(t - 5e-3, 0)
    vint = vint + 0.1 * np.exp(-since / 2e-6) * (1 - np.exp(-since / 1e-8))
    x1 = x1_rest + 0.3 * np.exp(-t / 2e-4)
    _write_table(folder / "wake.txt", ["time", "v(xch.int)", "v(vcm)", "v(x1)"], [t, vint, vcm, x1])
    with open(folder / "marks.txt", "w") as handle:
        handle.write("pulse_time 5e-3\nguard 1e-4\n")
    shutil.copy(case("log_clean.txt"), folder / "run.log")


def test_startup_reports_tau_and_x1_error(tmp_path):
    _startup_folder(tmp_path, 0.0004)
    out = io.StringIO()
    post.startup(str(tmp_path), post.Report(out))
    figures = dict(line.split(" = ") for line in out.getvalue().splitlines())
    assert float(figures["int_offset_mv"]) == pytest.approx(0.4, abs=0.01)
    assert float(figures["x1_error_mv"]) == pytest.approx(-10.0, abs=0.1)
    assert float(figures["tau_us"]) == pytest.approx(2.0, rel=0.05)


@pytest.mark.parametrize("offset", [0.002, -0.002])
def test_startup_refuses_int_away_from_vcm(tmp_path, offset):
    _startup_folder(tmp_path, offset)
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path), post.Report(io.StringIO()))


def test_startup_needs_x1(tmp_path):
    _startup_folder(tmp_path, 0.0)
    table = read_table(str(tmp_path / "wake.txt"))
    _write_table(tmp_path / "wake.txt", ["time", "v(xch.int)", "v(vcm)"],
                 [table["time"], table["v(xch.int)"], table["v(vcm)"]])
    with pytest.raises(MeasureError):
        post.startup(str(tmp_path), post.Report(io.StringIO()))
