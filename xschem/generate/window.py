# ============================================================================
# window.py           writes the window schematic as text
# ============================================================================
import os
import sys

STACK = 32
params = dict(
    unit_w="0.4u", low_w="1.2u", high_w="2.4u",
    sink_unit_w="2u", sink_low_w="2.68u", sink_high_w="1.36u", sink_l="20u", sink_high_l="40u",
    in1_w="24u", in1_ng=8, load_l="1.6u", in2_w="4u", in2_l="0.13u", mirror_w="0.75u", mirror_l="1u",
    inv1_pw="0.75u", inv1_pl="0.13u", inv2_pw="1.5u", inv2_nw="1u",
    hyst_w="0.4u", hyst_l="4u", switch_w="0.3u", switch_l="0.13u", low_miller="8u",
    shift_w="2u", shift_l="2u", shift_sink_w="1u", shift_sink_l="13u", servo_w="2u", servo_l="2u",
    unit_load_w="0.5u", unit_load_l="8u", low_load_w="1u", low_load_l="2u",
    # dn_ and up_ keys size that comparator alone
    dn_tail1_w="40u", dn_tail1_ng=10, dn_in1_l="0.2u", dn_load_w="0.36u", dn_tail2_w="44u", dn_tail2_ng=11,
    dn_clamp_w="8u", dn_inv1_nw="2u",
    up_tail1_w="36u", up_tail1_ng=9, up_in1_l="0.25u", up_load_w="0.3u", up_tail2_w="40u", up_tail2_ng=10,
    up_clamp_w="6u", up_inv1_nw="1.5u",
)
HERE = os.path.dirname(os.path.abspath(__file__))
OUTPUT = os.path.join(HERE, "..", "window.sch") if os.path.basename(HERE) == "generate" else os.path.join(HERE, "window.sch")
for arg in sys.argv[1:]:
    key, value = arg.split("=")
    if key == "output":
        OUTPUT = value
    else:
        params[key] = value

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
count = {"M": 0, "C": 0, "l": 0}


def text(x, y, words, size=0.25):
    lines.append(f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}")


def rule(x, y, length=1400):
    lines.append(f"L 4 {x} {y} {x + length} {y} {{}}")


def section(x, y, title):
    text(x, y, title, 0.4)
    rule(x, y + 40)


def label(x, y, net, flip=0):
    count["l"] += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 {flip} {{name=l{count['l']} sel=true lab={net}}}".replace(" sel=true", ""))


def mos(kind, x, y, d, g, s, b, w, l, ng=1, note=None):
    count["M"] += 1
    name = f"M{count['M']}"
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                 f"model=sg13_lv_{kind} spiceprefix=X}}")
    if kind == "pmos":
        pins = {"d": (20, 30), "g": (-20, 0), "s": (20, -30), "b": (20, 0)}
    else:
        pins = {"d": (20, -30), "g": (-20, 0), "s": (20, 30), "b": (20, 0)}
    for pin, net in (("d", d), ("g", g), ("s", s), ("b", b)):
        dx, dy = pins[pin]
        label(x + dx, y + dy, net, 1 if pin != "g" else 0)
    if note:
        text(x - 60, y - 80, note, 0.2)
    return name


def cap(symbol, x, y, top, bottom, note=None, **values):
    count["C"] += 1
    name = f"C{count['C']}"
    body = f"name={name} model=cap_cmim w={values['w']} l={values['l']} m=1 spiceprefix=X"
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{{body}}}")
    label(x, y - 30, top, 1)
    label(x, y + 30, bottom, 1)
    if note:
        text(x - 40, y - 80, note, 0.2)


def stack(x, y, top, bottom, gate, prefix, w, note):
    nodes = [top] + [f"{prefix}_{i}" for i in range(1, STACK)] + [bottom]
    for i in range(STACK):
        column, row = divmod(i, 8)
        mos("pmos", x + 140 * column, y + 100 * row, nodes[i + 1], gate, nodes[i], "vin", w, "0.13u",
            note=note if i == 0 else None)


# banner and ports
text(-400, -1000, "window.sch  window comparators and thresholds (written by xschem/generate/window.py)", 0.5)
rule(-400, -950, 3200)
ports = [("iopin", "vin"), ("iopin", "gnd"), ("ipin", "vref"), ("ipin", "vctrl"), ("ipin", "ibias"),
         ("opin", "up"), ("opin", "dn"), ("opin", "vbn"), ("opin", "vbp"), ("opin", "unit_mirror"),
         ("opin", "low_mirror")]
for index, (symbol, net) in enumerate(ports):
    lines.append(f"C {{{symbol}.sym}} -400 {-880 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

# bias
section(0, -900, "Bias")
mos("nmos", 0, -700, "ibias", "ibias", "gnd", "gnd", "5u", "4u", ng=5, note="ibias diode: 5 uA, 1u fingers")
mos("nmos", 160, -700, "vbp", "ibias", "gnd", "gnd", "2u", "4u", ng=2, note="2 of 5 fingers: 2 uA")
mos("pmos", 320, -700, "vbp", "vbp", "vin", "vin", "4u", "4u", note="vbp diode: 2 uA, long for low CLM")
mos("pmos", 480, -700, "vbn", "vbp", "vin", "vin", "4u", "4u", note="2 uA into the vbn diode")
mos("nmos", 640, -700, "vbn", "vbn", "gnd", "gnd", "1u", "1u", note="delay-cell reference: 1u/1u at 2 uA")
cap("cap_cmim", 800, -700, "vbn", "gnd", w="20u", l="20u", note="kickback from 20 starved gates")

# unit replica
section(0, -500, "Unit replica and drain servo")
stack(0, -300, "vin", "unit_drain", "gnd", "unit_stack", params["unit_w"],
      "0.4u x 32 in series: low current, area for matching")
mos("nmos", 1200, -300, "unit_drain", "sink_gate", "gnd", "gnd", params["sink_unit_w"], params["sink_l"],
    note="unit sink: long, strong inversion for matching")
mos("nmos", 1400, -300, "vin", "unit_drain", "unit_shift", "gnd", params["shift_w"], params["shift_l"],
    note="level shift so the pair can reach the sink gate: 4 um2, larger gates made the servos ring")
mos("nmos", 1400, -140, "unit_shift", "ibias", "gnd", "gnd", params["shift_sink_w"], params["shift_sink_l"], note="0.3 uA, 13 um2 for matching")
mos("pmos", 1560, -450, "unit_tail", "vbp", "vin", "vin", "1u", "4u",
    note="tail 0.5 uA: at 1 uA the lower servo rang at 5 MHz at ss")
mos("pmos", 1560, -300, "unit_mirror", "unit_shift", "unit_tail", "vin", params["servo_w"], params["servo_l"], note="servo pair: 4 um2 each, larger gates made the servo ring at ss")
mos("pmos", 1720, -300, "sink_gate", "ref_shift", "unit_tail", "vin", params["servo_w"], params["servo_l"])
mos("nmos", 1560, -140, "unit_mirror", "unit_mirror", "gnd", "gnd", params["unit_load_w"], params["unit_load_l"],
    note="servo load: Vgs near the sink gate, so no systematic offset")
mos("nmos", 1720, -140, "sink_gate", "unit_mirror", "gnd", "gnd", params["unit_load_w"], params["unit_load_l"])
cap("cap_cmim", 2040, -300, "sink_gate", "unit_drain", w="20u", l="20u",
    note="Miller across the unit sink: ends a 6 MHz limit cycle at ss")

# lower threshold
section(0, 500, "Lower threshold (up)")
stack(0, 700, "vin", "low_drain", "vth_lo", "low_stack", params["low_w"],
      "residue replica: 3x the unit replica width")
mos("nmos", 1200, 700, "low_drain", "sink_gate", "gnd", "gnd", params["sink_low_w"], params["sink_l"],
    note="1.34x unit sink: edge near 1.55 units")
mos("nmos", 1400, 700, "vin", "vref", "ref_shift", "gnd", params["shift_w"], params["shift_l"], note="level shift so a PMOS pair can drive vth_lo low")
mos("nmos", 1400, 860, "ref_shift", "ibias", "gnd", "gnd", params["shift_sink_w"], params["shift_sink_l"], note="0.3 uA, 13 um2 for matching")
mos("nmos", 1560, 700, "vin", "low_drain", "low_shift", "gnd", params["shift_w"], params["shift_l"],
    note="small gate: low_drain carries the servo's second pole")
mos("nmos", 1560, 860, "low_shift", "ibias", "gnd", "gnd", params["shift_sink_w"], params["shift_sink_l"])
mos("pmos", 1720, 550, "low_tail", "vbp", "vin", "vin", "1u", "4u",
    note="tail 0.5 uA: at 1 uA it rang at 5 MHz at ss")
mos("pmos", 1720, 700, "low_mirror", "low_shift", "low_tail", "vin", params["servo_w"], params["servo_l"], note="servo pair: 4 um2 each, larger gates made the servo ring at ss")
mos("pmos", 1880, 700, "vth_lo", "ref_shift", "low_tail", "vin", params["servo_w"], params["servo_l"])
mos("nmos", 1720, 860, "low_mirror", "low_mirror", "gnd", "gnd", params["low_load_w"], params["low_load_l"], note="servo load")
mos("nmos", 1880, 860, "vth_lo", "low_mirror", "gnd", "gnd", params["low_load_w"], params["low_load_l"])
cap("cap_cmim", 2040, 700, "vth_lo", "low_drain", w=params["low_miller"], l=params["low_miller"],
    note="Miller across the replica: about 100 fF")
cap("cap_cmim", 2240, 700, "vth_lo", "gnd", w="20u", l="20u", note="absorbs comparator kickback: 0.6 pF")

# upper threshold
section(0, 1600, "Upper threshold (dn)")
stack(0, 1800, "vin", "vth_hi", "vth_hi", "high_stack", params["high_w"],
      "6x unit replica width, diode: saturated at 0.2 unit")
mos("nmos", 1200, 1800, "vth_hi", "sink_gate", "gnd", "gnd", params["sink_high_w"], params["sink_high_l"],
    note="0.34x unit sink: edge near 0.2 unit")
cap("cap_cmim", 1500, 1800, "vth_hi", "gnd", w="20u", l="20u", note="absorbs comparator kickback: 0.6 pF")


def comparator(x, y, reference, output, prefix, asserting_low):
    p = {**params, **{key[3:]: value for key, value in params.items() if key.startswith(prefix + "_")}}
    tail, vctrl_drain, reference_drain = f"{prefix}_tail", f"{prefix}_a", f"{prefix}_b"
    second_tail, mirror, second, buffer = f"{prefix}_tail2", f"{prefix}_mirror", f"{prefix}_stage2", f"{prefix}_inv"
    # stage2 output device takes the preamp side that falls when the output asserts
    falling, rising = (vctrl_drain, reference_drain) if asserting_low == "a" else (reference_drain, vctrl_drain)

    mos("pmos", x, y, tail, "vbp", "vin", "vin", p["tail1_w"], "4u", ng=p["tail1_ng"],
        note=f"preamp tail {2 * p['tail1_ng']} uA: slews the preamp outputs out of saturation in under 1 ns")
    mos("pmos", x, y + 150, vctrl_drain, "vctrl", tail, "vin", p["in1_w"], p["in1_l"], ng=p["in1_ng"],
        note="input pair: about 5 um2 for offset, short for a low Vgs under the dn tail")
    mos("pmos", x + 160, y + 150, reference_drain, reference, tail, "vin", p["in1_w"], p["in1_l"], ng=p["in1_ng"])
    mos("nmos", x, y + 300, vctrl_drain, "vin", "gnd", "gnd", p["load_w"], p["load_l"],
        note="triode load: short, its own channel charge slowed the preamp")
    mos("nmos", x + 160, y + 300, reference_drain, "vin", "gnd", "gnd", p["load_w"], p["load_l"])

    mos("pmos", x + 360, y, second_tail, "vbp", "vin", "vin", p["tail2_w"], "4u", ng=p["tail2_ng"],
        note=f"second tail {2 * p['tail2_ng']} uA: slews the drawn stage-2 node, release under 2.5 ns")
    mos("pmos", x + 360, y + 150, mirror, rising, second_tail, "vin", p["in2_w"], p["in2_l"],
        note="second pair: weak inversion for gm, narrow against Miller charge on the preamp")
    mos("pmos", x + 520, y + 150, second, falling, second_tail, "vin", p["in2_w"], p["in2_l"])
    mos("nmos", x + 360, y + 300, mirror, mirror, "gnd", "gnd", p["mirror_w"], p["mirror_l"], note="mirror load: strong inversion, low gm for offset")
    mos("nmos", x + 520, y + 300, second, mirror, "gnd", "gnd", p["mirror_w"], p["mirror_l"])

    mos("nmos", x + 520, y + 450, second_tail, second_tail, second, "gnd", p["clamp_w"], "0.13u",
        note="clamp: stage2 rests a Vgs below tail2, wide to rest near the inverter trip")
    mos("pmos", x + 720, y + 150, buffer, second, "vin", "vin", p["inv1_pw"], p["inv1_pl"], note="trip below the mirror voltage, toward the low rest level")
    mos("nmos", x + 720, y + 300, buffer, second, "gnd", "gnd", p["inv1_nw"], "0.13u")
    mos("pmos", x + 880, y + 150, output, buffer, "vin", "vin", p["inv2_pw"], "0.13u", note="drives 10 fF")
    mos("nmos", x + 880, y + 300, output, buffer, "gnd", "gnd", p["inv2_nw"], "0.13u")

    # hysteresis
    # A small current is steered into the second-stage side that the decision favours. The loop gain of this
    # feedback makes a slow input cross in one fast edge, and the hysteresis is about 2.5 to 3.5 mV.
    hysteresis = f"{prefix}_hyst"
    mos("pmos", x + 1200, y, hysteresis, "vbp", "vin", "vin", p["hyst_w"], p["hyst_l"],
        note="hysteresis source: about 0.2 uA")
    mos("pmos", x + 1200, y + 150, second, buffer, hysteresis, "vin", p["switch_w"], p["switch_l"],
        note="on while asserted: holds the decision")
    mos("pmos", x + 1360, y + 150, mirror, output, hysteresis, "vin", p["switch_w"], p["switch_l"],
        note="on while released")

section(0, 2700, "Comparators")
comparator(0, 2900, "vth_hi", "dn", "dn", "a")
comparator(0, 3500, "vth_lo", "up", "up", "b")

open(OUTPUT, "w").write("\n".join(lines) + "\n")
