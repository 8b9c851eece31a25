import sys

from slots import (SLOT, SLOT_END, MeasurementError, at, cal_slots, data_path, final_code, load, power_uw, report,
                   residual_steps, settling_time, slot_start, step_mv)

# SLOT MAP
COLUMNS = 3
CALIBRATION_SLOTS = range(1, 9)  # column 0 at the calibration level
LINES = ((9, 10, 11), (12, 13, 14), (15, 16, 17), (18, 19, 20))  # slots of columns 0, 1 and 2
FULL_SCALE_LINES = (1, 2)
SLOTS = LINES[-1][-1]

SERVED = {slot: 0 for slot in CALIBRATION_SLOTS} | {
    slot: column for line in LINES for column, slot in enumerate(line)}

# Slot 9 already writes 0.5 V into column 0, so the calibrated residual at the calibration level is read
# in slot 8, the last calibration slot and the first whole one after done rises at the clk of slot 7.
RESIDUAL_SLOT = CALIBRATION_SLOTS[-1]
STEP_SLOTS = (2, 3)

SIGNALS = ("column0", "column1", "column2", "in_source", "vdd", "vddl", "supply_current", "logic_current",
           "done", "sel0", "sel1", "sel2", "trim0", "trim1", "trim2", "trim3", "trim4")


class SelectError(MeasurementError):
    pass


# READING

def slot_end(slot):
    return slot * SLOT - SLOT_END


def column_view(wave, column):
    """The run as slots.py sees a plain channel, with one column as its column."""
    return dict(wave, column=wave[f"column{column}"])


def check_selects(wave):
    for slot, column in SERVED.items():
        time = slot_start(slot) + SLOT / 2
        threshold = at(wave, "vdd", time) / 2
        high = [line for line in range(COLUMNS) if at(wave, f"sel{line}", time) > threshold]
        if high != [column]:
            lines = ", ".join(f"sel{line}" for line in high) or "none"
            raise SelectError(f"slot {slot} serves column {column}, but the select lines high at mid-slot are: "
                              f"{lines}")


# FIGURES

def line_errors(wave):
    """Each column at the end of its line against the level written in its own slot, by (line, column)."""
    errors = {}
    for number, line in enumerate(LINES, 1):
        for column, slot in enumerate(line):
            written = at(wave, "in_source", slot_end(slot))
            errors[number, column] = at(wave, f"column{column}", slot_end(line[-1])) - written
    return errors


def error_mv(wave):
    return max(abs(error) for error in line_errors(wave).values()) * 1e3


def held_moves(wave):
    moves = {}
    for number, line in enumerate(LINES, 1):
        for column, slot in enumerate(line[:-1]):
            name = f"column{column}"
            moves[number, column] = at(wave, name, slot_end(line[-1])) - at(wave, name, slot_end(slot))
    return moves


def held_move_mv(wave):
    return max(abs(move) for move in held_moves(wave).values()) * 1e3


def settle_us(wave):
    times = [settling_time(column_view(wave, SERVED[slot]), slot) for line in LINES for slot in line]
    return max(times) * 1e6


def power_per_column_uw(wave):
    slots = [slot for number in FULL_SCALE_LINES for slot in LINES[number - 1]]
    return power_uw(wave, slots) / COLUMNS


def shared_residual_steps(wave):
    levels = [at(wave, "in_source", slot_end(slot)) for slot in (*STEP_SLOTS, RESIDUAL_SLOT)]
    if max(levels) - min(levels) > 1e-4:
        raise MeasurementError(f"slots {STEP_SLOTS[0]}, {STEP_SLOTS[1]} and {RESIDUAL_SLOT} are not at one "
                               "calibration level")
    return residual_steps(column_view(wave, 0), RESIDUAL_SLOT)


# BENCH

def channel(wave):
    check_selects(wave)
    figures = {
        "error_mv": error_mv(wave),
        "settle_us": settle_us(wave),
        "held_move_mv": held_move_mv(wave),
        "power_per_column_uw": power_per_column_uw(wave),
        "cal_slots": cal_slots(wave),
        "residual_steps": shared_residual_steps(wave),
        "step_mv": step_mv(column_view(wave, 0)),
        "code": final_code(wave),
    }
    for (number, column), error in line_errors(wave).items():
        figures[f"error_line{number}_column{column}_mv"] = error * 1e3
    return figures


BENCHES = {"channel": channel}


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[1] not in BENCHES:
        print(f"usage: shared.py {{{','.join(BENCHES)}}} [DATA_FILE]")
        return 2
    bench = arguments[1]
    path = data_path(arguments[2:])
    return report(bench, lambda: BENCHES[bench](load(path, SIGNALS, SLOTS)))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
