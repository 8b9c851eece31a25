import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import slots  # noqa: E402
from model import decks, spice  # noqa: E402

TEMPERATURES = (-20.0, 85.0)  # ends of the specified range
SUPPLIES = {"low": (3.0, 1.08), "high": (3.6, 1.32)}  # vdd and vddl at the ends of their ranges
CALIBRATION_DECK = spice.ROOT / "benches" / "offset.spice"  # cold start, calibration at 1.5 V, eight slots
STEPS = (1.5078, 0.5, 2.5, 0.5, 0.5, 0.5078, 2.5, 2.4922, 1.5)  # the channel bench's slots 8 to 16
SETTINGS = {".temp": r"\.temp\s", "vdd": r"\.param\s+vdd\s*=", "vddl": r"\.param\s+vddl\s*="}


class HeldError(slots.MeasurementError):
    pass


# CONDITIONS

def other_end(temperature):
    ends = [end for end in TEMPERATURES if abs(end - temperature) > 0.5]
    if len(ends) != 1:
        raise HeldError(f"{temperature:g} C is not an end of the range {TEMPERATURES[0]:g} to {TEMPERATURES[1]:g} C")
    return ends[0]


def retarget(header, temperature, vdd, vddl):
    """The corner's header at another temperature and supply, with its process and passives kept."""
    values = {".temp": f".temp {temperature:g}", "vdd": f".param vdd={vdd:g}", "vddl": f".param vddl={vddl:g}"}
    lines, found = [], set()
    for line in header.splitlines():
        for name, pattern in SETTINGS.items():
            if re.match(pattern, line.strip(), re.I):
                if name in found:
                    raise HeldError(f"the header sets {name} twice")
                found.add(name)
                line = values[name]
                break
        lines.append(line)
    missing = [name for name in SETTINGS if name not in found]
    if missing:
        raise HeldError(f"the header sets no {', '.join(missing)}")
    return "\n".join(lines) + "\n"


# MEASUREMENT

def read_run(path):
    wave = spice.read_table(path, ["time", "column", "in_source"])
    if wave["time"][-1] < (decks.WARM_UP_SLOTS + len(STEPS)) * slots.SLOT - slots.SLOT_END:
        raise HeldError(f"{path} ends at {wave['time'][-1] * 1e6:.3f} us, before the last step is over")
    return wave


def step_errors(wave):
    """End-of-slot error of each step after the warm-up slots, in volts."""
    return [slots.slot_error(wave, decks.WARM_UP_SLOTS + index) for index in range(1, len(STEPS) + 1)]


def figures(calibration, held):
    """calibration: code, cal_slots and residual_steps at the corner; held: step errors by supply end."""
    if set(held) != set(SUPPLIES):
        raise HeldError(f"held runs at {', '.join(sorted(held)) or 'no supply'}, not at both supply ends")
    result = dict(calibration)
    worst = 0.0
    for supply, errors in held.items():
        if len(errors) != len(STEPS):
            raise HeldError(f"the {supply} supply run gave {len(errors)} errors for {len(STEPS)} steps")
        largest = max(abs(error) for error in errors)
        result[f"error_{supply}_supply_mv"] = largest * 1e3
        result[f"calibration_level_{supply}_supply_mv"] = errors[-1] * 1e3
        worst = max(worst, largest)
    result["error_mv"] = worst * 1e3
    return result


# RUNS

def calibrate(env):
    lines = spice.expand(CALIBRATION_DECK).splitlines()
    body = "\n".join(line for line in lines[1:] if line.strip().lower() != ".end")
    deck = spice.write_deck(env["folder"], "calibration", lines[0], body, env, standard_cells=True)
    spice.run(deck)
    wave = slots.load(env["folder"] / "slots.txt", slots.SIGNALS["offset"], slots.SLOTS["offset"])
    return {"code": slots.final_code(wave), "cal_slots": slots.cal_slots(wave),
            "residual_steps": slots.residual_steps(wave)}


def hold(env, code, temperature, supply):
    vdd, vddl = SUPPLIES[supply]
    folder = env["folder"]
    header = folder / f"header_{supply}.spice"
    header.write_text(retarget(env["header"].read_text(), temperature, vdd, vddl))
    title = (f"coulee-column core and bias, code {code} from calibration at {env['temp']:g} C held at "
             f"{temperature:g} C and {vdd:g} V")
    body = decks.injection(vdd, vddl, code, [], levels=STEPS, comparator=False)
    deck = spice.write_deck(folder, f"held_{supply}", title, body, env | {"header": header})
    spice.run(deck)
    data = folder / f"held_{supply}.txt"
    (folder / "injection.txt").replace(data)
    return step_errors(read_run(data))


def measure():
    try:
        env = spice.corner()
        env["folder"].mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(env["folder"])
        temperature = other_end(env["temp"])
        calibration = calibrate(env)
        held = {supply: hold(env, calibration["code"], temperature, supply) for supply in SUPPLIES}
    except (spice.SimulationError, OSError) as error:
        raise HeldError(str(error)) from None
    return figures(calibration, held)


def main():
    return slots.report("held", measure)


if __name__ == "__main__":
    sys.exit(main())
