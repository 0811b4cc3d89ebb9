import io
import math
import os

import numpy as np
import pytest

from ilmint import stability
from ilmint.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def cells():
    with open(os.path.join(CASES, "stability_cells.spice")) as handle:
        return handle.read()


def device(text, name):
    return next(line.split() for line in text.splitlines() if line.split()[:1] == [name])


# NETLIST

def test_open_gate_moves_the_pair_side_alone():
    text, moved = stability.open_gate(cells(), "ilmint_core", "SUM", ("xamp_tail", "xamp_f1"))
    assert moved == 2
    assert device(text, "X0")[1:4] == ["xamp_f1", "sum_gate", "xamp_tail"]
    assert device(text, "X1")[2] == "sum_gate"
    # the other input, the catcher's gate on SUM and the feedback capacitor stay
    assert device(text, "X2")[2] == "VPLUS"
    assert device(text, "X3")[2] == "SUM"
    assert device(text, "X4")[1] == "SUM"
    assert "C0 SUM VSS 12.5f" in text


def test_open_gate_joins_a_continued_device():
    text, moved = stability.open_gate(cells(), "ilmint_x1", "inv", ("tail", "d1"))
    assert moved == 1
    line = device(text, "XM1")
    assert line[2] == "inv_gate"
    assert "ad='int((nf+1)/2)" in " ".join(line)
    assert "\n+ ad=" not in text.split(".subckt ilmint_x1")[1].split(".ends")[0]
    assert device(text, "XM2")[2] == "REF"
    assert "XCF INV OUT" in text


def test_open_gate_touches_only_its_cell():
    text, _ = stability.open_gate(cells(), "ilmint_x8", "inv", ("tail", "d1"))
    assert text.count("inv_gate") == 1
    assert "XM1 D1 INV TAIL VSS" in text


@pytest.mark.parametrize("cell, net, channel", [
    ("ilmint_nothing", "sum", ("xamp_tail", "xamp_f1")),
    ("ilmint_core", "vcm", ("xamp_tail", "xamp_f1")),
    ("ilmint_core", "sum", ("xamp_tail", "xamp_f2")),
])
def test_open_gate_refuses_a_gate_it_cannot_find(cell, net, channel):
    with pytest.raises(MeasureError):
        stability.open_gate(cells(), cell, net, channel)


def test_open_gate_refuses_a_net_that_exists():
    text, _ = stability.open_gate(cells(), "ilmint_x1", "inv", ("tail", "d1"))
    with pytest.raises(MeasureError):
        stability.open_gate(text.replace("XM2 N1 REF", "XM2 N1 INV"), "ilmint_x1", "inv", ("tail", "n1"))


def test_open_gate_refuses_a_cell_without_end():
    with pytest.raises(MeasureError):
        stability.open_gate(cells().replace(".ends ilmint_x8", ""), "ilmint_x8", "inv", ("tail", "d1"))


def test_open_loops_names_every_break():
    text, nodes = stability.open_loops(cells())
    assert nodes == {
        "integrator": ("xcore.sum_gate", "sum"),
        "x1": ("xx1.inv_gate", "xx1.inv"),
        "x8": ("xx8.inv_gate", "xx8.inv"),
        "replica": ("xcore.xrep_drep_gate", "xcore.xrep_drep"),
    }
    assert device(text, "X5")[2] == "xrep_drep_gate"
    # the sink's drain stays on DREP
    assert device(text, "X6")[1] == "xrep_drep"


def test_open_loops_fails_when_a_loop_has_no_gate():
    with pytest.raises(MeasureError):
        stability.open_loops(cells().replace("XM1 D1 INV TAIL VDD", "XM1 D1 INB TAIL VDD"))


# MARGINS

def _write_complex(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(["frequency"] + [name for name in names for _ in (0, 1)]) + "\n")
        for row in zip(*columns):
            f, values = row[0], row[1:]
            words = [f"{f:.9e}"] + [f"{part:.9e}" for value in values for part in (value.real, value.imag)]
            handle.write(" ".join(words) + "\n")


def _write_loop(folder, loop, f, loop_gain, ratio=0.2):
    """Records of a loop whose amplifier sits behind a return impedance of ratio
    times the gate's, so that its gain is loop_gain times (1 + ratio)."""
    amplifier = loop_gain * (1 + ratio)
    voltage, current = stability.RECORDS[loop]
    gate = np.full(f.size, -1.0 + 0j)
    _write_complex(folder / voltage, ["gate", "back"], [f, gate, -(amplifier + ratio) * gate])
    _write_complex(folder / current, ["into_gate"], [f, ratio / (ratio + amplifier + 1)])


def _write_all(folder, f, gains):
    for loop in stability.RECORDS:
        _write_loop(folder, loop, f, gains[loop])
    forward = np.full(f.size, 0.5 + 0j)
    _write_complex(folder / stability.SERVO_RECORD, ["v(vplus_amp)", "v(vplus_servo)"],
                   [f, forward, -gains["servo"] * forward])


def _two_pole(f, second):
    s = 1j * f
    return 1e4 / ((1 + s / 100.0) * (1 + s / second))


SECONDS = {"integrator": 1e6, "servo": 3e8, "x1": 2e6, "x8": 4e6, "replica": 1e7}


def _figures(out):
    return {name: float(value) for name, value in (line.split(" = ") for line in out.getvalue().splitlines())}


def test_margins_of_known_loops(tmp_path):
    f = np.logspace(0, 9, 901)
    gains = {loop: _two_pole(f, second) for loop, second in SECONDS.items()}
    _write_all(tmp_path, f, gains)
    out = io.StringIO()
    report = stability.post.Report(out)
    stability.margins(str(tmp_path), report)
    figures = _figures(out)
    assert report.failed == []
    for loop, second in SECONDS.items():
        exact, unity = stability.measure.phase_margin(f, gains[loop])
        assert figures[f"pm_{loop}_deg"] == pytest.approx(exact, abs=1e-3)
        assert figures[f"unity_{loop}_hz"] == pytest.approx(unity, rel=1e-4)
    # integrator: unity near 0.786 MHz, so 90 - atan(0.786) degrees
    assert figures["pm_integrator_deg"] == pytest.approx(
        90 - math.degrees(math.atan(math.sqrt((math.sqrt(5) - 1) / 2))), abs=0.5)


def test_margins_leave_out_a_loop_with_a_missing_record(tmp_path):
    f = np.logspace(0, 9, 901)
    _write_all(tmp_path, f, {loop: _two_pole(f, second) for loop, second in SECONDS.items()})
    os.remove(tmp_path / stability.RECORDS["x8"][1])
    out = io.StringIO()
    report = stability.post.Report(out)
    stability.margins(str(tmp_path), report)
    assert report.failed == ["pm_x8_deg"]
    assert set(_figures(out)) == {f"{kind}_{loop}_{unit}" for loop in SECONDS if loop != "x8"
                                  for kind, unit in (("pm", "deg"), ("unity", "hz"))}


def test_loop_gain_refuses_runs_at_different_frequencies(tmp_path):
    f = np.logspace(0, 9, 91)
    _write_loop(tmp_path, "x1", f, _two_pole(f, 1e7))
    voltage, current = stability.RECORDS["x1"]
    _write_complex(tmp_path / current, ["into_gate"], [f * 1.01, np.full(f.size, 0.01 + 0j)])
    with pytest.raises(MeasureError):
        stability.loop_gain(str(tmp_path), "x1")


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert stability.main([]) == 2
    assert stability.main(["nonsense"]) == 2
