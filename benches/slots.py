import os
import sys
from pathlib import Path

import numpy as np

SLOT = 4e-6
SLOT_END = 1e-9  # just before the boundary, where the next input level begins
FEEDBACK_END = 3.75e-6
BEFORE_OPENING = 3.73e-6  # 20 ns before ph_f falls and SOUT and SFB open
SAZ_OPEN = 0.45e-6
SETTLE_BAND = 8e-3

STEP_SLOTS = range(8, 17)
FULL_SCALE_SLOTS = (10, 11, 14)
POWER_SLOTS = (10, 11)
SHORTFALL_SLOTS = (11, 12)  # falling full-scale step, then a settled slot at the same level
HELD_SLOT = 8  # first whole slot after done, with the comparator released

SIGNALS = {
    "channel": ("column", "in_source", "vdd", "vddl", "supply_current", "logic_current", "ph_az", "done",
                "g", "outp", "outn", "gate_a", "gate_b", "trim0", "trim1", "trim2", "trim3", "trim4"),
    "sweep": ("column", "in_source", "vddl", "done", "trim0", "trim1", "trim2", "trim3", "trim4"),
    "offset": ("column", "in_source", "vddl", "done", "trim0", "trim1", "trim2", "trim3", "trim4"),
}
SLOTS = {"channel": 16, "sweep": 16, "offset": 8}


class MeasurementError(Exception):
    pass


# READING

def read_table(path, signals):
    """Columns of a wrdata file by name, with every named signal present and time running forward."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no data file {path}")
    with path.open() as handle:
        names = handle.readline().split()
        if not names or names[0] != "time" or len(set(names)) != len(names):
            raise MeasurementError(f"{path} has no proper header line")
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise MeasurementError(f"{path} is garbled: {error}") from None

    if data.shape[0] < 2:
        raise MeasurementError(f"{path} holds fewer than two samples")
    if data.shape[1] != len(names):
        raise MeasurementError(f"{path} is garbled: {data.shape[1]} columns for {len(names)} names")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")

    wave = dict(zip(names, data.T))
    missing = [name for name in signals if name not in wave]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    if np.any(np.diff(wave["time"]) < 0):
        raise MeasurementError(f"{path} has time running backwards")
    return wave


def load(path, signals, slots):
    wave = read_table(path, signals)
    if wave["time"][-1] < slots * SLOT - SLOT_END:
        raise MeasurementError(f"run ends at {wave['time'][-1] * 1e6:.3f} us, before slot {slots} is over")
    return wave


def at(wave, name, time):
    return float(np.interp(time, wave["time"], wave[name]))


def slot_start(slot):
    return (slot - 1) * SLOT


def slot_error(wave, slot):
    time = slot * SLOT - SLOT_END
    return at(wave, "column", time) - at(wave, "in_source", time)


def code_at(wave, time):
    threshold = at(wave, "vddl", time) / 2
    return sum(1 << bit for bit in range(5) if at(wave, f"trim{bit}", time) > threshold)


def done_rise(wave):
    high = wave["done"] > wave["vddl"][-1] / 2
    rises = np.flatnonzero(high[1:] & ~high[:-1]) + 1
    if not high[-1] or rises.size == 0:
        raise MeasurementError("done does not rise after reset")
    return wave["time"][rises[-1]]


# FIGURES

def error_mv(wave, slots=STEP_SLOTS):
    return max(abs(slot_error(wave, slot)) for slot in slots) * 1e3


def opening_mv(wave, slots=STEP_SLOTS):
    """Largest move of the column as SOUT and SFB open at the end of a slot."""
    moves = []
    for slot in slots:
        start = slot_start(slot)
        moves.append(at(wave, "column", slot * SLOT - SLOT_END) - at(wave, "column", start + BEFORE_OPENING))
    return max(abs(move) for move in moves) * 1e3


def settling_time(wave, slot):
    start = slot_start(slot)
    inside = (wave["time"] > start) & (wave["time"] < start + FEEDBACK_END)
    time = np.concatenate(([start], wave["time"][inside], [start + FEEDBACK_END]))
    error = np.abs(np.interp(time, wave["time"], wave["column"] - wave["in_source"]))

    outside = np.flatnonzero(error > SETTLE_BAND)
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == time.size - 1:
        return FEEDBACK_END
    fraction = (error[last] - SETTLE_BAND) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last]) - start


def settle_us(wave, slots=FULL_SCALE_SLOTS):
    return max(settling_time(wave, slot) for slot in slots) * 1e6


def cal_slots(wave):
    return int(done_rise(wave) // SLOT) + 1


def step_mv(wave):
    return abs(slot_error(wave, 2) - slot_error(wave, 3)) / 8 * 1e3


def residual_steps(wave, slot=HELD_SLOT):
    if done_rise(wave) > slot_start(slot):
        raise MeasurementError(f"done is still low at the start of slot {slot}")
    step = step_mv(wave)
    if step == 0:
        raise MeasurementError("slots 2 and 3 give no trim step")
    return abs(slot_error(wave, slot)) * 1e3 / step


def power_uw(wave, slots=POWER_SLOTS):
    start, stop = slot_start(slots[0]), slots[-1] * SLOT
    inside = (wave["time"] > start) & (wave["time"] < stop)
    time = np.concatenate(([start], wave["time"][inside], [stop]))
    power = wave["vdd"] * wave["supply_current"] + wave["vddl"] * wave["logic_current"]
    energy = np.trapezoid(np.interp(time, wave["time"], power), time)
    return energy / (stop - start) * 1e6


def saz_open(wave):
    opened = (wave["time"] >= SLOT) & (wave["ph_az"] < wave["vdd"] / 2)
    if not opened.any():
        raise MeasurementError("SAZ never opens after the first slot")
    return opened


def g_high_v(wave):
    return float(np.max((wave["g"] - wave["vdd"])[saz_open(wave)]))


def g_low_v(wave):
    return float(np.min(wave["g"][saz_open(wave)]))


def g_shortfall_mv(wave, slots=SHORTFALL_SLOTS):
    after_step, settled = (at(wave, "g", slot_start(slot) + SAZ_OPEN) for slot in slots)
    return (settled - after_step) * 1e3


def cmp_peak_v(wave):
    return float(max(wave["outp"].max(), wave["outn"].max()))


def gate_low_v(wave):
    """Lowest preamp input gate from the rise of done on, when the plates have left in."""
    after = wave["time"] >= done_rise(wave)
    return float(min(wave["gate_a"][after].min(), wave["gate_b"][after].min()))


def untrimmed_mv(wave):
    return slot_error(wave, 2) * 1e3


def offset_mv(wave, slot=HELD_SLOT):
    if done_rise(wave) > slot_start(slot):
        raise MeasurementError(f"done is still low at the start of slot {slot}")
    return slot_error(wave, slot) * 1e3


def final_code(wave):
    return code_at(wave, wave["time"][-1])


def level_errors_mv(wave, slots=STEP_SLOTS):
    errors = {}
    for slot in slots:
        level = at(wave, "in_source", slot * SLOT - SLOT_END)
        errors[f"error_{level:.2f}_mv".replace(".", "p")] = slot_error(wave, slot) * 1e3
    return errors


# BENCHES

def channel(wave):
    return {
        "error_mv": error_mv(wave),
        "settle_us": settle_us(wave),
        "opening_mv": opening_mv(wave),
        "cal_slots": cal_slots(wave),
        "residual_steps": residual_steps(wave),
        "power_uw": power_uw(wave),
        "g_high_v": g_high_v(wave),
        "g_low_v": g_low_v(wave),
        "g_shortfall_mv": g_shortfall_mv(wave),
        "cmp_peak_v": cmp_peak_v(wave),
        "gate_low_v": gate_low_v(wave),
        "untrimmed_mv": untrimmed_mv(wave),
        "step_mv": step_mv(wave),
        "code": final_code(wave),
    }


def sweep(wave):
    if done_rise(wave) > slot_start(STEP_SLOTS[0]):
        raise MeasurementError(f"done is still low at the start of slot {STEP_SLOTS[0]}")
    return {"error_mv": error_mv(wave)} | level_errors_mv(wave) | {"code": final_code(wave)}


def offset(wave):
    return {
        "offset_mv": offset_mv(wave),
        "untrimmed_mv": untrimmed_mv(wave),
        "residual_steps": residual_steps(wave),
        "cal_slots": cal_slots(wave),
        "code": final_code(wave),
    }


BENCHES = {"channel": channel, "sweep": sweep, "offset": offset}


def data_path(arguments, name="slots.txt"):
    """The data file named on the command line, or the run's own in SIGNOFF_DIR."""
    if arguments:
        return Path(arguments[0])
    return Path(os.environ.get("SIGNOFF_DIR", ".")) / name


def report(bench, measure):
    """Print each figure as NAME = VALUE, or the reason there is none; the exit status of a post script."""
    try:
        figures = measure()
    except MeasurementError as error:
        print(f"{bench}: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[1] not in BENCHES:
        print(f"usage: slots.py {{{','.join(BENCHES)}}} [DATA_FILE]")
        return 2
    bench = arguments[1]
    path = data_path(arguments[2:])
    return report(bench, lambda: BENCHES[bench](load(path, SIGNALS[bench], SLOTS[bench])))


if __name__ == "__main__":
    sys.exit(main(sys.argv))
