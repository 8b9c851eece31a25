"""Writes the wrdata-style cases that tests/test_slots.py reads."""
from pathlib import Path

import numpy as np

CASES = Path(__file__).resolve().parent
SLOT = 4e-6
FEEDBACK_START = 0.5e-6
VDDL = 1.2

# SIGNED ERROR PER SLOT, CODE 9 FROM 24.21 US
ERRORS = {1: 30e-3, 2: -8.2e-3, 3: -0.2e-3, 4: 3.8e-3, 5: 1.8e-3, 6: 0.8e-3, 7: 0.3e-3, 8: 0.4e-3}
DONE_AT = 24.21e-6
FINAL_CODE = 9


def error_at(time):
    slot = int(time // SLOT) + 1
    if time - (slot - 1) * SLOT < FEEDBACK_START - 1e-12:
        slot -= 1
    return ERRORS.get(slot, 0.0)


def columns(done_at=DONE_AT):
    times = []
    for slot in range(1, 9):
        start = (slot - 1) * SLOT
        times += [start, start + FEEDBACK_START, slot * SLOT - 2e-9]
    times += [done_at - 10e-9, done_at, 32e-6]
    times = np.array(sorted(set(np.round(np.array(times), 12))))

    wave = {"time": times}
    wave["column"] = np.array([1.5 + error_at(time) for time in times])
    wave["in_source"] = np.full_like(times, 1.5)
    wave["vddl"] = np.full_like(times, VDDL)
    wave["done"] = np.where(times >= done_at, VDDL, 0.0)
    code = np.where(times >= done_at, FINAL_CODE, 16)
    for bit in range(5):
        wave[f"trim{bit}"] = np.where((code >> bit) & 1, VDDL, 0.0)
    return wave


def write(name, wave, rows=None):
    names = list(wave)
    data = np.column_stack([wave[signal] for signal in names])
    if rows is not None:
        data = data[rows]
    with open(CASES / name, "w") as handle:
        handle.write(" " + "".join(f"{signal:<16s}" for signal in names) + "\n")
        for row in data:
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")


def main():
    wave = columns()
    write("offset_good.txt", wave)
    write("offset_short.txt", wave, rows=wave["time"] < 20e-6)
    write("offset_no_done.txt", {name: values for name, values in wave.items() if name != "done"})
    write("offset_late.txt", columns(done_at=DONE_AT + SLOT))

    # Line 8 overwritten across the column and in_source fields with a NaN as some runtimes print it
    lines = (CASES / "offset_good.txt").read_text().splitlines()
    lines[7] = lines[7][:30] + " -1.#IND0000e+00" + lines[7][46:]
    (CASES / "offset_garbled.txt").write_text("\n".join(lines) + "\n")

    (CASES / "offset_empty.txt").write_text("")


if __name__ == "__main__":
    main()
