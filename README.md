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
   └─► tspc_div2 ×2 ─► clk_reg ─► sequencer (rtl/) ◄── window_comp(vctrl), rf_good, fll_busy, cnt_clk
 vdd33 ─► bias ─► ldo ─► vdd_rf (vco_core, bank, cml_div2, cml_buffer, sspd followers)
```


## Results

RESULTS_INTRO

RESULTS_TABLE

`signoff/pending` lists every open row with its best figure and reason, and every
`signoff run` prints it. The datasheet (`doc/datasheet.rst`) gives the loop dynamics at
each corner, the noise by source and the power by rail.

## What you need

The project runs on a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
the kit's OSDI models, Icarus Verilog, Python 3 with cocotb and the project's sign-off
command, `signoff`. The sign-off
command is a tool the project needs and does not contain. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## Running it

The two commands do their own set-up (the Python packages in `requirements.txt`).

| Command | What it does |
|---|---|
| `make lock` | the whole transistor loop at the typical corner, printing its figures and writing `doc/plots/lock_typ.png` |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/` |

Further targets serve design work: `make logic` runs the reset test and the logic cases,
`make model` the model bench at typical, `make noise-plot` redraws the phase-noise plot
from it, `make timing` times the whole-loop deck, and `make crossings` runs each block's
shortest bench at the crossings of the corner ranges (`doc/crossings.rst`).

CI_TIME

## The lock run

The lock run holds the sequencer's outputs at the levels of the tracking state (bias on,
helper off, detector on, preset released, trim code 4), each a DC source behind 1 kOhm,
the output resistance of a small logic driver. It first measures what the phase step
needs at its corner: the lock band's settled curve and local gain, the detector curve
Q(phi), the filter and the loop delay. A probe run of the whole deck, with the reference
low for 50 ns while the oscillator and the regulator settle and then 8 reference cycles
with the loop closed, corrects the preset `vctrl` and reads where the detector's zero lies.
The model then computes the voltage on the filter's series capacitor that cancels the
step's slow mode and the number of reference cycles that the step needs to settle within
1 ps. The lock run starts 25 ps from the detector's zero and runs that count plus the
16-cycle hold window. The model is run from the same start and compared edge by edge.

![Lock transient at typical](doc/plots/lock_typ.png)

LOCK_PLOT_TEXT

The phase error is the time from each reference rising edge to the oscillator's nearest
rising differential zero crossing, less its mean over the last 16 reference cycles. A
1 GOhm shunt on every node (ngspice's `rshunt`) lets the operating point of the whole deck
converge.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file; `pll.spice` is the top level |
| `benches/` | ngspice decks, the command-bench scripts, the measurements and the noise runs |
| `benches/crossings/` | the crossings runs, outside CI |
| `benches/bringup/` | the behavioural bring-up loop, which no configuration runs |
| `model/` | the phase-domain model (`doc/model.rst`) |
| `rtl/`, `tb/` | the sequencer and its reset test and logic bench (`doc/sequencer.rst`) |
| `signoff/` | `pll.toml`, the locked limits, the bench fragments and `pending` |
| `tests/` | unit tests; `tests/cases` holds the logic bench's parameters, `tests/faults` the planted faults |
| `doc/` | datasheet, design review, design failures, crossings, model, sequencer, plots |
