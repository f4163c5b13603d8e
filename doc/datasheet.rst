babblefreeclock datasheet
=========================

babblefreeclock is an 8.0 GHz integer-N sub-sampling PLL with its own regulator, in IHP
SG13G2. It takes a 250 MHz reference and drives the clock-tree driver of an RF-sampling
ADC with a differential CML clock. The core runs from 1.2 V and the regulator from 3.3 V,
both within 5%, over -40 to 125 C. A sampling detector compares the oscillator itself with
the reference, so in lock the divider is out of the loop. A frequency-locked helper with a
dead zone, a band search and a sequencer bring the loop into lock from reset.

Every figure below comes from simulation. The analog figures come from the transistor
netlists with the capacitor bank extracted from its layout (``doc/layout.rst``) and the
other blocks with estimated wire loads, since the bank is the only block drawn so far.
Bandwidth, peaking, jitter and cold start come from the phase-domain model
(``doc/model.rst``), with every parameter measured by the benches at the corner it is
quoted for. ngspice has no periodic noise analysis and its devices are silent in a
transient, so the jitter and phase noise are estimates from simulated sensitivities and
device noise, not a random jitter of a run.

Ports
-----

The hard macro holds the analog top level (``circuits/pll.spice``) and the sequencer
(``rtl/sequencer.sv``). You connect these ports.

=====================  =========  ===========  ==============================================
Port                   Direction  Domain       Function
=====================  =========  ===========  ==============================================
vdd33                  supply     3.3 V        regulator and bias
vdd                    supply     1.2 V        core and sequencer
vss                    ground
vdd_rf                 output     1.2 V        regulated rail, for decoupling and test only
ref_in                 input      vdd          250 MHz reference
rst_n                  input      vdd          asynchronous reset, active low
clk_out_p, clk_out_n   output     vdd_rf       8.0 GHz or 4.0 GHz CML clock into 150 fF a side (CTRL bit 2)
clk_reg                output     vdd          reference divided by 4 (62.5 MHz), the register clock
reg_addr[1:0]          input      clk_reg      register address
reg_wdata[7:0]         input      clk_reg      register write data
reg_we                 input      clk_reg      register write enable
reg_rdata[7:0]         output     clk_reg      register read data
lock                   output     clk_reg      loop locked
cal_fail               output     clk_reg      calibration failed
=====================  =========  ===========  ==============================================

Between the analog top level and the sequencer run ``bias_en``, ``filt_short``, the band
code, ``fll_en``, ``fll_clr``, ``sspd_en``, ``preset``, the trim code and ``out_div2`` one way, and
``rf_good``, ``fll_busy``, ``drift_lo``, ``drift_hi`` and ``cnt_clk`` (the oscillator
divided by 128) the other. They are internal to the macro.

Registers
---------

=======  ========  ====  ========================================================  =====
Address  Register  Bits  Function                                                  Reset
=======  ========  ====  ========================================================  =====
0        CTRL      0     band override enable                                      0
0        CTRL      1     drift tracking enable                                     0
0        CTRL      2     ``out_div2``, selects the 4.0 GHz output                  0
1        BAND      3:0   band override code                                        8
2        TRIM      2:0   pump-current trim                                         4
3        STATUS    0     lock (read only)                                          0
3        STATUS    1     loss of lock, sticky, write 1 to clear                    0
3        STATUS    2     cal_fail (read only)                                      0
3        STATUS    3     drift, ``vctrl`` outside the window (read only)           0
3        STATUS    7:4   band in use (read only)                                   8
=======  ========  ====  ========================================================  =====

The output mode (CTRL bit 2) moves no count, since the loop locks the oscillator at
8.0 GHz in both modes, so ``lock`` and the sequencer's state hold when you change it
(bench ``logic``, case ``output_mode``). The section Output below gives ``clk_out`` in
both modes.
``doc/sequencer.rst`` gives the states, the output mode, the band override and drift
tracking in full.

Start-up
--------

After you release ``rst_n`` the sequencer starts the bandgap and the regulator, waits for
``rf_good`` (``vdd_rf`` above 1.10 V) and at least 128 cycles of ``clk_reg``, then searches
the 16 bands by counting the oscillator against the reference. Of the last band kept and
the last band dropped, it keeps the one whose count lies nearer 256. It runs the helper
until no pulse passes the dead zone by the busy threshold for 128 cycles, checks that
``vctrl`` lies inside 0.35 to 0.85 V, and hands over to the sampling detector. ``lock``
rises after 32 cycles without a count slip.

=========================  ====================  ===========================================
Step                       Typical time          Source
=========================  ====================  ===========================================
``rf_good`` after bias     0.88 us               bench ``startup``, typical, commit b2af6a8
BIAS state                 2.05 us at least      128 cycles of ``clk_reg``
band search                17.4 us               4 decisions of 272 cycles of ``clk_reg``,
                                                 a fifth only when the search ends on band 0
helper, window, handover   4.7 us                bench ``logic``, case ``cold_start``
cold start to 5 ps         23.7 us               bench ``model``, typical
longest path               40.1 us               bench ``logic``, case ``longest_path``
=========================  ====================  ===========================================

The ``rf_good`` time comes from ``signoff sim signoff/pll.toml startup --corner typ`` on
commit b2af6a8, after the bias block's enable shifter and the regulator's ``rf_good``
stage were made safe for either supply order. It is 1.16 us at slow and 0.69 us at fast,
with ``vdd_rf`` at 1.136 to 1.140 V when ``rf_good`` rises.

With ``vdd`` up first, ``rf_good`` stays low until ``vdd33`` is up and the rail has
passed its threshold. With ``vdd33`` up first, the bias block stays off until
``bias_en`` is driven high from ``vdd``, and ``en33`` stays below 0.17 V while ``vdd33``
ramps. Release ``rst_n`` once ``vdd33`` is up. Without ``rf_good`` the sequencer leaves
BIAS for FAIL after 1024 cycles of ``clk_reg`` (16.4 us), with ``cal_fail`` high, and a
reset starts it again.

The longest path is a search that ends on band 0, a helper time-out of 512 cycles, a
WINDOW step and a second helper run. Across two band steps of reference, swept in quarter
counts, lock lands at 0.487 to 0.725 V, at most 125 mV from the window's middle (bench
``logic``, case ``landing_sweep``, typical parameters).

A reference outside the bank's reach ends in FAIL with ``cal_fail`` high. You can then
write a band with the override, or reset the macro.

Performance
-----------

Each figure names its bench and the corner of its worst value. The corners are typical
(tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C), with the
passives and bipolars at their matching corners. Source "model" means the phase-domain
model with parameters measured at that corner, "extracted" the transistor netlists with
the bank extracted from its layout and the other blocks with estimated wire loads, and
"schematic" a bench whose deck holds no bank.

The figures come from the ``signoff run signoff/pll.toml`` of a clean clone of commit
cae1626 through ``.ci/run``, on the circuits with the buffer's 4 GHz path. Every row passed
there or is on the pending list, and a row with no figure gave none at some corner (its
status and the pending list say why). Rows whose names start with ``dr`` and the row
``noise_corners`` are the project's own, from the design review
(``doc/design_review.rst``). Stretch rows gate nothing. The table is written by
``doc/performance.py`` from that run's ``table.md`` and ``values.csv``.

.. include:: performance.rst

The full table, with every corner, is written to ``build/signoff/pll/spec/table.md`` by
each run of ``signoff run signoff/pll.toml``.

Loop dynamics
-------------

The loop gain is ``Kd Z(s) 2 pi Kv / s exp(-s Td)``, with Kd the slope of the measured
detector curve Q(phi) at the lock point. The loop is centred on the plan's product (Kd
about 0.82 uA/rad at 440 MHz/V), and bandwidth and peaking are read at the local Kv of
both window ends and of mid-window. The worst of the three stands.

The figures below come from bench ``model`` in the clean-clone CI run of commit 6684cc7
(``signoff run signoff/pll.toml``), with the pump trim at its reset code.

=======  ====  ===========  ====================  ========================  =====================
Corner   Band  Kd           Kv low, mid, high     Bandwidth low, mid, high  Peaking low, mid, high
=======  ====  ===========  ====================  ========================  =====================
typical  9     0.84 uA/rad  342, 397, 330 MHz/V   3.97, 4.66, 3.82 MHz      0.98, 0.89, 1.00 dB
slow     12    0.57 uA/rad  342, 415, 324 MHz/V   3.06, 3.77, 2.89 MHz      1.01, 0.89, 1.05 dB
fast     6     1.02 uA/rad  317, 367, 341 MHz/V   4.04, 4.71, 4.36 MHz      1.12, 1.01, 1.06 dB
=======  ====  ===========  ====================  ========================  =====================

"Low" and "high" are the local Kv at ``vctrl`` 0.35 V and 0.85 V, the ends of the window
inside which the sequencer accepts lock.

The slow corner's bandwidth sits closest to its limit, 2.89 MHz at the high end of the
window, 16% above 2.5 MHz. The trim register scales the pump's gain by (4 + code)/8 by design. Measured at DC on the
pump alone at typical, code 7 gives 1.29 times the gain of code 4.

Phase noise and jitter
----------------------

.. image:: plots/phase_noise_typ.png

The plot gives the output phase noise by source at typical, drawn by
``benches/plot_noise.py`` from the noise bench's typical run in the clean-clone CI run of
commit 6684cc7. Each source reaches the
output through its own transfer: the oscillator's through ``1 - H``, the detector's and
pump's through ``H / Kd``, the filter resistor's through the filter and ``(1 - H) Kv / f``,
and the regulator's through the oscillator's pushing. The oscillator's noise comes from
its impulse sensitivity function, measured with 24 small charge kicks in one settled
transient, and from ``.noise`` at 16 bias points of the cycle. A Leeson estimate from the
loaded tank's Q and power is printed beside it as a check.

The jitter from 10 kHz to 100 MHz, by source, from bench ``noise`` in the same CI run.
Each figure is an estimate from simulated sensitivities and device noise.

=========================  ========  ======  ======  =========================================
Source                     Typical   Slow    Fast    Measured on
=========================  ========  ======  ======  =========================================
oscillator                 84 fs     111 fs  73 fs   impulse sensitivity and ``.noise``
detector pump              107 fs    162 fs  76 fs   ``.noise`` of the pump during its pulse
filter resistor            71 fs     101 fs  54 fs   4kTR of the fitted R
sampler (kT/C)             4 fs      8 fs    3 fs    hold capacitance from an AC run
regulator (pushing)        42 fs     28 fs   23 fs   ``.noise`` of ``vdd_rf`` and the pushing
total                      159 fs    223 fs  121 fs  limit 1500 fs at typical
=========================  ========  ======  ======  =========================================

The free-running oscillator's phase noise at 1 MHz is -108.6 dBc/Hz at typical, against a
Leeson estimate of -113.3 dBc/Hz from the loaded tank's Q of 7.9 and 0.92 mW in the tank.

The pump's share is above the plan's 40 fs, because its mirror devices have a flicker
corner near 3 MHz. The reference clock's own noise is not part of the IP and is left out.
The reference sharpener's jitter is not simulated.

Output
------

``clk_out`` carries the oscillator at 8.0 GHz with CTRL bit 2 at 0 (after reset), or the
first divider stage's 4.0 GHz with the bit at 1. The buffer (``circuits/cml_buffer.spice``)
has two tank-driven pairs on one steered tail current, pair A into ``clk_out`` and its twin
A' into a dummy load that copies the output's, so the tank sees one conducting and one
idle pair in either mode. The dummy's 150 fF is a MIM cap, which follows the kit's
capacitor corner. The 4 GHz path (two pre-amplifiers on ``d4g`` and pair B) runs in both
modes, and cascode switches steer pair B's drains to ``clk_out`` or to the dummy load.
Caps from each load node to the opposite tank side cancel what the idle pair passes
between its drains and the tank.

The figures below come from bench ``output``: the oscillator with its coil, core,
extracted bank, sampler, regulator, first divider stage and buffer into MIM caps of the
dummy's size a side (150 fF at typical, about 10% more at slow and 10% less at fast), at
the lock band and ``vctrl`` that the band search finds for 8.0 GHz, once in each mode
(``signoff sim signoff/pll.toml output --corner typ,slow,fast --samples 0`` on the
circuits of commit 09db1ea; the lock bands are 9, 11 and 6). Swings are differential peaks over 8 ns after 20 ns
of settling.

==============================  ========  ========  ========  ====================
Figure                          typical   slow      fast      limit
==============================  ========  ========  ========  ====================
8 GHz swing                     0.503 V   0.425 V   0.551 V   at least 0.4 V
8 GHz common mode               0.803 V   0.819 V   0.794 V
4 GHz part in 8 GHz mode (dBc)  -56.4     -57.2     -56.4     at most -50
4 GHz swing                     0.590 V   0.433 V   0.649 V   at least 0.4 V
4 GHz common mode               0.855 V   0.890 V   0.834 V
4 GHz duty cycle                50.91 %   49.17 %   51.04 %   48 to 52 %
step between modes, MIM load    57 kHz    86 kHz    28 kHz    at most 1 MHz
==============================  ========  ========  ========  ====================

The 4 GHz part in 8 GHz mode is what ``clk_out`` carries at half its frequency, in dB of
the carrier: it moves alternate edges the opposite ways, an even/odd skew for the
converter. Over ten fixed-seed mismatch samples at typical the duty cycle lay between
50.58 and 51.34 % (sigma 0.24 %, row ``out4_duty_mismatch``) in the same bench on the
circuits of commit 1621ae1, whose bank held 0.04 pF more fixed capacitance; the samples
run the 4 GHz mode alone at the nominal typical lock point, now band 9 at 0.6 V.

The two modes draw the same current: the buffer takes about 19 mA from ``vdd_rf`` in
both (pair A or A' 7 mA, pair B 7 mA, its pre-amplifiers 5 mA), against 6.5 mA for the
8 GHz-only buffer of earlier releases (the Power section gives the whole draw). The
mode switch's own transient, the power of the whole deck in 4 GHz mode and the 4 GHz
output's jitter are not simulated yet (rows ``mode_switch``, ``power_mode4`` and
``jitter_mode4``, pending).

The step between the modes is small only while the output's load moves with the dummy, as
MIM caps of its size do. With a fixed 150 fF a side, such as a gate input, the dummy is
about 10% heavier at slow and 10% lighter at fast, and the step then misses 1 MHz at slow.
Bench ``output`` runs no such load, so that miss has no figure here.

Power
-----

The regulator's output current is measured as the current of its pass devices. The
figures are the mean over the 8 cycles after the first two of the split form's run
``check``, ten reference cycles of the whole deck started in lock. The regulator passes
the whole ``vdd_rf`` current from ``vdd33``, so the 3.3 V draw is about 2.9 times the
regulated power.

============================  =========  =========  =========  ================
Rail                          typical    slow       fast       limit
============================  =========  =========  =========  ================
vdd (core)                    1.285 mW   1.019 mW   no figure
vdd_rf (regulator output)     34.134 mW  29.246 mW  no figure
core plus regulator output    35.419 mW  30.266 mW  no figure  45 mW at typical
vdd33 (reported)              99.026 mW  81.381 mW  no figure
============================  =========  =========  =========  ================

The figures come from bench ``loop`` on commit 60dc37a, whose circuits include the
buffer's 4 GHz path (``signoff sim signoff/pll.toml loop --corner typ``, and ``--corner
slow --out build/signoff/loop_slow``). The clean-clone CI run of commit cae1626, on the
same circuits, printed the same figures at both corners. At fast its bench ``loop``
stopped before its lock runs, because the characterisation's Kv run in band 6 drifted
past the bench's limit (pending rows ``lock_start`` to ``dr20_closed_loop_spur``), so
there is no fast figure. The sequencer's own power is not in these figures, since the
lock run holds its outputs as sources.

Power by block
--------------

The tables below give the mean power that each block of the analog top level draws from
each rail near lock. Every rail pin of every block instance in ``circuits/pll.spice`` is
fed through its own 0 V source, so the blocks on a rail add up to that rail's source.

The regulator appears twice. Its ``vdd33`` row carries the whole ``vdd_rf`` load, and its
output row is what the blocks on ``vdd_rf`` share. To get the power from your supplies,
you add the ``vdd`` and ``vdd33`` rows only, so that the ``vdd_rf`` blocks are not counted
twice. The oscillator core's tail current enters the tank through the coil's centre tap,
so the oscillator's power is the coil's row plus the core's. The regulator's pass devices
carry about 15 uW less than its output, because its ``rf_good`` reference lifts
``vdd_rf`` with 12.5 uA from ``vdd33``.

.. include:: power.rst

The figures come from bench ``power`` (``benches/power.py``), run as ``signoff sim
signoff/pll.toml power --corner C --out build/signoff/power_C`` at typical and slow on
commit 60dc37a, whose circuits include the buffer's 4 GHz path. The bench finds the lock
band and the ``vctrl`` of 8.0 GHz on the settled oscillator curve, holds ``vctrl`` and the
filter's series capacitor there through the lock run's switches for the 50 ns quiet
start, and then runs 8 reference cycles in closed loop. The figures are the mean over the
last 4 of them. The loop is still pulling in over that window, at most 1.64 MHz from
8.0 GHz (at typical) and without a cycle slip, which the run table gives for each corner.
The whole deck took 11 to 12 CPU minutes a corner. The tables are written by
``doc/power_by_block.py`` from the runs' logs.

The table has no fast column. At fast the same command found no operating point for the
whole deck (band 6, ``vctrl`` held at 0.5919 V, time step too small at the oscillator's
``xq1``), and the bench makes no second try. The sequencer's own power is not included.

Layout
------

======================  ==================  ====================================================
Block                   Size                Figures
======================  ==================  ====================================================
capacitor bank          222.8 x 43.3 um     drawn by ``layout/bank.py``, ``doc/layout.rst``
sequencer               250 x 250 um        22,137 um² of 1,534 cells (52% of its 210 um core),
                                            setup slack 7.37 ns, hold slack 0.10 ns, no
                                            routing or DRC violation
======================  ==================  ====================================================

The sequencer's figures come from bench ``flow`` in the clean-clone CI run of commit 6684cc7
(the same as ``signoff sim signoff/pll.toml flow`` on commit 4ca6fac), which takes it through the stock OpenROAD flow on ihp-sg13g2 and times it
at the slow and fast corners with a 5% derate. ``doc/sequencer.rst`` gives its constraints.

.. image:: plots/sequencer_layout.png

What was not simulated
----------------------

- Only the capacitor bank is drawn (222.8 x 43.3 um, 9648 um², ``doc/layout.rst``). Every
  bench that holds it simulates its extraction, with capacitance only; the other blocks
  are schematics with estimated wire loads.
- The sequencer's routed netlist is timed by static timing analysis only (``doc/sequencer.rst``).
  Its gate-level netlist is not simulated, and one parasitic extraction serves both
  timing corners.
- The lock run holds the sequencer at its tracking state, with its outputs as sources
  behind 1 kOhm. The sequencer's own sequence runs around the model only.
- The lock rows' hold and frequency figures come from the split form's settling run, in
  which the oscillator is a phase integrator on the lock band's measured curve and the
  dividers are a tank load and tail currents. The whole deck's runs give the start
  error, the agreement, the count check, power and spur.
- The lock run presets ``vctrl`` and the filter's series capacitor through two ideal
  10 Ohm switches from bench sources, in place of the sequencer's preset and the FLL, and
  opens them (1 TOhm, about 0.5 pA) 0.5 ns before its first reference edge, so the step
  starts from the state that the plan gives.
- The spur bench drives the sampler from a sine behind 120 Ohm in place of the tank, so
  its figure holds only the spur that ``vctrl``'s ripple makes (about -73 dBc on the
  tank). The spur that ``clk_out`` carries is the lock run's closed-loop figure (row
  ``dr20_closed_loop_spur``), set by the sampler's kick on the tank at each reference edge:
  -52.2 dBc at typical, -49.4 dBc at slow and -56.4 dBc at fast in the clean-clone CI run
  of commit 6684cc7. Plan for that figure, not the spur bench's -87.2 dBc.
- The detector bench measures the pump's gm with DC sources on the pump's inputs, and the
  regulator bench measures the load current through a zero-volt source.
- The crossings of the corner ranges were run once, outside CI (``doc/crossings.rst``).
