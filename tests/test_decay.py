import io
import shutil

import numpy as np
import pytest

from ilmint import post
from test_post import _write_table, case


def _decay_folder(folder, tau_small, tau_large):
    t = np.linspace(0, 6e-6, 6001)
    for name, tau, height in (("small.txt", tau_small, 0.08), ("large.txt", tau_large, 0.8)):
        rise = 1 - np.exp(-t / 20e-9)
        v = 0.3004 + height * rise * np.exp(-t / tau)  # INT at rest in op_good.txt
        _write_table(folder / name, ["time", "v(xch.int)"], [t, v])
    shutil.copy(case("op_good.txt"), folder / "op.txt")
    shutil.copy(case("log_clean.txt"), folder / "run.log")


def _figures(folder):
    out = io.StringIO()
    post.decay(str(folder), post.Report(out))
    return {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines())}


@pytest.mark.parametrize("small, large", [(1.7e-6, 2.2e-6), (2.2e-6, 1.7e-6)])
def test_decay_ratio_and_worst_in_both_orders(tmp_path, small, large):
    _decay_folder(tmp_path, small, large)
    figures = _figures(tmp_path)
    assert figures["tau_small_us"] == pytest.approx(small * 1e6, rel=0.01)
    assert figures["tau_fullscale_us"] == pytest.approx(large * 1e6, rel=0.01)
    assert figures["amplitude_ratio"] == pytest.approx(large / small, rel=0.01)
    assert figures["tau_us"] == pytest.approx(1.7, rel=0.01)


def test_decay_without_the_full_scale_record(tmp_path):
    _decay_folder(tmp_path, 1.9e-6, 2.0e-6)
    (tmp_path / "large.txt").unlink()
    figures = _figures(tmp_path)
    assert "tau_small_us" in figures
    assert "amplitude_ratio" not in figures and "tau_us" not in figures


def test_decay_with_a_garbled_record(tmp_path):
    _decay_folder(tmp_path, 1.9e-6, 2.0e-6)
    shutil.copy(case("tran_garbled.txt"), tmp_path / "small.txt")
    figures = _figures(tmp_path)
    assert "amplitude_ratio" not in figures and "tau_us" not in figures
