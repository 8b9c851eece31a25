import os
import sys
from pathlib import Path

from slots import SLOT, MeasurementError, load, settling_time, slot_error

LOADS = ("1k_2p5", "2k_5p", "2k_10p", "900_12p")  # line resistance and column capacitance
SIGNALS = ("column", "in_source")
STEPS = {"fall": 3, "rise": 4}  # slot of each full-scale step
SLOTS = 4


def figures(folder):
    results = {}
    for name in LOADS:
        wave = load(Path(folder) / f"load_{name}.txt", SIGNALS, SLOTS)
        for edge, slot in STEPS.items():
            results[f"settle_{edge}_{name}_us"] = settling_time(wave, slot) * 1e6
            results[f"error_{edge}_{name}_mv"] = slot_error(wave, slot) * 1e3
    return results


def main(arguments):
    if len(arguments) > 2:
        print("usage: load.py [RUN_FOLDER]")
        return 2
    folder = arguments[1] if len(arguments) == 2 else os.environ.get("SIGNOFF_DIR", ".")

    try:
        results = figures(folder)
    except MeasurementError as error:
        print(f"load: {error}")
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
