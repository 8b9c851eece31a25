import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import load  # noqa: E402
from slots import SLOT, MeasurementError  # noqa: E402

BAND = 8e-3


# SYNTHETIC RUNS

def write_run(path, tau_fall, tau_rise, error_fall, error_rise, slots=4, step=1e-9):
    """Exponential recovery from 2 V outside the band after each step, then a fixed end error."""
    time = np.arange(0, slots * SLOT + step / 2, step)
    level = np.full_like(time, 2.5)
    column = level.copy()
    for slot, target, tau, error, sign in ((3, 0.5, tau_fall, error_fall, 1), (4, 2.5, tau_rise, error_rise, -1)):
        inside = (time >= (slot - 1) * SLOT) & (time < slot * SLOT)
        elapsed = time[inside] - (slot - 1) * SLOT
        level[inside] = target
        column[inside] = target + error + sign * 2.0 * np.exp(-elapsed / tau)
    with path.open("w") as handle:
        handle.write("time column in_source\n")
        np.savetxt(handle, np.column_stack((time, column, level)))


def settle_time(tau, error):
    return tau * np.log(2.0 / (BAND - abs(error)))


@pytest.fixture
def folder(tmp_path):
    for index, name in enumerate(load.LOADS):
        write_run(tmp_path / f"load_{name}.txt", tau_fall=(100 + 20 * index) * 1e-9,
                  tau_rise=(200 + 20 * index) * 1e-9, error_fall=1e-3 * (index + 1), error_rise=-0.5e-3)
    return tmp_path


# FIGURES

def test_settling_of_each_edge_and_load(folder):
    figures = load.figures(folder)
    for index, name in enumerate(load.LOADS):
        fall = settle_time((100 + 20 * index) * 1e-9, 1e-3 * (index + 1)) * 1e6
        rise = settle_time((200 + 20 * index) * 1e-9, 0.5e-3) * 1e6
        assert figures[f"settle_fall_{name}_us"] == pytest.approx(fall, rel=2e-3)
        assert figures[f"settle_rise_{name}_us"] == pytest.approx(rise, rel=2e-3)


def test_end_errors_keep_their_sign(folder):
    figures = load.figures(folder)
    assert figures["error_fall_2k_5p_mv"] == pytest.approx(2.0, abs=1e-3)
    assert figures["error_fall_900_12p_mv"] == pytest.approx(4.0, abs=1e-3)
    assert figures["error_rise_1k_2p5_mv"] == pytest.approx(-0.5, abs=1e-3)


def test_every_load_is_printed(folder, capsys):
    assert load.main(["load.py", str(folder)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4 * len(load.LOADS)
    assert "settle_fall_2k_10p_us = " in "\n".join(lines)


# MISSING OR GARBLED RUNS

def test_missing_load_fails(folder, capsys):
    (folder / "load_2k_10p.txt").unlink()
    assert load.main(["load.py", str(folder)]) == 1
    assert "load_2k_10p.txt" in capsys.readouterr().out


def test_garbled_load_fails(folder):
    (folder / "load_900_12p.txt").write_text("time column in_source\n0 0.5\n1e-9 0.5 nonsense\n")
    with pytest.raises(MeasurementError):
        load.figures(folder)


def test_short_run_fails(folder):
    write_run(folder / "load_1k_2p5.txt", 100e-9, 200e-9, 0, 0, slots=3)
    with pytest.raises(MeasurementError):
        load.figures(folder)
