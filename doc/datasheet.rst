babblefreeclock datasheet
=========================

babblefreeclock is an 8.0 GHz integer-N sub-sampling PLL with its own regulator, in IHP
SG13G2. It takes a 250 MHz reference and drives the clock-tree driver of an RF-sampling
ADC with a differential CML clock. The core runs from 1.2 V and the regulator from 3.3 V,
both within 5%, over -40 to 125 C.

This is a first cut. Every figure below comes from simulation of the schematic netlists
with estimated wire loads, since no block is drawn yet. The phase-domain model and the
sequencer do not exist yet, so jitter, bandwidth, peaking and cold start have no figure.
ngspice has no periodic noise analysis, and no figure here is a random jitter.

Ports
-----

The analog top level (``circuits/pll.spice``) has these ports. The register interface,
``lock`` and ``cal_fail`` belong to the sequencer, which is not built yet.

=====================  =========  ===========  ==============================================
Port                   Direction  Domain       Function
=====================  =========  ===========  ==============================================
vdd33                  supply     3.3 V        regulator and bias
vdd                    supply     1.2 V        core
vss                    ground
vdd_rf                 output     1.2 V        regulated rail, for decoupling and test only
ref_in                 input      vdd          250 MHz reference
clk_out_p, clk_out_n   output     vdd_rf       8.0 GHz CML clock into 150 fF a side
clk_reg                output     vdd          reference divided by 4 (62.5 MHz)
cnt_clk                output     vdd          divider output divided by 4, for the band search count
bias_en                input      vdd          starts the bandgap and the regulator
filt_short             input      vdd          shorts the reference filter's resistor during start-up
b0 to b3               input      vdd          band code, 0 is the lowest band
fll_en, fll_clr        input      vdd          helper pump enable, busy-flag clear
sspd_en                input      vdd          sampling detector enable
preset                 input      vdd          ties ``vctrl`` to ``vmid``
trim0 to trim2         input      vdd          pump gain trim, reset code 4
rf_good                output     vdd          regulated rail up
fll_busy               output     vdd          a helper pulse passed the dead zone since the last clear
drift_lo, drift_hi     output     vdd          ``vctrl`` below 0.35 V or above 0.85 V
=====================  =========  ===========  ==============================================

Performance
-----------

Each figure names its bench and corner. The runs are ``signoff run signoff/pll.toml``
on this revision, and for the lock run ``signoff sim signoff/pll.toml loop``. The full
table of rows, with every corner, is written to ``build/signoff/pll/spec/table.md`` by each
run.

=====================================  ====================  ===================  ===================  ===========  =========
Figure                                 Limit                 Typical              Worst                Where        Bench
=====================================  ====================  ===================  ===================  ===========  =========
Lowest band at 0.35 V                  at most 7.8 GHz       7.200 GHz (-40 C)    7.541 GHz            fast, -40 C  tuning
Highest band at 0.85 V                 at least 8.2 GHz      8.720 GHz (125 C)    8.413 GHz            slow, 125 C  tuning
Least overlap of neighbouring bands    at least 30%          40.9% (125 C)        37.3%                slow, 125 C  tuning
Band step, mean                                              92.5 MHz (-40 C)                                       tuning
Kv at mid-window, lock band                                  420 MHz/V (-40 C)    453 MHz/V            slow, 125 C  tuning
Reference spur, trim at reset          at most -40 dBc       -84.6 dBc            -84.6 dBc            typical      spur
Reference spur, 10 mismatch samples    at most -40 dBc                            -72.8 dBc            sample 8     spur
Ripple rejection at 1 MHz              at least 30 dB        42.1 dB              40.6 dB              slow         ldo
Regulated rail under load              1.14 to 1.26 V        1.200 V              1.190 V              slow         ldo
rf_good after bias_en                                        0.27 us              0.38 us              slow         startup
Lock start error                       at least 20 ps        32.6 ps              32.6 ps              typical      loop
Lock hold error                        at most 2 ps          0.27 ps              0.71 ps              fast         loop
Lock frequency error                   at most 80 kHz        63.6 kHz             144.7 kHz (open)     fast         loop
Settling to 2 ps of the hold mean                            144 ns               144 ns               slow         loop
=====================================  ====================  ===================  ===================  ===========  =========

The spur bench drives the sampler from a differential 8 GHz sine behind 120 Ohm a side in
place of the tank, with the detector, pump and filter as transistors and ``vctrl`` loaded
by the bank and the window comparator, and takes Kv from the oscillator in the same run.
The detector bench measures the pump's gm with DC sources on the pump's inputs. The
regulator bench measures the load current through a zero-volt source between the
regulator and its loads.

Loop gain at typical
--------------------

The loop gain is ``Kd Z(s) Kv / s`` with ``Kd = A gm tau / Tref``. The table gives the
factors measured at typical and the loop gain they give against the plan's 1.2 uA/rad and
300 MHz/V. Bandwidth and peaking hold from 0.5 to 1.9 times that product.

======================================  ===============  ============  =====================================
Factor                                  Measured         Plan          Bench
======================================  ===============  ============  =====================================
Kv, lock band at mid-window             437 MHz/V        300 MHz/V     ``loop``, typical, band 9
Sampled gain A                          0.285 V/rad      0.5 V/rad     ``detector``, typical
Pump gm at trim code 4                  14.6 uS          24 uS         ``detector``, typical
Pulse width tau                         0.399 ns         0.4 ns        ``detector``, typical
Kd as A gm tau / Tref                   0.41 uA/rad      1.2 uA/rad    ``detector``, typical
Kd from the pump's charge slope         1.10 uA/rad      1.2 uA/rad    ``detector``, typical
Loop gain Kd Kv against the plan        0.50 and 1.34    0.5 to 1.9    from the two values of Kd
======================================  ===============  ============  =====================================

The sampled gain is the slope of a straight line fitted over plus and minus 20 ps (1 rad
of oscillator phase), which reads about 14% below the slope at the zero of a sine.

The two values of Kd disagree. The product of the factors takes the pump's gm at DC,
while the charge slope integrates the pump's output current over a reference cycle, which
also holds the pump's settling and switch charge. The lock run settles on the real value.

The local Kv falls toward both ends of the control window. In the bands that hold
8.0 GHz the least local Kv at a window end is 0.38 to 0.56 of the mid-window value (bench
``tuning``, every corner and temperature end), so a loop that locks near a window end runs
at less than half its mid-window gain. The model that gives bandwidth and peaking over
that spread is not built yet.

Power
-----

The regulator's output current is measured as the current of its pass devices. The
figures are the mean over the last 16 reference cycles of the lock run at typical.

============================  ========  ========  ========  =======
Rail                          typical   slow      fast      limit
============================  ========  ========  ========  =======
vdd (core)                    0.89 mW   0.73 mW   1.08 mW
vdd_rf (regulator output)     22.30 mW  19.31 mW  25.42 mW
core plus regulator output    23.18 mW  20.04 mW  26.50 mW  45 mW at typical
vdd33 (reported)              65.96 mW  54.71 mW  78.69 mW
============================  ========  ========  ========  =======

The reference clock's own noise is not part of the IP and is left out of every noise
figure.
