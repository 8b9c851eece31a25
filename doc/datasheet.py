import argparse
import csv
import json
import re
import sys
import tomllib
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BEGIN = ".. BEGIN FIGURES"
END = ".. END FIGURES"
FIGURE_LINE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.I)

# SOURCES
# Benches that simulate the core take it from its extracted netlist when the run folder holds one.
CORE_BENCHES = {"channel", "sweep", "offset", "loop", "supply_step", "load", "core_slot"}
OTHER_SOURCES = {
    "preamp": "schematic",
    "threshold": "schematic",
    "model": "model against the transistors",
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
    "supply_step": ("error_mv", "vdd_within_mv_per_v", "vdd_next_mv_per_v", "vddl_within_mv_per_v",
                    "vddl_next_mv_per_v", "vdd_current_ua", "vddl_current_ua"),
    "load": ("settle_fall_1k_2p5_us", "settle_rise_1k_2p5_us", "settle_fall_2k_5p_us", "settle_rise_2k_5p_us",
             "settle_fall_2k_10p_us", "settle_rise_2k_10p_us", "settle_fall_900_12p_us",
             "settle_rise_900_12p_us", "error_fall_1k_2p5_mv", "error_rise_1k_2p5_mv", "error_fall_2k_5p_mv",
             "error_rise_2k_5p_mv", "error_fall_2k_10p_mv", "error_rise_2k_10p_mv", "error_fall_900_12p_mv",
             "error_rise_900_12p_mv"),
    "model": (),
    "flow": ("setup_slack_ns", "hold_slack_ns", "violations"),
    "logic": ("cases", "failures"),
    "reset": ("unknown_outputs",),
}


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
            corner = line["where"].split(",")[0].strip()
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
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    elif "min" in row:
        text = f"at least {number(row['min'])}"
    else:
        text = "reported"
    return text + " (stretch)" * (row.get("stretch", False) and text != "reported")


def worst(row, numbers):
    """The value that stands for a corner: the one nearest its limit, or the only one."""
    if len(numbers) == 1:
        return number(numbers[0])
    if "max" in row and "min" not in row:
        return number(max(numbers))
    if "min" in row and "max" not in row:
        return number(min(numbers))
    return f"{number(min(numbers))} to {number(max(numbers))}"


def source(folder, bench):
    if bench in CORE_BENCHES:
        return "extracted core" if (Path(folder) / "netlists" / "core.spice").is_file() else "core schematic"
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
        unit = row.get("unit", "")
        about = row.get("about", row["name"])
        lines.append([f"{row['name']} ({about})", f"{limit(row)} {unit}".strip(), *cells, source(folder, bench)])
    return table(["row", "limit", *corners, "source"], lines)


def further_table(folder, corners):
    lines = []
    for bench, names in FURTHER.items():
        if not (Path(folder) / "spec" / bench).is_dir():
            continue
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

def figures_text(runs):
    pending = pending_rows()
    text = []
    sections = (
        ("column", "signoff/column.toml", "Specification and project rows"),
        ("core", "signoff/core.toml", "Drawn core alone"),
        ("crossed", "signoff/crossed.toml", "Crossed corners"),
    )
    for name, config, title in sections:
        folder = Path(runs) / name
        state, stamp = verdict(folder)
        text += [title, "~" * len(title), "",
                 f"`signoff run {config}`, finished {stamp:%Y-%m-%d %H:%M} UTC, verdict {state}.", ""]
        text += rows_table(folder, config, pending)
    _, corners = read_config("signoff/column.toml")
    title = "Further figures of the column run"
    text += [title, "~" * len(title), "",
             "Figures that the benches of the same run print beside their rows, at each corner.", ""]
    text += further_table(Path(runs) / "column", corners)
    return text


def rewrite(datasheet, text, runs):
    content = Path(datasheet).read_text()
    if content.count(BEGIN) != 1 or content.count(END) != 1:
        raise DatasheetError(f"{datasheet} needs exactly one {BEGIN!r} and one {END!r} line")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    note = " (generated by doc/datasheet.py from the whole runs of make check; edit the script, not the tables)"
    body = "\n".join(text)
    Path(datasheet).write_text(f"{head}{BEGIN}{note}\n\n{body}\n{END}{tail}")


def main(arguments):
    parser = argparse.ArgumentParser(description="Figure tables of the datasheet from a whole run.")
    parser.add_argument("runs", help="folder of the whole runs, such as build/signoff")
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.rst"))
    args = parser.parse_args(arguments)
    try:
        rewrite(args.datasheet, figures_text(args.runs), args.runs)
    except DatasheetError as error:
        print(f"datasheet: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
