import argparse
import re
import sys
import textwrap
from datetime import datetime, timezone
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import load  # noqa: E402
import slots  # noqa: E402
from slots import SLOT, MeasurementError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CHANNEL = ("core", "cmp_preamp", "cmp_latch", "bias")
RISING_SLOT, FALLING_SLOT = 10, 11  # full-scale steps of the channel bench
CALIBRATION_SLOTS = range(1, 9)
SETTLE_LIMIT_US = 2.5
ERROR_LIMIT_MV = 5
LOAD_LABELS = {"1k_2p5": "1 kOhm, 2.5 pF", "2k_5p": "2 kOhm, 5 pF", "2k_10p": "2 kOhm, 10 pF",
               "900_12p": "900 Ohm, 12 pF"}
SUPPLY_SIGNALS = ("column", "in_source", "vdd", "vddl")
SUPPLY_SLOTS = 9
SHARED_SIGNALS = ("column0", "column1", "column2", "in_source", "bus", "sel0", "sel1", "sel2", "vdd")
SHARED_SLOTS = 20
SHARED_WINDOW = (8, 14)  # last calibration slot and the first two lines
DPI = 100


class PlotError(Exception):
    pass


# RUN FOLDERS

def run_folder(top, bench, corner):
    """Folder of one run, in a `signoff sim --out` folder or the build folder of a whole run."""
    top = Path(top)
    found = [top / "spec" / bench / corner] if (top / "spec" / bench / corner).is_dir() else []
    found = found or sorted(path for path in top.glob(f"**/{bench}/{corner}") if path.is_dir())
    if not found:
        raise PlotError(f"no run of {bench} at {corner} under {top}")
    return found[0]


def netlist_of(folder):
    """What a run simulated: signoff keeps each extracted leaf as LEAF.spice beside the run."""
    for parent in [folder, *folder.parents]:
        netlists = parent / "netlists"
        if all((netlists / f"{leaf}.spice").is_file() for leaf in CHANNEL):
            if (netlists / "demux.spice").is_file():
                return "extracted shared channel"
            return "extracted channel"
        if (netlists / "core.spice").is_file():
            return "extracted core"
        if (netlists / "core.schematic.spice").is_file():
            return "core schematic"
    raise PlotError(f"no netlists folder above {folder}, so the core's source is unknown")


def source(top, folder, bench, corners):
    log = folder / "run.log" if (folder / "run.log").is_file() else folder / "command.log"
    stamp = datetime.fromtimestamp(log.stat().st_mtime, timezone.utc)
    return f"{bench} bench at {', '.join(corners)}, {netlist_of(folder)}, run of {stamp:%Y-%m-%d} in {top}"


def caption(figure, text):
    figure.text(0.01, 0.01, textwrap.fill(f"Source: {text}", 140), fontsize=7, color="0.3")


# FULL-SCALE STEP

def step_plot(channel, out):
    folder = run_folder(channel, "channel", "tt")
    wave = slots.load(folder / "slots.txt", slots.SIGNALS["channel"], slots.SLOTS["channel"])
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True)

    for column, (slot, edge) in enumerate(((FALLING_SLOT, "falling"), (RISING_SLOT, "rising"))):
        start = slots.slot_start(slot)
        inside = (wave["time"] >= start) & (wave["time"] <= start + SLOT)
        time = (wave["time"][inside] - start) * 1e6
        level, target = wave["column"][inside], wave["in_source"][inside]

        axes[0][column].plot(time, target, "k--", linewidth=1, label="input")
        axes[0][column].plot(time, level, linewidth=1.2, label="column")
        axes[0][column].set_title(f"{edge} full-scale step (slot {slot})", fontsize=9)
        axes[1][column].plot(time, (level - target) * 1e3, linewidth=1.2)
        for bound in (slots.SETTLE_BAND * 1e3, -slots.SETTLE_BAND * 1e3):
            axes[1][column].axhline(bound, color="0.5", linestyle=":", linewidth=1)
        axes[1][column].axvline(SETTLE_LIMIT_US, color="tab:red", linestyle=":", linewidth=1)
        axes[1][column].set_ylim(-20, 20)
        axes[1][column].set_xlabel("time from slot start (us)")

    axes[0][0].set_ylabel("level (V)")
    axes[1][0].set_ylabel("column - input (mV)")
    axes[0][0].legend(fontsize=8)
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, source(channel, folder, "channel", ["tt"]) + "; dotted lines at 8 mV and 2.5 us")
    figure.savefig(out / "step.png", dpi=DPI)
    plt.close(figure)


# CALIBRATION

def trial_codes(wave, slot_numbers=CALIBRATION_SLOTS):
    """Code and done at the end of each slot, when the comparator decides on that slot's trial."""
    codes, done, errors = [], [], []
    for slot in slot_numbers:
        time = slot * SLOT - slots.SLOT_END
        codes.append(slots.code_at(wave, time))
        done.append(int(slots.at(wave, "done", time) > slots.at(wave, "vddl", time) / 2))
        errors.append(slots.slot_error(wave, slot) * 1e3)
    return list(slot_numbers), codes, done, errors


def calibration_plot(channel, out):
    folder = run_folder(channel, "channel", "tt")
    wave = slots.load(folder / "slots.txt", slots.SIGNALS["channel"], slots.SLOTS["channel"])
    numbers, codes, done, errors = trial_codes(wave)
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)

    axes[0].step(numbers, codes, where="mid", linewidth=1.2)
    axes[0].plot(numbers, codes, "o", markersize=4)
    for slot, code, high in zip(numbers, codes, done):
        axes[0].annotate(f"{code:05b}" + (" done" if high else ""), (slot, code), fontsize=7,
                         textcoords="offset points", xytext=(4, 5))
    axes[0].set_ylim(-1, 32)
    axes[0].set_ylabel("trim code")
    axes[0].set_title("calibration after reset, input at 1.5 V", fontsize=9)

    # The first slot starts cold and its decision is discarded, so its error is left off the scale.
    axes[1].plot(numbers[1:], errors[1:], "o-", linewidth=1.2, markersize=4)
    axes[1].axhline(0, color="0.5", linewidth=0.8)
    axes[1].set_ylabel("end-of-slot error (mV)")
    axes[1].set_xlabel("slot")
    for axis in axes:
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, source(channel, folder, "channel", ["tt"]))
    figure.savefig(out / "calibration.png", dpi=DPI)
    plt.close(figure)


# SHARED MODE

def shared_plot(shared, out):
    folder = run_folder(shared, "shared_channel", "tt")
    wave = slots.load(folder / "slots.txt", SHARED_SIGNALS, SHARED_SLOTS)
    first, last = SHARED_WINDOW
    inside = (wave["time"] >= slots.slot_start(first)) & (wave["time"] <= last * SLOT)
    time = wave["time"][inside] * 1e6
    figure, axes = plt.subplots(2, 1, figsize=(8, 5.5), sharex=True, gridspec_kw={"height_ratios": (1, 2)})

    # select lines stacked, each drawn at its own offset
    for index in range(3):
        line = wave[f"sel{index}"][inside] / wave["vdd"][inside]
        axes[0].plot(time, 0.8 * line + 1.1 * (2 - index), linewidth=1.2)
    axes[0].set_yticks([1.1 * (2 - index) + 0.4 for index in range(3)], [f"sel{index}" for index in range(3)])
    axes[0].set_title("select lines and columns, calibration slot 8 and lines 1 and 2", fontsize=9)

    axes[1].plot(time, wave["in_source"][inside], "k--", linewidth=1, label="input")
    axes[1].plot(time, wave["bus"][inside], color="0.6", linewidth=0.8, label="bus")
    for index in range(3):
        axes[1].plot(time, wave[f"column{index}"][inside], linewidth=1.2, label=f"column {index}")
    axes[1].set_ylabel("level (V)")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7, ncol=5, loc="upper center")
    for axis in axes:
        for slot in range(first, last + 1):
            axis.axvline(slots.slot_start(slot) * 1e6, color="0.8", linewidth=0.6)
        axis.grid(True, axis="y", linewidth=0.4)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    text = source(shared, folder, "shared_channel", ["tt"])
    if "shared" not in netlist_of(folder):
        text = text.replace("extracted channel", "extracted channel with the demux's schematic")
    caption(figure, text + "; thin lines at the slot boundaries")
    figure.savefig(out / "shared.png", dpi=DPI)
    plt.close(figure)


# SETTLING AGAINST LOAD

def load_plot(corners, out):
    folders = {corner: run_folder(corners, "load", corner) for corner in CORNERS}
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.2))
    positions = np.arange(len(load.LOADS))

    for index, (corner, folder) in enumerate(folders.items()):
        figures = load.figures(folder)
        for edge, marker in (("fall", "v"), ("rise", "^")):
            times = [figures[f"settle_{edge}_{name}_us"] for name in load.LOADS]
            axes[0].plot(positions + 0.1 * (index - 1), times, marker, color=f"C{index}",
                         label=f"{corner}, {edge}")
    axes[0].axhline(SETTLE_LIMIT_US, color="tab:red", linestyle=":", linewidth=1)
    axes[0].set_xticks(positions, [LOAD_LABELS[name] for name in load.LOADS], fontsize=7)
    axes[0].set_ylim(0, 3)
    axes[0].set_ylabel("settling to 8 mV (us)")
    axes[0].legend(fontsize=7, ncol=2)

    wave_folder = folders["tt"]
    for name in load.LOADS:
        wave = slots.load(wave_folder / f"load_{name}.txt", load.SIGNALS, load.SLOTS)
        start = slots.slot_start(load.STEPS["fall"])
        inside = (wave["time"] >= start) & (wave["time"] <= start + SLOT)
        error = (wave["column"] - wave["in_source"])[inside] * 1e3
        axes[1].plot((wave["time"][inside] - start) * 1e6, error, linewidth=1.2, label=LOAD_LABELS[name])
    for bound in (slots.SETTLE_BAND * 1e3, -slots.SETTLE_BAND * 1e3):
        axes[1].axhline(bound, color="0.5", linestyle=":", linewidth=1)
    axes[1].set_ylim(-20, 20)
    axes[1].set_xlabel("time from slot start (us)")
    axes[1].set_ylabel("column - input, falling step at tt (mV)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    caption(figure, source(corners, folders["tt"], "load", CORNERS) + ", core at code 10000 with done high")
    figure.savefig(out / "load.png", dpi=DPI)
    plt.close(figure)


# SUPPLY STEPS

def supply_plot(corners, out):
    folder = run_folder(corners, "supply_step", "tt")
    wave = slots.load(folder / "supply_step.txt", SUPPLY_SIGNALS, SUPPLY_SLOTS)
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.5), sharex="col")

    for column, (supply, first, limits) in enumerate((("vdd", 5, (-70, 20)), ("vddl", 8, (-3, 3)))):
        start = slots.slot_start(first - 1)
        inside = (wave["time"] >= start) & (wave["time"] <= start + 3 * SLOT)
        time = (wave["time"][inside] - start) * 1e6
        before = slots.at(wave, supply, slots.slot_start(first))
        axes[0][column].plot(time, (wave[supply][inside] - before) * 1e3, linewidth=1.2)
        axes[0][column].set_title(f"{supply} step 2 us into slot {first}", fontsize=9)
        axes[1][column].plot(time, (wave["column"] - wave["in_source"])[inside] * 1e3, linewidth=1.2)
        axes[1][column].set_ylim(*limits)
        axes[1][column].set_xlabel(f"time from the start of slot {first - 1} (us)")
        for edge in range(1, 3):
            axes[1][column].axvline(edge * SLOT * 1e6, color="0.5", linestyle=":", linewidth=1)
    axes[0][0].set_ylabel("supply change (mV)")
    axes[1][0].set_ylabel("column - input (mV)")
    for axis in axes.flat:
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    caption(figure, source(corners, folder, "supply_step", ["tt"]) + ", core at code 10000 with done high, input 1.5 V")
    figure.savefig(out / "supply.png", dpi=DPI)
    plt.close(figure)


# MODEL AGAINST TRANSISTORS

LEVEL_FIGURE = re.compile(r"^(model|transistor)_(\d)p(\d\d)_mv = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)
LINEARITY_COLUMNS = ("panel_code", "level_v", "error_mv", "inl_lsb", "dnl_lsb")


def read_model(top, corner):
    """Levels, model and transistor errors (mV) that the model bench printed at one corner."""
    folder = run_folder(top, "model", corner)
    log = folder / "command.log"
    if not log.is_file():
        raise PlotError(f"no command.log of the model bench in {folder}")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        if match := LEVEL_FIGURE.match(line.strip()):
            kind, volts, hundredths, value = match.groups()
            found.setdefault(int(volts) + int(hundredths) / 100, {})[kind] = float(value)
    levels = sorted(level for level, pair in found.items() if len(pair) == 2)
    if len(levels) < 2:
        raise PlotError(f"the model bench in {folder} printed fewer than two levels with both errors")
    table = {"level_v": np.array(levels),
             "model_mv": np.array([found[level]["model"] for level in levels]),
             "transistor_mv": np.array([found[level]["transistor"] for level in levels])}
    return table, folder


def read_linearity(folder, corner):
    path = Path(folder) / f"linearity_{corner}.txt"
    if not path.is_file():
        raise PlotError(f"no linearity record {path}")
    lines = path.read_text().splitlines()
    if not lines or tuple(lines[0].split()) != LINEARITY_COLUMNS:
        raise PlotError(f"{path} must start with the columns {' '.join(LINEARITY_COLUMNS)}")
    try:
        table = np.array([line.split() for line in lines[1:] if line.strip()], dtype=float)
    except ValueError:
        raise PlotError(f"{path} holds a line that is not five numbers") from None
    if table.ndim != 2 or table.shape[1] != len(LINEARITY_COLUMNS) or table.shape[0] < 2:
        raise PlotError(f"{path} needs at least two rows of five numbers")
    return dict(zip(LINEARITY_COLUMNS, table.T))


def panel_code(level):
    return (np.asarray(level) - 0.5) * 255 / 2


def model_plot(top, linearity, out):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5.5), sharex=True)
    for corner, colour in zip(CORNERS, ("tab:blue", "tab:green", "tab:orange")):
        table, folder = read_model(top, corner)
        if linearity:
            record = read_linearity(linearity, corner)
            axes[0].plot(record["panel_code"], record["error_mv"], "-", color=colour, linewidth=1,
                         label=f"model, 256 codes, {corner}")
        axes[0].plot(panel_code(table["level_v"]), table["transistor_mv"], "o", color=colour,
                     label=f"transistors, {corner}")
        axes[1].plot(panel_code(table["level_v"]), table["model_mv"] - table["transistor_mv"], "o-",
                     color=colour, label=corner)
    for bound in (ERROR_LIMIT_MV, -ERROR_LIMIT_MV):
        axes[0].axhline(bound, color="tab:red", linestyle=":", linewidth=1)
    for bound in (1, -1):
        axes[1].axhline(bound, color="tab:red", linestyle=":", linewidth=1)
    axes[0].set_ylabel("end-of-slot error (mV)")
    axes[0].legend(fontsize=7, ncol=2)
    axes[1].set_ylabel("model - transistors (mV)")
    axes[1].set_xlabel("panel code (0.5 V + code x 7.84 mV)")
    axes[1].legend(fontsize=7)
    for axis in axes:
        axis.grid(True, linewidth=0.4)
    figure.tight_layout(rect=(0, 0.06, 1, 1))
    caption(figure, source(top, folder, "model", CORNERS)
            + "; 256 codes from the model with that run's parameters at the transistors' final code")
    figure.savefig(out / "model.png", dpi=DPI)
    plt.close(figure)


def main(arguments):
    parser = argparse.ArgumentParser(description="Datasheet plots from signoff run folders.")
    parser.add_argument("--channel", help="run folder with the channel bench at tt")
    parser.add_argument("--corners", help="run folder with the load bench at tt, ss_cold and ff_hot and supply_step at tt")
    parser.add_argument("--model", help="run folder with the model bench at tt, ss_cold and ff_hot")
    parser.add_argument("--shared", help="run folder with the shared channel bench at tt")
    parser.add_argument("--linearity", help="folder with the 256-code records of make linearity")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for the PNG files")
    options = parser.parse_args(arguments)
    if not (options.channel or options.corners or options.model or options.shared):
        parser.error("give at least one of --channel, --corners, --model and --shared")

    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        if options.channel:
            step_plot(options.channel, out)
            calibration_plot(options.channel, out)
        if options.corners:
            load_plot(options.corners, out)
            supply_plot(options.corners, out)
        if options.model:
            model_plot(options.model, options.linearity, out)
        if options.shared:
            shared_plot(options.shared, out)
    except (MeasurementError, PlotError, OSError) as error:
        print(f"plots: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
