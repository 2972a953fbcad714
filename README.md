# lovtrak

lovtrak is a fully integrated, clockless digital low-dropout regulator for IHP SG13G2. It delivers 0 to 15 mA at
0.6 to 0.9 V, set by a bench reference (VREF), from a 1.08 to 1.32 V input over -40 to 125 C, with 100 pF of
on-chip cap_cmim and no external capacitor. It is built for the fine-grained power domains of a microcontroller,
and every analog block is transistor-level IP on the kit's sg13_lv devices.

Two loops share the output. The residue loop is continuous: a folded-cascode OTA with cascode (Ahuja)
compensation compares VREF with VOUT and drives the gate (vctrl) of a residue PMOS three pass units wide, which
carries the current-quantization residue. The switched loop is event-driven: two continuous-time comparators watch
vctrl, not VOUT. When the residue nears its top, `up` opens a latch-based shift register forward and the
thermometer code turns on one pass unit per stage delay. When the residue nears zero, `dn` turns units off.
Inside the window nothing switches, so there is no clock and no limit cycle at steady load.

```
 VREF ──►┌─────────────┐ vctrl ┌──────────┐ up  ┌────────────┐ en dir clr ┌────────────────┐ g0..g15 ┌────────────┐
 VOUT ──►│ residue_ota ├──┬───►│  window  ├────►│ controller ├───────────►│ shift_register ├────────►│ pass_array │
         │ + residue   │  │    │ 2 comps, │ dn  │ lockout,   │            │ 16 shift_stage │         │ 16 units   │
         │   PMOS (3u) │  │    │ replicas ├────►│ clear      │            └───────▲────────┘         └─────┬──────┘
         └──────┬──────┘  │    └────┬─────┘     └─────▲──────┘              vbn  │ dly1 dly0              │
                │         └─ C_vctrl└─── vbn (delay-cell bias) ─────────┴────────────┘                        │
 VIN ───────────┴────────────────────────────────────────────────────────────────────────────────────► VOUT ──┴── 100 pF, load
```

## 1 Status

The whole regulator is drawn as transistors and simulated in ngspice. The core (residue_ota with the residue PMOS,
and window) is drawn by `layout/core.tcl` in Magic, passes the kit's DRC with no error and matches its schematic
in LVS, and every regulator bench simulates its extraction. The pass array, the shift register and the controller
stay schematic. The regulator settles after the 0 to 15 mA step at tt, and at ss with VREF 0.9 V. At ff, and at ss
with VREF 0.6 V, the switched loop's latency (7.6 ns at tt against a 4.6 ns stage delay) lets one request move two
units, and those runs do not finish (design notes 4.8 and 4.9). The Python model and its yield, the Ahuja fault and the datasheet are not built yet. Every row that is
not met, and every part that is not built, is listed in `signoff/pending`, which CI prints.

## 2 Results

The figures come from `.ci/run` in a fresh clone of commit 3e100df (2026-12-21, 8 cores, empty HOME), which runs
`signoff run` on signoff/core.toml and signoff/lovtrak.toml. Every figure matches the sign-off runs on commit 056e7fe
except the register rows, whose benches now hold vbn on 0.6 pF (design notes 3.10). Corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 125 C).
"Extracted" marks a figure simulated on the extraction of the drawn core, with the pass array, register and
controller as schematics. "stop" marks a run in which ngspice stopped with a time step too small, and "limit" a
run that passed its bench's time limit, before the figure was taken.

The drawn core is judged alone by `signoff/core.toml`, which ended SIGNOFF PASS.

| Row (bench) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| DRC errors, residue_ota / window | 0 | 0 / 0 | | | layout |
| LVS | match | match / match | | | layout |
| Area, residue_ota / window | printed | 25766 / 19573 um2 | | | layout |
| Phase margin, 0.5 to 15 mA, VREF 0.6 / 0.9 V (loop) | 45 deg | 61.3 / 73.4 | 60.6 / 63.9 | 78.0 / 74.0 | extracted |
| Comparator offset sigma, upper edge (offset, 30 samples) | 5 mV | 1.72 | 1.75 | 1.70 | extracted |
| Comparator offset sigma, lower edge (offset, 30 samples) | 5 mV | 1.88 | 1.82 | 1.88 | extracted |
| Fault fault_pair_swap | caught | caught by LVS of residue_ota | | | layout |
| Fault fault_cmp_length (cmp_hi_offset) | caught | 5.74 to 6.08 mV at the three corners | | | extracted |

The regulator is judged by `signoff/lovtrak.toml` on the extracted core; that run ended SIGNOFF OPEN, with every
row that failed listed in `signoff/pending`. Figures are VREF 0.6 / 0.9 V where two are given.

| Row (bench) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| VOUT error at 0.5, 5 and 15 mA (reg) | 2 % | 0.022 / 0.061 | stop 6.27 us / 0.042 | stop 6.23 us / limit | extracted |
| Droop, 0 to 15 mA in 100 ns (reg) | 120 mV | 85.0 / 89.3 | stop / 118.4 | stop / limit | extracted |
| Ripple at 5 mA (reg) | 10 mV | 0.0007 / 0.0004 | stop / 0.0001 | stop / limit | extracted |
| Switchings at 5 mA and at 15 mA (reg) | 0 | 0 / 0 | stop / 0 | stop / limit | extracted |
| Start-up (reg) | 10 us | 3.01 / 3.06 | stop / 4.49 | stop / limit | extracted |
| Start-up overshoot (reg) | 5 % | 0.018 / 0.016 | stop / 0.002 | stop / limit | extracted |
| VOUT error at no load (reg) | 1 % | 0.018 / 0.016 | stop / 0.158 | stop / limit | extracted |
| Quiescent current (reg) | 160 uA | 138.1 / 137.5 | | | extracted |
| Phase margin, 0.5 to 15 mA (loop) | 45 deg | 61.3 / 73.4 | 60.6 / 63.9 | 78.0 / 74.0 | extracted |
| Phase margin at no load (loop) | 45 deg | 80.7 / 77.0 | 83.7 / 80.2 | 69.1 / 65.2 | extracted |
| Units moved by a half-unit step (step) | 1 | stop 5.54 us / stop 5.22 us | stop 4.00 us / limit | stop 5.09 us / 1 | extracted |
| Units on during a 2 us ramp (powerup, 10 samples a corner) | 0 | 0 | 0 | 0 | extracted |
| Units on during a 20 us ramp / after 5 mA (powerup_slow, VREF 0.9 V) | 0 / 3 | | 0 / 3 | | extracted |
| Stage delay at code 10 (register) | 6 ns | 4.96 | 5.92 | 4.84 | schematic |
| Lockout (register) | 15 to 30 ns | 22.5 | 24.2 | 21.7 | schematic |
| Residue at the vctrl floor (ota_floor) | 2.3 units | | 2.53 / 2.69 | | extracted |
| OTA offset, 3 sigma (ota_offset, 30 samples, VREF 0.6 V) | 6 mV | -4.54 to 2.06 over the three corners | | | extracted |
| dn edge / up edge, all corners and VREF (edges, 60 samples) | 0.15 to 0.3 / 1.5 to 1.6 units | 0.193 to 0.276 / 1.371 to 1.684, 31 outside | | | extracted |

The comparator delay for a 30 mV overdrive step (window_delay bench, run outside the configuration) is 4.6 to 7.0
ns on the extracted window over the three corners and both VREF, against 8.6 to 14.0 ns before the comparators
were reworked (design notes 4.8). In the regulator the switched loop's latency is 7.6 ns at tt, VREF 0.9 V against
a stage delay of 4.6 ns, measured on a window placement trial that was not taken (design notes 4.9). The planted
fault fault_clear is caught by register_fill (0 units at every corner). The `.ci/run` of commit 3e100df ended with
core SIGNOFF PASS and lovtrak SIGNOFF OPEN (18 of 32 rows met, every other row on `signoff/pending`), exited with
status 0 and took 4927 s against a target of 30 minutes, while a comparator sizing trial beside it held two of
the eight cores. The fresh-clone run of commit 83a6419 without that load took 3064 s.

## 3 Use

The targets below run from the project's root.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VREF=0.9 TEMP=27` | The whole regulator (bench reg): input ramp, then 0 to 15 mA with a 100 ns edge. Prints start-up time, VOUT error, droop, ripple and more |
| `make corners` | reg, loop, step and edges at tt, ss and ff, VREF 0.6 and 0.9 V |
| `make mc CORNER=ss VREF=0.6 TEMP=-40` | The fixed-seed mismatch benches (offset, ota_offset, edges), 30 samples |
| `make layout` | Draws the core with `layout/core.tcl`, writes the PNG views under `doc/`, extracts both cells and runs `signoff run signoff/core.toml` (DRC, LVS, phase margin and comparator offsets on the extraction) |
| `make crossings` | The shortest block benches at the crossings of the specification's ranges, outside CI (results in lovtrak crossings) |
| `make test` | What CI runs: netlists, the drawn core, the measurement tests, and `signoff run` on every configuration in `signoff/` |
| `make model`, `make datasheet` | Not built yet: each stops with a message |

`make sim` also takes `VIN` (1.08 to 1.32 V). Without TEMP or VIN a run uses the corner's own temperature and
supply (tt 27 C and 1.2 V, ss -40 C and 1.08 V, ff 125 C and 1.32 V). A corner outside tt, ss and ff, a VREF outside 0.6 to 0.9 V or a
TEMP outside -40 to 125 C stops before any simulation, with the allowed values.

## 4 Tools

The project needs the tools of this machine image on PATH: ngspice, xschem, Magic, Netgen, KLayout and `signoff`,
with the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the pending list. Python 3 with numpy, scipy and pytest runs the
measurements and their tests; `.ci/run` installs these packages.

## 5 Layout of the repository

The folders follow the design. Generated files (netlists, waveforms, sign-off runs) stay under `build/`.

| Folder | Contents |
|---|---|
| `xschem/` | The five leaf schematics, and `generate/`, the scripts that write them |
| `layout/` | `core.tcl`, the Magic script that draws the core, and `plot.py`, which writes its PNG views |
| `spice/` | `shift_register.spice` and the top level `lovtrak.spice` |
| `benches/` | The ngspice decks, their shared stimulus `regulator.inc`, and `crossings.toml` |
| `model/` | The waveform measurements (`measure.py`, `post.py`) |
| `signoff/` | `lovtrak.toml` (the regulator, kind models), `core.toml` (the drawn core, kind analog), the copies of the locked limits, and `pending` |
| `doc/` | Design review, design notes, crossings, and the layout views (generated by `layout/plot.py`) |
| `tests/` | Tests of the measurements, the inputs they read in `tests/cases/`, and the planted faults in `tests/faults/` |
