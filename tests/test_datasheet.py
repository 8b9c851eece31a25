import json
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
                            "residual,tt sample 3,0.77,steps,configured", "residual,tt sample 4,0.12,steps,configured",
                            "sigma,\"tt, sigma of 20 samples\",0.35,mV,configured"])
    values = datasheet.read_values(tmp_path)
    assert values["error"] == {"tt": [1.41], "ff_hot": [2.05]}
    assert values["residual"] == {"tt": [0.77, 0.12]}
    assert values["sigma"] == {"tt": [0.35]}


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
    assert datasheet.limit({"max": 5, "unit": "mV"}) == "at most 5 mV"
    assert datasheet.limit({"min": 50, "unit": "deg"}) == "at least 50 deg"
    assert datasheet.limit({"min": -0.25, "max": 0.25, "unit": "mV"}) == "-0.25 to 0.25 mV"
    assert datasheet.limit({"max": 1.5, "unit": "us", "stretch": True}) == "at most 1.5 us (stretch)"
    assert datasheet.limit({"unit": "mV", "stretch": True}) == "reported"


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
        datasheet.rewrite(sheet, {"rows": lambda: ["table"]})


def test_rewrite_of_an_unknown_region_fails(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"{datasheet.BEGIN} other\n{datasheet.END} other\n")
    with pytest.raises(DatasheetError):
        datasheet.rewrite(sheet, {"rows": lambda: ["table"]})


def test_rewrite_replaces_only_inside_each_region(tmp_path):
    sheet = tmp_path / "sheet.rst"
    sheet.write_text(f"Head\n{datasheet.BEGIN} rows\nold\n{datasheet.END} rows\nMiddle\n"
                     f"{datasheet.BEGIN} load\nold\n{datasheet.END} load\nTail\n")
    datasheet.rewrite(sheet, {"rows": lambda: ["new rows"], "load": lambda: ["new load"]})
    text = sheet.read_text()
    assert "old" not in text and "new rows" in text and "new load" in text
    assert text.startswith("Head\n") and "\nMiddle\n" in text and text.endswith("Tail\n")
    assert text.index("new rows") < text.index("Middle") < text.index("new load")


def test_supply_margin_from_the_error_row(tmp_path):
    write_values(tmp_path, ["error,tt,1.0,mV,configured", "power,tt,70.8,uW,configured"])
    run = tmp_path / "spec" / "supply_step" / "tt"
    run.mkdir(parents=True)
    (run / "run.log").write_text("vdd_within_mv_per_v = 1000\nvdd_next_mv_per_v = 2\n"
                                 "vddl_within_mv_per_v = -16\nvddl_next_mv_per_v = -0.6\n"
                                 "vdd_current_ua = 21.4\nvddl_current_ua = 0.11\n")
    lines = datasheet.supply_table(tmp_path, ["tt"])
    cells = [line[7:] for line in lines if line.startswith(("     - ", "   * - "))]
    # margin 4 mV; 4 mV at 1000 mV/V allows 4 mV of vdd, 250 mV of vddl at 16 mV/V
    assert cells[-11:] == ["tt", "1000", "2", "-16", "-0.60", "21.4", "0.11", "70.8", "4", "4", "250"]


# SOURCES

def netlists(folder, leaves):
    (folder / "netlists").mkdir(parents=True, exist_ok=True)
    for leaf in leaves:
        (folder / "netlists" / f"{leaf}.spice").write_text("* extracted\n")


def test_source_of_the_whole_channel_extracted(tmp_path):
    netlists(tmp_path, ("core", "cmp_preamp", "cmp_latch", "bias"))
    assert datasheet.source(tmp_path, "channel") == "extracted channel"
    assert datasheet.source(tmp_path, "model") == "model against the extracted channel"
    assert datasheet.source(tmp_path, "threshold") == "extracted comparator and bias"
    noise = datasheet.source(tmp_path, "model", "model.comparator_noise_uv_estimate")
    assert noise == "estimate from .noise, extracted comparator"


def test_source_names_the_leaves_that_are_drawn(tmp_path):
    netlists(tmp_path, ("core",))
    assert datasheet.source(tmp_path, "channel") == "channel, extracted core"
    assert datasheet.source(tmp_path, "core_slot") == "extracted core"
    assert datasheet.source(tmp_path, "latch") == "latch schematic"


def test_source_of_an_unknown_bench_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.source(tmp_path, "nobench")


# AREA

def write_report(folder, block, area, wiring):
    folder.mkdir(parents=True, exist_ok=True)
    figures = {f"{block}.area_um2": area, f"{block}.wiring_fF": wiring}
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": figures}))


def test_area_table_adds_the_blocks(tmp_path):
    for area, block in enumerate(datasheet.BLOCKS, start=1):
        write_report(tmp_path / block, block, area * 1000.0, 10.0 * area)
    text = "\n".join(datasheet.area_table(tmp_path))
    assert "     - 10000" in text.split("channel, four blocks")[1]
    assert "     - 4000" in text


def test_area_table_needs_every_block(tmp_path):
    write_report(tmp_path / "core", "core", 1000.0, 10.0)
    with pytest.raises(DatasheetError):
        datasheet.area_table(tmp_path)


def test_area_table_needs_the_figure(tmp_path):
    for block in datasheet.BLOCKS:
        write_report(tmp_path / block, "other", 1.0, 1.0)
    with pytest.raises(DatasheetError):
        datasheet.area_table(tmp_path)


# SHARED MODE

def test_shared_area_per_column_is_a_third_of_the_shared_sum(tmp_path):
    for area, block in enumerate(datasheet.BLOCKS, start=1):
        write_report(tmp_path / block, block, area * 1000.0, 10.0)
    write_report(tmp_path / "demux", "demux", 2000.0, 1.0)
    text = "\n".join(datasheet.shared_area_table(tmp_path))
    plain, shared = text.split("   * - shared")
    assert plain.split("   * - plain")[1].count("     - 10000") == 2
    assert "     - 12000" in shared and "     - 4000" in shared


def test_shared_area_needs_the_demux(tmp_path):
    for block in datasheet.BLOCKS:
        write_report(tmp_path / block, block, 1000.0, 10.0)
    with pytest.raises(DatasheetError):
        datasheet.shared_area_table(tmp_path)


def test_shared_sources_name_the_demux(tmp_path):
    netlists(tmp_path, ("core", "cmp_preamp", "cmp_latch", "bias"))
    assert datasheet.source(tmp_path, "shared_channel") == "shared channel, extracted core, cmp_preamp, cmp_latch, bias"
    netlists(tmp_path, ("demux",))
    assert datasheet.source(tmp_path, "shared_offset") == "extracted shared channel"
    assert datasheet.source(tmp_path, "demux_opening") == "extracted demux"


def shared_offset_record(records, lines):
    folder = records / "shared_offset"
    write_values(folder, lines)
    netlists(folder, datasheet.CHANNEL3)


def test_shared_offset_record_gives_the_worst_sample(tmp_path):
    lines = ["shared_offset_residual,tt sample 1,0.12,steps,configured",
             "shared_offset_residual,tt sample 2,0.51,steps,configured",
             "shared_column_difference,tt sample 1,0.17,mV,configured",
             "shared_column_difference,tt sample 2,0.09,mV,configured",
             "shared_offset_cal_slots,tt sample 1,7,slots,configured",
             "shared_offset_cal_slots,tt sample 2,7,slots,configured"]
    lines += [f"shared_offset_sigma{column},\"tt, sigma of 2 samples\",0.3{column},mV,configured" for column in range(3)]
    shared_offset_record(tmp_path, lines)
    text = "\n".join(datasheet.shared_records_text(tmp_path))
    assert "0.51" in text.split("shared_offset_residual")[1].split("* -")[0]
    assert "0.17" in text.split("shared_column_difference")[1].split("* -")[0]
    assert "0.32" in text


def test_shared_offset_record_with_a_row_missing_fails(tmp_path):
    shared_offset_record(tmp_path, ["shared_offset_residual,tt sample 1,0.12,steps,configured"])
    with pytest.raises(DatasheetError):
        datasheet.shared_records_text(tmp_path)


def test_shared_rules_record_missing_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.shared_rules_text(tmp_path)


# CODE HELD ACROSS THE TEMPERATURE RANGE

def held_runs(folder, skip=None):
    _, corners = datasheet.read_config("signoff/held.toml")
    for index, corner in enumerate(corners):
        run = folder / "spec" / "held" / corner
        run.mkdir(parents=True)
        figures = {"code": 16 + index % 3, "residual_steps": 0.25, "error_low_supply_mv": 1.0 + index / 10,
                   "error_high_supply_mv": 2.0 + index / 10, "calibration_level_low_supply_mv": -0.5,
                   "calibration_level_high_supply_mv": 0.75}
        if corner == skip:
            figures.pop("error_high_supply_mv")
        (run / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))
    return corners


def test_held_table_gives_each_corner_of_calibration(tmp_path):
    corners = held_runs(tmp_path)
    text = "\n".join(datasheet.held_table(tmp_path))
    last = text.split(f"* - {corners[-1]}")[1]
    assert [line.split("- ")[1] for line in last.strip().splitlines()[:6]] == \
        ["18", "0.25", "2.10", "3.10", "-0.50", "0.75"]


def test_held_table_with_a_figure_missing_fails(tmp_path):
    corners = held_runs(tmp_path, skip="ss_hot_low")
    assert "ss_hot_low" in corners
    with pytest.raises(DatasheetError):
        datasheet.held_table(tmp_path)
