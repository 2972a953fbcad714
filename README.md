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
in LVS, and every regulator bench simulates its extraction, the OTA's with its parallel long fingers merged
(design notes 6.6). The pass array, the shift register and the controller stay schematic. The regulator settles
after the 0 to 15 mA step at tt, ss and ff and both VREF with one unit per request (design notes 2.16, 4.9). The
window's replicas are servoed to VREF, so its edges settle during the input ramp, and the clear holds the register
until both threshold servos are in regulation, so a start under load switches no unit on and off (design notes
4.12, 4.16). The OTA's adaptive bias reaches its mirrors through a filter of about 0.5 us, so it stays out of the
residue loop's crossover when the pass units sit in triode at 1.08 V and 125 C, and the regulator is also judged
there (design notes 1.20). Every bench runs with one simulator setting (gear, reltol 1e-4, rshunt 1e10, trtol 1;
design notes 4.10), and every figure is read from the simulator's own points (design notes 4.14). The offsets and
edges are found by DC sweeps (design notes, section 6), the phase margin and the VOUT error across the window by
DC sweeps of the load at each unit count (design notes 6.10), and `.ci/run` prints its wall time and its CPU time,
children included, against a budget of 7200 s. Still open: the window's up edge, start-up rows for slow ramps
under load, the stability of the threshold servos, the CPU budget of CI (9,230 s against 7,200 s), the Python
model and its yield, the Ahuja fault and the datasheet. Every row that is not met, and every part that is not
built, is listed in `signoff/pending`, which CI prints.

## 2 Results

The figures come from `.ci/run` in a fresh clone of commit 277b5d0 (2026-12-23, 8 cores, empty HOME, the shared
folder beside it), which runs `signoff run` on signoff/core.toml and signoff/lovtrak.toml. It exited 0 after 1427 s
of wall time and 9,230 s of CPU (user plus system, children included), against a CPU budget of 7200 s that is not
met yet. Later commits change only text, the pending list and the corners target, which CI does not run. Corners are
tt (1.2 V, 27 C), ss (1.08 V, -40 C) and ff (1.32 V, 125 C), and the rows marked hot run each process corner, with
its passives, at 1.08 V and 125 C. "Extracted" marks a figure simulated on the extraction of the drawn core, with
the pass array, register and controller as schematics.

The drawn core is judged alone by `signoff/core.toml`, which ended SIGNOFF PASS.

| Row (bench) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| DRC errors, residue_ota / window | 0 | 0 / 0 | | | layout |
| LVS | match | match / match | | | layout |
| Area, residue_ota / window | printed | 26267 / 25383 um2 | | | layout |
| Phase margin across the window, 0.5 to 15 mA, VREF 0.6 / 0.9 V (loop) | 45 deg | 74.0 / 77.1 | 67.5 / 68.5 | 81.8 / 81.6 | extracted |
| Comparator offset sigma, upper edge (offset, 30 samples) | 5 mV | 1.88 | 1.79 | 2.21 | extracted |
| Comparator offset sigma, lower edge (offset, 30 samples) | 5 mV | 2.31 | 2.02 | 2.55 | extracted |
| Fault fault_pair_swap | caught | caught by LVS of residue_ota | | | layout |
| Fault fault_cmp_length (cmp_hi_offset) | caught | 4.48 to 5.27 mV over the three corners, 5.27 at ff | | | extracted |

The regulator is judged by `signoff/lovtrak.toml` on the extracted core, which ended SIGNOFF OPEN: 40 of 43 rows
met, and the other three (edge_up, model_droop, model_yield) stand in `signoff/pending`. Figures are VREF 0.6 / 0.9 V
where two are given.

| Row (bench) | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| VOUT error at 0.5, 5 and 15 mA (reg) | 2 % | 0.023 / 0.029 | 0.037 / 0.042 | 0.560 / 0.251 | extracted |
| VOUT error with the residue parked up to the up edge, 0.5 to 15 mA (park) | 2 % | 0.196 / 0.052 | 0.200 / 0.043 | 0.907 / 0.412 | extracted |
| The same, hot (park) | 2 % | 1.145 / 0.374 | 1.310 / 0.322 | 1.239 / 0.560 | extracted |
| Droop, 0 to 15 mA in 100 ns (reg; the row is at VREF 0.9 V) | 120 mV | 68.8 / 71.6 | 133.4 / 81.2 | 92.1 / 90.5 | extracted |
| Droop, hot, VREF 0.9 V (reg) | 120 mV | 109.4 | 115.2 | 106.6 | extracted |
| Ripple at 5 mA (reg) | 10 mV | 0.0002 / 0.0008 | 0.0033 / 0.0103 | 0.0003 / 0.0232 | extracted |
| Switchings at 5 mA and at 15 mA (reg) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted |
| Start-up (reg) | 10 us | 2.95 / 3.10 | 4.47 / 4.61 | 2.17 / 2.01 | extracted |
| Start-up overshoot (reg) | 5 % | 0.026 / 0.020 | 0 / 0 | 3.16 / 0.30 | extracted |
| VOUT error at no load (reg) | 1 % | 0.025 / 0.019 | 0.159 / 0.392 | 0.553 / 0.303 | extracted |
| Quiescent current (reg) | 160 uA | 158.5 / 158.3 | | | extracted |
| Phase margin across the window, 0.5 to 15 mA (loop) | 45 deg | 74.0 / 77.1 | 67.5 / 68.5 | 81.8 / 81.6 | extracted |
| Phase margin across the window, hot (loop) | 45 deg | 78.2 / 71.7 | 75.9 / 70.5 | 80.4 / 70.5 | extracted |
| Phase margin at no load (loop) | 45 deg | 81.3 / 79.8 | 83.2 / 81.4 | 68.6 / 67.4 | extracted |
| Phase margin at no load, hot (loop) | 45 deg | 79.4 / 78.6 | 81.8 / 80.6 | 70.4 / 70.8 | extracted |
| Start under 1.1 units: VOUT from VREF once in the 2 % band (step) | 5 % | 1.84 / 1.95 | 1.89 / 1.95 | 1.83 / 1.92 | extracted |
| Start under 1.1 units: units switched off before the step (step) | 0 | 0 / 0 | 0 / 0 | 0 / 0 | extracted |
| Release of the clear under 1.1 units (step, printed) | | 3.59 / 3.46 us | 3.53 / 3.46 us | 3.82 / 3.69 us | extracted |
| Units moved by a half-unit step / reverse steps (step) | 1 / 0 | 1 / 0 both VREF | 1 / 0 both VREF | 1 / 0 both VREF | extracted |
| Loop latency in the step (step, printed) | | 2.45 / 2.56 ns | 3.90 / 4.48 ns | 1.87 / 1.96 ns | extracted |
| Comparator release at 30 mV, up / dn (window_delay) | 3 ns | 1.92 / 1.84 | 2.45 / 2.37 | 1.79 / 1.79 | extracted |
| Comparator offset sigma, upper / lower edge (offset, 30 samples) | 5 mV | 1.88 / 2.31 | 1.79 / 2.02 | 2.21 / 2.55 | extracted |
| Units on during a 2 us ramp (powerup, 10 samples a corner) | 0 | 0 | 0 | 0 | extracted |
| Release of the clear on the 2 us ramp (powerup, printed) | | 3.56 to 3.72 us | 3.49 to 3.65 us | 3.71 to 3.85 us | extracted |
| Units on while the clear holds, 20 us ramp (powerup_slow, VREF 0.9 V) | 0 | 0 | 0 | 0 | extracted |
| VOUT over VREF during and after the 20 us ramp (powerup_slow) | 5 % | 3.08 | 1.54 | 1.99 | extracted |
| VOUT error with 5 mA after the 20 us ramp (powerup_slow) | 2 % | 0.029 | 0.006 | 0.351 | extracted |
| Units after 5 mA following the 20 us ramp (powerup_slow) | 3 | | 4 | | extracted |
| Stage delay at code 10 (register) | 6 ns | 4.96 | 5.94 | 4.84 | schematic |
| Lockout (register) | 15 to 30 ns | 24.2 | 25.3 | 22.9 | schematic |
| Residue at the vctrl floor (ota_floor) | 2.3 units | | 2.67 / 2.80 | | extracted |
| OTA offset, 3 sigma (ota_offset, 30 samples, VREF 0.6 V) | 6 mV | -2.41 to 2.19 | -2.35 to 2.03 | -4.46 to 0.82 | extracted |
| dn edge / up edge, all corners and VREF (edges, 60 samples) | 0.15 to 0.3 / 1.5 to 1.6 units | 0.204 to 0.280 / 1.383 to 1.681, 32 outside (pending) | | | extracted |

The phase margin is the least over both ends of the window at every unit count that 0.5 to 15 mA can reach, and
the parked VOUT error the worst from 0.15 unit of residue (any load from 0.5 mA with no unit on) up to the load where
up rises (design notes 6.10). The planted fault fault_clear is caught by register_fill. The stretch rows are
printed and not met: droop 90.5 mV at ff against 80 mV, and 158.5 uA at tt against 100 uA.

## 3 Use

The targets below run from the project's root.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VREF=0.9 TEMP=27` | The whole regulator (bench reg): input ramp, then 0 to 15 mA with a 100 ns edge. Prints start-up time, VOUT error, droop, ripple and more |
| `make corners` | reg, loop, park, step and edges at tt, ss and ff, VREF 0.6 and 0.9 V |
| `make mc CORNER=ss VREF=0.6 TEMP=-40` | The fixed-seed mismatch benches (offset, ota_offset, edges), 30 samples |
| `make layout` | Draws the core with `layout/core.tcl`, writes the PNG views under `doc/`, extracts it (`make extract`, which merges the OTA's parallel long fingers) and runs `signoff run signoff/core.toml` (DRC, LVS, phase margin and comparator offsets on the extraction) |
| `make crossings` | The shortest block benches at the crossings of the specification's ranges, outside CI (results in lovtrak crossings) |
| `make test` | What CI runs: netlists, the drawn core, the measurement tests, and `signoff run` on every configuration in `signoff/` |
| `make model`, `make datasheet` | Not built yet: each stops with a message |

`make sim` also takes `VIN` (1.08 to 1.32 V). Without TEMP or VIN a run uses the corner's own temperature and
supply (tt 27 C and 1.2 V, ss -40 C and 1.08 V, ff 125 C and 1.32 V). A corner outside tt, ss and ff, a VREF outside 0.6 to 0.9 V or a
TEMP outside -40 to 125 C stops before any simulation, with the allowed values.

The top level, `lovtrak` in `spice/lovtrak.spice`, has the ports in the table below.

| Port | Connection |
|---|---|
| vin | input, 1.08 to 1.32 V |
| gnd | ground |
| vout | output, 0 to 15 mA, with its 100 pF on chip |
| vref | reference, 0.6 to 0.9 V |
| ibias_ota, ibias_win | bias currents, 5 uA each, sunk into the pin from a source referred to VIN |
| dly1, dly0 | static delay code, tied to 10 (dly1 to VIN, dly0 to ground) |

Every figure in section 2 is at these bias and code settings. The quiescent current row counts both bias currents,
and the OTA's minimum-load sink alone is 2.4 times its bias, so 10 uA each would put it well over 160 uA.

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
| `layout/` | `core.tcl`, the Magic script that draws the core, `plot.py`, which writes its PNG views, and `merge_fingers.py` with `extract.toml`, which give the OTA's extraction with its parallel long fingers merged |
| `spice/` | `shift_register.spice` and the top level `lovtrak.spice` |
| `benches/` | The ngspice decks, their shared stimulus `regulator.inc`, and `crossings.toml` |
| `model/` | The waveform measurements (`measure.py`, `post.py`) |
| `signoff/` | `lovtrak.toml` (the regulator, kind models), `core.toml` (the drawn core, kind analog), the copies of the locked limits, and `pending` |
| `doc/` | Design review, design notes, crossings, and the layout views (generated by `layout/plot.py`) |
| `tests/` | Tests of the measurements and of the finger merge, the inputs they read in `tests/cases/`, and the planted faults in `tests/faults/` |
