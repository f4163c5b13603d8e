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
clk_out_p, clk_out_n   output     vdd_rf       8.0 GHz CML clock into 150 fF a side
clk_reg                output     vdd          reference divided by 4 (62.5 MHz), the register clock
reg_addr[1:0]          input      clk_reg      register address
reg_wdata[7:0]         input      clk_reg      register write data
reg_we                 input      clk_reg      register write enable
reg_rdata[7:0]         output     clk_reg      register read data
lock                   output     clk_reg      loop locked
cal_fail               output     clk_reg      calibration failed
=====================  =========  ===========  ==============================================

Between the analog top level and the sequencer run ``bias_en``, ``filt_short``, the band
code, ``fll_en``, ``fll_clr``, ``sspd_en``, ``preset`` and the trim code one way, and
``rf_good``, ``fll_busy``, ``drift_lo``, ``drift_hi`` and ``cnt_clk`` (the oscillator
divided by 128) the other. They are internal to the macro.

Registers
---------

=======  ========  ====  ========================================================  =====
Address  Register  Bits  Function                                                  Reset
=======  ========  ====  ========================================================  =====
0        CTRL      0     band override enable                                      0
0        CTRL      1     drift tracking enable                                     0
1        BAND      3:0   band override code                                        8
2        TRIM      2:0   pump-current trim                                         4
3        STATUS    0     lock (read only)                                          0
3        STATUS    1     loss of lock, sticky, write 1 to clear                    0
3        STATUS    2     cal_fail (read only)                                      0
3        STATUS    3     drift, ``vctrl`` outside the window (read only)           0
3        STATUS    7:4   band in use (read only)                                   8
=======  ========  ====  ========================================================  =====

``doc/sequencer.rst`` gives the states, the band override and drift tracking in full.

Start-up
--------

After you release ``rst_n`` the sequencer starts the bandgap and the regulator, waits for
``rf_good`` (``vdd_rf`` above 1.10 V) and at least 128 cycles of ``clk_reg``, then searches
the 16 bands by counting the oscillator against the reference, runs the helper until it
falls quiet, checks that ``vctrl`` lies inside 0.35 to 0.85 V, and hands over to the
sampling detector. ``lock`` rises after 32 cycles without a count slip.

=========================  ====================  ===========================================
Step                       Typical time          Source
=========================  ====================  ===========================================
``rf_good`` after bias     0.85 us               bench ``startup``, typical
BIAS state                 2.05 us at least      128 cycles of ``clk_reg``
band search                17.4 us               4 decisions of 272 cycles of ``clk_reg``
helper, window, handover   about 3.5 us          the rest of the typical cold start
cold start to 5 ps         23.0 us               bench ``model``, typical
=========================  ====================  ===========================================

A reference outside the bank's reach ends in FAIL with ``cal_fail`` high. You can then
write a band with the override, or reset the macro.

Performance
-----------

Each figure names its bench and the corner of its worst value. The corners are typical
(tt, 1.2 V, 27 C), slow (ss, 1.14 V, 125 C) and fast (ff, 1.26 V, -40 C), with the
passives and bipolars at their matching corners. Source "model" means the phase-domain
model with parameters measured at that corner, "extracted" the transistor netlists with
the bank extracted from its layout and the other blocks with estimated wire loads, and
"schematic" a bench whose deck holds no bank or includes the bank's schematic itself
(``ldo``).

The figures come from the ``signoff run signoff/pll.toml`` of a clean clone of commit
10ba5a6 through ``.ci/run`` (its verdict: SIGNOFF OPEN, with 33 of 38 items passed and
every failure on the pending list). Rows whose names start with ``dr`` are the project's own, from
the design review (``doc/design_review.rst``); stretch rows gate nothing.

.. list-table::
   :header-rows: 1
   :widths: 24 16 11 13 13 12 11

   * - Row
     - Limit
     - Typical
     - Worst
     - Where
     - Source
     - Status
   * - ``lock_typ_start``
     - at least 20 ps
     - 29.97
     - 29.97 ps
     - typ
     - extracted, ``loop``
     - met
   * - ``lock_typ_hold``
     - at most 2 ps
     - 0.1511
     - 0.1511 ps
     - typ
     - extracted, ``loop``
     - met
   * - ``lock_typ_frequency``
     - at most 80 kHz
     - 7.509 kHz
     - 7.509 kHz
     - typ
     - extracted, ``loop``
     - met
   * - ``lock_start``
     - at least 20 ps
     - 29.97
     - 22.43 ps
     - fast
     - extracted, ``loop``
     - met
   * - ``lock_hold``
     - at most 2 ps
     - 0.1511
     - 0.6942 ps
     - slow
     - extracted, ``loop``
     - met
   * - ``lock_frequency``
     - at most 80 kHz
     - 7.509 kHz
     - 173.6 kHz
     - slow
     - extracted, ``loop``
     - open
   * - ``agreement``
     - at most 20 %
     - 10.21
     - 13.42 %
     - fast
     - extracted, ``loop``
     - met
   * - ``power``
     - at most 45 mW
     - 23.02
     - 23.02 mW
     - typ
     - extracted, ``loop``
     - met
   * - ``power_vdd33``
     - reported
     - 65.69
     - 65.69 mW
     - typ
     - extracted, ``loop``
     - reported
   * - ``bandwidth``
     - 2.5 to 10 MHz
     - 4.096
     - 2.726 MHz
     - slow
     - model, ``model``
     - met
   * - ``peaking``
     - at most 1.5 dB
     - 0.9608
     - 1.094 dB
     - slow
     - model, ``model``
     - met
   * - ``cold_start``
     - at most 50 us
     - 22.97
     - 27.14 us
     - fast
     - model, ``model``
     - met
   * - ``jitter``
     - at most 1500 fs
     - 156.2
     - 156.2 fs
     - typ
     - model, ``model``
     - met
   * - ``jitter_stretch``
     - at most 1200 fs
     - 156.2
     - 156.2 fs
     - typ
     - model, ``model``
     - stretch, met
   * - ``tuning_low``
     - at most 7.8 GHz
     - 7.211
     - 7.521 GHz
     - fast -40
     - extracted, ``tuning``
     - met
   * - ``tuning_high``
     - at least 8.2 GHz
     - 8.765
     - 8.512 GHz
     - slow 125
     - extracted, ``tuning``
     - met
   * - ``tuning_overlap``
     - at least 30 %
     - 48.74
     - 44.9 %
     - slow -40
     - extracted, ``tuning``
     - met
   * - ``spur``
     - at most -40 dBc
     - -92.12
     - -87.23 dBc
     - fast
     - extracted, ``spur``
     - met
   * - ``spur_mismatch``
     - at most -40 dBc
     - -67.9
     - -67.9 dBc
     - typ sample 10
     - extracted, ``spur``
     - met
   * - ``spur_stretch``
     - at most -45 dBc
     - -92.12
     - -87.23 dBc
     - fast
     - extracted, ``spur``
     - stretch, met
   * - ``ripple``
     - at least 30 dB
     - 42.02
     - 40.47 dB
     - slow
     - schematic, ``ldo``
     - met
   * - ``regulated``
     - 1.14 to 1.26 V
     - 1.2
     - 1.19 V
     - slow
     - schematic, ``ldo``
     - met
   * - ``logic``
     - at most 0 failures
     - 0
     - 0 failures
     - typ
     - RTL, ``logic``
     - met
   * - ``logic_calibration_fail``
     - at least 1 case
     - 2
     - 2 cases
     - typ
     - RTL, ``logic``
     - met
   * - ``reset``
     - at most 0 outputs
     - 0
     - 0 outputs
     - typ
     - RTL, ``logic``
     - met
   * - ``slack_setup``
     - at least 0 ns
     - 
     - not built
     - 
     - flow, ``flow``
     - not measured
   * - ``slack_hold``
     - at least 0 ns
     - 
     - not built
     - 
     - flow, ``flow``
     - not measured
   * - ``routed``
     - at most 0 violations
     - 
     - not built
     - 
     - flow, ``flow``
     - not measured
   * - ``dr5_sampled_gain``
     - at least 0.425 V/rad
     - 0.2842
     - 0.2492 V/rad
     - slow
     - schematic, ``detector``
     - open
   * - ``dr1_toggle_8g``
     - 0.499 to 0.501 out/in
     - 
     - 0.5 out/in
     - slow
     - schematic, ``divider``
     - met
   * - ``dr1_toggle_4g``
     - 0.499 to 0.501 out/in
     - 
     - 0.5 out/in
     - slow
     - schematic, ``divider``
     - met
   * - ``dr1_toggle_2g``
     - 0.499 to 0.501 out/in
     - 
     - 0.5 out/in
     - slow
     - schematic, ``divider``
     - met
   * - ``dr1_bias_8g``
     - at least 0.2 V
     - 
     - 0.3576 V
     - fast
     - schematic, ``divider``
     - met
   * - ``dr1_bias_4g``
     - at least 0.2 V
     - 
     - 0.2832 V
     - fast
     - schematic, ``divider``
     - met
   * - ``dr1_bias_2g``
     - at least 0.2 V
     - 
     - 0.3047 V
     - fast
     - schematic, ``divider``
     - met
   * - ``dr23_smallest_swing``
     - 0.499 to 0.501 out/in
     - 0.5
     - 0.5 out/in
     - typ
     - schematic, ``divider``
     - met
   * - ``dr10_busy_set``
     - at least 1 flag
     - 1
     - 1 flag
     - typ
     - schematic, ``helper``
     - met
   * - ``dr10_busy_clear``
     - at most 0 flag
     - 0
     - 0 flag
     - typ
     - schematic, ``helper``
     - met
   * - ``dr20_closed_loop_spur``
     - at most -40 dBc
     - -52.7
     - -49.74 dBc
     - slow
     - extracted, ``loop``
     - met
   * - ``dr2_rf_good``
     - at most 2 us
     - 0.8539
     - 1.119 us
     - slow
     - schematic, ``startup``
     - met
   * - ``dr2_rf_good_level``
     - at least 1.1 V
     - 1.137
     - 1.132 V
     - slow
     - schematic, ``startup``
     - met

The full table, with every corner, is written to ``build/signoff/pll/spec/table.md`` by
each run of ``signoff run signoff/pll.toml``.

Loop dynamics
-------------

The loop gain is ``Kd Z(s) 2 pi Kv / s exp(-s Td)``, with Kd the slope of the measured
detector curve Q(phi) at the lock point. The loop is centred on the plan's product (Kd
about 0.82 uA/rad at 440 MHz/V), and bandwidth and peaking are read at the local Kv of
both window ends and of mid-window. The worst of the three stands.

The figures below come from bench ``model`` in the CI run of commit 10ba5a6 (``signoff
run signoff/pll.toml``), with the pump trim at its reset code.

=======  ====  ===========  ====================  ========================  =====================
Corner   Band  Kd           Kv low, mid, high     Bandwidth low, mid, high  Peaking low, mid, high
=======  ====  ===========  ====================  ========================  =====================
typical  9     0.82 uA/rad  363, 414, 352 MHz/V   4.23, 4.87, 4.10 MHz      0.94, 0.86, 0.96 dB
slow     12    0.48 uA/rad  366, 399, 377 MHz/V   2.73, 2.99, 2.82 MHz      1.09, 1.03, 1.07 dB
fast     5     1.12 uA/rad  323, 394, 337 MHz/V   4.50, 5.57, 4.70 MHz      1.04, 0.91, 1.01 dB
=======  ====  ===========  ====================  ========================  =====================

"Low" and "high" are the local Kv at ``vctrl`` 0.35 V and 0.85 V, the ends of the window
inside which the sequencer accepts lock.

The slow corner's bandwidth sits closest to its limit, about 9% above 2.5 MHz at the low
end of the window. The trim register scales the pump's gain by (4 + code)/8 by design. Measured at DC on the
pump alone at typical, code 7 gives 1.29 times the gain of code 4.

Phase noise and jitter
----------------------

.. image:: plots/phase_noise_typ.png

The plot gives the output phase noise by source at typical, drawn by
``benches/plot_noise.py`` from the noise bench's typical run. Each source reaches the
output through its own transfer: the oscillator's through ``1 - H``, the detector's and
pump's through ``H / Kd``, the filter resistor's through the filter and ``(1 - H) Kv / f``,
and the regulator's through the oscillator's pushing. The oscillator's noise comes from
its impulse sensitivity function, measured with 24 small charge kicks in one settled
transient, and from ``.noise`` at 16 bias points of the cycle. A Leeson estimate from the
loaded tank's Q and power is printed beside it as a check.

The jitter from 10 kHz to 100 MHz, by source, from bench ``model`` in the same CI run.
Each figure is an estimate from simulated sensitivities and device noise.

=========================  ===========  ========  =========================================
Source                     Typical      Slow      Measured on
=========================  ===========  ========  =========================================
oscillator                 83 fs        138 fs    impulse sensitivity and ``.noise``
detector pump              110 fs       183 fs    ``.noise`` of the pump during its pulse
filter resistor            73 fs        108 fs    4kTR of the fitted R
sampler (kT/C)             4 fs         9 fs      hold capacitance from an AC run
regulator (pushing)        6 fs         2 fs      ``.noise`` of ``vdd_rf`` and the pushing
total                      156 fs       253 fs    limit 1500 fs at typical
=========================  ===========  ========  =========================================

The free-running oscillator's phase noise at 1 MHz is -108.6 dBc/Hz at typical, against a
Leeson estimate of -112.7 dBc/Hz from the loaded tank's Q of 7.8 and 0.81 mW in the tank.

The pump's share is above the plan's 40 fs, because its mirror devices have a flicker
corner near 3 MHz. The reference clock's own noise is not part of the IP and is left out.
The reference sharpener's jitter is not simulated.

Power
-----

The regulator's output current is measured as the current of its pass devices. The
figures are the mean over the last 16 reference cycles of the lock run.

============================  ========  ========  ========  ================
Rail                          typical   slow      fast      limit
============================  ========  ========  ========  ================
vdd (core)                    0.86 mW   0.77 mW   1.09 mW
vdd_rf (regulator output)     22.16 mW  19.18 mW  25.30 mW
core plus regulator output    23.02 mW  19.95 mW  26.39 mW  45 mW at typical
vdd33 (reported)              65.69 mW  54.44 mW  78.44 mW
============================  ========  ========  ========  ================

The figures come from bench ``loop`` in the same CI run. The sequencer's own power is not
in them, since the lock run holds its outputs as sources.

What was not simulated
----------------------

- Only the capacitor bank is drawn (220.5 x 43.3 um, 9548 um², ``doc/layout.rst``). Every
  bench that holds it simulates its extraction, with capacitance only; the other blocks
  are schematics with estimated wire loads.
- The sequencer has not been through the OpenROAD flow yet, so it has no slack or routing
  figure.
- The lock run holds the sequencer at its tracking state, with its outputs as sources
  behind 1 kOhm. The sequencer's own sequence runs around the model only.
- The lock run presets ``vctrl`` and the filter's series capacitor through two ideal
  10 Ohm switches from bench sources, in place of the sequencer's preset and the FLL, and
  opens them (1 TOhm, about 0.5 pA) 0.5 ns before its first reference edge, so the step
  starts from the state that the plan gives.
- The spur bench drives the sampler from a sine behind 120 Ohm in place of the tank. The
  lock run's closed-loop spur (row ``dr20_closed_loop_spur``) covers the real tank.
- The detector bench measures the pump's gm with DC sources on the pump's inputs, and the
  regulator bench measures the load current through a zero-volt source.
- The crossings of the corner ranges were run once, outside CI (``doc/crossings.rst``).
