import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import shared_offset  # noqa: E402
from make_shared_offset_cases import ERRORS, LEVELS, VDD, shared_wave  # noqa: E402
from slots import SLOT, MeasurementError  # noqa: E402


def with_errors(**changes):
    return ERRORS | {int(slot.removeprefix("slot")): error for slot, error in changes.items()}


def in_slot(wave, slot, start, stop):
    offset = wave["time"] - (slot - 1) * SLOT
    return (offset >= start) & (offset < stop)


# OFFSETS AFTER TRIM

def test_offsets_keep_their_sign_per_column():
    wave = shared_wave(errors=with_errors(slot9=0.4e-3, slot10=-0.25e-3, slot11=0.6e-3))
    assert shared_offset.offsets_mv(wave) == pytest.approx([0.4, -0.25, 0.6], abs=1e-6)


def test_offset_is_read_at_the_end_of_the_line():
    wave = shared_wave(moves=((1, 41e-6, 0.3e-3), (0, 44.2e-6, 2e-3)))
    assert shared_offset.offsets_mv(wave) == pytest.approx([0.4, 0.55, 0.2], abs=1e-6)


def test_offset_needs_done_before_the_first_line():
    with pytest.raises(MeasurementError, match="slot 9"):
        shared_offset.offsets_mv(shared_wave(done_at=32.3e-6))
    with pytest.raises(MeasurementError):
        shared_offset.offsets_mv(shared_wave(done_at=1.0))


def test_residual_in_steps_of_the_same_run():
    assert shared_offset.residual_steps(shared_wave()) == pytest.approx(0.4, abs=1e-6)
    wave = shared_wave(errors=with_errors(slot3=7.8e-3))
    assert shared_offset.residual_steps(wave) == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("line", [(0.7e-3, 0.1e-3, -0.3e-3), (-0.3e-3, 0.1e-3, 0.7e-3),
                                  (-0.7e-3, 0.1e-3, 0.3e-3), (0.3e-3, 0.1e-3, -0.7e-3)])
def test_residual_takes_the_worst_column_of_either_sign(line):
    wave = shared_wave(errors=with_errors(slot9=line[0], slot10=line[1], slot11=line[2]))
    assert shared_offset.residual_steps(wave) == pytest.approx(0.7, abs=1e-6)


def test_residual_fails_without_a_step():
    with pytest.raises(MeasurementError, match="no trim step"):
        shared_offset.residual_steps(shared_wave(errors=with_errors(slot3=-8.2e-3)))


# COLUMN DIFFERENCE

def test_differences_per_level_with_the_held_moves():
    differences = shared_offset.level_differences_mv(shared_wave())
    assert differences == pytest.approx({"difference_1p50_mv": 0.2, "difference_0p50_mv": 0.35,
                                         "difference_2p50_mv": 0.4}, abs=1e-6)


def test_differences_without_the_held_moves():
    differences = shared_offset.level_differences_mv(shared_wave(moves=()))
    assert list(differences.values()) == pytest.approx([0.2, 0.2, 0.2], abs=1e-6)


@pytest.mark.parametrize("worst, changes", [
    ("difference_0p50_mv", {"slot12": 1.5e-3}),
    ("difference_2p50_mv", {"slot15": -1.8e-3}),
    ("difference_1p50_mv", {"slot10": -0.9e-3}),
])
def test_column_difference_takes_the_worst_level(worst, changes):
    wave = shared_wave(errors=with_errors(**changes))
    figures = shared_offset.shared_offset(wave)
    others = [value for name, value in figures.items() if name.startswith("difference_") and name != worst]
    assert figures["column_difference_mv"] == pytest.approx(figures[worst], abs=1e-9)
    assert all(value < figures[worst] - 0.1 for value in others)


def test_column_difference_known_answers():
    assert shared_offset.shared_offset(shared_wave())["column_difference_mv"] == pytest.approx(0.4, abs=1e-6)
    wave = shared_wave(errors=with_errors(slot12=1.5e-3))
    assert shared_offset.shared_offset(wave)["column_difference_mv"] == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("line", [(0.1e-3, 0.5e-3, -0.2e-3), (-0.2e-3, 0.1e-3, 0.5e-3),
                                  (0.5e-3, -0.2e-3, 0.1e-3)])
def test_difference_is_highest_minus_lowest(line):
    wave = shared_wave(errors=with_errors(slot9=line[0], slot10=line[1], slot11=line[2]))
    assert shared_offset.level_differences_mv(wave)["difference_1p50_mv"] == pytest.approx(0.7, abs=1e-6)


def test_columns_are_compared_across_lines_at_one_level():
    # Within line 2 or line 3 the columns differ by 1 mV, but each level agrees across the lines.
    errors = {slot: 0.0 for slot in range(9, 18)} | {13: 1e-3, 14: 1e-3, 15: 1e-3}
    wave = shared_wave(errors=ERRORS | errors, moves=())
    assert list(shared_offset.level_differences_mv(wave).values()) == pytest.approx([0, 0, 0], abs=1e-6)


def test_spread_over_the_level_does_not_count():
    errors = {slot: 0.0 for slot in range(9, 12)} | {12: 1e-3, 16: 1e-3, 17: 1e-3}
    errors |= {13: -1.5e-3, 14: -1.5e-3, 15: -1.5e-3}
    wave = shared_wave(errors=ERRORS | errors, moves=())
    assert list(shared_offset.level_differences_mv(wave).values()) == pytest.approx([0, 0, 0], abs=1e-6)


def test_unequal_levels_in_a_group_fail():
    with pytest.raises(MeasurementError, match="unequal levels"):
        shared_offset.level_differences_mv(shared_wave(levels=LEVELS | {16: 0.6}))


# SELECT LINES

def test_slot_map_of_the_bench():
    assert [shared_offset.served_column(slot) for slot in range(1, 18)] == [0] * 9 + [1, 2, 0, 1, 2, 0, 1, 2]
    shared_offset.check_select_lines(shared_wave())


def test_swapped_select_lines_fail():
    wave = shared_wave()
    swap = in_slot(wave, 13, 0.2e-6, SLOT)
    wave["sel1"][swap], wave["sel2"][swap] = wave["sel2"][swap].copy(), wave["sel1"][swap].copy()
    with pytest.raises(MeasurementError, match="slot 13"):
        shared_offset.check_select_lines(wave)


def test_two_select_lines_fail():
    wave = shared_wave()
    wave["sel2"][in_slot(wave, 10, 1e-6, 1.5e-6)] = VDD
    with pytest.raises(MeasurementError, match="sel2 is high inside ph_f of slot 10"):
        shared_offset.check_select_lines(wave)


def test_select_line_changing_inside_ph_f_fails():
    wave = shared_wave()
    late = in_slot(wave, 12, 0.2e-6, 0.6e-6)
    wave["sel0"][late], wave["sel2"][late] = 0.0, VDD
    with pytest.raises(MeasurementError, match="slot 12"):
        shared_offset.check_select_lines(wave)


def test_select_line_at_logic_level_reads_low():
    wave = shared_wave()
    wave["sel1"][in_slot(wave, 16, 0.2e-6, SLOT)] = 1.2
    with pytest.raises(MeasurementError, match="sel1 is low inside ph_f of slot 16"):
        shared_offset.check_select_lines(wave)


# CALIBRATION

def test_calibration_figures():
    figures = shared_offset.shared_offset(shared_wave())
    assert figures["cal_slots"] == 7
    assert figures["code"] == 9
    assert figures["untrimmed_mv"] == pytest.approx(-8.2, abs=1e-6)
    assert figures["step_mv"] == pytest.approx(1.0, abs=1e-6)


# FILES

def test_good_file_end_to_end(capsys):
    assert shared_offset.main(["shared_offset.py", str(CASES / "shared_offset_good.txt")]) == 0
    printed = {name: float(value) for name, value in
               (line.split(" = ") for line in capsys.readouterr().out.splitlines())}
    expected = {"offset0_mv": 0.4, "offset1_mv": 0.25, "offset2_mv": 0.2, "residual_steps": 0.4,
                "column_difference_mv": 0.4, "cal_slots": 7, "code": 9, "untrimmed_mv": -8.2}
    assert {name: printed[name] for name in expected} == pytest.approx(expected, abs=1e-6)


def test_data_file_from_signoff_dir(monkeypatch, tmp_path, capsys):
    (tmp_path / "slots.txt").write_text((CASES / "shared_offset_good.txt").read_text())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert shared_offset.main(["shared_offset.py"]) == 0
    assert "column_difference_mv = 0.4" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["shared_offset_garbled.txt", "shared_offset_short.txt",
                                  "shared_offset_no_sel2.txt", "offset_good.txt", "offset_empty.txt",
                                  "absent.txt"])
def test_bad_file_fails(case, capsys):
    assert shared_offset.main(["shared_offset.py", str(CASES / case)]) == 1
    assert capsys.readouterr().out.startswith("shared_offset:")


def test_extra_arguments_fail():
    assert shared_offset.main(["shared_offset.py", "a", "b"]) == 2

