import pytest

from ilmint import results
from ilmint.measure import MeasureError

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| first row | at most 1 | 0.5 | V | tt | 0.25 | 0.5 | met on the schematic |
| second row, a \\| bar | at least 2 | 3 | mV | ff_hot | 3 | 4 | met on the schematic |
"""


def write(tmp_path, table=TABLE, rows=(("first", "first row"), ("second", "second row, a | bar"))):
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f'[[spec]]\nname = "{name}"\nabout = "{about}"\n' for name, about in rows[:1]))
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n'
                      + "".join(f'[[spec]]\nname = "{name}"\nabout = "{about}"\n' for name, about in rows[1:]))
    path = tmp_path / "table.md"
    path.write_text(table)
    return str(config), str(path)


def test_rows_of_run_joins_names_in_order(tmp_path):
    rows = results.rows_of_run(*write(tmp_path), "transistors")
    assert [row["name"] for row in rows] == ["first", "second"]
    assert rows[0]["worst"] == "0.5 V" and rows[0]["span"] == "0.25 to 0.5"
    assert rows[1]["limit"] == "at least 2 mV" and rows[1]["where"] == "ff_hot"


def test_rows_of_run_refuses_other_rows_or_counts(tmp_path):
    with pytest.raises(MeasureError):
        results.rows_of_run(*write(tmp_path, rows=(("second", "second row, a | bar"), ("first", "first row"))), "x")
    with pytest.raises(MeasureError):
        results.rows_of_run(*write(tmp_path, table=TABLE.rsplit("| second", 1)[0]), "x")
    with pytest.raises(MeasureError):
        results.rows_of_run(*write(tmp_path, table="no table here\n"), "x")


def test_replace_block_needs_markers():
    text = f"before\n{results.BEGIN}\nold\n{results.END}\nafter\n"
    assert results.replace_block(text, "new", "f") == "before\nnew\nafter\n"
    with pytest.raises(MeasureError):
        results.replace_block("no markers", "new", "f")
