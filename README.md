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
stay schematic. The Python model and its yield, the Ahuja fault and the datasheet are not built yet. Every row
that is not met, and every part that is not built, is listed in `signoff/pending`, which CI prints.

## 2 Results

Every figure comes from the schematic (transistor-level ngspice with estimated wire loads, no layout). Corners
are tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 125 C), each at VREF 0.6 and 0.9 V.

The figures come from `signoff run signoff/lovtrak.toml` as `.ci/run` ran it in a fresh clone of commit 112a840.
The circuits and benches have not changed since, and later commits changed only the pending list and documents.
The run of `.ci/run` on commit 26c4822 gave the same figures and ended SIGNOFF OPEN in 1316 s. "stop" marks a run in which ngspice stopped with a time step too small before the figure
was taken. Every such run, and every missed row, stands in `signoff/pending`.

| Row (bench) | Limit | tt 0.6 V | tt 0.9 V | ss 0.6 V | ss 0.9 V | ff 0.6 V | ff 0.9 V |
|---|---|---|---|---|---|---|---|
| VOUT error, worst plateau (reg) | 2 % | 0.54 | 0.059 | stop | stop | stop | 0.25 |
| Droop, 0 to 15 mA (reg) | 120 mV | | 79.1 | | stop | | 126.9 |
| Ripple at 5 mA (reg) | 10 mV | 0.0003 | 0.0004 | stop | stop | stop | 0.0009 |
| Switchings at 5 mA (reg) | 0 | 0 | 0 | stop | stop | stop | 0 |
| Start-up (reg) | 10 us | 4.42 | 2.98 | stop | stop | stop | 2.11 |
| No-load error (reg) | 1 % | 0.011 | 0.014 | stop | stop | stop | 0.20 |
| Quiescent current (reg) | 160 uA | 97.5 | 97.2 | | | | |
| Phase margin, 0.5 to 15 mA (loop) | 45 deg | 48.1 | 63.3 | 53.9 | 69.5 | 65.5 | 58.5 |
| Phase margin at no load (loop) | 45 deg | 64.6 | 63.0 | 68.7 | 65.7 | 52.3 | 46.0 |
| Crossover at the least margin (loop) | printed | 24.6 MHz | 21.2 MHz | 19.1 MHz | 14.0 MHz | 24.0 MHz | 25.1 MHz |
| Residue at the vctrl floor (ota_floor) | 2.3 units | | | 2.53 | 2.69 | | |
| Units moved by a half-unit step (step) | 1 | 1 | 1 | stop | 1 | 1 | stop |
| Units taken back after it (step) | 0 | 0 | 0 | stop | 0 | 0 | stop |

The rows under mismatch and the block rows are below, from the same run.

| Row (bench) | Limit | tt | ss | ff |
|---|---|---|---|---|
| Comparator offset sigma, upper edge (offset, 30 samples) | 5 mV | 2.01 | 1.86 | 2.12 |
| Comparator offset sigma, lower edge (offset, 30 samples) | 5 mV | 2.12 | 1.98 | 2.43 |
| OTA offset, mean +/- 3 sigma at VREF 0.6 V (ota_offset, 30 samples) | 6 mV | -2.66 to 2.55 | -2.64 to 2.35 | -5.06 to 0.66 |
| dn edge, both VREF (edges, 10 samples each) | 0.15 to 0.3 units | 0.208 to 0.284 | 0.188 to 0.280 | 0.214 to 0.287 |
| up edge, all corners and VREF (edges, 60 samples) | 1.5 to 1.6 units | 1.411 to 1.759, 33 outside | | |
| Units on during a 2 us ramp (powerup, 10 samples) | 0 | 0 | 0 | 0 |
| Stage delay at code 10 (register) | 6 ns | 4.86 | stop | 4.76 |
| Lockout (register) | 15 to 30 ns | 21.4 | stop | -31.8 (bench) |
| Quiescent current, stretch (reg) | 100 uA | 97.5 | | |
| Droop, stretch (reg) | 80 mV | 79.1 at 0.9 V | | |

The slow power-up ramp (powerup_slow, ss) stopped in ngspice at 22.09 us, and the model rows have no bench yet.

## 3 Use

The targets below run from the project's root.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VREF=0.9 TEMP=27` | The whole regulator (bench reg): input ramp, then 0 to 15 mA with a 100 ns edge. Prints start-up time, VOUT error, droop, ripple and more |
| `make corners` | reg, loop, step and edges at tt, ss and ff, VREF 0.6 and 0.9 V |
| `make mc CORNER=ss VREF=0.6 TEMP=-40` | The fixed-seed mismatch benches (offset, ota_offset, edges), 30 samples |
| `make layout` | Draws the core with `layout/core.tcl`, writes the PNG views under `doc/`, extracts both cells and runs `signoff run signoff/core.toml` (DRC, LVS, phase margin and comparator offsets on the extraction) |
| `make crossings` | The shortest block benches at the crossings of the specification's ranges, outside CI (results in `doc/crossings.rst`) |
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
