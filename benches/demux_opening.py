import sys

import numpy as np

from slots import MeasurementError, data_path, read_table, report

SLOT = 0.6e-6
BEFORE = 0.48e-6  # 20 ns before ph_f falls and the switch opens
PH_F_FALL = 0.5e-6
END = 0.545e-6  # end of the slot, 5 ns before its select line falls
LEVELS = (0.5, 1.5, 2.5)
COLUMNS = 3
LEVEL_BAND = 1e-3
SETTLE_BAND = 10e-6

SIGNALS = ("column0", "column1", "column2", "level", "ph_f", "sel0", "sel1", "sel2", "vdd")


# READING

def load(path):
    wave = read_table(path, SIGNALS)
    slots = len(LEVELS) * COLUMNS
    if wave["time"][-1] < (slots - 1) * SLOT + END:
        raise MeasurementError(f"run ends at {wave['time'][-1] * 1e6:.3f} us, before slot {slots} is over")
    return wave


def at(wave, name, time):
    return float(np.interp(time, wave["time"], wave[name]))


# SLOTS
# Slot n (from 0) serves column n % 3 at level n // 3, which the waveforms must confirm.

def check_slot(wave, slot):
    start = slot * SLOT
    column = slot % COLUMNS
    level = LEVELS[slot // COLUMNS]
    vdd = at(wave, "vdd", start + BEFORE)
    if at(wave, "ph_f", start + BEFORE) < 0.9 * vdd or at(wave, "ph_f", start + PH_F_FALL + 20e-9) > 0.1 * vdd:
        raise MeasurementError(f"ph_f does not fall at {(start + PH_F_FALL) * 1e6:.3f} us in slot {slot}")
    for time in (start + BEFORE, start + END):
        for line in range(COLUMNS):
            value = at(wave, f"sel{line}", time)
            if (line == column and value < 0.9 * vdd) or (line != column and value > 0.1 * vdd):
                raise MeasurementError(f"sel{line} is {value:.3f} V at {time * 1e6:.3f} us in slot {slot}, "
                                       f"which serves column {column}")
    held = at(wave, "level", start + BEFORE)
    if abs(held - level) > LEVEL_BAND:
        raise MeasurementError(f"bus's level is {held:.4f} V in slot {slot}, not {level} V")
    settled = at(wave, f"column{column}", start + BEFORE) - held
    if abs(settled) > SETTLE_BAND:
        raise MeasurementError(f"column {column} is {settled * 1e3:.4f} mV from bus's level "
                               f"before ph_f falls in slot {slot}")


def moves_mv(wave):
    """Each column's move at each level, from before the opening to the end of its slot."""
    moves = {}
    for slot in range(len(LEVELS) * COLUMNS):
        check_slot(wave, slot)
        start = slot * SLOT
        name = f"column{slot % COLUMNS}"
        move = at(wave, name, start + END) - at(wave, name, start + BEFORE)
        moves[(LEVELS[slot // COLUMNS], slot % COLUMNS)] = move * 1e3
    return moves


# FIGURES

def opening_mv(moves):
    return max(abs(move) for move in moves.values())


def opening_spread_mv(moves):
    """Worst over the columns of the range of its moves over the levels."""
    spreads = []
    for column in range(COLUMNS):
        values = [moves[(level, column)] for level in LEVELS]
        spreads.append(max(values) - min(values))
    return max(spreads)


def opening_match_mv(moves):
    """Worst over the levels of the range of the three columns' moves."""
    ranges = []
    for level in LEVELS:
        values = [moves[(level, column)] for column in range(COLUMNS)]
        ranges.append(max(values) - min(values))
    return max(ranges)


def figures(path):
    moves = moves_mv(load(path))
    for (level, column), move in moves.items():
        print(f"column {column} at {level} V moves {move:+.4f} mV")
    return {
        "opening_mv": opening_mv(moves),
        "opening_spread_mv": opening_spread_mv(moves),
        "opening_match_mv": opening_match_mv(moves),
    }


def main(arguments):
    if len(arguments) > 2:
        print("usage: demux_opening.py [DATA_FILE]")
        return 2
    path = data_path(arguments[1:], "demux_opening.txt")
    return report("demux_opening", lambda: figures(path))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
