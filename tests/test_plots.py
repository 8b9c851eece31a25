import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from slots import SLOT  # noqa: E402

VDDL = 1.2
MODEL = """# model and transistors at tt, extracted core
level_v model_mv transistor_mv
0.5 0.40 0.10
2.5 -1.60 -1.20
1.5 0.20 0.30
"""


# MODEL FILE

def test_model_file_is_read_by_column(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text(MODEL)
    table, text = plots.read_model(path)
    assert list(table["level_v"]) == [0.5, 2.5, 1.5]
    assert list(table["model_mv"]) == [0.40, -1.60, 0.20]
    assert list(table["transistor_mv"]) == [0.10, -1.20, 0.30]
    assert text == "model and transistors at tt, extracted core"


def test_model_plot_is_written(tmp_path):
    path = tmp_path / "model.txt"
    path.write_text(MODEL)
    assert plots.main(["--model", str(path), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "model.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [
    "",
    MODEL.replace("model_mv transistor_mv", "transistor_mv model_mv"),
    MODEL.replace("2.5 -1.60 -1.20", "2.5 -1.60"),
    MODEL.replace("0.20 0.30", "0.20 nan"),
    MODEL.replace("1.5 0.20", "1.5 x0.20"),
    MODEL.replace("# model and transistors at tt, extracted core\n", ""),
])
def test_bad_model_file_fails(tmp_path, text, capsys):
    path = tmp_path / "model.txt"
    path.write_text(text)
    assert plots.main(["--model", str(path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "model.png").exists()


def test_missing_model_file_fails(tmp_path, capsys):
    assert plots.main(["--model", str(tmp_path / "none.txt"), "--out", str(tmp_path)]) == 1


# TRIAL CODES

def test_trial_codes_at_each_slot_end():
    time = np.arange(0, 8 * SLOT + 1e-9, 1e-9)
    slot = (time // SLOT).astype(int) + 1
    codes = np.array([0, 16, 24, 20, 22, 23, 23, 23])[np.minimum(slot, 8) - 1]
    wave = {"time": time, "vddl": np.full_like(time, VDDL), "in_source": np.full_like(time, 1.5),
            "column": 1.5 + 1e-3 * slot, "done": np.where(slot >= 7, VDDL, 0.0)}
    for bit in range(5):
        wave[f"trim{bit}"] = np.where(codes & (1 << bit), VDDL, 0.0)
    numbers, found, done, errors = plots.trial_codes(wave)
    assert numbers == list(range(1, 9))
    assert found == [0, 16, 24, 20, 22, 23, 23, 23]
    assert done == [0, 0, 0, 0, 0, 0, 1, 1]
    assert errors == pytest.approx([1, 2, 3, 4, 5, 6, 7, 8], abs=1e-6)


# RUN FOLDERS

def test_source_of_the_core(tmp_path):
    run = tmp_path / "spec" / "load" / "tt"
    run.mkdir(parents=True)
    (tmp_path / "netlists").mkdir()
    with pytest.raises(plots.PlotError):
        plots.netlist_of(run)
    (tmp_path / "netlists" / "core.schematic.spice").write_text("")
    assert plots.netlist_of(run) == "core schematic"
    (tmp_path / "netlists" / "core.spice").write_text("")
    assert plots.netlist_of(run) == "extracted core"


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["--corners", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no run of load" in capsys.readouterr().out
