import argparse
import csv
import json
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = ".. BEGIN GENERATED"
END = ".. END GENERATED"
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)

# SOURCES
# A bench's source names the leaves it simulates, extracted where the run folder holds their netlists.
CHANNEL = ("core", "cmp_preamp", "cmp_latch", "bias")
CHANNEL3 = CHANNEL + ("demux",)
BENCH_LEAVES = {
    "channel": (CHANNEL, "channel"),
    "channel_cal_low": (CHANNEL, "channel"),
    "channel_cal_high": (CHANNEL, "channel"),
    "sweep": (CHANNEL, "channel"),
    "offset": (CHANNEL, "channel"),
    "loop": (("core", "bias"), "core and bias"),
    "supply_step": (("core", "bias"), "core and bias"),
    "load": (("core", "bias"), "core and bias"),
    "core_slot": (("core",), "core"),
    "preamp": (("cmp_preamp", "cmp_latch", "bias"), "comparator and bias"),
    "threshold": (("cmp_preamp", "cmp_latch", "bias"), "comparator and bias"),
    "threshold_spread": (("cmp_preamp", "cmp_latch", "bias"), "comparator and bias"),
    "preamp_alone": (("cmp_preamp",), "preamp"),
    "latch": (("cmp_latch",), "latch"),
    "bias": (("bias",), "bias"),
    "shared_channel": (CHANNEL3, "shared channel"),
    "shared_offset": (CHANNEL3, "shared channel"),
    "shared_rules": (CHANNEL3, "shared channel"),
    "demux_opening": (("demux",), "demux"),
    "demux_coupling": (("demux",), "demux"),
    "held": (CHANNEL, "channel, held runs on core and bias"),
}
OTHER_SOURCES = {
    "logic": "RTL in Icarus",
    "reset": "RTL in Icarus",
    "flow": "routed logic, OpenROAD and OpenSTA",
}

# FURTHER FIGURES
# Figures with no row of their own, printed by the benches of the same run
FURTHER = {
    "channel": ("step_mv", "untrimmed_mv", "code", "g_low_v", "g_shortfall_mv"),
    "sweep": ("error_0p50_mv", "error_0p75_mv", "error_1p00_mv", "error_1p25_mv", "error_1p50_mv",
              "error_1p75_mv", "error_2p00_mv", "error_2p25_mv", "error_2p50_mv", "code"),
    "loop": ("gain_db", "ugb_mhz"),
    "logic": ("cases", "failures"),
    "reset": ("unknown_outputs",),
    "flow": ("setup_slack_ns", "hold_slack_ns", "violations"),
}
LOADS = {"1k_2p5": "1 kOhm, 2.5 pF", "2k_5p": "2 kOhm, 5 pF", "2k_10p": "2 kOhm, 10 pF", "900_12p": "900 Ohm, 12 pF"}
MODEL_TERMS = (
    ("error_mv", "worst model against transistors over the nine levels (mV)"),
    ("code", "transistors' final code"),
    ("model_code", "model's own final code"),
    ("saz_mv", "SAZ as it opens (mV)"),
    ("sampling_settle_mv", "sampling left unsettled when SAZ opens (mV)"),
    ("input_1p50_mv", "s against in as SAZ opens, 1.5 V (mV)"),
    ("gain_0p50_mv", "finite loop gain, 0.5 V (mV)"),
    ("gain_1p50_mv", "finite loop gain, 1.5 V (mV)"),
    ("gain_2p50_mv", "finite loop gain, 2.5 V (mV)"),
    ("opening_0p50_mv", "SOUT and SFB as they open, 0.5 V (mV)"),
    ("opening_1p50_mv", "SOUT and SFB as they open, 1.5 V (mV)"),
    ("opening_2p50_mv", "SOUT and SFB as they open, 2.5 V (mV)"),
    ("step_mv", "mean trim step (mV)"),
    ("step_drawn_mv", "trim step of the drawn units alone, CU vddl / CS (mV)"),
    ("half_step_mv", "half step (mV)"),
    ("beta", "beta, CS over the capacitance of g"),
    ("threshold_mv", "comparator threshold after a cold start (mV)"),
    ("buffer_ktc_uv_estimate", "sampled noise of the buffer, estimate (uV rms)"),
    ("comparator_ktc_uv_estimate", "kT/C held on each comparator input gate, before the input divider, estimate (uV rms)"),
    ("comparator_noise_uv_estimate", "comparator noise referred to the input, gates and preamp, estimate (uV rms)"),
    ("spread_offset_sigma_mv", "offset sigma after trim, 1000 drawn channels, capacitor mismatch and noise only (mV)"),
    ("spread_residual_worst_steps", "worst residual of the same channels (steps)"),
    ("spread_over_one_step", "share of the same channels over one step"),
)
SHARED_RULES = (
    ("joined_column1_mv", "two lines high: error of column 1 at the end of the slot (mV)"),
    ("joined_column2_mv", "two lines high: error of column 2, joined to column 1 (mV)"),
    ("twin_joined_mv", "the same column in the twin slot that keeps the rules (mV)"),
    ("joined_g_low_v", "two lines high: lowest g in the slot (V)"),
    ("twin_joined_g_low_v", "lowest g in the twin slot (V)"),
    ("after_joined_change_mv", "next slot, change against its twin (mV)"),
    ("alone_bus_mv", "no line high: bus at the fall of ph_f against in (mV)"),
    ("alone_bus_overshoot_mv", "no line high: overshoot of bus (mV)"),
    ("alone_held1_mv", "no line high: move of held column 1 (mV)"),
    ("alone_held2_mv", "no line high: move of held column 2 (mV)"),
    ("alone_g_low_v", "no line high: lowest g in the slot (V)"),
    ("twin_alone_g_low_v", "lowest g in the twin slot (V)"),
    ("after_alone_change_mv", "next slot, change against its twin (mV)"),
)
ERROR_LIMIT_MV = 5.0


class DatasheetError(Exception):
    pass


# READING

def read_config(path):
    path = ROOT / path if not Path(path).is_absolute() else Path(path)
    if not path.is_file():
        raise DatasheetError(f"no configuration {path}")
    with path.open("rb") as stream:
        config = tomllib.load(stream)
    rows, corners = [], []
    if "include" in config:
        rows, corners = read_config(config["include"])
    rows += config.get("spec", [])
    corners += [corner["name"] for corner in config.get("corner", [])]
    return rows, corners


def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no table of values {path}")
    values = {}
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DatasheetError(f"{path} has no header row, where, value")
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path} holds a value that is not a number: {line}") from None
            corner = re.split(r"[ ,]", line["where"].strip())[0]
            values.setdefault(line["row"], {}).setdefault(corner, []).append(number)
    return values


def read_figures(log):
    figures = {}
    for line in Path(log).read_text(errors="replace").splitlines():
        if match := FIGURE_LINE.match(line.strip()):
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_figures(folder, bench, corner):
    run = Path(folder) / "spec" / bench / corner
    logs = [run / "run.log", run / "post.log", run / "command.log"]
    if not (logs[0].is_file() or logs[2].is_file()):
        raise DatasheetError(f"no run of {bench} at {corner} in {folder}")
    figures = {}
    for log in logs:
        if log.is_file():
            figures |= read_figures(log)
    return figures


def verdict(folder):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    report = json.loads(path.read_text())
    if "verdict" not in report:
        raise DatasheetError(f"{path} has no verdict")
    stamp = datetime.fromtimestamp(path.stat().st_mtime, timezone.utc)
    return report["verdict"], stamp


def report_figure(folder, name):
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise DatasheetError(f"no report {path}")
    figures = json.loads(path.read_text()).get("figures", {})
    if name not in figures:
        raise DatasheetError(f"{path} has no figure {name}")
    return float(figures[name])


def pending_rows(path=ROOT / "signoff" / "pending"):
    names = set()
    for line in Path(path).read_text().splitlines():
        key = line.split()[0] if line.split() else ""
        if key.count(":") >= 2:
            names.add(key.split(":")[2])
    return names


# FORMATTING

def number(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    for least, digits in ((100, 0), (10, 1), (0.1, 2)):
        if abs(value) >= least:
            return f"{value:.{digits}f}"
    return f"{value:.3f}"


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "max" in row:
        text = f"at most {row['max']:g}{unit}"
    elif "min" in row:
        text = f"at least {row['min']:g}{unit}"
    else:
        return "reported"
    return text + " (stretch)" * row.get("stretch", False)


def worst(row, numbers):
    """The value that stands for a corner: the one nearest its limit, or the only one."""
    if len(numbers) == 1:
        return number(numbers[0])
    if "max" in row and "min" not in row:
        return number(max(numbers))
    if "min" in row and "max" not in row:
        return number(min(numbers))
    return f"{number(min(numbers))} to {number(max(numbers))}"


def source(folder, bench, figure=""):
    if figure == "model.comparator_noise_uv_estimate":
        return "estimate from .noise, " + source(folder, "preamp_alone").replace(" preamp", " comparator")
    if bench == "model":
        return "model against the " + source(folder, "sweep")
    if bench in BENCH_LEAVES:
        leaves, words = BENCH_LEAVES[bench]
        drawn = [(Path(folder) / "netlists" / f"{leaf}.spice").is_file() for leaf in leaves]
        if all(drawn):
            return f"extracted {words}"
        if not any(drawn):
            return f"{words} schematic"
        return f"{words}, extracted " + ", ".join(leaf for leaf, done in zip(leaves, drawn) if done)
    if bench in OTHER_SOURCES:
        return OTHER_SOURCES[bench]
    raise DatasheetError(f"no source is known for bench {bench}")


def table(header, lines):
    out = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *lines]:
        out.append("   * - " + cells[0])
        out += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return out + [""]


def rows_table(folder, config, pending):
    rows, corners = read_config(config)
    values = read_values(folder)
    lines = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        found = values.get(row["name"], {})
        if not found and row["name"] in pending:
            cells = ["pending"] + [""] * (len(corners) - 1)
        else:
            cells = [worst(row, found[corner]) if corner in found else "" for corner in corners]
            if not any(cells):
                raise DatasheetError(f"row {row['name']} has no value in {folder}")
        about = row.get("about", "")
        lines.append([f"{row['name']}: {about}" if about else row["name"], limit(row), *cells,
                      source(folder, bench, row["figure"])])
    return table(["row", "limit", *corners, "source"], lines)


def further_table(folder, corners):
    lines = []
    for bench, names in FURTHER.items():
        if not (Path(folder) / "spec" / bench).is_dir():
            raise DatasheetError(f"no runs of {bench} in {folder}")
        runs = [corner for corner in corners if (Path(folder) / "spec" / bench / corner).is_dir()]
        found = {corner: bench_figures(folder, bench, corner) for corner in runs}
        shown = names or sorted({name for figures in found.values() for name in figures})
        for name in shown:
            if not any(name in figures for figures in found.values()):
                raise DatasheetError(f"bench {bench} printed no {name} in {folder}")
            cells = [number(found[corner][name]) if corner in found and name in found[corner] else ""
                     for corner in corners]
            lines.append([f"{bench}.{name}", *cells, source(folder, bench)])
    return table(["figure", *corners, "source"], lines)


# WRITING

def corner_figures(folder, bench, corners):
    return {corner: bench_figures(folder, bench, corner) for corner in corners}


def figure(found, corner, name):
    if name not in found[corner]:
        raise DatasheetError(f"no figure {name} at {corner}")
    return found[corner][name]


def load_table(folder, corners):
    found = corner_figures(folder, "load", corners)
    lines = []
    for corner in corners:
        for load, words in LOADS.items():
            lines.append([corner, words] + [number(figure(found, corner, f"{kind}_{edge}_{load}_{unit}"))
                                            for kind, unit in (("settle", "us"), ("error", "mv"))
                                            for edge in ("fall", "rise")])
    return table(["corner", "line, column", "settle fall (us)", "settle rise (us)", "error fall (mV)",
                  "error rise (mV)"], lines)


def supply_table(folder, corners):
    found = corner_figures(folder, "supply_step", corners)
    errors = read_values(folder).get("error", {})
    power = read_values(folder).get("power", {})
    lines = []
    for corner in corners:
        if corner not in errors:
            raise DatasheetError(f"row error has no value at {corner}")
        margin = ERROR_LIMIT_MV - max(errors[corner])
        within = figure(found, corner, "vdd_within_mv_per_v")
        logic_within = figure(found, corner, "vddl_within_mv_per_v")
        lines.append([corner, number(within), number(figure(found, corner, "vdd_next_mv_per_v")),
                      number(logic_within), number(figure(found, corner, "vddl_next_mv_per_v")),
                      number(figure(found, corner, "vdd_current_ua")), number(figure(found, corner, "vddl_current_ua")),
                      number(max(power[corner])) if corner in power else "",
                      number(margin), number(margin / abs(within) * 1e3), number(margin / abs(logic_within) * 1e3)])
    return table(["corner", "vdd within (mV/V)", "vdd next (mV/V)", "vddl within, code 16 (mV/V)",
                  "vddl next (mV/V)", "vdd current (uA)", "vddl current (uA)", "channel power (uW)",
                  "error margin (mV)", "vdd change allowed within a slot (mV)",
                  "vddl change allowed within a slot, code 16 (mV)"], lines)


def model_table(folder, corners):
    found = corner_figures(folder, "model", corners)
    lines = [[words, *[number(figure(found, corner, name)) for corner in corners]] for name, words in MODEL_TERMS]
    return table(["term", *corners], lines)


def area_table(runs):
    """Area and wiring capacitance of each drawn block, from its own configuration's run."""
    lines, total = [], 0.0
    for block in BLOCKS:
        area = report_figure(Path(runs) / block, f"{block}.area_um2")
        wiring = report_figure(Path(runs) / block, f"{block}.wiring_fF")
        total += area
        lines.append([block, number(area), number(wiring)])
    lines.append(["channel, four blocks", number(total), ""])
    return table(["block", "area (um2)", "wiring capacitance (fF)"], lines)


HELD_FIGURES = (
    ("code", "code"),
    ("residual_steps", "residual at calibration (steps)"),
    ("error_low_supply_mv", "held at 3.0 V, worst step (mV)"),
    ("error_high_supply_mv", "held at 3.6 V, worst step (mV)"),
    ("calibration_level_low_supply_mv", "held at 3.0 V, at 1.5 V (mV)"),
    ("calibration_level_high_supply_mv", "held at 3.6 V, at 1.5 V (mV)"),
)


def held_table(folder):
    """Each corner of calibration with its code and the errors of the held runs at the other temperature."""
    _, corners = read_config("signoff/held.toml")
    found = corner_figures(folder, "held", corners)
    lines = [[corner, *[number(figure(found, corner, name)) for name, _ in HELD_FIGURES]] for corner in corners]
    return table(["calibrated at", *[words for _, words in HELD_FIGURES]], lines)


def level_text(records):
    """The record of make calibration-level: its verdict and rows."""
    folder = Path(records) / "calibration_level"
    state, stamp = verdict(folder)
    return ([f"`make calibration-level` (signoff run benches/calibration_level.toml), finished "
             f"{stamp:%Y-%m-%d %H:%M} UTC, verdict {state}.", ""]
            + rows_table(folder, "benches/calibration_level.toml", set()))


def shared_rules_text(records):
    """The record of make shared-rules: the broken slots against their twins, at tt."""
    folder = Path(records) / "shared_rules"
    found = bench_figures(folder, "shared_rules", "tt")
    stamp = datetime.fromtimestamp((folder / "spec" / "shared_rules" / "tt" / "run.log").stat().st_mtime,
                                   timezone.utc)
    lines = [[words, number(figure({"tt": found}, "tt", name))] for name, words in SHARED_RULES]
    return ([f"`make shared-rules` (benches/shared_rules.toml at tt, {source(folder, 'shared_rules')}), "
             f"finished {stamp:%Y-%m-%d %H:%M} UTC.", ""] + table(["figure", "tt"], lines))


def shared_records_text(records):
    """The record of make shared-offset: the shared offset bench's rows over its own mismatch samples."""
    folder = Path(records) / "shared_offset"
    rows, _ = read_config("signoff/shared.toml")
    values = read_values(folder)
    stamp = datetime.fromtimestamp((folder / "spec" / "values.csv").stat().st_mtime, timezone.utc)
    lines = []
    for row in rows:
        if not row["figure"].startswith("shared_offset."):
            continue
        found = values.get(row["name"], {}).get("tt")
        if not found:
            raise DatasheetError(f"row {row['name']} has no value in {folder}")
        statistic = "sigma" if row.get("statistic") == "sigma" else f"worst of {len(found)} samples"
        lines.append([row["name"], limit(row), statistic, worst(row, found), source(folder, "shared_offset")])
    return ([f"`make shared-offset` (signoff sim signoff/shared.toml shared_offset at tt, 24 samples, seed 1), "
             f"finished {stamp:%Y-%m-%d %H:%M} UTC.", ""]
            + table(["row", "limit", "statistic", "tt", "source"], lines))


def records_text(folder):
    text = []
    for name in ("linearity", "calibration"):
        path = Path(folder) / f"{name}.txt"
        if not path.is_file():
            raise DatasheetError(f"no record {path}; make {name} writes it")
        text += [".. code-block:: text", ""] + ["   " + line for line in path.read_text().splitlines()] + [""]
    return text


def config_rows_text(runs, pending, sections):
    text = []
    for name, config, title in sections:
        folder = Path(runs) / name
        state, stamp = verdict(folder)
        text += [title, "~" * len(title), "",
                 f"`signoff run {config}`, finished {stamp:%Y-%m-%d %H:%M} UTC, verdict {state}.", ""]
        text += rows_table(folder, config, pending)
    return text


def rows_text(runs, pending):
    return config_rows_text(runs, pending, (
        ("column", "signoff/column.toml", "Rows of the column"),
        ("core", "signoff/core.toml", "Drawn core alone"),
        ("cmp_preamp", "signoff/cmp_preamp.toml", "Drawn preamp alone"),
        ("cmp_latch", "signoff/cmp_latch.toml", "Drawn latch alone"),
        ("bias", "signoff/bias.toml", "Drawn bias alone"),
        ("crossed", "signoff/crossed.toml", "Crossed corners"),
        ("held", "signoff/held.toml", "Code held across the temperature range"),
    ))


def shared_rows_text(runs, pending):
    return config_rows_text(runs, pending, (
        ("shared", "signoff/shared.toml", "Rows of the shared channel"),
        ("demux", "signoff/demux.toml", "Drawn demux alone"),
    ))


def shared_area_table(runs):
    """Area per column of the shared channel against the plain one, as the sums of the drawn blocks."""
    plain = sum(report_figure(Path(runs) / block, f"{block}.area_um2") for block in BLOCKS)
    demux = report_figure(Path(runs) / "demux", "demux.area_um2")
    shared = plain + demux
    return table(["channel", "blocks", "area (um2)", "area per column (um2)"], [
        ["plain", "core, cmp_preamp, cmp_latch, bias", number(plain), number(plain)],
        ["shared", "the same with demux", number(shared), number(shared / 3)],
    ])


# The README gives the locked rows, the project rows of the comparator, the input gate and the
# calibration level, and the rows of each drawn block alone.
README_ROWS = ("threshold_sigma", "comparator_noise", "input_gate_low", "cmp_out_peak_start")
BLOCKS = ("core", "cmp_preamp", "cmp_latch", "bias")
SHARED_CONFIGS = ("shared", "demux")


def results_markdown(runs):
    """The README's table of results, in Markdown."""
    rows, corners = read_config("signoff/column.limits.toml")
    project = [row for row in read_config("signoff/column.toml")[0] if row["name"] in README_ROWS]
    if len(project) != len(README_ROWS):
        raise DatasheetError("signoff/column.toml lacks a row that the README gives")
    column = Path(runs) / "column"
    chosen = [(column, rows + project)]
    chosen += [(Path(runs) / block, read_config(f"signoff/{block}.toml")[0]) for block in BLOCKS]
    chosen += [(Path(runs) / name, read_config(f"signoff/{name}.toml")[0]) for name in SHARED_CONFIGS]
    lines = ["| row | limit | " + " | ".join(corners) + " | source |", "|---" * (len(corners) + 3) + "|"]
    for folder, table_rows in chosen:
        values = read_values(folder)
        for row in table_rows:
            found = values.get(row["name"], {})
            if not found:
                raise DatasheetError(f"row {row['name']} has no value in {folder}")
            cells = [worst(row, found[corner]) if corner in found else "" for corner in corners]
            lines.append(f"| {row['name']} | {limit(row)} | " + " | ".join(cells)
                         + f" | {source(folder, row['figure'].split('.')[0], row['figure'])} |")
    lines += ["", "The code held across the temperature range, worst of the twelve corners of calibration:", "",
              "| row | limit | worst | calibrated at | source |", "|---|---|---|---|---|"]
    held = Path(runs) / "held"
    for row in read_config("signoff/held.toml")[0]:
        found = read_values(held).get(row["name"], {})
        if not found:
            raise DatasheetError(f"row {row['name']} has no value in {held}")
        corner = max(found, key=lambda name: max(found[name]))
        lines.append(f"| {row['name']} | {limit(row)} | {worst(row, found[corner])} | {corner} | "
                     f"{source(held, row['figure'].split('.')[0], row['figure'])} |")
    names = ("column",) + BLOCKS + ("crossed", "held") + SHARED_CONFIGS
    stamps = [verdict(Path(runs) / name) for name in names]
    lines += ["", "Verdicts of the same CI run, " + f"{stamps[0][1]:%Y-%m-%d}: "
              + ", ".join(f"{name} SIGNOFF {state}" for name, (state, _) in zip(names, stamps)) + "."]
    return lines


def regions(runs, records):
    column = Path(runs) / "column"
    _, corners = read_config("signoff/column.toml")
    return {
        "rows": lambda: rows_text(runs, pending_rows()),
        "load": lambda: load_table(column, corners),
        "supply": lambda: supply_table(column, corners),
        "model": lambda: model_table(column, corners),
        "records": lambda: records_text(records),
        "further": lambda: further_table(column, corners),
        "area": lambda: area_table(runs),
        "held": lambda: held_table(Path(runs) / "held"),
        "levels": lambda: level_text(records),
        "shared_rows": lambda: shared_rows_text(runs, pending_rows()),
        "shared_area": lambda: shared_area_table(runs),
        "shared_rules": lambda: shared_rules_text(records),
        "shared_records": lambda: shared_records_text(records),
    }


def rewrite(datasheet, makers, begin=BEGIN, end=END, close=""):
    content = Path(datasheet).read_text()
    note = "(generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)"
    found = re.findall(rf"^{re.escape(begin)} (\w+)", content, re.M)
    if not found:
        raise DatasheetError(f"{datasheet} has no {begin!r} line")
    for name in found:
        if name not in makers:
            raise DatasheetError(f"{datasheet} asks for a region {name} that the script does not make")
        pattern = re.compile(rf"^{re.escape(begin)} {name}\b.*?^{re.escape(end)} {name}{re.escape(close)}$",
                             re.M | re.S)
        if len(pattern.findall(content)) != 1:
            raise DatasheetError(f"{datasheet} needs exactly one {begin} {name} ... {end} {name}")
        body = "\n".join(makers[name]())
        content = pattern.sub(lambda _: f"{begin} {name} {note}{close}\n\n{body}\n\n{end} {name}{close}", content)
    Path(datasheet).write_text(content)


def main(arguments):
    parser = argparse.ArgumentParser(description="Figure tables of the datasheet from a whole run.")
    parser.add_argument("runs", help="folder of the whole runs, such as build/signoff")
    parser.add_argument("--records", default=str(ROOT / "build" / "records"), help="folder of make linearity and calibration")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    parser.add_argument("--readme", default=str(ROOT / "README.md"))
    args = parser.parse_args(arguments)
    try:
        rewrite(args.datasheet, regions(args.runs, args.records))
        rewrite(args.readme, {"results": lambda: results_markdown(args.runs)}, "<!-- BEGIN GENERATED",
                "<!-- END GENERATED", " -->")
    except DatasheetError as error:
        print(f"datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
