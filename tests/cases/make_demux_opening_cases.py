"""Writes the wrdata-style cases that tests/test_demux_opening.py reads."""
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
SLOT = 0.6e-6
SEL_RISE = 0.05e-6
PH_F_RISE = 0.1e-6
PH_F_FALL = 0.5e-6
SEL_FALL = 0.55e-6
LEVELS = (0.5, 1.5, 2.5)
VDD = 3.3
EDGE = 1e-12
NAMES = ("column0", "column1", "column2", "level", "ph_f", "sel0", "sel1", "sel2", "vdd")

# MOVE OF EACH COLUMN AT EACH LEVEL (mV)
# Worst move 0.35 mV, spread 0.30 mV (column 1), match 0.25 mV (at 2.5 V)
MOVES = {
    (0.5, 0): -0.10, (0.5, 1): -0.05, (0.5, 2): -0.12,
    (1.5, 0): -0.08, (1.5, 1): -0.20, (1.5, 2): -0.09,
    (2.5, 0): -0.15, (2.5, 1): -0.35, (2.5, 2): -0.10,
}


def wave(moves=MOVES, order=(0, 1, 2), levels=LEVELS, settle_error=0.0, late_kick=0.0, ph_f_falls=True):
    """A run with steps only at the phase edges: slot n serves column order[n % 3] at levels[n // 3].

    Each served column sits settle_error above bus's level while ph_f is high, moves by its move as
    ph_f falls, and by late_kick more as its select line falls.
    """
    events = {name: [(0.0, 0.0)] for name in NAMES}
    events["vdd"] = [(0.0, VDD)]
    events["level"] = [(0.0, levels[0])]
    for slot in range(len(levels) * len(order)):
        start = slot * SLOT
        column = order[slot % len(order)]
        level = levels[slot // len(order)]
        nominal = LEVELS[slot // len(order)]
        move = moves[(nominal, slot % len(order))] * 1e-3
        if slot % len(order) == 0:
            events["level"].append((start, level))
        events["ph_f"] += [(start + PH_F_RISE, VDD)] + ([(start + PH_F_FALL, 0.0)] if ph_f_falls else [])
        events[f"sel{column}"] += [(start + SEL_RISE, VDD), (start + SEL_FALL, 0.0)]
        events[f"column{column}"] += [(start + PH_F_RISE, level + settle_error),
                                      (start + PH_F_FALL, level + settle_error + move),
                                      (start + SEL_FALL, level + settle_error + move + late_kick)]

    end = len(levels) * len(order) * SLOT
    edges = sorted({time for series in events.values() for time, _ in series if time > 0})
    times = np.array([0.0] + [time + side * EDGE for time in edges for side in (-1, 1)] + [end])
    result = {"time": times}
    for name, series in events.items():
        series = sorted(series, key=lambda event: event[0])
        starts = np.array([time for time, _ in series])
        values = np.array([value for _, value in series])
        result[name] = values[np.searchsorted(starts, times, side="right") - 1]
    return result


def write(path, data, names=("time",) + NAMES):
    rows = np.column_stack([data[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def main():
    good = wave()
    write(CASES / "demux_opening_good.txt", good)

    write(CASES / "demux_opening_no_sel2.txt", good, names=("time",) + tuple(n for n in NAMES if n != "sel2"))

    short = {name: values[good["time"] < 7.5 * SLOT] for name, values in good.items()}
    write(CASES / "demux_opening_short.txt", short)

    write(CASES / "demux_opening_garbled.txt", good)
    lines = (CASES / "demux_opening_garbled.txt").read_text().splitlines()
    lines[20] = lines[20].replace("e", "x", 1)
    (CASES / "demux_opening_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
