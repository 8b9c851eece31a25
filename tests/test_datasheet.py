import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402


def write_values(folder, lines):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "\n".join(lines) + "\n")


# VALUES

def test_values_grouped_by_corner(tmp_path):
    write_values(tmp_path, ["error,tt,1.41,mV,configured", "error,ff_hot,2.05,mV,configured",
                            "residual,\"tt, seed 3\",0.77,steps,configured", "residual,\"tt, seed 4\",0.12,steps,configured"])
    values = datasheet.read_values(tmp_path)
    assert values["error"] == {"tt": [1.41], "ff_hot": [2.05]}
    assert values["residual"] == {"tt": [0.77, 0.12]}


def test_values_missing_table_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path)


def test_values_garbled_fails(tmp_path):
    write_values(tmp_path, ["error,tt,one point four,mV,configured"])
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path)


def test_values_without_header_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("error;tt;1.41\n")
    with pytest.raises(DatasheetError):
        datasheet.read_values(tmp_path)


# WORST OF A CORNER

@pytest.mark.parametrize("numbers", [[0.77, 0.12], [0.12, 0.77]])
def test_worst_against_a_max_is_the_largest(numbers):
    assert datasheet.worst({"max": 1}, numbers) == "0.77"


@pytest.mark.parametrize("numbers", [[92.2, 95.1], [95.1, 92.2]])
def test_worst_against_a_min_is_the_smallest(numbers):
    assert datasheet.worst({"min": 50}, numbers) == "92.2"


def test_worst_of_a_two_sided_row_gives_the_range():
    assert datasheet.worst({"min": -0.25, "max": 0.25}, [0.03, -0.03]) == "-0.030 to 0.030"


def test_limit_words():
    assert datasheet.limit({"max": 5}) == "at most 5"
    assert datasheet.limit({"min": 50}) == "at least 50"
    assert datasheet.limit({"max": 1.5, "stretch": True}) == "at most 1.50 (stretch)"
    assert datasheet.limit({"stretch": True}) == "reported"


# FIGURES OF A RUN

def test_figures_read_from_run_log(tmp_path):
    run = tmp_path / "spec" / "sweep" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("column_2            =  5.016728e-01\nerror_mv = 1.41\n")
    (run / "post.log").write_text("error_2p50_mv = -1.41\ncode = 17\n")
    figures = datasheet.bench_figures(tmp_path, "sweep", "tt")
    assert figures == {"error_mv": 1.41, "error_2p50_mv": -1.41, "code": 17.0}


def test_figures_of_a_missing_run_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.bench_figures(tmp_path, "sweep", "tt")


def test_rewrite_needs_markers(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text("Title\n=====\n")
    with pytest.raises(DatasheetError):
        datasheet.rewrite(sheet, ["table"], "runs")


def test_rewrite_replaces_only_between_markers(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Head\n{datasheet.BEGIN}\nold\n{datasheet.END}\nTail\n")
    datasheet.rewrite(sheet, ["new"], "runs")
    text = sheet.read_text()
    assert "old" not in text and "new" in text
    assert text.startswith("Head\n") and text.endswith("Tail\n")
