import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import held  # noqa: E402
from benches.slots import SLOT  # noqa: E402
from model import decks, spice  # noqa: E402

HEADER = """* ss_hot_low
.lib /kit/cornerMOShv.lib mos_ss
.lib /kit/cornerCAP.lib cap_wcs
.option seed=1
.temp 85
.param vdd=3.0
.param vddl=1.08
"""


# CONDITIONS

def test_other_end_of_the_temperature_range():
    assert held.other_end(-20) == 85
    assert held.other_end(85) == -20


def test_a_temperature_inside_the_range_fails():
    with pytest.raises(held.HeldError):
        held.other_end(27)


def test_retarget_sets_temperature_and_both_supplies():
    lines = held.retarget(HEADER, -20, 3.6, 1.32).splitlines()
    assert ".temp -20" in lines
    assert ".param vdd=3.6" in lines
    assert ".param vddl=1.32" in lines
    assert ".temp 85" not in lines and ".param vdd=3.0" not in lines and ".param vddl=1.08" not in lines


def test_retarget_keeps_process_and_passives():
    lines = held.retarget(HEADER, -20, 3.6, 1.32).splitlines()
    assert ".lib /kit/cornerMOShv.lib mos_ss" in lines
    assert ".lib /kit/cornerCAP.lib cap_wcs" in lines
    assert len(lines) == len(HEADER.splitlines())


@pytest.mark.parametrize("line, name", [(".temp 85", ".temp"), (".param vdd=3.0", "vdd"),
                                        (".param vddl=1.08", "vddl")])
def test_retarget_of_a_header_without_a_setting_fails(line, name):
    with pytest.raises(held.HeldError, match=f"sets no {name}$"):
        held.retarget(HEADER.replace(line + "\n", ""), -20, 3.6, 1.32)


def test_retarget_of_a_header_with_a_setting_twice_fails():
    with pytest.raises(held.HeldError):
        held.retarget(HEADER + ".temp 27\n", -20, 3.6, 1.32)


# MEASUREMENT

def held_wave(errors):
    """A held run whose column ends each step slot the given error off its level, and is off by 50 mV at
    the start of every slot."""
    levels = [1.5] * decks.WARM_UP_SLOTS + list(held.STEPS)
    time = np.unique(np.concatenate([np.arange(len(levels)) * SLOT + offset
                                     for offset in (0, 1e-9, 0.5e-6, SLOT - 2e-9, SLOT - 1e-9, SLOT - 0.5e-9)]))
    slot = np.minimum((time // SLOT).astype(int), len(levels) - 1)
    level = np.array(levels)[slot]
    settled = np.array([0.0] * decks.WARM_UP_SLOTS + list(errors))[slot]
    start = (time - slot * SLOT) < 0.5e-6
    return {"time": time, "in_source": level, "column": level + np.where(start, 0.05, settled)}


def test_step_errors_read_each_step_at_the_end_of_its_slot():
    errors = [0.001 * (index + 1) * (-1) ** index for index in range(len(held.STEPS))]
    assert held.step_errors(held_wave(errors)) == pytest.approx(errors, abs=1e-9)


def write_run(path, wave):
    columns = np.column_stack([wave["time"], wave["column"], wave["in_source"]])
    np.savetxt(path, columns, header="time v(column) v(in_source)", comments="")


def test_a_held_run_is_read_with_its_errors(tmp_path):
    errors = [0.002] * len(held.STEPS)
    write_run(tmp_path / "held.txt", held_wave(errors))
    assert held.step_errors(held.read_run(tmp_path / "held.txt")) == pytest.approx(errors, abs=1e-9)


def test_a_held_run_that_stops_early_fails(tmp_path):
    wave = held_wave([0.002] * len(held.STEPS))
    short = {name: values[wave["time"] < 30e-6] for name, values in wave.items()}
    write_run(tmp_path / "held.txt", short)
    with pytest.raises(held.HeldError):
        held.read_run(tmp_path / "held.txt")


def test_a_missing_or_garbled_held_run_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        held.read_run(tmp_path / "none.txt")
    (tmp_path / "held.txt").write_text("time v(column) v(in_source)\n0 1.5\n4e-6 abc 1.5\n")
    with pytest.raises(spice.SimulationError):
        held.read_run(tmp_path / "held.txt")


def calibration():
    return {"code": 21, "cal_slots": 7, "residual_steps": 0.3}


def test_figures_take_the_worst_step_of_either_supply_end():
    low = [0.001] * len(held.STEPS)
    high = [0.001] * len(held.STEPS)
    high[2] = -0.0042
    low[-1] = 0.0023
    result = held.figures(calibration(), {"low": low, "high": high})
    assert result["error_mv"] == pytest.approx(4.2)
    assert result["error_high_supply_mv"] == pytest.approx(4.2)
    assert result["error_low_supply_mv"] == pytest.approx(2.3)
    assert result["calibration_level_low_supply_mv"] == pytest.approx(2.3)
    assert result["code"] == 21

    swapped = held.figures(calibration(), {"low": high, "high": low})
    assert swapped["error_mv"] == pytest.approx(4.2)
    assert swapped["error_low_supply_mv"] == pytest.approx(4.2)


def test_figures_without_both_supply_ends_fail():
    with pytest.raises(held.HeldError):
        held.figures(calibration(), {"low": [0.001] * len(held.STEPS)})


def test_figures_with_a_step_missing_fail():
    with pytest.raises(held.HeldError):
        held.figures(calibration(), {"low": [0.001] * len(held.STEPS), "high": [0.001] * (len(held.STEPS) - 1)})
