#!/usr/bin/env python3
# ============================================================================
# residue_ota.py      residue OTA schematic generator
# ============================================================================

import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
TARGET = os.path.join(os.path.dirname(HERE), "residue_ota.sch")

# ----------------------------------------------------------------------------
# Sizes
# ----------------------------------------------------------------------------

# key       W        L        ng
SIZE = {
    "nb":  ("10u",   "2u",    5),
    "nk":  ("24u",   "2u",    12),
    "nf":  ("2u",    "2u",    1),
    "pf":  ("4u",    "2u",    2),
    "pg":  ("4u",    "2u",    2),
    "sl":  ("40u",   "2u",    20),
    "se":  ("0.6u",  "0.13u", 1),
    "na":  ("2u",    "1u",    1),
    "nt":  ("4u",    "1u",    2),
    "np":  ("2u",    "1u",    1),
    "nq":  ("2u",    "1u",    1),
    "pb":  ("32u",   "2u",    16),
    "pq":  ("2u",    "1u",    1),
    "pn":  ("16u",   "2u",    8),
    "nc":  ("1u",    "2u",    1),
    "nt2": ("6u",    "0.2u",  2),
    "nr":  ("8u",    "4u",    2),
    "ni":  ("96u",   "1u",    24),
    "ps":  ("96u",   "2u",    48),
    "pc":  ("32u",   "0.5u",  8),
    "nn":  ("32u",   "1u",    8),
    "nkt": ("8u",    "0.2u",  2),
    "rf":  ("0.15u", "5u",    1),
    "rs":  ("0.5u",  "0.5u",  1),
    "nm":  ("32u",   "4u",    8),
    "res": ("60u",   "0.13u", 12),
    "hs":  ("1u",    "2u",    1),
    "hl":  ("0.5u",  "2u",    1),
    "hip": ("0.5u",  "0.5u",  1),
    "hin": ("0.5u",  "0.5u",  1),
    "hd":  ("0.5u",  "0.5u",  1),
}

# key       W        L
CAP = {
    "cc":  ("60u",   "60u"),
    "ccp": ("33u",   "33u"),
    "ca":  ("36u",   "36u"),
    "cbn": ("18u",   "18u"),
    "cbp": ("18u",   "18u"),
}

# ----------------------------------------------------------------------------
# Drawing helpers
# ----------------------------------------------------------------------------

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
label_count = 0


def text(body, x, y, scale=0.2):
    lines.append(f"T {{{body}}} {x} {y} 0 0 {scale} {scale} {{}}")


def label(x, y, net):
    global label_count
    label_count += 1
    lines.append(f"C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{label_count} lab={net}}}")


def mos(kind, name, x, y, drain, gate, source, bulk, key, reason):
    w, l, ng = SIZE[key]
    lines.append(f"C {{sg13g2_pr/sg13_lv_{kind}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 "
                 f"model=sg13_lv_{kind} spiceprefix=X}}")
    if kind == "nmos":
        label(x + 20, y - 30, drain)
        label(x + 20, y + 30, source)
    else:
        label(x + 20, y + 30, drain)
        label(x + 20, y - 30, source)
    label(x - 20, y, gate)
    label(x + 20, y, bulk)
    text(reason, x + 50, y - 10)


def cap(symbol, name, x, y, top, bottom, params, reason):
    lines.append(f"C {{sg13g2_pr/{symbol}.sym}} {x} {y} 0 0 {{name={name} {params} spiceprefix=X}}")
    label(x, y - 30, top)
    label(x, y + 30, bottom)
    text(reason, x + 30, y - 10)


def cmim(name, x, y, top, bottom, key, reason):
    w, l = CAP[key]
    cap("cap_cmim", name, x, y, top, bottom, f"model=cap_cmim w={w} l={l} m=1", reason)


# ----------------------------------------------------------------------------
# Title and ports
# ----------------------------------------------------------------------------

text("residue_ota.sch  residue OTA and residue PMOS (written by xschem/generate/residue_ota.py)", 0, -1250, 0.4)

ports = [("iopin", "vin"), ("iopin", "gnd"), ("ipin", "vref"), ("ipin", "vfb"), ("iopin", "vout"),
         ("ipin", "ibias"), ("opin", "vctrl")]
for index, (kind, net) in enumerate(ports):
    lines.append(f"C {{{kind}.sym}} -400 {-1150 + 20 * index} 0 0 {{name=p{index + 1} lab={net}}}")

# ----------------------------------------------------------------------------
# Fixed bias, sink and sense
# ----------------------------------------------------------------------------

text("fixed bias and sink", 0, -1150, 0.3)
mos("nmos", "MB", 0, -1050, "ibias", "ibias", "gnd", "gnd", "nb", "ibias diode: 5 uA in five 2u fingers")
mos("nmos", "MSK", 0, -900, "vout", "ibias", "gnd", "gnd", "nk", "minimum load: 2.4x ibias, 12 uA, never adaptive; keeps vctrl off its top rail at ff, 125 C")
mos("nmos", "MFN", 0, -750, "pfloor", "ibias", "gnd", "gnd", "nf", "floor: ibias/5")
mos("pmos", "MFP", 0, -600, "pfloor", "pfloor", "vin", "vin", "pf", "floor diode")
mos("pmos", "MFO", -350, -600, "nadapt", "pfloor", "vin", "vin", "pg", "floor into adaptive diode: 1 uA")
mos("pmos", "MSL", -350, -450, "slim", "pfloor", "vin", "vin", "sl", "sense clamp: 10 uA, sets gm1 at heavy load and keeps the stack in saturation at the window top")
mos("pmos", "MSE", 0, -450, "nadapt", "vctrl", "slim", "vin", "se", "sense: 1/100 of the residue")

# ----------------------------------------------------------------------------
# Adaptive bias
# ----------------------------------------------------------------------------

text("adaptive bias (Ia = floor + sense)", 0, -300, 0.3)
mos("nmos", "MA", 0, -200, "nadapt", "nadapt", "gnd", "gnd", "na", "adaptive diode: Ia")
mos("nmos", "MRF", -350, -200, "nadapt", "vin", "nadf", "gnd", "rf",
    "adaptive filter: about 0.3 MOhm into CA, keeps the sense loop out of the residue loop's crossover")
mos("nmos", "MRS", -350, -50, "nadapt", "biased_n", "nadf", "gnd", "rs",
    "filter bypass while the hold is on, so the bias comes up with the input ramp")
mos("nmos", "MT", 0, -50, "tail", "nadf", "gnd", "gnd", "nt", "tail: 2 Ia")
mos("nmos", "MBP", 0, 100, "vbp", "nadf", "gnd", "gnd", "np", "vbp branch: Ia")
mos("nmos", "MBQ", 0, 250, "vbpc", "nadf", "gnd", "gnd", "nq", "vbpc branch: Ia")
mos("pmos", "MPB", 0, 400, "vbp", "vbp", "vin", "vin", "pb", "vbp diode: sources carry 3 Ia")
mos("pmos", "MPQ", 0, 550, "vbpc", "vbpc", "vin", "vin", "pq",
    "vbpc diode: low, MCO is a switch at the top, 2u is best for the VOUT error at ff")
mos("pmos", "MPN", 0, 700, "vbnc", "vbp", "vin", "vin", "pn", "vbnc branch: Ia/2")
mos("nmos", "MNC", 0, 850, "vbnc", "vbnc", "gnd", "gnd", "nc", "vbnc diode: mirror Vds near 0.1 V")
mos("pmos", "MPR", 0, 1000, "vbnc2", "vbp", "vin", "vin", "pn", "vbnc2 branch: Ia/2")
mos("nmos", "MNT", 0, 1150, "vbnc2", "vbnc2", "nrep", "gnd", "nt2",
    "replica of MKT at 3/4 of its width, sets the VOUT error at ff, no load")
mos("nmos", "MNR", 0, 1300, "nrep", "nrep", "gnd", "gnd", "nr", "replica of MNM at its current density")

# ----------------------------------------------------------------------------
# Folded cascode
# ----------------------------------------------------------------------------

text("folded cascode", 700, -1150, 0.3)
mos("nmos", "MIR", 700, -1050, "fold_out", "vref", "tail", "gnd", "ni",
    "input: W/L 96, near weak inversion up to the clamp")
mos("nmos", "MIF", 700, -900, "fold_mir", "vfb", "tail", "gnd", "ni", "input: matched to MIR")
mos("pmos", "MSO", 700, -750, "fold_out", "vbp", "vin", "vin", "ps", "source: weak inversion, holds 3 Ia at 0.13 V")
mos("pmos", "MSM", 700, -600, "fold_mir", "vbp", "vin", "vin", "ps", "source: matched to MSO")
mos("pmos", "MCO", 700, -450, "vctrl", "vbpc", "fold_out", "vin", "pc", "cascode: 2 Ia, triode at the top of the swing")
mos("pmos", "MCM", 700, -300, "mirror", "vbpc", "fold_mir", "vin", "pc", "cascode: matched to MCO")
mos("nmos", "MKM", 700, -150, "mirror", "vbnc", "ncm", "gnd", "nn", "mirror cascode: matched to MKO")
mos("nmos", "MKO", 700, 0, "nkt", "vbnc", "nco", "gnd", "nn", "Ahuja cascode: gm 2x input gm damps the Cc loop")
mos("nmos", "MKT", 700, 150, "vctrl", "vbnc2", "nkt", "gnd", "nkt", "top cascode: holds MKO drain at the mirror node, small and short for a light vctrl")
mos("nmos", "MNM", 700, 300, "ncm", "mirror", "gnd", "gnd", "nm",
    "mirror: W/L 8, low Vdsat at the clamp, Vgs still clears MKM at ff")
mos("nmos", "MNO", 700, 450, "nco", "mirror", "gnd", "gnd", "nm", "mirror: matched to MNM")

# ----------------------------------------------------------------------------
# Residue and compensation
# ----------------------------------------------------------------------------

text("residue and compensation", 1400, -1150, 0.3)
mos("pmos", "MR", 1400, -1050, "vout", "vctrl", "vin", "vin", "res", "residue: three pass units")
cmim("CC", 1400, -900, "vout", "nkt", "cc",
     "Ahuja into MKT source: 5.4 pF, wakes the residue from no load, MKO sits in triode at ff")
cmim("CCP", 1900, -900, "vout", "fold_out", "ccp", "Ahuja into MCO source: 1.6 pF, no limit on rising edges")
cmim("CA", 1400, -800, "nadf", "gnd", "ca", "2 pF: with MRF, adaptive bias settles in about 0.5 us")
cmim("CBN", 1400, -700, "vbnc", "gnd", "cbn", "0.5 pF: cascode gate bypass")
cmim("CBP", 1400, -600, "vin", "vbpc", "cbp", "0.5 pF: cascode gate bypass")

# ----------------------------------------------------------------------------
# Start-up hold
# ----------------------------------------------------------------------------

# The hold keeps the residue off during the input ramp until the NMOS cascode
# bias is up, because a residue turned on by a floating vctrl charges VOUT to
# VIN before the OTA can take control.
text("start-up hold", 2400, -1150, 0.3)
mos("nmos", "MHS", 2400, -1050, "biased_n", "vbnc", "gnd", "gnd", "hs",
    "vbnc sense: Ia/2, four times the load once vbnc is up")
mos("pmos", "MHL", 2400, -900, "biased_n", "pfloor", "vin", "vin", "hl", "load: floor/8, up well before vbnc")
mos("pmos", "MHP", 2400, -750, "release", "biased_n", "vin", "vin", "hip", "inverter: minimum size, static")
mos("nmos", "MHN", 2400, -600, "release", "biased_n", "gnd", "gnd", "hin", "inverter: minimum size, static")
mos("pmos", "MHD", 2400, -450, "vctrl", "release", "vin", "vin", "hd",
    "hold: minimum size, only has to beat the unbiased OTA")

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

output = sys.argv[1] if len(sys.argv) > 1 else TARGET
with open(output, "w") as handle:
    handle.write("\n".join(lines) + "\n")
