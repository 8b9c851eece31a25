import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import slots  # noqa: E402
from slots import SLOT, MeasurementError  # noqa: E402

VDD = 3.3
VDDL = 1.2


# SYNTHETIC RUNS

def make_wave(count=16, errors=None, done_at=24.2e-6, step=1e-9):
    time = np.arange(0, count * SLOT + step / 2, step)
    level = 1.5 + 0.1 * ((time // SLOT) % 3)
    wave = {
        "time": time,
        "in_source": level,
        "column": level.copy(),
        "vdd": np.full_like(time, VDD),
        "vddl": np.full_like(time, VDDL),
        "supply_current": np.full_like(time, 1e-3),
        "logic_current": np.zeros_like(time),
        "ph_az": np.where(time % SLOT < 0.45e-6, VDD, 0.0),
        "done": np.where(time >= done_at, VDDL, 0.0),
        "g": np.full_like(time, 2.7),
        "outp": np.full_like(time, 0.5),
        "outn": np.full_like(time, 0.5),
        "gate_a": np.full_like(time, 0.8),
        "gate_b": np.full_like(time, 0.8),
    }
    for bit in range(5):
        wave[f"trim{bit}"] = np.zeros_like(time)
    for slot, error in (errors or {}).items():
        set_error(wave, slot, error)
    return wave


def set_error(wave, slot, error, start=0.5e-6):
    inside = (wave["time"] >= (slot - 1) * SLOT + start) & (wave["time"] <= slot * SLOT)
    wave["column"][inside] = wave["in_source"][inside] + error


def in_slot(wave, slot, start, stop):
    offset = wave["time"] - (slot - 1) * SLOT
    return (offset >= start) & (offset < stop)


# END-OF-SLOT ERROR

def test_error_takes_the_worst_step_slot_at_the_slot_end():
    wave = make_wave(errors={9: 3e-3, 12: -4e-3, 7: 10e-3})
    wave["column"][in_slot(wave, 13, 1e-6, 3e-6)] += 50e-3
    assert slots.error_mv(wave) == pytest.approx(4.0, abs=1e-6)


def test_error_worst_in_both_orders():
    assert slots.error_mv(make_wave(errors={9: -4e-3, 12: 3e-3})) == pytest.approx(4.0, abs=1e-6)
    assert slots.error_mv(make_wave(errors={9: 3e-3, 12: -4e-3})) == pytest.approx(4.0, abs=1e-6)


def opening_move(wave, slot, move, start=3.76e-6):
    wave["column"][in_slot(wave, slot, start, SLOT + 1e-12)] += move


def test_opening_move_is_the_change_after_ph_f_falls():
    wave = make_wave(errors={9: 3e-3})
    opening_move(wave, 9, -0.6e-3)
    assert slots.opening_mv(wave) == pytest.approx(0.6, abs=1e-6)
    assert slots.error_mv(wave) == pytest.approx(2.4, abs=1e-6)


def test_opening_move_starts_20_ns_before_ph_f_falls():
    wave = make_wave()
    opening_move(wave, 9, 0.5e-3, start=3.74e-6)
    opening_move(wave, 12, 2e-3, start=3.72e-6)
    assert slots.opening_mv(wave) == pytest.approx(0.5, abs=1e-6)


def test_opening_move_worst_in_both_orders():
    for moves in ((0.4e-3, -1.2e-3), (-1.2e-3, 0.4e-3)):
        wave = make_wave()
        opening_move(wave, 10, moves[0])
        opening_move(wave, 15, moves[1])
        assert slots.opening_mv(wave) == pytest.approx(1.2, abs=1e-6)


def test_untrimmed_error_keeps_its_sign():
    assert slots.untrimmed_mv(make_wave(errors={2: -8.2e-3})) == pytest.approx(-8.2, abs=1e-6)
    assert slots.untrimmed_mv(make_wave(errors={2: 8.2e-3, 3: -1e-3})) == pytest.approx(8.2, abs=1e-6)


def test_level_errors_are_named_by_level():
    wave = make_wave()
    for slot, level in zip(range(8, 17), np.arange(0.5, 2.51, 0.25)):
        wave["in_source"][in_slot(wave, slot, 0, SLOT + 1e-12)] = level
        wave["column"][in_slot(wave, slot, 0, SLOT + 1e-12)] = level + (slot - 12) * 1e-3
    errors = slots.level_errors_mv(wave)
    assert list(errors)[0] == "error_0p50_mv"
    assert errors["error_0p50_mv"] == pytest.approx(-4.0, abs=1e-6)
    assert errors["error_2p50_mv"] == pytest.approx(4.0, abs=1e-6)
    assert errors["error_1p50_mv"] == pytest.approx(0.0, abs=1e-6)


# SETTLING

def settle_from(wave, slot, tau, swing=0.5):
    inside = in_slot(wave, slot, 0, SLOT)
    elapsed = wave["time"][inside] - (slot - 1) * SLOT
    wave["column"][inside] = wave["in_source"][inside] - swing * np.exp(-elapsed / tau)


def test_settling_of_an_exponential():
    wave = make_wave()
    settle_from(wave, 10, 0.2e-6)
    expected = 0.2 * np.log(0.5 / 8e-3)
    assert slots.settle_us(wave) == pytest.approx(expected, abs=2e-3)


def test_settling_worst_in_both_orders():
    for first, second in ((0.2e-6, 0.4e-6), (0.4e-6, 0.2e-6)):
        wave = make_wave()
        settle_from(wave, 10, first)
        settle_from(wave, 11, second)
        assert slots.settle_us(wave) == pytest.approx(0.4 * np.log(0.5 / 8e-3), abs=2e-3)


def test_settling_counts_a_late_excursion():
    wave = make_wave()
    settle_from(wave, 14, 0.1e-6)
    wave["column"][in_slot(wave, 14, 2.0e-6, 2.1e-6)] += 20e-3
    assert slots.settle_us(wave) == pytest.approx(2.1, abs=2e-3)


def test_settling_never_reached():
    wave = make_wave(errors={11: 9e-3})
    assert slots.settle_us(wave) == pytest.approx(3.75, abs=1e-6)


def test_settling_ends_when_ph_f_falls():
    wave = make_wave()
    settle_from(wave, 10, 0.1e-6)
    wave["column"][in_slot(wave, 10, 3.6e-6, 3.7e-6)] += 20e-3
    wave["column"][in_slot(wave, 11, 3.76e-6, 3.9e-6)] += 20e-3
    assert slots.settle_us(wave) == pytest.approx(3.7, abs=2e-3)


# CALIBRATION

def test_cal_slots_counts_from_reset():
    assert slots.cal_slots(make_wave(done_at=24.2e-6)) == 7
    assert slots.cal_slots(make_wave(done_at=28.2e-6)) == 8


def test_cal_slots_fails_without_done():
    with pytest.raises(MeasurementError):
        slots.cal_slots(make_wave(done_at=1.0))


def test_step_from_slots_two_and_three():
    assert slots.step_mv(make_wave(errors={2: -8.2e-3, 3: -0.2e-3})) == pytest.approx(1.0, abs=1e-6)
    assert slots.step_mv(make_wave(errors={2: -8.2e-3, 3: 7.8e-3})) == pytest.approx(2.0, abs=1e-6)


def test_residual_in_steps_either_sign():
    for residual in (0.3e-3, -0.3e-3):
        wave = make_wave(errors={2: -8.2e-3, 3: -0.2e-3, 7: 5e-3, 8: residual})
        assert slots.residual_steps(wave) == pytest.approx(0.3, abs=1e-6)


def test_residual_needs_done_in_its_slot():
    with pytest.raises(MeasurementError):
        slots.residual_steps(make_wave(errors={2: -8.2e-3, 3: -0.2e-3}, done_at=28.2e-6))


def test_final_code_reads_the_trim_lines():
    wave = make_wave()
    wave["trim0"][:] = VDDL
    wave["trim3"][:] = VDDL
    assert slots.final_code(wave) == 9


# POWER

def test_power_over_the_full_scale_pair():
    wave = make_wave()
    edge = 1e-10
    window = (wave["time"] > 9 * SLOT - edge) & (wave["time"] < 11 * SLOT + edge)
    first_half = (wave["time"] > 9 * SLOT - edge) & (wave["time"] < 10 * SLOT - edge)
    wave["supply_current"][window] = 0.0
    wave["supply_current"][first_half] = 40e-6
    wave["logic_current"][window] = 1e-6
    assert slots.power_uw(wave) == pytest.approx(VDD * 20 + VDDL * 1, rel=1e-3)


# NODE g

def test_g_high_only_while_saz_is_open():
    wave = make_wave()
    wave["g"][in_slot(wave, 5, 1.0e-6, 1.1e-6)] = VDD + 0.15
    wave["g"][in_slot(wave, 6, 0.1e-6, 0.2e-6)] = VDD + 0.5
    wave["g"][in_slot(wave, 1, 1.0e-6, 1.1e-6)] = VDD + 0.3
    assert slots.g_high_v(wave) == pytest.approx(0.15, abs=1e-9)


def test_g_extremes_in_both_orders():
    for high, low in (((0.1, 0.15), (2.0, 2.2)), ((0.15, 0.1), (2.2, 2.0))):
        wave = make_wave()
        wave["g"][in_slot(wave, 5, 1e-6, 2e-6)] = VDD + high[0]
        wave["g"][in_slot(wave, 9, 1e-6, 2e-6)] = VDD + high[1]
        wave["g"][in_slot(wave, 6, 1e-6, 2e-6)] = low[0]
        wave["g"][in_slot(wave, 12, 1e-6, 2e-6)] = low[1]
        assert slots.g_high_v(wave) == pytest.approx(0.15, abs=1e-9)
        assert slots.g_low_v(wave) == pytest.approx(2.0, abs=1e-9)


def test_g_low_ignores_the_first_slot_and_sampling():
    wave = make_wave()
    wave["g"][in_slot(wave, 1, 1e-6, 2e-6)] = 0.5
    wave["g"][in_slot(wave, 3, 0.1e-6, 0.3e-6)] = 1.0
    assert slots.g_low_v(wave) == pytest.approx(2.7, abs=1e-9)


def test_g_shortfall_against_the_settled_slot():
    wave = make_wave()
    wave["g"][in_slot(wave, 11, 0.4e-6, 0.5e-6)] = 2.69
    wave["g"][in_slot(wave, 12, 0.4e-6, 0.5e-6)] = 2.70
    wave["g"][in_slot(wave, 11, 0.5e-6, 1e-6)] = 2.5
    assert slots.g_shortfall_mv(wave) == pytest.approx(10.0, abs=1e-6)

    wave["g"][in_slot(wave, 11, 0.4e-6, 0.5e-6)] = 2.71
    assert slots.g_shortfall_mv(wave) == pytest.approx(-10.0, abs=1e-6)


# COMPARATOR

def test_cmp_peak_in_both_orders():
    for peaks in ((0.9, 1.1), (1.1, 0.9)):
        wave = make_wave()
        wave["outp"][in_slot(wave, 1, 0, 10e-9)] = peaks[0]
        wave["outn"][in_slot(wave, 4, 3.9e-6, 3.95e-6)] = peaks[1]
        assert slots.cmp_peak_v(wave) == pytest.approx(1.1)


# OFFSET

def test_gate_low_from_the_rise_of_done():
    wave = make_wave(done_at=24.2e-6)
    wave["gate_a"][wave["time"] < 24.1e-6] = -1.0
    wave["gate_a"][(wave["time"] > 40e-6) & (wave["time"] < 40.1e-6)] = -0.12
    assert slots.gate_low_v(wave) == pytest.approx(-0.12)


@pytest.mark.parametrize("first, second", [("gate_a", "gate_b"), ("gate_b", "gate_a")])
def test_gate_low_in_both_orders(first, second):
    wave = make_wave()
    wave[first][wave["time"] > 44e-6] = -0.25
    wave[second][wave["time"] > 50e-6] = -0.05
    assert slots.gate_low_v(wave) == pytest.approx(-0.25)


def test_gate_low_needs_done():
    wave = make_wave(done_at=1.0)
    with pytest.raises(MeasurementError):
        slots.gate_low_v(wave)


def test_offset_keeps_its_sign():
    wave = make_wave(count=8, errors={7: 2e-3, 8: -0.4e-3})
    assert slots.offset_mv(wave) == pytest.approx(-0.4, abs=1e-6)
    wave = make_wave(count=8, errors={7: -2e-3, 8: 0.4e-3})
    assert slots.offset_mv(wave) == pytest.approx(0.4, abs=1e-6)


def test_offset_needs_the_final_code():
    with pytest.raises(MeasurementError):
        slots.offset_mv(make_wave(count=8, errors={8: 0.4e-3}, done_at=28.5e-6))


# FILES

def test_good_file_end_to_end(capsys):
    assert slots.main(["slots.py", "offset", str(CASES / "offset_good.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["offset_mv"]) == pytest.approx(0.4, abs=1e-6)
    assert float(printed["untrimmed_mv"]) == pytest.approx(-8.2, abs=1e-6)
    assert float(printed["residual_steps"]) == pytest.approx(0.4, abs=1e-6)
    assert int(printed["cal_slots"]) == 7
    assert int(printed["code"]) == 9


def test_late_file_fails(capsys):
    assert slots.main(["slots.py", "offset", str(CASES / "offset_late.txt")]) == 1
    assert "done is still low" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["offset_garbled.txt", "offset_short.txt", "offset_no_done.txt",
                                  "offset_empty.txt", "absent.txt"])
def test_bad_file_fails(case, capsys):
    assert slots.main(["slots.py", "offset", str(CASES / case)]) == 1
    assert "offset:" in capsys.readouterr().out


def test_channel_needs_its_own_signals(capsys):
    assert slots.main(["slots.py", "channel", str(CASES / "offset_good.txt")]) == 1
    assert "lacks" in capsys.readouterr().out


def test_unknown_bench_fails():
    assert slots.main(["slots.py", "loop", str(CASES / "offset_good.txt")]) != 0
