# babblefreeclock

babblefreeclock is an 8.0 GHz sampling-clock PLL with its own low-dropout regulator, in
IHP SG13G2, delivered as hard IP for the clock input of an RF-sampling ADC. It multiplies
a 250 MHz reference by 32. A sub-sampling phase detector samples the oscillator on each
reference edge, so in lock the divider is out of the loop and the detector's noise is not
multiplied by 32 squared. A frequency-locked helper with a dead zone pulls the oscillator
into range and then falls silent. The oscillator and its CML rail run from the on-chip
regulator, fed from 3.3 V. `clk_out` carries the oscillator at 8.0 GHz or, for the
converter's 4 GHz modes, the first divider stage's 4.0 GHz, chosen by a register bit
(CTRL bit 2, `out_div2`); the loop locks the oscillator at 8.0 GHz in both modes.

```
 ref_in ──► sspd ──(held sample)──► gm_pump ──┐
   │          ▲                               ▼
   │          │ tank                      loop_filter ── vctrl ──► bank + vco_core + coil ──► cml_buffer ──► clk_out
   │          │                               ▲                          │
   │          │                           fll_pump                       ▼
   │          │                               ▲               cml_div2 ×3 ─► cml2cmos ─► tspc_div2 ×2 ─► div
   ├──────────┼───────────────────► pfd ◄─────┼───────────────────────────────────────────────────────────┘
   └─► tspc_div2 ×2 ─► clk_reg ─► sequencer (rtl/) ◄── window_comp(vctrl), rf_good, fll_busy, cnt_clk
 first cml_div2 ─► d4g (4.0 GHz) ─► cml_buffer ─► clk_out when out_div2 = 1
 vdd33 ─► bias ─► ldo ─► vdd_rf (vco_core, bank, cml_div2, cml_buffer, sspd followers)
```


## Results

Each figure is the worst over the corners that its row names, from the `signoff run` of a
clean clone of commit 6684cc7 through `.ci/run` (the run that `make test` makes). Every
row of `signoff/pll.toml` passed there or is on the pending list, and
`signoff/bank.toml` ended SIGNOFF OPEN with only the LVS item, a tool limitation, open.
The two power rows are the exception. They come from today's circuits, with the buffer's
4 GHz path, in `signoff sim signoff/pll.toml loop --corner typ` on commit 60dc37a (run
`check`). The corners are typical (tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and fast (ff,
1.26 V, -40 C), and the tuning rows also run each corner at both temperature ends.
"Extracted" figures come from the transistor netlists with the bank extracted from its
layout and the other blocks with estimated wire loads, "split form" from the lock bench's
settling run, whose oscillator and dividers are behavioural and whose other blocks are
those netlists (see The lock run), "model" figures from the phase-domain model with every
parameter measured at that corner on those netlists, and "RTL" figures from the sequencer
in Icarus. `doc/datasheet.rst` gives every row, the project's own too.

| Row | Limit | Worst | Where | Source | Bench |
|---|---|---|---|---|---|
| Lock: start error | at least 20 ps | 29.8 ps | fast | extracted | `loop` |
| Lock: hold error | at most 2 ps | 0.11 ps | fast | extracted, split form | `loop` |
| Lock: frequency error | at most 80 kHz | 24.8 kHz | fast | extracted, split form | `loop` |
| Model against transistors, phase step | at most 20 % | 9.0 % | typ | extracted | `loop` |
| Power, core rail and regulator output | at most 45 mW | 35.4 mW | typ | extracted | `loop` |
| Bandwidth, trim at reset | 2.5 to 10 MHz | 2.89 MHz | slow | model | `model` |
| Peaking, trim at reset | at most 1.5 dB | 1.12 dB | fast | model | `model` |
| Cold start to 5 ps | at most 50 us | 24.1 us | slow | model | `model` |
| Integrated jitter, 10 kHz to 100 MHz | at most 1500 fs | 159.0 fs | typ | model | `noise` |
| Lowest band at 0.35 V | at most 7.8 GHz | 7.49 GHz | fast, -40 C | extracted | `tuning` |
| Highest band at 0.85 V | at least 8.2 GHz | 8.46 GHz | slow, 125 C | extracted | `tuning` |
| Overlap of neighbouring bands | at least 30 % | 44.1 % | slow, 125 C | extracted | `tuning` |
| Bank's capacitance overlap (`signoff/bank.toml`) | at least 30 % | 47.4 % | typ, 125 C | extracted | `bank` |
| Reference spur, trim at reset | at most -40 dBc | -87.2 dBc | slow | extracted | `spur` |
| Reference spur, 10 mismatch samples | at most -40 dBc | -76.3 dBc | typ, sample 5 | extracted | `spur` |
| Reference spur on the tank, closed loop (own row) | at most -40 dBc | -49.4 dBc | slow | extracted | `loop` |
| Ripple rejection at 1 MHz | at least 30 dB | 40.5 dB | slow | extracted | `ldo` |
| Regulated rail under load | 1.14 to 1.26 V | 1.19 V | slow | extracted | `ldo` |
| Logic bench failures | at most 0 failures | 0 failures | typ | RTL | `logic` |
| Out-of-range references flagged | at least 1 case | 2 cases | typ | RTL | `logic` |
| Outputs unknown after reset | at most 0 outputs | 0 outputs | typ | RTL | `logic` |
| Setup slack, slow and fast | at least 0 ns | 7.37 ns | slow | flow | `flow` |
| Hold slack, slow and fast | at least 0 ns | 0.10 ns | fast | flow | `flow` |
| Routing violations | at most 0 violations | 0 violations | | flow | `flow` |
| 3.3 V draw (reported) | | 99.0 mW | typ | extracted | `loop` |

The 4 GHz output mode and its rows came after that run. In the clean-clone CI run of
commit 2d78c91 (which ended SIGNOFF FAIL, see below) bench `output` gave the figures
below. The bench loads `clk_out` with MIM caps of the buffer's dummy size, 150 fF a side
at typical, which follow the kit's capacitor corner as the dummy does.

| Row | Limit | Worst | Where | Source | Bench |
|---|---|---|---|---|---|
| 8 GHz swing into 150 fF a side | at least 0.4 V | 0.425 V | slow | extracted | `output` |
| 4 GHz part of the 8 GHz output | at most -50 dBc | -56.4 dBc | fast | extracted | `output` |
| 4 GHz swing into 150 fF a side | at least 0.4 V | 0.433 V | slow | extracted | `output` |
| 4 GHz duty cycle | 48 to 52 % | 51.04 % | fast | extracted | `output` |
| 4 GHz duty cycle, 10 mismatch samples | 48 to 52 % | 51.68 % | typ, sample 1 | extracted | `output` |
| Tank's step between the modes, MIM load | at most 1 MHz | 86 kHz | slow | extracted | `output` |

The step holds only for a load that moves with the dummy. With a fixed 150 fF a side,
such as a gate input, the dummy is about 10% heavier at slow and 10% lighter at fast, and
the step then misses 1 MHz at slow. Bench `output` runs no such load, so that miss has
no figure here.

The CI run of commit 2d78c91 gave 147.5 fs of jitter, and 35.4 mW for the core rail and
the regulator's output at typical, as the power row above. The buffer's 4 GHz path draws
about 12.5 mA more from `vdd_rf`, and the regulator passes the whole `vdd_rf` current
from 3.3 V, so the 3.3 V draw rose with it. That run also found regressions, which stand
in `signoff/pending` with their reasons: at fast the characterisation's Kv run in the new
lock band drifted past its limit, so benches `loop` and `model` gave no figure there; the
oscillator's base-collector bias reached 0.418 V at fast against 0.4 V; and bench `soa`'s
4 GHz lock state found no operating point at slow.
The mode switch, the 4 GHz mode's power and its jitter are not built yet.

The settling run ends 17.1 kHz off at typical, 11.7 kHz at slow and 24.8 kHz at fast,
holding 0.09, 0.07 and 0.11 ps, and the whole deck's step starts 30.2, 30.1 and 29.8 ps
from where it holds. The model predicted 23.4, 18.2 and 28.8 kHz of frequency error left
over the same hold windows. Run `check` found the whole deck holding 2.3 ps after the
probe's detector zero at typical, 2.6 ps after it at slow and 13.6 ps before it at fast,
which is why run `lock` now places its step from that hold and not from the zero.

The reference spur that `clk_out` carries is the closed-loop figure, -52.2 dBc at typical,
-49.4 dBc at slow and -56.4 dBc at fast (row `dr20_closed_loop_spur`, run `check` of bench
`loop` in the clean-clone CI run of commit 6684cc7). It comes from the sampler's kick on the
tank at each reference edge. The spur bench's -87.2 dBc drives the sampler from a sine in
place of the tank and sees only `vctrl`'s ripple, which accounts for about -73 dBc on the
tank, so it is not the output's figure.

The helper's busy threshold is measured at every corner on its own bench: the flag sets
17 to 34 ps after charge starts to flow, past dead zones of 121 to 169 ps a side. With
those figures the quiet test's frequency bound lies below the detector loop's lock-in by a
factor of 1.71 or more (slow is the least), and the cold start locks at every corner.

`signoff/pending` lists every open row with its best figure and reason, and every
`signoff run` prints it. The datasheet (`doc/datasheet.rst`) gives the loop dynamics at
each corner, the noise by source and the power by rail.

## What you need

The project runs on a machine with the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with
the kit's OSDI models, KLayout (for the kit's PCells and its LVS deck) and its Python
module, Magic (for the extraction), Icarus Verilog, Python 3 with cocotb and the project's
sign-off command, `signoff`. The sign-off
command is a tool the project needs and does not contain. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on
the pending list.

## Running it

The two commands do their own set-up (the Python packages in `requirements.txt`).

| Command | What it does |
|---|---|
| `make lock` | the lock bench at the typical corner, about an hour (60 minutes in the CI run of commit 6684cc7, beside the other benches): its characterisation and probe, then the split form's run `settle` beside runs `check` and `lock`, which follow each other; it prints the bench's progress as it runs, a line every two minutes while the decks simulate, then the lock figures and the plot's path (`doc/plots/lock_typ.png`) |
| `make test` | the unit tests, then `signoff run` on each configuration in `signoff/` |

Both build the drawn bank first (`make layout`, `doc/layout.rst`). Further targets serve
design work: `make layout-plot` redraws the bank's picture, `make logic` runs the reset
test and the logic cases,
`make model` the loop-dynamics bench at typical, `make noise` the jitter bench at typical,
`make noise-plot` redraws the phase-noise plot from the latter, `make timing` times the whole-loop deck,
`make flow` takes the sequencer through the stock OpenROAD flow and `make flow-plot` draws its routed layout
(`doc/sequencer.rst`), and `make crossings` runs each block's
shortest bench at the crossings of the corner ranges (`doc/crossings.rst`).

`make test` took 78 minutes and 487 CPU minutes on 8 cores in the clean-clone CI run of
commit 6684cc7: 63 minutes for the specification rows of `signoff/pll.toml`, most of it
the three lock benches side by side, 14 for its planted faults, and under a minute for
`signoff/bank.toml`. The split form's three runs took 59 to 66 CPU minutes a corner there
(run `settle` 26 to 35, `check` 10 to 13 and `lock` 21 to 22). That is over CI's aim of
40 minutes, and half the CPU minutes (244) is over the 100 that a 2-core machine needs
(`doc/design_review.rst`, simulation time, and the pending row `dr24_ci_time`).

## The lock run

The lock run holds the sequencer's outputs at the levels of the tracking state (bias on,
helper off, detector on, preset released, trim code 4), each a DC source behind 1 kOhm,
the output resistance of a small logic driver. It first measures what the phase step
needs at its corner: the lock band's settled curve and local gain, the detector curve
Q(phi), the filter and the loop delay. A probe run of the whole deck, with `vctrl` and the
filter's series capacitor held by switches and the reference low for 50 ns while the
oscillator and the regulator settle, then 8 reference cycles with the loop closed,
corrects the preset `vctrl`, reads where the detector's zero lies, fits the oscillator's
remaining start-up drift and reads the tank's swing. The model, run with that drift, then
gives the capacitor offset that cancels the step's slow mode and the number of reference
cycles that a plain step needs to settle within 1 ps.

A whole deck runs about 80 reference cycles in 30 minutes of one core. Where the plain
step needs more than that with the 16-cycle hold window, as it does at every corner (125
to 226 cycles), the bench takes the split form. Its three runs start from the same probe.
Run `settle` runs beside the two whole-deck runs, and run `lock` follows run `check`,
because its step is placed from the hold that `check` measures. Each figure's line in the
log names its run.

| Run | Deck | Start | Length | Figures |
|---|---|---|---|---|
| `settle` | oscillator and dividers behavioural, every other block transistors | plain phase step 30 ps before the zero, `vctrl` and C1 both at the curve's lock voltage | the model's count for a plain step, plus the hold window | hold and frequency errors, the model's remaining errors |
| `check` | whole transistor deck | in lock, 6 ps before the zero | 10 reference cycles | the whole deck's hold and lock `vctrl`, oscillator cycles per reference cycle, sign of the correction, power, spur |
| `lock` | whole transistor deck | `vctrl` and C1 at the model's preset, 30 ps before the hold that `check` measures | 30 reference cycles | start error, agreement with the model over the whole run |

In `settle` the oscillator is a phase integrator that follows the lock band's measured
curve (a cubic fitted within 60 mV of the lock point) and drives each tank node through
the tank's resistance at resonance, from the coil, about 170 Ohm. A short calibration
run sets its drive so that the tank swings as in the probe. Because the oscillator
follows the curve exactly, `vctrl` is preset from the curve and no capacitor offset is
applied, so the run settles on its length alone. The dividers are a load on the tank
(the first stage's clock gates, estimated at 40 fF a side), their tails' current on
`vdd_rf`, and `div` and `cnt_clk` from the phase.

Run `check` gives the point where the whole deck holds. The charge that enters the filter
in each reference cycle (from C1 and C2 at the reference edges) is fitted against the phase
error with the shape of the measured detector curve Q(phi), and the hold is the phase error
at which that charge is zero (`check_hold_ps`, and `check_hold_from_zero_ps` from the
probe's detector zero). The lock `vctrl` is the run's mean `vctrl`, less its mean
frequency error over the local gain. Run `lock` is a 30-cycle step, the part where the
model and the transistors differ most, and it never reaches a hold window of its own. Its
start error is taken from the hold of run `check`, and the model is run from its first
edge, anchored at that hold and lock `vctrl`, and compared edge by edge.

Run `check` counts the oscillator's cycles in each reference cycle from its phase
unwrapped from the first edge: the cycles from the first edge to each edge, interpolated
between the tank's crossings, are rounded and then differenced. A locked crossing that
drifts across a reference edge therefore counts 32 in every interval, while a slip shows
as 31 or 33 where the phase has moved by half an oscillator cycle. The bench fails when
`check` counts other than 32 in any reference cycle or when the charge that enters the
filter does not rise with the phase error.

![Lock transient at typical](doc/plots/lock_typ.png)

The plot is the phase error of run `lock` at typical in the clean-clone CI run of commit
6684cc7, the whole transistor deck, with the model's trajectory from the same start and
the 2 ps band about the hold that run `check` measured. The
model follows it within 9.0% of the step at typical, 7.3% at slow and 7.8% at fast. The
30-cycle run is still on the loop's slow tail when it ends, which is why the frequency
row reads run `settle`: 17.1 kHz at typical after 160 cycles, 11.7 kHz at slow after 209
and 24.8 kHz at fast after 119, against at most 80 kHz.

The phase error is the time from each reference rising edge to the oscillator's nearest
rising differential zero crossing, less the point where the loop holds: the mean over the
last 16 reference cycles in run `settle`, and the hold of run `check` in run `lock`. A
1 GOhm shunt on every node (ngspice's `rshunt`) lets the operating point of the whole deck
converge. At a few held `vctrl` values it still fails, and such a run is made once more
with gmin raised tenfold (1e-10), which the bench's log says.

## Layout of the project

| Folder | Contents |
|---|---|
| `circuits/` | one block a file; `pll.spice` is the top level |
| `benches/` | ngspice decks, the command-bench scripts, the measurements and the noise runs |
| `benches/crossings/` | the crossings runs, outside CI |
| `benches/bringup/` | the behavioural bring-up loop, which no configuration runs |
| `model/` | the phase-domain model (`doc/model.rst`) |
| `rtl/`, `tb/` | the sequencer and its reset test and logic bench (`doc/sequencer.rst`) |
| `flow/` | the sequencer's OpenROAD flow configuration, constraints and script |
| `signoff/` | `pll.toml`, the locked limits, the bench fragments and `pending` |
| `tests/` | unit tests; `tests/cases` holds the logic bench's parameters, `tests/faults` the planted faults |
| `doc/` | datasheet, design review, design failures, crossings, model, sequencer, plots |
