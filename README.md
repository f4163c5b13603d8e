# babblefreeclock

babblefreeclock is an 8.0 GHz sampling-clock PLL with its own low-dropout regulator, in
IHP SG13G2, delivered as hard IP for the clock input of an RF-sampling ADC. It multiplies
a 250 MHz reference by 32. A sub-sampling phase detector samples the oscillator on each
reference edge, so in lock the divider is out of the loop and the detector's noise is not
multiplied by 32 squared. A frequency-locked helper with a dead zone pulls the oscillator
into range and then falls silent. The oscillator and its CML rail run from the on-chip
regulator, fed from 3.3 V.

```
 ref_in ──► sspd ──(held sample)──► gm_pump ──┐
   │          ▲                               ▼
   │          │ tank                      loop_filter ── vctrl ──► bank + vco_core + coil ──► cml_buffer ──► clk_out
   │          │                               ▲                          │
   │          │                           fll_pump                       ▼
   │          │                               ▲               cml_div2 ×3 ─► cml2cmos ─► tspc_div2 ×2 ─► div
   ├──────────┼───────────────────► pfd ◄─────┼───────────────────────────────────────────────────────────┘
   └─► tspc_div2 ×2 ─► clk_reg ─► sequencer (not built yet) ◄── window_comp(vctrl), rf_good, fll_busy
 vdd33 ─► bias ─► ldo ─► vdd_rf (vco_core, bank, cml_div2, cml_buffer, sspd followers)
```

## Results

Each figure is the worst over the corners that its row names, from the schematic netlists
with estimated wire loads, in the `signoff run signoff/pll.toml` of this revision (the run
that `make test` makes). The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V,
125 C) and fast (ff, 1.26 V, -40 C), and the tuning rows also run each corner at both
temperature ends.

| Row | Limit | Result | Where | Bench |
|---|---|---|---|---|
| Lowest band at 0.35 V | at most 7.8 GHz | 7.541 GHz | fast, -40 C | `tuning` |
| Highest band at 0.85 V | at least 8.2 GHz | 8.413 GHz | slow, 125 C | `tuning` |
| Overlap of neighbouring bands | at least 30% | 37.3% | slow, 125 C | `tuning` |
| Reference spur, trim at reset | at most -40 dBc | -84.6 dBc | typical | `spur` |
| Reference spur, 10 mismatch samples | at most -40 dBc | -72.8 dBc | typical, sample 8 | `spur` |
| Ripple rejection at 1 MHz | at least 30 dB | 40.6 dB | slow | `ldo` |
| Regulated rail | 1.14 to 1.26 V | 1.190 to 1.204 V | slow, fast | `ldo` |
| Lock at typical: start error | at least 20 ps | 32.6 ps | typical | `loop` |
| Lock at typical: hold error | at most 2 ps | 0.27 ps | typical | `loop` |
| Lock at typical: frequency error | at most 80 kHz | 63.6 kHz | typical | `loop` |
| Lock at every corner: start error | at least 20 ps | 32.6 ps | typical | `loop` |
| Lock at every corner: hold error | at most 2 ps | 0.71 ps | fast | `loop` |
| Lock at every corner: frequency error | at most 80 kHz | 144.7 kHz, open | fast | `loop` |
| Power, core rail and regulator output | at most 45 mW | 23.2 mW | typical | `loop` |
| 3.3 V draw (reported) | | 66.0 mW | typical | `loop` |
| Integrated jitter, 10 kHz to 100 MHz | at most 1.5 ps | not built (model) | | |
| Bandwidth and peaking | 2.5 to 10 MHz, at most 1.5 dB | not built (model) | | |
| Cold start | at most 50 us | not built (model, sequencer) | | |
| Model against transistors | at most 20% | not built (model) | | |
| Logic bench, reset test, slack, routing | | not built (sequencer) | | |

Every figure comes from the schematic netlists with estimated wire loads, since no block
is drawn yet. The phase-domain model, the sequencer and the flow are not built, so the
rows that need them (jitter, bandwidth, peaking, cold start, the model's agreement and the
logic rows) are open. `signoff/pending` lists every open row with its reason, and every
`signoff run` prints it.

## What you need

The project runs on a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
the kit's OSDI models, Python 3 and the project's sign-off command, `signoff`. The sign-off
command is a tool the project needs and does not contain. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## Running it

The two commands do their own set-up (the Python packages in `requirements.txt`).

| Command | What it does |
|---|---|
| `make lock` | the whole transistor loop at the typical corner, printing its figures and writing `doc/plots/lock_typ.png` |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/` |

The lock run takes about 35 minutes on one core. `make test` took 42 minutes on 8 cores,
most of it the lock run at the three corners side by side.

## The lock run

The sequencer is not written yet, so the lock run holds its outputs at the levels of the
tracking state (bias on, helper off, detector on, preset released, trim code 4). Each
output is a DC source behind 1 kOhm, the output resistance of a small logic driver. The
run picks the band nearest 8.0 GHz at mid-window and measures the oscillator's gain in
that band. Every run of the whole deck holds the reference low for 50 ns while the
oscillator and the regulator settle. A probe run then closes the loop for 8 reference
cycles, and the preset `vctrl` is corrected from the frequency it shows. A second short
run gives the reference one edge and reads where the detector's zero lies against it. The
lock run places its first edge so that the oscillator starts 25 ps ahead of that zero,
and runs 64 reference cycles. A 1 GOhm shunt on every node (ngspice's `rshunt`) lets the
operating point of the whole deck converge.

![Lock transient at typical](doc/plots/lock_typ.png)

The plot is the phase error of the lock run at typical in the `make test` run of this
revision. The loop settles within 2 ps of its hold mean 144 ns after the first edge.

The phase error is the time from each reference rising edge to the oscillator's nearest
rising differential zero crossing, less its mean over the last 16 reference cycles.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file; `pll.spice` is the top level |
| `benches/` | ngspice decks, the command-bench scripts and the measurements |
| `benches/bringup/` | the behavioural bring-up loop, which no configuration runs |
| `signoff/` | `pll.toml`, the locked `pll.limits.toml`, the bench fragments and `pending` |
| `tests/` | unit tests of the measurements |
| `doc/` | block interfaces, design review, design failures, sequencer rules, datasheet, plots |
