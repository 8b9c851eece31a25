import csv
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import equations  # noqa: E402
from model.bench import CALIBRATION_LEVEL, CHANNELS, SEED, Model  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RUN = ROOT / "build" / "signoff" / "column"
MISMATCH_ROWS = {"offset": "offset_sigma_untrimmed", "threshold": "threshold_sigma"}  # mV, tt samples
RECORDS = ROOT / "build" / "records"
CORNERS = ("tt", "ss_cold", "ff_hot")
PANEL_CODES = 256


def load(corner, run=RUN):
    path = Path(run) / "spec" / "model" / corner / "parameters.json"
    if not path.is_file():
        raise FileNotFoundError(f"no parameters from the model bench at {corner} ({path})")
    return Model(json.loads(path.read_text()))


def linearity(model):
    levels = 0.5 + np.arange(PANEL_CODES) * 2 / (PANEL_CODES - 1)
    code = model.p["transistor_code"]
    errors = np.array([model.error(level, code) for level in levels])
    inl, dnl = equations.inl_dnl(levels, levels + errors)
    table = "\n".join(f"{index} {level:.5f} {error * 1e3:.4f} {integral:.5f} {differential:.5f}"
                      for index, (level, error, integral, differential)
                      in enumerate(zip(levels, errors, inl, np.concatenate(([0.0], dnl)))))
    summary = (f"code {code}: worst error {np.max(np.abs(errors)) * 1e3:.3f} mV, "
               f"INL {np.max(np.abs(inl)):.4f} LSB, DNL {np.max(np.abs(dnl)):.4f} LSB")
    return summary, "panel_code level_v error_mv inl_lsb dnl_lsb\n" + table + "\n"


def mismatch(run=RUN):
    """Sigma of the untrimmed offset and of the comparator threshold from the whole run's tt samples, in V."""
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise FileNotFoundError(f"no table of values {path}")
    with path.open(newline="") as stream:
        found = {line["row"]: float(line["value"]) for line in csv.DictReader(stream)
                 if line["row"] in MISMATCH_ROWS.values() and line["where"].startswith("tt")}
    missing = [row for row in MISMATCH_ROWS.values() if row not in found]
    if missing:
        raise KeyError(f"{path} has no row {', '.join(missing)}")
    return {term: found[row] * 1e-3 for term, row in MISMATCH_ROWS.items()}


def calibration(model, sigmas):
    p = model.p
    codes, offsets = equations.draw_channels(
        CHANNELS, model.error(CALIBRATION_LEVEL, 0), p["weights"], p["half"], p["threshold"],
        p["buffer_noise_estimate"], p["comparator_noise_estimate"], SEED,
        offset_sigma=sigmas["offset"], threshold_sigma=sigmas["threshold"])
    step = float(np.mean([abs(weight) / units for weight, units in zip(p["weights"], equations.BIT_UNITS)]))
    result = equations.spread(codes, offsets, step)
    values, counts = np.unique(codes, return_counts=True)
    histogram = ", ".join(f"{value}: {count}" for value, count in zip(values, counts))
    return (f"{CHANNELS} channels, seed {SEED}: offset sigma after trim {result['offset_sigma'] * 1e3:.3f} mV "
            f"(mean {result['offset_mean'] * 1e3:.3f} mV), worst residual "
            f"{result['residual_worst_steps']:.2f} steps, share over one step "
            f"{result['residual_over_one_step'] * 100:.1f} %, final codes {{{histogram}}}")


def main(arguments):
    if len(arguments) not in (2, 3) or arguments[1] not in ("linearity", "calibration"):
        print("usage: records.py {linearity,calibration} [RUN_FOLDER]")
        return 2
    record = arguments[1]
    run = Path(arguments[2]) if len(arguments) == 3 else RUN
    RECORDS.mkdir(parents=True, exist_ok=True)
    lines, failed, sigmas = [], False, None
    if record == "calibration":
        try:
            sigmas = mismatch(run)
            lines.append(f"random terms from the tt mismatch samples of the same run: untrimmed offset "
                         f"{sigmas['offset'] * 1e3:.3f} mV, comparator threshold {sigmas['threshold'] * 1e3:.3f} mV "
                         f"sigma, taken at every corner")
        except (FileNotFoundError, KeyError, ValueError) as error:
            lines.append(f"FAILED: {error}")
            failed = True
    for corner in CORNERS:
        try:
            model = load(corner, run)
            if record == "linearity":
                summary, table = linearity(model)
                (RECORDS / f"linearity_{corner}.txt").write_text(table)
            elif sigmas is None:
                raise ValueError("no random terms")
            else:
                summary = calibration(model, sigmas)
                summary += (f"; noise per decision (estimates) buffer "
                            f"{model.p['buffer_noise_estimate'] * 1e6:.0f} uV rms, comparator "
                            f"{model.p['comparator_noise_estimate'] * 1e6:.0f} uV rms")
        except (FileNotFoundError, KeyError, ValueError, equations.ModelError) as error:
            summary, failed = f"FAILED: {error}", True
        lines.append(f"{corner}: {summary}")
    leaves = ("core", "cmp_preamp", "cmp_latch", "bias")
    drawn = all((Path(run) / "netlists" / f"{leaf}.spice").is_file() for leaf in leaves)
    text = (f"{record}, model with parameters from the model bench in {run} "
            f"({'extracted channel' if drawn else 'extracted core'})\n"
            + "\n".join(lines) + "\n")
    (RECORDS / f"{record}.txt").write_text(text)
    print(text, end="")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
