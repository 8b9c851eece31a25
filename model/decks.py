from .spice import ROOT, expand

LEVELS = (0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0, 2.25, 2.5)
CALIBRATION_LEVEL = 1.5
SLOT = 4e-6

# Ports of the core and the deck nodes that the fixtures tie them to
CORE_PORTS = ("vdd vddl vss in out fb o az g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done "
              "vbn vbnb vcn vcp vcn2").split()
FIXTURE_NODES = {"vss": "0", "fb": "out", "az": "o"}


def node(net):
    """Deck node of a net of the extracted core."""
    if net in CORE_PORTS:
        return FIXTURE_NODES.get(net, net)
    return f"xcore.{net}"


CORE = """
* CORE, BIAS AND COLUMN
Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias
Xcore vdd vddl 0 in out out o o g ph_s ph_az ph_f ph_b trim0 trim1 trim2 trim3 trim4 done
+ vbn vbnb vcn vcp vcn2 core
Rline out column 2k
Ccolumn column 0 5p
"""


def comparator_load(phases=None):
    """The comparator on in and out as the channel leaves it after calibration, disabled.

    phases: lines that drive cmp_az, cmp_sel and cmp_clk, static low without them.
    """
    return "\n".join([
        "* COMPARATOR AS THE LOAD OF IN AND OUT",
        expand(ROOT / "cells" / "comparator.spice"),
        phases or static_lines(["cmp_az", "cmp_sel", "cmp_clk"], {}),
        "Xcmp vdd vddl 0 in out cmp_az cmp_sel cmp_clk en vbp dec comparator",
        "",
    ])


def pulses(name, level, start, width, slots):
    """A pulse in each of the first slots through 1 kOhm with 2 ns edges, low afterwards."""
    points = ["0 0"]
    for slot in range(slots):
        rise = slot * SLOT + start
        points.append(f"{rise * 1e6:.3f}u 0 {rise * 1e6 + 0.002:.3f}u {level} "
                      f"{(rise + width) * 1e6:.3f}u {level} {(rise + width) * 1e6 + 0.002:.3f}u 0")
    return f"V{name} {name}_source 0 PWL({' '.join(points)})\nR{name} {name}_source {name} 1k"


def static_lines(names, levels):
    lines = []
    for name in names:
        lines.append(f"V{name} {name}_source 0 {levels.get(name, 0)}")
        lines.append(f"R{name} {name}_source {name} 1k")
    return "\n".join(lines)


def bits(code):
    return [(code >> bit) & 1 for bit in range(5)]


# OPERATING POINTS

def operating_points(vdd, vddl, states):
    """Sampling and feedback operating points of core and bias, one pair a state.

    states: (label, level, code, done). g is held by a slow servo as in the loop bench, so out sits at
    its level in the feedback state.
    """
    lines = [
        "* SUPPLIES AND REFERENCE",
        f"Vvdd vdd 0 {vdd}",
        f"Vvddl vddl 0 {vddl}",
        "Iibias vdd ibias 2u",
        "",
        "* PHASES AND TRIM, STATIC",
        static_lines(["ph_s", "ph_az", "ph_f", "ph_b", "trim0", "trim1", "trim2", "trim3", "trim4",
                      "done", "en"], {}),
        "",
        "* INPUT",
        "Vin in_source 0 1.5",
        "Rin in_source in 10k",
        CORE,
        comparator_load(),
        "* DC SERVO ON G",
        "Vtarget target 0 1.5",
        "Gservo 0 servo out target 1u",
        "Cservo servo 0 1",
        "Rleak servo 0 1e6",
        f"Vgate_start gate_start 0 {vdd - 0.6:.4f}",
        "Bservo servo_buffer 0 V = v(gate_start) + 0.5 * tanh(2 * v(servo))",
        "Lservo servo_buffer servo_choke 1e12",
        "Rservo servo_choke g 1e15",
        "",
        "* The series midpoints float once ph_az falls, so the model takes their level from the",
        "* capacitances. 1 TOhm on every node only gives them a DC level here.",
        ".options rshunt=1e12",
        f".nodeset v(g)={vdd - 0.6:.4f} v(o)={vdd - 0.6:.4f}",
        "",
        ".control",
        "set filetype=ascii",
    ]
    for label, level, code, done in states:
        trims = [f"alter vtrim{bit} dc = {vddl * value}" for bit, value in enumerate(bits(code))]
        lines += [
            f"* {label.upper()}",
            f"alter vin dc = {level}",
            f"alter vtarget dc = {level}",
            *trims,
            f"alter vdone dc = {vddl * done}",
            "alter rservo = 1e15",
            "alter vph_f dc = 0",
            f"alter vph_s dc = {vdd}",
            f"alter vph_az dc = {vdd}",
            "op",
            f"write sample_{label}.raw all",
            "let gate_sampled = v(g)",
            "alter vgate_start dc = gate_sampled",
            "alter rservo = 1",
            "alter vph_s dc = 0",
            "alter vph_az dc = 0",
            f"alter vph_f dc = {vdd}",
            "op",
            f"write feedback_{label}.raw all",
            "",
        ]
    lines += ["echo \"operating_points = 1\"", ".endc"]
    return "\n".join(lines)


# INJECTION TRANSIENT

WARM_UP_SLOTS = 2


def injection(vdd, vddl, code, nets, levels=LEVELS, first=CALIBRATION_LEVEL, comparator=True):
    """Core and bias with a fixed code and the comparator as load, one slot a level after two slots
    from a cold start. comparator=False leaves the comparator out."""
    sequence = [first] * WARM_UP_SLOTS + list(levels)
    points = [f"0 {first}"]
    for index in range(1, len(sequence)):
        start = index * SLOT * 1e6
        points.append(f"{start:.3f}u {sequence[index - 1]} {start + 0.002:.3f}u {sequence[index]}")
    stop = len(sequence) * SLOT
    enable_off = (WARM_UP_SLOTS - 1) * SLOT + 0.1e-6
    trims = {f"trim{bit}": vddl * value for bit, value in enumerate(bits(code))}
    trims["done"] = vddl
    probes = " ".join(f"v({node(net)})" for net in nets if node(net) != "0")
    load = "\n".join([
        "* The comparator phases run up to the end of the first level, as the calibration window of the",
        "* channel runs up to the end of the sweep's first level. An auto-zero with en low leaves the input",
        "* gates near 0.7 V, a falling step of in pulls them below vss, and their recovery loads in while",
        "* the buffer samples.",
        comparator_load("\n".join([
            pulses("cmp_az", vdd, 2.0e-6, 1.45e-6, WARM_UP_SLOTS + 1),
            pulses("cmp_sel", vdd, 3.47e-6, 0.51e-6, WARM_UP_SLOTS + 1),
            pulses("cmp_clk", vddl, 3.93e-6, 0.04e-6, WARM_UP_SLOTS + 1),
        ])),
    ]) if comparator else ""
    return "\n".join([
        "* SUPPLIES AND REFERENCE",
        f"Vvdd vdd 0 PWL(0 0 50n {vdd})",
        f"Vvddl vddl 0 PWL(0 0 50n {vddl})",
        "Iibias vdd ibias PWL(0 0 50n 2u)",
        "",
        "* PHASES, ONE SLOT PERIOD, 1 kOhm SOURCES WITH 2 ns EDGES",
        f"Vph_s ph_s_source 0 PULSE(0 {vdd} 0 2n 2n 0.478u 4u)",
        "Rph_s ph_s_source ph_s 1k",
        f"Vph_az ph_az_source 0 PULSE(0 {vdd} 0 2n 2n 0.448u 4u)",
        "Rph_az ph_az_source ph_az 1k",
        f"Vph_b ph_b_source 0 PWL(0 0 2n {vdd} 0.12u {vdd} 0.122u 0 0.5u 0 0.502u {vdd} 1u {vdd} "
        "1.002u 0 4u 0) r=0",
        "Rph_b ph_b_source ph_b 1k",
        f"Vph_f ph_f_source 0 PULSE(0 {vdd} 0.5u 2n 2n 3.248u 4u)",
        "Rph_f ph_f_source ph_f 1k",
        "",
        "* TRIM HELD, HALF STEP OFF",
        static_lines(list(trims), trims),
        "* en falls at the logic clock of the last warm-up slot, as it does when done rises in the channel.",
        f"Ven en_source 0 PWL(0 {vddl} {enable_off * 1e6:.3f}u {vddl} {enable_off * 1e6 + 0.002:.3f}u 0)",
        "Ren en_source en 1k",
        "",
        "* INPUT, ONE LEVEL A SLOT",
        "Vin in_source 0 PWL(" + " ".join(points) + ")",
        "Rin in_source in 10k",
        CORE,
        load,
        ".options method=gear reltol=1e-4 num_threads=1",
        "",
        ".control",
        f"save v(column) v(in_source) {probes}",
        "* Start from every node at zero, as at power-up, with the slot benches' 4 ns step limit",
        f"tran 2n {stop * 1e6:.3f}u 0 4n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata injection.txt v(column) v(in_source) {probes}",
        ".endc",
    ])


# COMPARATOR THRESHOLD

def threshold():
    """The threshold bench's circuit, cold start only, four halvings of -0.5 to +0.5 mV."""
    text = expand(ROOT / "benches" / "threshold.spice")
    circuit = text.split("\n.control", 1)[0].split("\n", 1)[1]
    control = """
.control
save v(dec) v(out) v(in) v(vddl)
set low = -0.5e-3
set high = 0.5e-3
set held_low = -0.5
set held_high = 0.5
set trial = 0
while $trial < 4
  let middle = ($low + $high) / 2
  set level = "$&middle"
  alterparam second = $level
  reset
  tran 2n 7.99u 0 20n uic
  let last = length(time) - 1
  let above = v(dec)[last] gt (v(vddl)[last] / 2)
  let window = (time gt 7.30e-6) * (time lt 7.44e-6)
  let held = mean(window * (v(out) - v(in))) / mean(window) * 1000
  if above
    set high = $level
    set held_high = "$&held"
  else
    set low = $level
    set held_low = "$&held"
  end
  destroy all
  let next = $trial + 1
  set trial = "$&next"
end
* A threshold beyond either end of the search prints nothing, so the model bench fails
let threshold = ($held_low + $held_high) / 2
if abs(threshold) < 0.44
  echo "threshold_mv = $&threshold"
end
.endc"""
    return circuit + control


# NOISE

def buffer_noise(vdd, vddl, beta):
    """Core and bias in the sampling state, noise of the charge that g keeps when SAZ opens."""
    return "\n".join([
        "* SUPPLIES AND REFERENCE",
        f"Vvdd vdd 0 {vdd}",
        f"Vvddl vddl 0 {vddl}",
        "Iibias vdd ibias 2u",
        "",
        "* SAMPLING STATE",
        static_lines(["ph_s", "ph_az", "ph_f", "ph_b", "trim0", "trim1", "trim2", "trim3", "trim4",
                      "done", "en"], {"ph_s": vdd, "ph_az": vdd, "trim4": vddl, "done": vddl}),
        "",
        "* INPUT",
        "Vin in_source 0 dc 1.5 ac 1",
        "Rin in_source in 10k",
        CORE,
        "* PROBES",
        "* g keeps Ctot*v(g) - CS*v(s), which leaves v(g)/beta - v(s) at the output. The probes load nothing.",
        f"Eheld held 0 g 0 {1 / beta:.6g}",
        "Einput input_copy 0 xcore.s 0 1",
        "",
        ".options rshunt=1e12",
        f".nodeset v(g)={vdd - 0.6:.4f} v(o)={vdd - 0.6:.4f}",
        "",
        ".control",
        "op",
        "noise v(held, input_copy) vin dec 20 1 10g",
        "setplot noise2",
        "echo \"buffer_noise_v = $&onoise_total\"",
        ".endc",
    ])


def comparator_noise(vdd, vddl):
    """Preamp with the latch as its load: noise held on the input gates as auto-zero opens, and the
    preamp's own noise at the strobe, both referred to the input."""
    return "\n".join([
        "* SUPPLIES AND REFERENCE",
        f"Vvdd vdd 0 {vdd}",
        f"Vvddl vddl 0 {vddl}",
        "Iibias vdd ibias 2u",
        "",
        "* AUTO-ZERO STATE FIRST",
        static_lines(["cmp_az", "cmp_sel", "cmp_clk", "en"], {"cmp_az": vdd, "en": vddl}),
        "",
        "* INPUT AND HELD COLUMN",
        "* The source and column resistors are noiseless. Their noise belongs to the input and to the",
        "* column's own sampled level, which the model carries apart.",
        f"Vin in_source 0 dc {CALIBRATION_LEVEL} ac 1",
        "Rin in_source in 10k noisy=0",
        f"Vhold hold_source 0 dc {CALIBRATION_LEVEL} ac 0",
        "Rhold hold_source out 50k noisy=0",
        "Rline out column 2k noisy=0",
        "Ccolumn column 0 5p",
        "",
        "* PREAMP, LATCH AND BIAS",
        "Xbias vdd 0 ibias en vbn vbnb vcn vcp vbp vcn2 bias",
        "Xpre vdd 0 in out cmp_az cmp_sel en vbp outp outn outp outn cmp_preamp",
        "Xlat vddl 0 outp outn cmp_clk dec cmp_latch",
        "",
        "* PROBES",
        "* Each input gate keeps its charge across its input capacitor, so the noise that stays is that of",
        "* the gate against its plate. The plates stay connected and their own noise is not held.",
        "Eheld_a held_a 0 xpre.ga xpre.pa 1",
        "Eheld_b held_b 0 xpre.gb xpre.pb 1",
        "",
        "* GATE LEVELS IN THE COMPARING STATE",
        "* With auto-zero open the gates have no DC path. Noiseless 1 GOhm keepers hold them at their",
        "* auto-zero levels, which the first operating point sets, and pass nothing above 100 Hz.",
        "Rkeep_a xpre.ga keep_a 1g noisy=0",
        "Rkeep_b xpre.gb keep_b 1g noisy=0",
        "Vkeep_a keep_a 0 0",
        "Vkeep_b keep_b 0 0",
        "",
        ".options rshunt=1e12",
        "",
        ".control",
        "op",
        "let gate_a = v(xpre.ga)",
        "let gate_b = v(xpre.gb)",
        "alter vkeep_a dc = gate_a",
        "alter vkeep_b dc = gate_b",
        "noise v(held_a, held_b) vin dec 20 1 10g",
        "setplot noise2",
        "set held = \"$&onoise_total\"",
        "",
        "* comparing state: plate A on the held column, gain and output noise from it",
        "alter vcmp_az dc = 0",
        f"alter vcmp_sel dc = {vdd}",
        "alter vin ac = 0",
        "alter vhold ac = 1",
        "ac lin 1 10k 10k",
        "let gain = abs(v(outp) - v(outn)) / abs(v(out))",
        "let divider = abs(v(xpre.ga) - v(xpre.gb)) / abs(v(out))",
        "set gain = \"$&gain\"",
        "set divider = \"$&divider\"",
        "noise v(outp, outn) vhold dec 20 1 10g",
        "setplot",
        "let own = onoise_total / $gain",
        "let gates = $held / $divider",
        "let total = sqrt(gates^2 + own^2)",
        "echo \"comparator_held_v = $held\"",
        "echo \"comparator_divider = $divider\"",
        "echo \"comparator_gain = $gain\"",
        "echo \"comparator_own_v = $&own\"",
        "echo \"comparator_noise_v = $&total\"",
        ".endc",
    ])


# TRANSISTOR SWEEP

def sweep():
    """The sweep bench's channel and stimulus, as its deck has them."""
    lines = expand(ROOT / "benches" / "sweep.spice").splitlines()[1:]
    return "\n".join(line for line in lines if line.strip().lower() != ".end")
