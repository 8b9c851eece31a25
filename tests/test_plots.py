import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import plots  # noqa: E402
from slots import SLOT  # noqa: E402

VDDL = 1.2
MODEL_LOG = """error_mv = 0.27
code = 17
model_0p50_mv = 0.40
transistor_0p50_mv = 0.10
model_2p50_mv = -1.60
transistor_2p50_mv = -1.20
model_1p50_mv = 0.20
transistor_1p50_mv = 0.30
saz_mv = 0.37
"""
LINEARITY = "panel_code level_v error_mv inl_lsb dnl_lsb\n" + "".join(
    f"{code} {0.5 + code * 2 / 255:.5f} {0.4 - code * 0.008:.4f} 0 0\n" for code in range(256))


def model_run(top, text=MODEL_LOG, corners=plots.CORNERS):
    (top / "netlists").mkdir(parents=True, exist_ok=True)
    (top / "netlists" / "core.spice").write_text("")
    for corner in corners:
        run = top / "spec" / "model" / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "command.log").write_text(text)


# MODEL BENCH

def test_model_levels_are_read_in_order(tmp_path):
    model_run(tmp_path)
    table, _ = plots.read_model(tmp_path, "tt")
    assert list(table["level_v"]) == [0.5, 1.5, 2.5]
    assert list(table["model_mv"]) == [0.40, 0.20, -1.60]
    assert list(table["transistor_mv"]) == [0.10, 0.30, -1.20]


def test_model_plot_is_written(tmp_path):
    model_run(tmp_path)
    for corner in plots.CORNERS:
        (tmp_path / f"linearity_{corner}.txt").write_text(LINEARITY)
    assert plots.main(["--model", str(tmp_path), "--linearity", str(tmp_path), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "model.png").stat().st_size > 1000


@pytest.mark.parametrize("text", [
    "",
    MODEL_LOG.replace("transistor_0p50_mv = 0.10\n", "").replace("transistor_2p50_mv = -1.20\n", ""),
    MODEL_LOG.replace("= 0.10", "= x0.10").replace("= -1.20", "= nan"),
])
def test_bad_model_log_fails(tmp_path, text, capsys):
    model_run(tmp_path, text)
    assert plots.main(["--model", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "model.png").exists()


def test_missing_model_run_fails(tmp_path, capsys):
    model_run(tmp_path, corners=("tt", "ss_cold"))
    assert plots.main(["--model", str(tmp_path), "--out", str(tmp_path)]) == 1


@pytest.mark.parametrize("text", ["", LINEARITY.replace("panel_code", "code"), LINEARITY.replace(" 0 0\n", " 0\n", 3)])
def test_bad_linearity_record_fails(tmp_path, text, capsys):
    model_run(tmp_path)
    for corner in plots.CORNERS:
        (tmp_path / f"linearity_{corner}.txt").write_text(text)
    assert plots.main(["--model", str(tmp_path), "--linearity", str(tmp_path), "--out", str(tmp_path)]) == 1


def test_panel_code_of_a_level():
    assert plots.panel_code([0.5, 1.5, 2.5]) == pytest.approx([0, 127.5, 255])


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
    for leaf in ("cmp_preamp", "cmp_latch", "bias"):
        (tmp_path / "netlists" / f"{leaf}.spice").write_text("")
    assert plots.netlist_of(run) == "extracted channel"


def test_missing_run_fails(tmp_path, capsys):
    assert plots.main(["--corners", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert "no run of load" in capsys.readouterr().out


# SHARED MODE

def shared_run(top, signals=plots.SHARED_SIGNALS, slots_run=plots.SHARED_SLOTS, demux=True):
    (top / "netlists").mkdir(parents=True, exist_ok=True)
    for leaf in plots.CHANNEL + (("demux",) if demux else ()):
        (top / "netlists" / f"{leaf}.spice").write_text("")
    run = top / "spec" / "shared_channel" / "tt"
    run.mkdir(parents=True, exist_ok=True)
    time = np.linspace(0, slots_run * SLOT, 2001)
    columns = {name: np.full_like(time, 1.0) for name in signals if name != "time"}
    lines = ["time " + " ".join(columns)]
    lines += [f"{t:.6e} " + " ".join(f"{columns[name][i]:.4f}" for name in columns) for i, t in enumerate(time)]
    (run / "slots.txt").write_text("\n".join(lines) + "\n")
    (run / "run.log").write_text("")


def test_shared_plot_is_written(tmp_path):
    shared_run(tmp_path)
    assert plots.main(["--shared", str(tmp_path), "--out", str(tmp_path)]) == 0
    assert (tmp_path / "shared.png").stat().st_size > 1000
    assert plots.netlist_of(tmp_path / "spec" / "shared_channel" / "tt") == "extracted shared channel"


def test_shared_run_without_demux_netlist_is_the_plain_channel(tmp_path):
    shared_run(tmp_path, demux=False)
    assert plots.netlist_of(tmp_path / "spec" / "shared_channel" / "tt") == "extracted channel"


@pytest.mark.parametrize("signals, slots_run", [
    (tuple(name for name in plots.SHARED_SIGNALS if name != "bus"), plots.SHARED_SLOTS),
    (plots.SHARED_SIGNALS, 12),
])
def test_short_or_incomplete_shared_run_fails(tmp_path, signals, slots_run, capsys):
    shared_run(tmp_path, signals, slots_run)
    assert plots.main(["--shared", str(tmp_path), "--out", str(tmp_path)]) == 1
    assert not (tmp_path / "shared.png").exists()
