import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches import slots  # noqa: E402
from model import decks, equations, spice  # noqa: E402
from model.decks import CALIBRATION_LEVEL, LEVELS, SLOT  # noqa: E402

SEED = 20261220  # fixed seed of the channel draw
CHANNELS = 1000
SAZ_BEFORE, SAZ_HELD = 0.446e-6, 0.462e-6  # g either side of SAZ opening, before ph_s falls
REFERENCE_CODE = 16
CODE_STATES = [("zero", CALIBRATION_LEVEL, 0, 1)]
CODE_STATES += [(f"bit{bit}", CALIBRATION_LEVEL, 1 << bit, 1) for bit in range(5)]
HALF_STATE = ("half", CALIBRATION_LEVEL, 0, 0)


def label(level):
    return f"{level:.2f}".replace(".", "p")


# BLOCK SIMULATIONS

def neighbourhood(pairs):
    """g, the nets coupled to it and the neighbours of the floating midpoints."""
    nets = {"g"} | set(equations.coupled(pairs, "g"))
    for net in equations.FLOATING:
        nets |= set(equations.coupled(pairs, net))
    return sorted(nets)


def injection_terms(env, pairs):
    """The state that g holds once SAZ has opened, s against the input at that time, and the column's
    move as SOUT and SFB open."""
    nets = neighbourhood(pairs)
    body = decks.injection(env["vdd"], env["vddl"], REFERENCE_CODE, nets)
    deck = spice.write_deck(env["folder"], "injection", "coulee-column core, injection at each level", body,
                            env)
    spice.run(deck)
    wave = spice.read_table(env["folder"] / "injection.txt", ["time", "column", "in_source", "g"])
    if wave["time"][-1] < (decks.WARM_UP_SLOTS + len(LEVELS)) * SLOT - slots.SLOT_END:
        raise spice.SimulationError("the injection run ended early")

    missing = [net for net in nets if decks.node(net) not in wave and decks.node(net) != "0"]
    if missing:
        raise spice.SimulationError(f"the injection run wrote no {', '.join(missing)}")

    def at(name, time):
        return float(np.interp(time, wave["time"], wave[name]))

    held, before, inputs, openings = [], [], [], []
    for index in range(len(LEVELS)):
        start = (decks.WARM_UP_SLOTS + index) * SLOT
        held.append({net: 0.0 if decks.node(net) == "0" else at(decks.node(net), start + SAZ_HELD)
                     for net in nets})
        before.append(at("g", start + SAZ_BEFORE))
        inputs.append(at(decks.node("s"), start + SAZ_HELD) - at("in_source", start + SAZ_HELD))
        openings.append(at("column", start + SLOT - slots.SLOT_END) - at("column", start + slots.BEFORE_OPENING))
    return held, np.array(before), np.array(inputs), np.array(openings)


def charge_terms(env, pairs, held):
    """Gate move and coupled charge from the held state to the feedback operating point of each level,
    and from the sampling to the feedback operating point of each code state."""
    level_states = [(f"level_{label(level)}", level, 0, 1) for level in LEVELS]
    states = level_states + CODE_STATES + [HALF_STATE]
    body = decks.operating_points(env["vdd"], env["vddl"], states)
    deck = spice.write_deck(env["folder"], "points", "coulee-column core operating points", body, env)
    spice.echoed(spice.run(deck), ["operating_points"])

    nets = neighbourhood(pairs)
    starts = dict(zip((name for name, *_ in level_states), held))
    terms = {}
    for name, *_ in states:
        sampled = spice.read_raw(env["folder"] / f"sample_{name}.raw")
        feedback = spice.read_raw(env["folder"] / f"feedback_{name}.raw")
        start = starts.get(name) or {net: sampled.get(decks.node(net), 0.0) for net in nets}
        moves = {}
        for net in nets:
            point = decks.node(net)
            if point == "0":
                moves[net] = 0.0
            elif point in feedback and point in sampled:
                moves[net] = feedback[point] - start[net]
            else:
                raise spice.SimulationError(f"the operating points of {name} hold no {point}")
        moves = equations.floating_moves(moves, pairs)
        terms[name] = {"gate_move": moves["g"], "coupling": equations.coupling_charge(moves, pairs),
                       "sampled_gate": sampled["g"]}
    return terms


def threshold(env):
    deck = spice.write_deck(env["folder"], "threshold", "coulee-column comparator threshold, cold start",
                            decks.threshold(), env, standard_cells=True)
    return spice.echoed(spice.run(deck), ["threshold_mv"])["threshold_mv"] * 1e-3


def noise(env, beta):
    """Estimates from .noise: the kT/C that g keeps as SAZ opens, and the comparator's noise referred to
    its input (the kT/C of its input gates as auto-zero opens and the preamp's own noise at the strobe)."""
    buffer = spice.write_deck(env["folder"], "buffer_noise", "coulee-column core, noise held on g",
                              decks.buffer_noise(env["vdd"], env["vddl"], beta), env)
    comparator = spice.write_deck(env["folder"], "comparator_noise",
                                  "coulee-column preamp, noise held on the input gates and at the strobe",
                                  decks.comparator_noise(env["vdd"], env["vddl"]), env)
    held = spice.echoed(spice.run(buffer), ["buffer_noise_v"])["buffer_noise_v"]
    inputs = spice.echoed(spice.run(comparator), ["comparator_held_v", "comparator_noise_v"])
    return held, inputs["comparator_held_v"], inputs["comparator_noise_v"]


def transistor_sweep(env):
    deck = spice.write_deck(env["folder"], "sweep", "coulee-column channel, cold-start calibration then "
                            "a sweep of nine levels", decks.sweep(), env, standard_cells=True)
    spice.run(deck, minutes=30)
    try:
        wave = slots.load(env["folder"] / "slots.txt", slots.SIGNALS["sweep"], slots.SLOTS["sweep"])
        figures = slots.sweep(wave)
    except slots.MeasurementError as error:
        raise spice.SimulationError(f"sweep: {error}") from None
    errors = np.array([figures[f"error_{label(level)}_mv"] for level in LEVELS]) * 1e-3
    return errors, int(figures["code"])


# MODEL

class Model:
    """End-of-slot error against level, code and the half step, from the block simulations."""

    def __init__(self, parameters):
        self.p = parameters
        self.levels = np.array(parameters["levels"])

    def base(self, level):
        """Error at code 0 with the half step off."""
        p = self.p
        charge = np.array([equations.charge_error(move, coupling, p["total"], p["sampling"])
                           for move, coupling in zip(p["gate_move"], p["coupling"])])
        return np.interp(level, self.levels, charge + np.array(p["input"]) + np.array(p["opening"]))

    def error(self, level, code, done=True):
        return self.base(level) + equations.trim_error(code, self.p["weights"], self.p["half"], done)

    def calibrated_code(self):
        return equations.search(lambda code: self.error(CALIBRATION_LEVEL, code, done=False),
                                self.p["threshold"])

    def terms(self, level):
        p = self.p
        index = int(np.argmin(abs(self.levels - level)))
        return {
            "gain": p["total"] * p["gate_move"][index] / p["sampling"] - p["saz"] - p["sampling_settle"],
            "coupling": -p["coupling"][index] / p["sampling"],
            "input": p["input"][index],
            "opening": p["opening"][index],
        }


def parameters(env, pairs, area_density):
    gate = equations.coupled(pairs, "g")
    total, sampling = sum(gate.values()), gate["s"]
    held, before, inputs, openings = injection_terms(env, pairs)
    terms = charge_terms(env, pairs, held)
    levels = [terms[f"level_{label(level)}"] for level in LEVELS]
    reference = terms[f"level_{label(CALIBRATION_LEVEL)}"]
    weights = [-(terms[f"bit{bit}"]["coupling"] - terms["zero"]["coupling"]) / sampling for bit in range(5)]
    half = -(terms["half"]["coupling"] - terms["zero"]["coupling"]) / sampling
    buffer_noise, comparator_gates, comparator_noise = noise(env, sampling / total)
    unit = equations.cmim(1.15, 1.15, area_density)
    return {
        "corner": env["name"],
        "levels": list(LEVELS),
        "total": total,
        "sampling": sampling,
        "gate_move": [term["gate_move"] for term in levels],
        "coupling": [term["coupling"] for term in levels],
        "saz": -float(np.mean([state["g"] for state in held]) - np.mean(before)) * total / sampling,
        "sampling_settle": -float(np.mean(before) - reference["sampled_gate"]) * total / sampling,
        "input": list(inputs),
        "opening": list(openings),
        "weights": weights,
        "half": half,
        "step_drawn": equations.trim_step(unit, sampling, env["vddl"]),
        "threshold": threshold(env),
        "buffer_noise_estimate": buffer_noise,
        "comparator_gate_noise_estimate": comparator_gates,
        "comparator_noise_estimate": comparator_noise,
    }


def summary(model):
    p = model.p
    step = float(np.mean([abs(weight) / units for weight, units in zip(p["weights"], equations.BIT_UNITS)]))
    codes, offsets = equations.draw_channels(
        CHANNELS, model.error(CALIBRATION_LEVEL, 0), p["weights"], p["half"], p["threshold"],
        p["buffer_noise_estimate"], p["comparator_noise_estimate"], SEED)
    return step, equations.spread(codes, offsets, step)


def main():
    try:
        env = spice.corner()
        env["folder"].mkdir(parents=True, exist_ok=True)
        spice.write_spiceinit(env["folder"])
        area_density = spice.cap_area_density(env["header"].read_text())
        pairs = equations.capacitances(env["netlist"].read_text(), area_density)
        model = Model(parameters(env, pairs, area_density))
        measured, code = transistor_sweep(env)
    except (spice.SimulationError, equations.ModelError, OSError) as error:
        print(f"model: {error}")
        return 1

    predicted = np.array([model.error(level, code) for level in LEVELS])
    step, spread = summary(model)
    (env["folder"] / "parameters.json").write_text(json.dumps(model.p | {"transistor_code": code}, indent=1))

    p = model.p
    figures = {
        "error_mv": float(np.max(np.abs(predicted - measured))) * 1e3,
        "code": code,
        "model_code": model.calibrated_code(),
    }
    for level, model_error, transistor_error in zip(LEVELS, predicted, measured):
        figures[f"model_{label(level)}_mv"] = model_error * 1e3
        figures[f"transistor_{label(level)}_mv"] = transistor_error * 1e3
    figures |= {
        "saz_mv": p["saz"] * 1e3,
        "sampling_settle_mv": p["sampling_settle"] * 1e3,
        "step_mv": step * 1e3,
        "step_drawn_mv": p["step_drawn"] * 1e3,
        "half_step_mv": p["half"] * 1e3,
        "code0_mv": model.error(CALIBRATION_LEVEL, 0) * 1e3,
        "threshold_mv": p["threshold"] * 1e3,
        "beta": p["sampling"] / p["total"],
    }
    for level in (LEVELS[0], CALIBRATION_LEVEL, LEVELS[-1]):
        for name, value in model.terms(level).items():
            figures[f"{name}_{label(level)}_mv"] = value * 1e3
    figures |= {
        "buffer_ktc_uv_estimate": p["buffer_noise_estimate"] * 1e6,
        "comparator_ktc_uv_estimate": p["comparator_gate_noise_estimate"] * 1e6,
        "comparator_noise_uv_estimate": p["comparator_noise_estimate"] * 1e6,
        "spread_offset_sigma_mv": spread["offset_sigma"] * 1e3,
        "spread_residual_worst_steps": spread["residual_worst_steps"],
        "spread_over_one_step": spread["residual_over_one_step"],
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
