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

The whole regulator is drawn as transistors (schematic level) and simulated in ngspice. The layout core, the
Python model and its yield, and the planted faults are not built yet. Every row that is not met, and every part
that is not built, is listed in `signoff/pending`, which CI prints.

## 2 Results

The table below is the last run of `signoff run signoff/lovtrak.toml`. Every figure comes from the schematic
(transistor-level ngspice with estimated wire loads, no layout). Corners are tt (1.2 V, 27 C), ss (1.08 V, -40 C)
and ff (1.32 V, 125 C).

RESULTS_TABLE

## 3 Use

The targets below run from the project's root.

| Command | What it does |
|---|---|
| `make sim CORNER=tt VREF=0.9 TEMP=27` | The whole regulator (bench reg): input ramp, then 0 to 15 mA with a 100 ns edge. Prints start-up time, VOUT error, droop, ripple and more |
| `make corners` | reg, loop, step and edges at tt, ss and ff, VREF 0.6 and 0.9 V |
| `make mc CORNER=ss VREF=0.6 TEMP=-40` | The fixed-seed mismatch benches (offset, ota_offset, edges), 30 samples |
| `make test` | What CI runs: netlists, the measurement tests, and `signoff run` on every configuration in `signoff/` |
| `make layout`, `make model`, `make datasheet` | Not built yet: each stops with a message |

`make sim` also takes `VIN` (1.08 to 1.32 V). A corner outside tt, ss and ff, a VREF outside 0.6 to 0.9 V or a
TEMP outside -40 to 125 C stops before any simulation, with the allowed values.

## 4 Tools

The project needs the tools of this machine image on PATH: ngspice, xschem and `signoff`, with the IHP SG13G2 kit
under `$PDK_ROOT`. `signoff` is the project's sign-off. Only a run that ends in SIGNOFF PASS is signed off. A run
that ends in SIGNOFF OPEN has every failure on the pending list. Python 3 with numpy, scipy and pytest runs the
measurements and their tests; `.ci/run` installs these packages.

## 5 Layout of the repository

The folders follow the design. Generated files (netlists, waveforms, sign-off runs) stay under `build/`.

| Folder | Contents |
|---|---|
| `xschem/` | The five leaf schematics, and `generate/`, the scripts that write them |
| `spice/` | `shift_register.spice` and the top level `lovtrak.spice` |
| `benches/` | The ngspice decks |
| `model/` | The waveform measurements (`measure.py`, `post.py`) |
| `signoff/` | The sign-off configuration, the copy of the locked limits, and `pending` |
| `doc/` | Design review, design notes |
| `tests/` | Tests of the measurements, and the inputs they read in `tests/cases/` |
