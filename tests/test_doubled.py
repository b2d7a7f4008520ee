import pytest

from pawl import doubled

ROWS = [{"name": "spur", "figure": "loop.spur_dbc", "max": -35, "unit": "dBc"},
        {"name": "lock_start", "figure": "loop.start_error_ps", "min": 20, "unit": "ps"},
        {"name": "power", "figure": "loop.power_mw", "max": 6, "corners": ["tt"]},
        {"name": "logic_bench", "figure": "logic.failures", "max": 0, "corners": ["tt"]}]


def write(path, lines):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in lines))
    return path


def test_margin_both_bounds():
    assert doubled.margin({"max": -35}, -40) == pytest.approx(5)
    assert doubled.margin({"max": -35}, -30) == pytest.approx(-5)
    assert doubled.margin({"min": 20}, 65) == pytest.approx(45)
    assert doubled.margin({"min": 47, "max": 53}, 52) == pytest.approx(1)
    assert doubled.margin({"min": 47, "max": 53}, 48) == pytest.approx(1)
    assert doubled.margin({}, 3) is None


def test_table_pairs_corners_and_flags_a_miss(tmp_path):
    nominal = doubled.read_values(write(tmp_path / "n.csv", [
        "spur,tt,-40.8,dBc,schematic", "spur,ff,-39.0,dBc,schematic", "lock_start,tt,65.6,ps,schematic",
        "power,tt,0.39,mW,schematic", "logic_bench,tt,0,,schematic"]))
    twice = doubled.read_values(write(tmp_path / "d.csv", [
        "spur,ff,-33.0,dBc,schematic", "spur,tt,-38.0,dBc,schematic", "lock_start,tt,70.0,ps,schematic",
        "power,tt,0.45,mW,schematic"]))
    lines = doubled.table_lines(ROWS, nominal, twice, ["loop"])
    found = {(line["row"], line["corner"]): line for line in lines}
    assert set(found) == {("spur", "tt"), ("spur", "ff"), ("lock_start", "tt"), ("power", "tt")}
    assert found["spur", "ff"]["doubled"] == -33.0 and found["spur", "ff"]["nominal"] == -39.0
    assert found["spur", "ff"]["missed"] and not found["spur", "tt"]["missed"]
    assert found["lock_start", "tt"]["margin"] == pytest.approx(50)
    assert "missed" in doubled.rst(lines)


def test_missing_doubled_figure_fails(tmp_path):
    nominal = doubled.read_values(write(tmp_path / "n.csv", ["spur,tt,-40.8,dBc,schematic"]))
    twice = doubled.read_values(write(tmp_path / "d.csv", ["spur,ss,-40.8,dBc,schematic"]))
    with pytest.raises(doubled.TableError, match="spur at tt"):
        doubled.table_lines(ROWS, nominal, twice, ["loop"])


@pytest.mark.parametrize("text", ["", "row,where\nspur,tt\n", "row,where,value\nspur,tt,n/a\n"])
def test_garbled_or_empty_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(doubled.TableError):
        doubled.read_values(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(doubled.TableError, match="no figure file"):
        doubled.read_values(tmp_path / "none.csv")


def test_only_corner_benches_are_rerun():
    _, benches = doubled.configuration()
    names = doubled.corner_benches(benches)
    assert "blocks" in names and "loop" in names and "logic" not in names
