"""Writes the wrdata-style cases of the shared offset bench that tests/test_shared_offset.py reads."""
from pathlib import Path

import numpy as np

from make_cases import write

CASES = Path(__file__).resolve().parent
SLOT = 4e-6
SLOTS = 17
SELECT_EDGE = 0.2e-6
WRITE = 0.5e-6  # ph_f rises and the served column follows bus
VDD = 3.3
VDDL = 1.2

LEVELS = {slot: 1.5 for slot in range(1, 12)} | {12: 0.5, 13: 2.5, 14: 2.5, 15: 2.5, 16: 0.5, 17: 0.5}
DONE_AT = 24.21e-6
FINAL_CODE = 9

# SIGNED ERROR OF THE COLUMN WRITTEN IN EACH SLOT
# Slots 2 and 3 give a 1 mV step. Column 0 moves by +0.25 mV while bus rises in slot 13 and by -0.2 mV
# while it falls in slot 16, so the differences are 0.2 mV at 1.5 V, 0.35 mV at 0.5 V and 0.4 mV at 2.5 V.
ERRORS = {1: 30e-3, 2: -8.2e-3, 3: -0.2e-3, 4: 3.8e-3, 5: 1.8e-3, 6: 0.8e-3, 7: 0.3e-3, 8: 0.4e-3,
          9: 0.4e-3, 10: 0.25e-3, 11: 0.2e-3, 12: 0.6e-3, 13: -0.9e-3, 14: -0.8e-3, 15: -1.0e-3,
          16: 0.7e-3, 17: 0.5e-3}
MOVES = ((0, 48.7e-6, 0.25e-3), (0, 60.7e-6, -0.2e-3))


def served_column(slot):
    return 0 if slot <= 9 else (slot - 9) % 3


def sparse_time():
    """A few points a slot, at the select edge, the write and the slot's end."""
    points = [0.0]
    for slot in range(1, SLOTS + 1):
        start = (slot - 1) * SLOT
        points += [start + 0.25e-6, start + WRITE, start + 2e-6, start + 3.75e-6, slot * SLOT]
    points += [DONE_AT - 10e-9, DONE_AT]
    return np.array(sorted(set(np.round(points, 12))))


def fine_time(step=10e-9):
    return np.round(np.arange(0, SLOTS * SLOT + step / 2, step), 12)


def shared_wave(time=None, errors=ERRORS, moves=MOVES, levels=LEVELS, done_at=DONE_AT, code=FINAL_CODE):
    time = fine_time() if time is None else time

    # A slot's level holds through its end, and the next one begins just after the boundary.
    slot_of = np.clip(np.ceil(time / SLOT - 1e-9).astype(int), 1, SLOTS)
    wave = {"time": time}
    wave["in_source"] = np.array([levels[slot] for slot in slot_of])

    writes = {column: [] for column in range(3)}
    for slot in range(1, SLOTS + 1):
        writes[served_column(slot)].append(((slot - 1) * SLOT + WRITE, levels[slot] + errors.get(slot, 0.0)))
    for column, column_writes in writes.items():
        values = np.zeros_like(time)
        for write_time, value in column_writes:
            values[time >= write_time] = value
        for moved, move_time, move in moves:
            if moved == column:
                later = [write_time for write_time, _ in column_writes if write_time > move_time]
                until = later[0] if later else np.inf
                values[(time >= move_time) & (time < until)] += move
        wave[f"column{column}"] = values

    wave["vdd"] = np.full_like(time, VDD)
    wave["vddl"] = np.full_like(time, VDDL)
    wave["done"] = np.where(time >= done_at, VDDL, 0.0)

    # Select lines change 0.2 us into a slot, while ph_f is low.
    selected = np.array([served_column(max(int((moment - SELECT_EDGE) // SLOT) + 1, 1)) for moment in time])
    for column in range(3):
        wave[f"sel{column}"] = np.where(selected == column, VDD, 0.0)

    codes = np.where(time >= done_at, code, 16)
    for bit in range(5):
        wave[f"trim{bit}"] = np.where((codes >> bit) & 1, VDDL, 0.0)
    return wave


def main():
    wave = shared_wave(sparse_time())
    write("shared_offset_good.txt", wave)
    write("shared_offset_short.txt", wave, rows=wave["time"] < 60e-6)
    write("shared_offset_no_sel2.txt", {name: values for name, values in wave.items() if name != "sel2"})

    # The column0 field of line 9 garbled in place, so that the line keeps its count of fields
    lines = (CASES / "shared_offset_good.txt").read_text().splitlines()
    lines[8] = lines[8][:32] + f"{'1.49e+0x0':>16s}" + lines[8][48:]
    (CASES / "shared_offset_garbled.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
