import os

import pytest

from ilmint import rest
from ilmint.measure import MeasureError

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


def test_nets_with_lasting_names_only():
    nets = rest.lasting_nets(rest.read_levels(case("levels_print_all.txt")))
    assert list(nets) == ["in", "iref", "vdd_source", "xch.xcore.vg", "xch.xcore.xrep_drep", "xch.xservo.cs"]
    assert nets["xch.xservo.cs"] == pytest.approx(0.893427)


def test_nets_of_a_deck_with_the_blocks_at_the_top():
    levels = rest.read_levels(case("levels_print_all.txt"))
    levels["xch.vplus"] = 0.2995
    nets = rest.lasting_nets(levels, blocks=True)
    assert nets["int"] == pytest.approx(0.30002383) and nets["x1"] == pytest.approx(1.30003221)
    assert "xcore.vg" in nets and "xservo.cs" in nets
    assert "vplus" not in nets and not any(name.startswith("xch.") for name in nets)


def test_level_of_the_nearest_supply():
    expression = rest.level_expression([(1.8, 1.05), (1.62, 0.87), (1.98, 1.216)])
    assert expression == "{vdd < 1.71 ? 0.87 : vdd < 1.89 ? 1.05 : 1.216}"
    assert rest.level_expression([(1.8, 1.05)]) == "1.05"


def test_nodeset_lines_hold_every_net():
    nets = {f"xch.n{k}": 0.1 * k for k in range(8)}
    text = rest.nodeset_text([(1.8, nets)], "a run")
    lines = text.splitlines()
    assert lines[0].startswith("* ") and "a run" in lines[1]
    nodesets = [line for line in lines if line.startswith(".nodeset ")]
    assert len(nodesets) == 2
    assert "v(xch.n7)=0.7" in nodesets[1]
    assert sum(line.count("v(") for line in nodesets) == 8


def test_nodesets_over_two_supplies():
    low, high = {"xch.a": 0.5, "xch.b": 0.7}, {"xch.a": 0.6, "xch.b": 0.9}
    text = rest.nodeset_text([(1.62, low), (1.98, high)], "runs")
    assert ".nodeset v(xch.b)={vdd < 1.8 ? 0.7 : 0.9}" in text.splitlines()
    with pytest.raises(MeasureError):
        rest.nodeset_text([(1.62, low), (1.98, {"xch.a": 0.6})], "runs")
    with pytest.raises(MeasureError):
        rest.nodeset_text([(1.8, low), (1.8, high)], "runs")
    with pytest.raises(MeasureError):
        rest.nodeset_text([], "runs")


def test_missing_or_garbled_levels_fail(tmp_path):
    with pytest.raises(MeasureError):
        rest.read_levels(case("no_such_levels.txt"))
    with pytest.raises(MeasureError):
        rest.read_levels(case("levels_garbled.txt"))
    (tmp_path / "words.txt").write_text("xch.int = high\n")
    with pytest.raises(MeasureError):
        rest.read_levels(str(tmp_path / "words.txt"))


def test_levels_without_the_channel_fail():
    with pytest.raises(MeasureError):
        rest.lasting_nets({"vdd": 1.8, "x1": 1.3})


def test_main_writes_the_file(tmp_path):
    output = tmp_path / "rest_levels.spice"
    assert rest.main([str(output), "a run", case("levels_print_all.txt")]) == 0
    assert "v(xch.xservo.cs)=0.89343" in output.read_text()
    assert rest.main([str(output), "a run", case("levels_garbled.txt")]) == 1
    no_supply = tmp_path / "no_supply.txt"
    no_supply.write_text("xch.int = 0.3\nxch.xcore.vg = 1.15\n")
    assert rest.main([str(output), "a run", str(no_supply)]) == 1
    assert rest.main([str(output), "a run"]) == 2
