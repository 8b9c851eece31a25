import sys

import numpy as np

import slots
from slots import SLOT, SLOT_END, MeasurementError

SLOTS = 17
COLUMNS = (0, 1, 2)
FIRST_LINE_SLOT = 9  # column 0 of line 1, the last slot that sel0 holds alone
LINES = (1, 2, 3)
FEEDBACK = (0.5e-6, 3.752e-6)  # ph_f high, when a select line closes its switch
LEVEL_TOLERANCE = 1e-6

# Line of each column whose errors are compared, one group a level: 1.5 V, 0.5 V and 2.5 V.
# Column 0 of lines 2 and 3 holds while bus swings 2 V to the other two columns' level.
LEVEL_GROUPS = ((1, 1, 1), (2, 3, 3), (3, 2, 2))

SIGNALS = ("column0", "column1", "column2", "in_source", "vdd", "vddl", "done", "sel0", "sel1", "sel2",
           "trim0", "trim1", "trim2", "trim3", "trim4")


# SLOT MAP

def served_column(slot):
    return 0 if slot <= FIRST_LINE_SLOT else (slot - FIRST_LINE_SLOT) % 3


def write_slot(line, column):
    return FIRST_LINE_SLOT + 3 * (line - 1) + column


def line_end(line):
    return write_slot(line, COLUMNS[-1]) * SLOT - SLOT_END


def check_select_lines(wave):
    for slot in range(1, SLOTS + 1):
        start = slots.slot_start(slot)
        inside = (wave["time"] >= start + FEEDBACK[0]) & (wave["time"] <= start + FEEDBACK[1])
        if not inside.any():
            raise MeasurementError(f"no sample inside ph_f of slot {slot}")
        threshold = wave["vdd"][inside] / 2
        for column in COLUMNS:
            high = wave[f"sel{column}"][inside] > threshold
            expected = column == served_column(slot)
            if not np.all(high == expected):
                state = "low" if expected else "high"
                raise MeasurementError(f"sel{column} is {state} inside ph_f of slot {slot}, "
                                       f"which serves column {served_column(slot)}")


# COLUMNS

def on_column(wave, column):
    """The wave with one column under the name that slots.py reads."""
    return dict(wave, column=wave[f"column{column}"])


def written_level(wave, line, column):
    return slots.at(wave, "in_source", write_slot(line, column) * SLOT - SLOT_END)


def column_error_mv(wave, line, column):
    """Error of a column at the end of its line, against the level it was written to."""
    held = slots.at(wave, f"column{column}", line_end(line))
    return (held - written_level(wave, line, column)) * 1e3


def check_done(wave):
    if slots.done_rise(wave) > slots.slot_start(FIRST_LINE_SLOT):
        raise MeasurementError(f"done is still low at the start of slot {FIRST_LINE_SLOT}")


# FIGURES

def offsets_mv(wave):
    check_done(wave)
    return [column_error_mv(wave, LINES[0], column) for column in COLUMNS]


def residual_steps(wave):
    step = slots.step_mv(on_column(wave, 0))
    if step == 0:
        raise MeasurementError("slots 2 and 3 give no trim step")
    return max(abs(offset) for offset in offsets_mv(wave)) / step


def level_differences_mv(wave):
    check_done(wave)
    differences = {}
    for group in LEVEL_GROUPS:
        levels = [written_level(wave, line, column) for column, line in zip(COLUMNS, group)]
        if max(levels) - min(levels) > LEVEL_TOLERANCE:
            written = ", ".join(f"{level:.4f}" for level in levels)
            raise MeasurementError(f"columns of lines {group} were written to unequal levels ({written} V)")
        errors = [column_error_mv(wave, line, column) for column, line in zip(COLUMNS, group)]
        differences[f"difference_{levels[0]:.2f}_mv".replace(".", "p")] = max(errors) - min(errors)
    return differences


# BENCH

def shared_offset(wave):
    check_select_lines(wave)
    column0 = on_column(wave, 0)
    offset0, offset1, offset2 = offsets_mv(wave)
    differences = level_differences_mv(wave)
    return {
        "offset0_mv": offset0,
        "offset1_mv": offset1,
        "offset2_mv": offset2,
        "residual_steps": residual_steps(wave),
        "column_difference_mv": max(differences.values()),
        **differences,
        "cal_slots": slots.cal_slots(wave),
        "code": slots.final_code(wave),
        "untrimmed_mv": slots.untrimmed_mv(column0),
        "step_mv": slots.step_mv(column0),
    }


def main(arguments):
    if len(arguments) > 2:
        print("usage: shared_offset.py [DATA_FILE]")
        return 2
    path = slots.data_path(arguments[1:])
    return slots.report("shared_offset", lambda: shared_offset(slots.load(path, SIGNALS, SLOTS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
