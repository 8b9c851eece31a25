import re

import numpy as np

EDGE_CAPACITANCE = 40e-18  # cap_cmim, F per um of plate edge
MATCHING = 0.01  # cap_cmim, relative sigma times sqrt(area in um2)
UNIT_AREA = 1.15 * 1.15  # um2
BIT_UNITS = (1, 2, 4, 8, 16)
OFFSET_UNITS = 15  # plus the half unit of two in series
CS_PLATES, CS_PLATE_AREA = 4, 20.8 * 20.8
FLOATING = ("offset_mid", "half_mid")  # series midpoints, reset only while ph_az is high


class ModelError(Exception):
    pass


# CAPACITANCES OF THE EXTRACTED CORE

def cmim(width_um, length_um, area_density):
    return area_density * width_um * length_um + EDGE_CAPACITANCE * 2 * (width_um + length_um)


def capacitances(netlist, area_density, cell="core"):
    """Capacitance between every pair of nets of one subcircuit: wiring and cap_cmim plates."""
    body = re.search(rf"^\.subckt\s+{cell}\b.*?$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise ModelError(f"no subcircuit {cell} in the netlist")
    pairs = {}
    text = body.group(1).replace("\n+", " ")
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Cc" and len(fields) >= 4:
            first, second, value = fields[1], fields[2], spice_number(fields[3])
        elif len(fields) >= 4 and fields[3] == "cap_cmim":
            size = dict(field.split("=") for field in fields[4:] if "=" in field)
            first, second = fields[1], fields[2]
            value = cmim(spice_number(size["w"]) * 1e6, spice_number(size["l"]) * 1e6, area_density)
        else:
            continue
        if first != second:
            key = frozenset((first, second))
            pairs[key] = pairs.get(key, 0.0) + value
    if not pairs:
        raise ModelError(f"no capacitance in subcircuit {cell}")
    require(pairs)
    return pairs


def spice_number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", text.strip().lower())
    if not match:
        raise ModelError(f"not a SPICE number: {text}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def require(pairs, nets=("g", "s") + FLOATING):
    """The extracted core must carry the names of the nets that the model reads."""
    named = {net for key in pairs for net in key}
    missing = [net for net in nets if net not in named]
    if missing:
        raise ModelError(f"the extracted core names no net {', '.join(missing)}")


def coupled(pairs, net):
    return {next(iter(key - {net})): value for key, value in pairs.items() if net in key}


# CHARGE ON G

def floating_moves(moves, pairs, floating=FLOATING):
    """Moves of the floating nets, from charge conservation against their driven neighbours."""
    present = [net for net in floating if any(net in key for key in pairs)]
    if not present:
        return dict(moves)
    index = {net: position for position, net in enumerate(present)}
    matrix = np.zeros((len(present), len(present)))
    driven = np.zeros(len(present))
    for net in present:
        row = index[net]
        for other, value in coupled(pairs, net).items():
            matrix[row, row] += value
            if other in index:
                matrix[row, index[other]] -= value
            else:
                driven[row] += value * moves.get(other, 0.0)
    solved = np.linalg.solve(matrix, driven)
    return dict(moves) | {net: float(solved[index[net]]) for net in present}


def coupling_charge(moves, pairs, exclude=("g", "s")):
    """Charge that the moves of the nets around g push onto it, sum of C_gn * dV_n."""
    return sum(value * moves.get(net, 0.0) for net, value in coupled(pairs, "g").items()
               if net not in exclude)


def charge_error(gate_move, coupling, total, sampling):
    """Vout - Vin = (Ctot * dVg - sum C_gn * dV_n) / CS, from the charge that g holds after SAZ opens."""
    return (total * gate_move - coupling) / sampling


# TRIM

def trim_step(unit, sampling, vddl):
    return unit * vddl / sampling


def code_bits(code):
    return np.array([(code >> bit) & 1 for bit in range(5)])


def trim_error(code, weights, half=0.0, done=True):
    """Error that the plates add at a code: weights are each bit's move, half the half step's."""
    return float(code_bits(code) @ np.asarray(weights)) + (0.0 if done else half)


def search(trial_error, threshold=0.0, noise=None):
    """Code that trim_sar keeps: bit 4 first, kept when out is above in by more than the threshold."""
    code = 0
    for bit in (4, 3, 2, 1, 0):
        trial = code | (1 << bit)
        error = trial_error(trial) + (noise() if noise else 0.0)
        if error > threshold:
            code = trial
    return code


# SPREAD OVER CHANNELS

def draw_channels(count, untrimmed, weights, half, threshold, buffer_noise, comparator_noise,
                  seed, unit_sigma=MATCHING / np.sqrt(UNIT_AREA), offset_sigma=0.0, threshold_sigma=0.0):
    """Calibrate count channels drawn from the error terms, each with its own capacitor mismatch.

    untrimmed is the error at code 0 with the half step off. Each decision sees the comparator's and
    the buffer's sampled noise anew. offset_sigma and threshold_sigma add a static random offset of the
    buffer and of the comparator to each channel. Returns final codes and static errors after trim, in volts.
    """
    generator = np.random.default_rng(seed)
    weights = np.asarray(weights, dtype=float)
    units = np.asarray(BIT_UNITS)
    codes = np.zeros(count, dtype=int)
    offsets = np.zeros(count)
    unit = weights[0]
    for channel in range(count):
        bit_error = generator.standard_normal(5) * unit_sigma / np.sqrt(units)
        channel_weights = weights * (1 + bit_error)
        offset_error = generator.standard_normal() * unit_sigma * np.sqrt(OFFSET_UNITS) * abs(unit)
        if offset_sigma:
            offset_error += generator.standard_normal() * offset_sigma
        channel_threshold = threshold
        if threshold_sigma:
            channel_threshold += generator.standard_normal() * threshold_sigma
        channel_untrimmed = untrimmed - offset_error

        def trial_error(code):
            return channel_untrimmed + code_bits(code) @ channel_weights + half

        def noise():
            return (generator.standard_normal() * buffer_noise
                    - generator.standard_normal() * comparator_noise)

        codes[channel] = search(trial_error, channel_threshold, noise)
        offsets[channel] = channel_untrimmed + code_bits(codes[channel]) @ channel_weights
    return codes, offsets


def spread(codes, offsets, step):
    residual = np.abs(offsets) / step
    return {
        "offset_sigma": float(np.std(offsets)),
        "offset_mean": float(np.mean(offsets)),
        "residual_worst_steps": float(residual.max()),
        "residual_over_one_step": float(np.mean(residual > 1)),
        "code_low": int(codes.min()),
        "code_high": int(codes.max()),
    }


# LINEARITY

def inl_dnl(levels, outputs):
    """INL and DNL in LSB against the end-point line of an output sampled at equally spaced codes."""
    levels = np.asarray(levels, dtype=float)
    outputs = np.asarray(outputs, dtype=float)
    if levels.size < 3:
        raise ModelError("need at least three codes")
    lsb = (outputs[-1] - outputs[0]) / (levels.size - 1)
    line = outputs[0] + lsb * np.arange(levels.size)
    inl = (outputs - line) / lsb
    dnl = np.diff(outputs) / lsb - 1
    return inl, dnl
