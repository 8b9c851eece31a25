import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import equations, spice  # noqa: E402
from model.bench import Model  # noqa: E402
from model.decks import LEVELS  # noqa: E402

NETLIST = """* cells
.subckt core g s plate0 vdd
X1 g s cap_cmim l=10u w=10u
X5 g offset_mid cap_cmim l=1.15u w=1.15u
X6 g half_mid cap_cmim l=1.15u w=1.15u
X2 g plate0 cap_cmim l=1.15u w=1.15u
X3 g g cap_cmim l=1.15u w=1.15u
X4 x g vdd vdd sg13_hv_pmos w=1u l=0.5u
Cw1 g vdd 2f
Cw2 vdd g 1f
.ends core
"""


# CAPACITANCES

def test_cmim_unit():
    assert equations.cmim(1.15, 1.15, 1.5e-15) == pytest.approx(2.16775e-15)


def test_capacitances_sum_wiring_and_plates():
    pairs = equations.capacitances(NETLIST, 1.5e-15)
    gate = equations.coupled(pairs, "g")
    assert gate["vdd"] == pytest.approx(3e-15)
    assert gate["s"] == pytest.approx(150e-15 + 40e-18 * 40)
    assert gate["plate0"] == pytest.approx(2.16775e-15)
    assert "g" not in gate and "x" not in gate


def test_capacitances_need_the_named_nets():
    with pytest.raises(equations.ModelError, match="half_mid"):
        equations.capacitances(NETLIST.replace("half_mid", "net_n4_85"), 1.5e-15)


def test_capacitances_need_the_cell():
    with pytest.raises(equations.ModelError):
        equations.capacitances(NETLIST, 1.5e-15, cell="bias")


@pytest.mark.parametrize("text, value", [("1.5f", 1.5e-15), ("2u", 2e-6), ("3meg", 3e6), ("4e-3", 4e-3)])
def test_spice_number(text, value):
    assert equations.spice_number(text) == pytest.approx(value)


def test_spice_number_garbled():
    with pytest.raises(equations.ModelError):
        equations.spice_number("2x5")


# CHARGE ON G

def test_series_midpoint_divides_the_plate_step():
    pairs = {frozenset(("g", "half_mid")): 2e-15, frozenset(("half_mid", "plate_half")): 2e-15,
             frozenset(("half_mid", "vss")): 4e-15}
    moves = equations.floating_moves({"g": 0.0, "plate_half": -1.2, "vss": 0.0, "half_mid": 5.0}, pairs)
    assert moves["half_mid"] == pytest.approx(-0.3)


def test_coupling_leaves_out_g_and_s():
    pairs = {frozenset(("g", net)): 1e-15 for net in ("s", "ph_az", "x", "plate0")}
    pairs[frozenset(("x", "plate0"))] = 5e-15
    moves = {"g": 1.0, "s": 1.0, "ph_az": -3.3, "x": 0.5, "plate0": 1.2}
    assert equations.coupling_charge(moves, pairs) == pytest.approx(-1.6e-15)


def test_charge_error_signs():
    # 1 mV on g with beta 0.4 is 2.5 mV at the output, and charge pushed onto g lowers it
    assert equations.charge_error(1e-3, 0.0, 2.5e-12, 1e-12) == pytest.approx(2.5e-3)
    assert equations.charge_error(0.0, 2e-15, 2.5e-12, 1e-12) == pytest.approx(-2e-3)


# TRIM AND SEARCH

def test_trim_step_of_the_plan():
    unit = 2.16e-15
    assert equations.trim_step(unit, 1200 * unit, 1.2) == pytest.approx(1e-3)
    assert equations.trim_step(unit, 1200 * unit, 1.08) == pytest.approx(0.9e-3)


def test_trim_error_adds_bits_and_half_step():
    weights = [-1e-3 * units for units in equations.BIT_UNITS]
    assert equations.trim_error(17, weights) == pytest.approx(-17e-3)
    assert equations.trim_error(17, weights, half=0.5e-3, done=False) == pytest.approx(-16.5e-3)


def test_search_ends_below_the_zero_crossing():
    def trial_error(code):
        return (15.8 - code) * 1e-3

    assert equations.search(trial_error) == 15
    assert equations.search(trial_error, threshold=-0.5e-3) == 16
    # a trim of the wrong sign runs to the end of the range
    assert equations.search(lambda code: -trial_error(code)) == 31


# SPREAD

def test_channels_without_mismatch_or_noise_agree():
    weights = [-1e-3 * units for units in equations.BIT_UNITS]
    codes, offsets = equations.draw_channels(50, 15.8e-3, weights, 0.5e-3, 0.0, 0.0, 0.0, seed=1, unit_sigma=0)
    assert set(codes) == {16}
    assert np.std(offsets) == pytest.approx(0.0, abs=1e-12)


def test_random_decisions_spread_codes_evenly():
    weights = [-1e-3 * units for units in equations.BIT_UNITS]
    codes, offsets = equations.draw_channels(4000, 15.8e-3, weights, 0.0, 0.0, 0.0, 1.0, seed=7,
                                             unit_sigma=0)
    assert np.std(offsets) == pytest.approx(1e-3 * np.sqrt((32 ** 2 - 1) / 12), rel=0.05)
    assert codes.min() == 0 and codes.max() == 31


def test_random_offset_spreads_over_a_step_after_trim():
    # an untrimmed spread of 3 steps leaves the trimmed channels uniform over one step, sigma 1/sqrt(12)
    weights = [-1e-3 * units for units in equations.BIT_UNITS]
    codes, offsets = equations.draw_channels(4000, 15.5e-3, weights, 0.5e-3, 0.0, 0.0, 0.0, seed=3,
                                             unit_sigma=0, offset_sigma=3e-3)
    assert np.std(offsets) == pytest.approx(1e-3 / np.sqrt(12), rel=0.05)
    assert np.max(np.abs(offsets)) <= 0.5e-3 + 1e-12


def test_random_threshold_moves_the_trimmed_offset():
    # the search centres each channel on its own threshold, so the trimmed sigma grows with it
    weights = [-1e-3 * units for units in equations.BIT_UNITS]
    quiet = equations.draw_channels(4000, 15.5e-3, weights, 0.5e-3, 0.0, 0.0, 0.0, seed=3, unit_sigma=0,
                                    offset_sigma=3e-3)[1]
    noisy = equations.draw_channels(4000, 15.5e-3, weights, 0.5e-3, 0.0, 0.0, 0.0, seed=3, unit_sigma=0,
                                    offset_sigma=3e-3, threshold_sigma=0.5e-3)[1]
    assert np.std(noisy) ** 2 - np.std(quiet) ** 2 == pytest.approx(0.25e-6, rel=0.15)


# RECORDS

def test_mismatch_terms_from_the_run(tmp_path):
    from model import records
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "offset_sigma_untrimmed,\"tt, sigma of 20 samples\",0.33,mV,schematic\n"
        "threshold_sigma,\"tt, sigma of 20 samples\",0.17,mV,schematic\n")
    assert records.mismatch(tmp_path) == pytest.approx({"offset": 0.33e-3, "threshold": 0.17e-3})


@pytest.mark.parametrize("text", ["", "row,where,value,unit,netlist\noffset_sigma_untrimmed,tt,0.33,mV,schematic\n"])
def test_mismatch_terms_missing_fail(tmp_path, text):
    from model import records
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(text)
    with pytest.raises(KeyError):
        records.mismatch(tmp_path)


def test_spread_picks_the_worst_in_either_order():
    for offsets in ([0.2e-3, -1.5e-3], [-1.5e-3, 0.2e-3]):
        result = equations.spread(np.array([3, 4]), np.array(offsets), 1e-3)
        assert result["residual_worst_steps"] == pytest.approx(1.5)
        assert result["residual_over_one_step"] == pytest.approx(0.5)


# LINEARITY

def test_inl_dnl_of_a_bent_line():
    levels = np.arange(5)
    outputs = np.array([0.0, 1.0, 2.5, 3.0, 4.0])
    inl, dnl = equations.inl_dnl(levels, outputs)
    assert inl == pytest.approx([0, 0, 0.5, 0, 0])
    assert dnl == pytest.approx([0, 0.5, -0.5, 0])


def test_inl_dnl_needs_codes():
    with pytest.raises(equations.ModelError):
        equations.inl_dnl([0, 1], [0.0, 1.0])


# MODEL

def parameters(**changes):
    count = len(LEVELS)
    values = {
        "levels": list(LEVELS), "total": 2.5e-12, "sampling": 1e-12,
        "gate_move": [0.0] * count, "coupling": [0.0] * count, "input": [0.0] * count, "opening": [0.0] * count,
        "weights": [-1e-3 * units for units in equations.BIT_UNITS], "half": 0.5e-3, "threshold": 0.0,
    }
    return values | changes


def test_model_gain_term_grows_towards_low_levels():
    moves = list(np.linspace(0.4e-3, 0.2e-3, len(LEVELS)))
    model = Model(parameters(gate_move=moves))
    assert model.error(0.5, 0) == pytest.approx(1e-3)
    assert model.error(2.5, 0) == pytest.approx(0.5e-3)
    assert model.error(1.5, 0) == pytest.approx(0.75e-3)


def test_model_code_centres_the_untrimmed_offset():
    model = Model(parameters(coupling=[-15.3e-15] * len(LEVELS)))
    assert model.error(1.5, 0) == pytest.approx(15.3e-3)
    assert model.calibrated_code() == 15
    assert model.error(1.5, 15) == pytest.approx(0.3e-3)


# READING SIMULATOR OUTPUT

RAW = """Title: points
Plotname: Operating Point
No. Variables: 3
No. Points: 1
Variables:
\t0\tv(g)\tvoltage
\t1\txcore.x\tvoltage
\t2\ti(vvdd)\tcurrent
Values:
 0\t2.7
\t3.07
\t-1e-5
"""


def test_read_raw(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text(RAW)
    values = spice.read_raw(path)
    assert values["g"] == pytest.approx(2.7)
    assert values["xcore.x"] == pytest.approx(3.07)


@pytest.mark.parametrize("text", ["", RAW.replace("3.07", "nan"), RAW.split("Values:")[0]])
def test_read_raw_garbled(tmp_path, text):
    path = tmp_path / "point.raw"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(path)


def test_read_raw_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw")


def test_echoed():
    text = "threshold_mv = -0.03\nnoise = 1e-4\n"
    assert spice.echoed(text, ["threshold_mv"])["threshold_mv"] == pytest.approx(-0.03)
    with pytest.raises(spice.SimulationError):
        spice.echoed(text, ["buffer_noise_v"])
    with pytest.raises(spice.SimulationError):
        spice.echoed("threshold_mv = nan\n", ["threshold_mv"])


def test_log_failures():
    spice.check_log("Note: Dynamic gmin stepping completed\nWarning: something\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("Error: no such vector v(g)\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("doAnalyses: TRAN:  Timestep too small\n")


def test_read_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time g\n0 1\n1e-9 2\n")
    assert spice.read_table(path, ["g"])["g"] == pytest.approx([1, 2])
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["column"])
    path.write_text("time g\n0 1\n1e-9\n")
    with pytest.raises(spice.SimulationError):
        spice.read_table(path, ["g"])


def test_cap_area_density(tmp_path):
    library = tmp_path / "cornerCAP.lib"
    library.write_text(".LIB cap_typ\n.param cap_carea = 1.5E-15\n.ENDL cap_typ\n"
                       ".LIB cap_bcs\n.param cap_carea = 0.9*1.5E-15\n.ENDL cap_bcs\n")
    assert spice.cap_area_density(f".lib {library} cap_bcs\n") == pytest.approx(1.35e-15)
    with pytest.raises(spice.SimulationError):
        spice.cap_area_density(f".lib {library} cap_wcs\n")
    with pytest.raises(spice.SimulationError):
        spice.cap_area_density("* no capacitor section\n")
