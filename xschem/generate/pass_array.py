#!/usr/bin/env python3
# ============================================================================
# pass_array.py       writes xschem/pass_array.sch
# ============================================================================
import os

TARGET = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "pass_array.sch")
UNITS = 16
PITCH = 160

lines = ["v {xschem version=3.4.5 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
lines.append("T {pass_array.sch  16 separate pass units (written by xschem/generate/pass_array.py)} "
             "0 -420 0 0 0.4 0.4 {}")
lines.append("T {unit: 20u/0.13u, 0.93 mA at ss 1.08 V, 125 C, 0.16 V dropout} 0 -370 0 0 0.25 0.25 {}")
lines.append("T {one instance each, so each unit draws its own mismatch} 0 -340 0 0 0.25 0.25 {}")

# ports
ports = ["vin", "vout"] + [f"g{index}" for index in range(UNITS)]
for index, port in enumerate(ports):
    symbol = "iopin.sym" if port in ("vin", "vout") else "ipin.sym"
    lines.append(f"C {{{symbol}}} -200 {-300 + 20 * index} 0 0 {{name=p{index + 1} lab={port}}}")

# units
label = 0
for index in range(UNITS):
    x = 100 + PITCH * index
    lines.append(f"C {{sg13g2_pr/sg13_lv_pmos.sym}} {x} 0 0 0 {{name=M{index} l=0.13u w=20u ng=4 m=1 "
                 f"model=sg13_lv_pmos spiceprefix=X}}")
    for dx, dy, net in ((20, 30, "vout"), (-20, 0, f"g{index}"), (20, -30, "vin"), (20, 0, "vin")):
        label += 1
        lines.append(f"C {{lab_pin.sym}} {x + dx} {dy} 0 0 {{name=l{label} lab={net}}}")

# wire load
lines.append("C {sg13g2_pr/cap_cpara.sym} 2800 0 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}")
lines.append("C {lab_pin.sym} 2800 -30 0 0 {name=l100 lab=vout}")
lines.append("C {lab_pin.sym} 2800 30 0 0 {name=l101 lab=vin}")
lines.append("T {vout rail along 16 units, about 150 um of wide metal} 2840 -10 0 0 0.2 0.2 {}")

with open(TARGET, "w") as handle:
    handle.write("\n".join(lines) + "\n")
