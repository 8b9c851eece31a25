import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
STANDARD_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
FAILURES = ("error", "aborted", "timestep too small", "singular matrix", "no convergence", "fatal")


class SimulationError(Exception):
    pass


# ENVIRONMENT

def corner():
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddl": float(os.environ["SIGNOFF_VDDL"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "folder": Path(os.environ["SIGNOFF_DIR"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]),
            "netlist": Path(os.environ["SIGNOFF_NETLIST"]),
        }
    except (KeyError, ValueError) as error:
        raise SimulationError(f"signoff environment incomplete: {error}") from None


def cap_area_density(header_text):
    """Area capacitance of cap_cmim (F/um2) in the kit section that the header selects."""
    match = re.search(r"^\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)", header_text, re.M | re.I)
    if not match:
        raise SimulationError("header selects no cornerCAP section")
    library, section = Path(match.group(1)), match.group(2)
    text = library.read_text()
    body = re.search(rf"^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", text, re.M | re.I | re.S)
    if not body:
        raise SimulationError(f"no section {section} in {library}")
    value = re.search(r"cap_carea\s*=\s*([0-9.eE*+-]+)", body.group(1))
    if not value:
        raise SimulationError(f"section {section} sets no cap_carea")
    product = 1.0
    for factor in value.group(1).split("*"):
        product *= float(factor)
    return product


# DECKS

def expand(path, root=ROOT):
    """Text of a bench deck with its project includes inlined and $ROOT filled in."""
    lines = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r'\s*\.include\s+"?\$ROOT/([^"\s]+)"?', line, re.I)
        if match:
            lines.append(expand(root / match.group(1), root))
        else:
            lines.append(line.replace("$ROOT", str(root)))
    return "\n".join(lines)


def write_deck(folder, name, title, body, env, standard_cells=False):
    includes = [f".include {env['header']}", f".include {env['netlist']}"]
    if standard_cells:
        includes.append(f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}")
    path = Path(folder) / f"{name}.spice"
    path.write_text("\n".join([title, *includes, body, ".end", ""]))
    return path


def write_spiceinit(folder):
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {kit / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# RUNNING

def run(deck, minutes=20):
    deck = Path(deck)
    log = deck.with_suffix(".log")
    with log.open("w") as handle:
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, stdout=handle,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{deck.name} ran past {minutes} minutes") from None
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise SimulationError(f"{deck.name} exited with {result.returncode}, see {log}")
    check_log(text, deck.name)
    return text


def check_log(text, name="deck"):
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith(("warning", "note")):
            continue
        if any(word in lowered for word in FAILURES):
            raise SimulationError(f"{name}: {line.strip()}")


# READING

def echoed(text, names):
    """Figures that a deck echoed as 'name = number'."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if not found:
            raise SimulationError(f"the deck printed no {name}")
        try:
            values[name] = float(found[-1])
        except ValueError:
            raise SimulationError(f"{name} is not a number: {found[-1]}") from None
        if not np.isfinite(values[name]):
            raise SimulationError(f"{name} is not finite")
    return values


def read_raw(path):
    """Node voltages of an operating point written by 'write' in ASCII."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no operating point file {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
        values_at = lines.index("Values:") + 1
        numbers = " ".join(lines[values_at:]).split()
        values = [float(number) for number in numbers[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise SimulationError(f"{path} is garbled: {error}") from None
    if len(values) != count or not np.all(np.isfinite(values)):
        raise SimulationError(f"{path} is garbled or holds values that are not finite")
    voltages = {}
    for name, value in zip(names, values):
        match = re.fullmatch(r"v\((.+)\)", name.lower())
        voltages[match.group(1) if match else name.lower()] = value
    return voltages


def read_table(path, names):
    """Columns written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no data file {path}")
    with path.open() as handle:
        header = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"{path} is garbled: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise SimulationError(f"{path} is garbled or short")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not finite")
    header = [name[2:-1] if name.lower().startswith("v(") and name.endswith(")") else name for name in header]
    columns = dict(zip((name.lower() for name in header), data.T))
    missing = [name for name in names if name not in columns]
    if missing:
        raise SimulationError(f"{path} lacks {', '.join(missing)}")
    return columns
