import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(CASES))

import demux_opening  # noqa: E402
from demux_opening import MeasurementError  # noqa: E402
from make_demux_opening_cases import MOVES, wave  # noqa: E402


def figures(moves):
    return (demux_opening.opening_mv(moves), demux_opening.opening_spread_mv(moves),
            demux_opening.opening_match_mv(moves))


def flat(value=0.0):
    return {key: value for key in MOVES}


# MOVES

def test_moves_keep_their_sign_and_scale():
    moves = flat()
    moves[(1.5, 1)] = 0.2
    measured = demux_opening.moves_mv(wave(moves))
    assert measured[(1.5, 1)] == pytest.approx(0.2, abs=1e-9)
    assert measured[(1.5, 0)] == pytest.approx(0.0, abs=1e-9)
    assert figures(measured) == pytest.approx((0.2, 0.2, 0.2), abs=1e-9)


def test_the_known_case_gives_its_figures():
    assert figures(demux_opening.moves_mv(wave())) == pytest.approx((0.35, 0.30, 0.25), abs=1e-9)


def test_a_kick_after_the_slot_end_is_left_out():
    assert demux_opening.moves_mv(wave(late_kick=1e-3)) == pytest.approx(MOVES, abs=1e-9)


# WORST OF SEVERAL, IN EITHER ORDER

@pytest.mark.parametrize("worst, other", [(0, 2), (2, 0)])
def test_spread_takes_the_worst_column(worst, other):
    moves = flat()
    moves[(0.5, worst)] = 0.4
    moves[(2.5, other)] = -0.1
    assert demux_opening.opening_spread_mv(moves) == pytest.approx(0.4)


@pytest.mark.parametrize("worst, other", [(0.5, 2.5), (2.5, 0.5)])
def test_match_takes_the_worst_level(worst, other):
    moves = flat(-0.1)
    moves[(worst, 1)] = 0.2
    moves[(other, 2)] = -0.15
    assert demux_opening.opening_match_mv(moves) == pytest.approx(0.3)


def test_opening_takes_the_largest_magnitude():
    moves = flat(0.1)
    moves[(2.5, 0)] = -0.3
    assert demux_opening.opening_mv(moves) == pytest.approx(0.3)


# RUNS THAT MUST BE REFUSED

def test_select_lines_in_another_order_fail():
    with pytest.raises(MeasurementError, match="sel"):
        demux_opening.moves_mv(wave(order=(0, 2, 1)))


def test_levels_in_another_order_fail():
    with pytest.raises(MeasurementError, match="level"):
        demux_opening.moves_mv(wave(levels=(2.5, 1.5, 0.5)))


def test_ph_f_that_never_falls_fails():
    with pytest.raises(MeasurementError, match="ph_f"):
        demux_opening.moves_mv(wave(ph_f_falls=False))


def test_a_column_that_has_not_settled_fails():
    with pytest.raises(MeasurementError, match="from bus's level"):
        demux_opening.moves_mv(wave(settle_error=50e-6))


# FILES

def test_the_good_file_prints_its_figures(capsys):
    assert demux_opening.main(["demux_opening.py", str(CASES / "demux_opening_good.txt")]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert {name: float(value) for name, value in printed.items()} == pytest.approx(
        {"opening_mv": 0.35, "opening_spread_mv": 0.30, "opening_match_mv": 0.25})


@pytest.mark.parametrize("name", ["demux_opening_garbled.txt", "demux_opening_short.txt",
                                  "demux_opening_no_sel2.txt", "demux_opening_missing.txt"])
def test_broken_files_fail(name, capsys):
    assert demux_opening.main(["demux_opening.py", str(CASES / name)]) == 1
    output = capsys.readouterr().out
    assert output.startswith("demux_opening: ")
    assert " = " not in output
