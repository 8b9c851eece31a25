import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import shared  # noqa: E402
from slots import SLOT, MeasurementError  # noqa: E402

VDD = 3.3
VDDL = 1.2
SLOTS = 20

# The bench's schedule, written out here so that a wrong map in shared.py is caught
LEVELS = [1.5] * 8 + [0.5, 2.5, 0.5, 2.5, 0.5, 2.5, 2.4922, 0.5078, 0.5, 0.5, 2.5, 0.5078]
SELECTED = [0] * 9 + [1, 2, 0, 1, 2, 0, 1, 2, 0, 1, 2]
SELECT_EDGE = 0.2e-6
FEEDBACK_START = 0.5e-6


# SYNTHETIC RUNS

def time_grid():
    """10 ns apart, and 1 ns apart around every slot boundary, where the figures read the columns."""
    boundaries = np.arange(1, SLOTS + 1) * SLOT
    near = (boundaries[:, None] + np.arange(-3e-9, 3.5e-9, 1e-9)).ravel()
    coarse = np.arange(0, SLOTS * SLOT + 5e-9, 10e-9)
    return np.unique(np.round(np.concatenate((coarse, near[near <= SLOTS * SLOT])), 12))


def slot_of(time):
    return np.minimum((time // SLOT).astype(int), SLOTS - 1) + 1


def make_wave(selected=SELECTED, done_at=24.2e-6):
    time = time_grid()
    slot = slot_of(time)
    level = np.array(LEVELS)[slot - 1]
    wave = {
        "time": time,
        "in_source": level,
        "vdd": np.full_like(time, VDD),
        "vddl": np.full_like(time, VDDL),
        "supply_current": np.full_like(time, 30e-6),
        "logic_current": np.zeros_like(time),
        "done": np.where(time >= done_at, VDDL, 0.0),
    }

    # each column follows in while its slot's ph_f is on, and holds it until its next slot
    for column in range(3):
        values = np.zeros_like(time)
        for index, served in enumerate(selected):
            if served == column:
                inside = time >= index * SLOT + FEEDBACK_START
                values[inside] = LEVELS[index]
        wave[f"column{column}"] = values

    select_slot = slot_of(np.maximum(time - SELECT_EDGE, 0))
    for line in range(3):
        wave[f"sel{line}"] = np.where(np.array(selected)[select_slot - 1] == line, VDD, 0.0)

    code = np.where(time >= done_at, 17, 16)
    for bit in range(5):
        wave[f"trim{bit}"] = np.where((code >> bit) & 1, VDDL, 0.0)
    return wave


def served_by(slot):
    return SELECTED[slot - 1]


def after(wave, slot, offset):
    return wave["time"] >= (slot - 1) * SLOT + offset


def shift(wave, column, slot, offset, move):
    """Moves a column from a time in a slot to the end of the run."""
    wave[f"column{column}"][after(wave, slot, offset)] += move


def set_error(wave, slot, error):
    """The error with which a slot leaves its own column, kept while the column holds."""
    column = served_by(slot)
    end = slot * SLOT - 1e-9
    now = np.interp(end, wave["time"], wave[f"column{column}"] - wave["in_source"])
    shift(wave, column, slot, FEEDBACK_START, error - now)


def calibrated(wave, residual=0.3e-3):
    set_error(wave, 2, -8.2e-3)
    set_error(wave, 3, -0.2e-3)
    set_error(wave, 8, residual)
    set_error(wave, 9, 0.0)
    return wave


def line_error(wave, line, column):
    return shared.line_errors(wave)[line, column] * 1e3


# SELECT LINES

def test_schedule_of_the_bench_passes():
    shared.check_selects(make_wave())


@pytest.mark.parametrize("selected", [
    SELECTED[:14] + [2, 1] + SELECTED[16:],  # columns 1 and 2 swapped in line 3
    SELECTED[:9] + [2, 1, 0] + SELECTED[12:],  # line 1 in reverse
    [1] + SELECTED[1:],  # calibration off column 0
    SELECTED[:19] + [0],  # last slot on column 0
])
def test_wrong_select_order_fails(selected):
    with pytest.raises(shared.SelectError):
        shared.check_selects(make_wave(selected=selected))


def test_two_select_lines_fail():
    wave = make_wave()
    wave["sel2"][after(wave, 13, 1e-6) & ~after(wave, 13, 3e-6)] = VDD
    with pytest.raises(shared.SelectError, match="slot 13 .* sel1, sel2"):
        shared.check_selects(wave)


def test_no_select_line_fails():
    wave = make_wave()
    wave["sel0"][after(wave, 18, 1e-6) & ~after(wave, 18, 3e-6)] = 0.0
    with pytest.raises(shared.SelectError, match="slot 18 .*: none"):
        shared.check_selects(wave)


def test_select_lines_are_read_against_vdd():
    wave = make_wave()
    wave["sel1"][after(wave, 10, 0)] *= 0.45
    with pytest.raises(shared.SelectError, match="slot 10"):
        shared.check_selects(wave)


# ERROR AT THE END OF THE LINE

def test_line_errors_against_the_level_written_in_the_own_slot():
    wave = calibrated(make_wave())
    set_error(wave, 10, -1.2e-3)
    set_error(wave, 14, 0.7e-3)
    set_error(wave, 16, 2.1e-3)
    assert line_error(wave, 1, 1) == pytest.approx(-1.2, abs=1e-9)
    assert line_error(wave, 2, 2) == pytest.approx(0.7, abs=1e-9)
    assert line_error(wave, 3, 1) == pytest.approx(2.1, abs=1e-9)
    assert line_error(wave, 3, 0) == pytest.approx(0.0, abs=1e-9)
    assert shared.error_mv(wave) == pytest.approx(2.1, abs=1e-9)


def test_error_counts_the_move_while_held():
    wave = make_wave()
    set_error(wave, 12, 1.0e-3)
    shift(wave, 0, 13, 2e-6, -3.0e-3)
    assert line_error(wave, 2, 0) == pytest.approx(-2.0, abs=1e-9)
    assert shared.error_mv(wave) == pytest.approx(2.0, abs=1e-9)


def test_error_ignores_the_column_after_its_line():
    wave = make_wave()
    shift(wave, 2, 12, 1e-6, 9e-3)  # column 2 after line 1 and before its write in slot 14
    shift(wave, 2, 14, FEEDBACK_START, -9e-3)
    assert shared.error_mv(wave) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-4e-3, 3e-3), (3e-3, -4e-3)])
def test_error_worst_in_both_orders(first, second):
    wave = make_wave()
    set_error(wave, 11, first)
    set_error(wave, 19, second)
    assert shared.error_mv(wave) == pytest.approx(4.0, abs=1e-9)


def test_error_names_for_the_datasheet():
    wave = calibrated(make_wave())
    set_error(wave, 20, -1.5e-3)
    figures = shared.channel(wave)
    assert figures["error_line4_column2_mv"] == pytest.approx(-1.5, abs=1e-9)
    assert [name for name in figures if name.startswith("error_line")][:3] == [
        "error_line1_column0_mv", "error_line1_column1_mv", "error_line1_column2_mv"]
    assert len([name for name in figures if name.startswith("error_line")]) == 12


# HELD COLUMNS

def test_held_move_from_the_end_of_the_own_slot():
    wave = make_wave()
    set_error(wave, 15, 2e-3)  # driven, not a move
    shift(wave, 0, 16, 1e-6, 0.3e-3)
    shift(wave, 0, 17, 1e-6, 0.1e-3)
    assert shared.held_moves(wave)[3, 0] == pytest.approx(0.4e-3, abs=1e-12)
    assert shared.held_move_mv(wave) == pytest.approx(0.4, abs=1e-9)


def test_held_move_ignores_column_two_and_other_lines():
    wave = make_wave()
    shift(wave, 2, 12, 1e-6, 5e-3)  # column 2 before its slot in line 2
    shift(wave, 1, 11, SLOT - 0.5e-9, 5e-3)  # after the end of line 1, before slot 13
    shift(wave, 1, 13, FEEDBACK_START, -5e-3)
    assert shared.held_move_mv(wave) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(-0.6e-3, 0.2e-3), (0.2e-3, -0.6e-3)])
def test_held_move_worst_in_both_orders(first, second):
    wave = make_wave()
    shift(wave, 1, 11, 1e-6, first)
    shift(wave, 0, 20, 1e-6, second)
    assert shared.held_move_mv(wave) == pytest.approx(0.6, abs=1e-9)


# SETTLING

def settle_from(wave, slot, tau, swing=0.5):
    column = f"column{served_by(slot)}"
    inside = after(wave, slot, 0) & ~after(wave, slot, SLOT)
    elapsed = wave["time"][inside] - (slot - 1) * SLOT
    wave[column][inside] = wave["in_source"][inside] - swing * np.exp(-elapsed / tau)


def test_settling_of_the_driven_column():
    wave = make_wave()
    settle_from(wave, 13, 0.2e-6)
    assert shared.settle_us(wave) == pytest.approx(0.2 * np.log(0.5 / 8e-3), abs=2e-3)


@pytest.mark.parametrize("first, second", [(0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)])
def test_settling_worst_in_both_orders(first, second):
    wave = make_wave()
    settle_from(wave, 9, first)
    settle_from(wave, 20, second)
    assert shared.settle_us(wave) == pytest.approx(0.4 * np.log(0.5 / 8e-3), abs=2e-3)


def test_settling_ignores_held_columns_and_calibration():
    wave = make_wave()
    settle_from(wave, 5, 0.6e-6)
    wave["column2"][after(wave, 12, 0) & ~after(wave, 12, 3e-6)] += 0.1  # held during slot 12
    settle_from(wave, 12, 0.2e-6)
    assert shared.settle_us(wave) == pytest.approx(0.2 * np.log(0.5 / 8e-3), abs=2e-3)


# POWER

def test_power_per_column_over_lines_one_and_two():
    wave = make_wave()
    window = after(wave, 9, 0) & ~after(wave, 15, 0)
    first_half = after(wave, 9, 0) & ~after(wave, 12, 0)
    wave["supply_current"][~window] = 1e-3
    wave["supply_current"][window] = 10e-6
    wave["supply_current"][first_half] = 50e-6
    wave["logic_current"][window] = 3e-6
    expected = (VDD * 30 + VDDL * 3) / 3
    assert shared.power_per_column_uw(wave) == pytest.approx(expected, rel=2e-3)


# CALIBRATION

@pytest.mark.parametrize("residual", [0.3e-3, -0.3e-3])
def test_residual_read_in_slot_eight(residual):
    wave = calibrated(make_wave(), residual=residual)
    set_error(wave, 9, 4e-3)
    assert shared.step_mv(shared.column_view(wave, 0)) == pytest.approx(1.0, abs=1e-9)
    assert shared.shared_residual_steps(wave) == pytest.approx(0.3, abs=1e-6)


def test_residual_in_steps_of_the_same_run():
    wave = make_wave()
    set_error(wave, 2, -8.2e-3)
    set_error(wave, 3, 7.8e-3)
    set_error(wave, 8, -0.6e-3)
    assert shared.shared_residual_steps(wave) == pytest.approx(0.3, abs=1e-6)


def test_residual_needs_the_calibration_level_in_slot_eight():
    wave = calibrated(make_wave())
    wave["in_source"][after(wave, 8, 0) & ~after(wave, 9, 0)] = 1.6
    with pytest.raises(MeasurementError, match="calibration level"):
        shared.shared_residual_steps(wave)


def test_residual_needs_done_before_slot_eight():
    with pytest.raises(MeasurementError, match="done is still low"):
        shared.shared_residual_steps(calibrated(make_wave(done_at=28.2e-6)))


def test_figures_of_a_calibrated_run():
    figures = shared.channel(calibrated(make_wave()))
    assert figures["cal_slots"] == 7
    assert figures["residual_steps"] == pytest.approx(0.3, abs=1e-6)
    assert figures["code"] == 17
    assert figures["error_mv"] == pytest.approx(0.0, abs=1e-9)


# FILES

def write(path, wave, rows=None, drop=()):
    names = [name for name in ["time", *shared.SIGNALS] if name not in drop]
    data = np.column_stack([wave[name] for name in names])
    if rows is not None:
        data = data[rows]
    with open(path, "w") as handle:
        handle.write(" " + "".join(f"{name:<18s}" for name in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .10e}" for value in row) + " \n")
    return path


def printed(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())


def test_good_file_end_to_end(tmp_path, capsys):
    wave = calibrated(make_wave())
    set_error(wave, 19, -2.5e-3)
    shift(wave, 0, 19, 1e-6, 0.2e-3)
    path = write(tmp_path / "slots.txt", wave)
    assert shared.main(["shared.py", "channel", str(path)]) == 0
    figures = printed(capsys)
    assert float(figures["error_mv"]) == pytest.approx(2.5, abs=1e-6)
    assert float(figures["held_move_mv"]) == pytest.approx(0.2, abs=1e-6)
    assert float(figures["residual_steps"]) == pytest.approx(0.3, abs=1e-6)
    assert float(figures["power_per_column_uw"]) == pytest.approx(VDD * 30 / 3, rel=1e-4)
    assert int(figures["cal_slots"]) == 7
    assert int(figures["code"]) == 17


def test_reads_the_run_folder(tmp_path, capsys, monkeypatch):
    write(tmp_path / "slots.txt", calibrated(make_wave()))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert shared.main(["shared.py", "channel"]) == 0
    assert "error_mv" in printed(capsys)


def garble(path):
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("case", ["absent", "empty", "garbled", "short", "no_sel2", "no_header"])
def test_bad_file_fails(case, tmp_path, capsys):
    wave = calibrated(make_wave())
    path = tmp_path / "slots.txt"
    if case == "empty":
        path.write_text("")
    elif case == "garbled":
        garble(write(path, wave))
    elif case == "short":
        write(path, wave, rows=wave["time"] < 79e-6)
    elif case == "no_sel2":
        write(path, wave, drop=("sel2",))
    elif case == "no_header":
        write(path, wave)
        path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    assert shared.main(["shared.py", "channel", str(path)]) == 1
    assert capsys.readouterr().out.startswith("channel: ")


def test_wrong_select_order_in_a_file_fails(tmp_path, capsys):
    wave = calibrated(make_wave(selected=SELECTED[:9] + [2, 1] + SELECTED[11:]))
    path = write(tmp_path / "slots.txt", wave)
    assert shared.main(["shared.py", "channel", str(path)]) == 1
    output = capsys.readouterr().out
    assert "slot 10 serves column 1" in output
    assert "error_mv" not in output


def test_unknown_bench_fails(tmp_path):
    assert shared.main(["shared.py", "sweep", str(tmp_path / "slots.txt")]) == 2
