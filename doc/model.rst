Phase-domain model
==================

The model in ``model/`` describes the loop by its equations, in Python with numpy. It
holds no figure of the circuit. Apart from the reference frequency (250 MHz) and the ratio
(32), every number comes from a parameter set that the benches measure at the corner being
judged. The same parameter set drives the frequency-domain figures (bandwidth, peaking and
jitter) and the time-domain stepping that serves the cold start, the logic bench and the
comparison with the transistor lock run.

Loop gain
---------

The open-loop gain from reference phase to output phase is

.. math::

   L(s) = K_d \, Z(s) \, \frac{2\pi K_v}{s} \, e^{-s T_d},
   \qquad
   Z(s) = \frac{1 + s R C_1}{s \, (C_1 + C_2 + s R C_1 C_2)}

with no division by the ratio, because the sampling detector compares the oscillator
itself with the reference. :math:`K_d` is in A/rad, :math:`K_v` in Hz/V and :math:`T_d` is
the time from the reference edge to the centre of the pump pulse. The closed loop is
:math:`H = L/(1+L)`.

``model.loop.bandwidth_hz`` returns the lowest frequency at which :math:`|H|` falls through
-3 dB, and ``model.loop.peaking_db`` returns the largest :math:`|H|` in dB. Both are read on
a log grid from 1 kHz to 1 GHz and refined by bisection and golden-section search. Lock is accepted anywhere in the window, where the
varactor's slope differs from its mid-window value, so ``model.loop.worst_dynamics``
evaluates both figures at the local Kv of the window's low end, its middle and its high
end. It reports the worst of each, and names the Kv that gave it. The worst bandwidth is
the one closest to, or furthest outside, the edges of the 2.5 to 10 MHz row, measured as a
ratio. The worst peaking is the highest.

The pump trim scales the detector gain to :math:`(4 + k)/8` of its value at the reset code
4. The functions of ``model.loop`` take ``trim``, which defaults to the reset code.

Handover to the detector
~~~~~~~~~~~~~~~~~~~~~~~~

The quiet test watches the helper for 128 ``clk_reg`` cycles (512 reference cycles). A
phase parked on one edge of the helper's dead zone can cross both sides and the busy
threshold in that time without setting ``fll_busy``, so the frequency error that the test
can leave is

.. math::

   \Delta f_\text{quiet} = \frac{t_\text{dz,up} + t_\text{dz,down} + t_\text{busy}}{512\,T_\text{ref}}
   \cdot 8.0\,\text{GHz}

which is about 1.7 MHz at 200 ps a side and a 40 ps threshold
(``model.loop.quiet_bound_hz``). The detector loop pulls in an error up to about its
largest correction, the peak of Q(phi) each reference cycle through R times the local Kv:

.. math::

   \Delta f_\text{lock-in} \approx \frac{\max|Q|}{T_\text{ref}} \, R \, K_{v,\text{local}}

``model.loop.lock_in_hz`` gives this estimate, and ``model.loop.handover`` evaluates it at
both window ends and divides the smaller by the quiet bound. A ratio under 1 means that the
loop can slip after handover while ``lock`` rises.

Parameters
----------

A parameter set is a dict of name to number or list of numbers. ``model.parameters.save``
writes it as TOML, one table a parameter, with the run that measured it:

.. code-block:: toml

   [kd_a_per_rad]
   value = 8.2e-07
   run = "signoff bench model, corner typ"

``model.parameters.load`` reads it back and fails with the parameter's name when a required
value is missing, is not a finite number or is out of range.

==========================  =====================================================================
Name                        Meaning
==========================  =====================================================================
``lock_band``               band code (0 to 15) that holds 8.0 GHz inside the window
``band_step_hz``            frequency step per band code at mid-window, positive
``curve_vctrl_v``           three control voltages: the window's low end, middle and high end
``curve_hz``                the lock band's settled frequency at those voltages
``kv_low_hz_per_v``         local Kv at the first voltage
``kv_mid_hz_per_v``         local Kv at the middle voltage
``kv_high_hz_per_v``        local Kv at the last voltage
``q_phase_rad``             oscillator phase at the reference edge, increasing within 0 to 2π
``q_charge_c``              pump charge into ``vctrl`` per reference cycle at that phase
``lock_phase_rad``          the stable zero of Q
``kd_a_per_rad``            slope of Q at the lock phase over the reference period
``pulse_s``                 pump pulse width
``delay_s``                 reference edge to the centre of the pump pulse
``r_ohm``                   loop filter resistor, from an AC fit
``c1_f``                    loop filter capacitor in series with R, from the same fit
``c2_f``                    loop filter capacitor across the pair, from the same fit
``dead_zone_s``             helper dead zone
``helper_current_a``        helper pump current
``window_low_v``            window comparator's low threshold
``window_high_v``           window comparator's high threshold
``vmid_v``                  preset voltage
``rf_good_s``               ``rf_good`` after ``bias_en``
``temperature_k``           corner temperature, for the resistor's noise
``pushing_hz_per_v``        oscillator pushing by ``vdd_rf`` (optional, needed for supply noise)
``window_hysteresis_v``     comparator hysteresis each side (optional, 10 mV if absent)
``supply_v``                the pumps' supply, the top of ``vctrl`` (optional, 1.2 V if absent)
``dead_zone_up_s``          helper dead zone for up pulses (optional, ``dead_zone_s`` if absent)
``dead_zone_down_s``        helper dead zone for down pulses (optional, ``dead_zone_s`` if absent)
``busy_threshold_s``        excess over the dead zone that a pulse needs to set ``fll_busy``
                            (optional, 0 if absent)
``busy_threshold_up_s``     the same for up pulses (optional, ``busy_threshold_s`` if absent)
``busy_threshold_down_s``   the same for down pulses (optional, ``busy_threshold_s`` if absent)
==========================  =====================================================================

The phase of Q is the oscillator's lag at the reference edge: :math:`2\pi f` times the time
from the edge to the oscillator's next rising differential crossing. A late oscillator must
raise ``vctrl``, and a higher ``vctrl`` raises the frequency. Q must therefore rise through
zero at ``lock_phase_rad``, and ``load`` refuses a curve that falls there, because a curve
measured with the opposite sign would make the model unstable. Positive charge raises
``vctrl``. ``model.parameters.lock_phase`` and ``model.parameters.detector_gain`` find the
stable zero and :math:`K_d` from a measured curve.

The band curve is a cubic Hermite curve through the three points with the three local
slopes. No point is measured outside the window, so past each end point the slope falls
linearly from its measured value to zero at the rail on that side (ground, or
``supply_v``), and the curve holds flat beyond the rail. The curve therefore never
outruns its last measured slope. Other bands are shifted by
``(band - lock_band) * band_step_hz``.

Time-domain stepping
--------------------

``model.stepping.Loop`` steps the loop on a fixed 4 ns grid and takes every reference edge
and divider edge as an event, so it runs on when the reference stops. Its state is the
time, ``vctrl_v`` (the C2 node), ``vc1_v`` (the node between R and C1), the oscillator's
cycle count, the band and the helper PFD's state. ``phase_rad`` is the oscillator's lag
behind an ideal 8.0 GHz clock with a rising crossing at t = 0.

Between events the current into ``vctrl`` is constant, and the filter moves exactly.
After each interval both filter nodes are held between ground and ``supply_v``, the range
that the pumps can drive. The
total charge :math:`C_2 v_2 + C_1 v_1` grows by the injected charge, and the difference
:math:`v_2 - v_1` relaxes at the rate :math:`(C_1 + C_2)/(R C_1 C_2)`. The oscillator's
cycles are the integral of its frequency over the interval. The integral is exact on the
tangent of the band curve, because the time integral of ``vctrl`` is known in closed form,
and Simpson's rule covers the small remainder from the curve's bend.

At each reference edge the model records the phase error, which is the time from the edge
to the oscillator's nearest rising crossing, positive when the oscillator is late. With
``sspd_en`` set it then delivers :math:`Q(\varphi) (4 + k)/8` as a constant current during
the pump pulse, centred ``delay_s`` after the edge. A pulse that would open before the edge
is narrowed about the same centre, because the charge is only known once the sample is
taken. The helper is a three-state PFD between the reference edges and the divider's
edges, which fall every 32 oscillator cycles. With ``fll_en`` set, a net-error pulse of
width :math:`w` drives ``helper_current_a`` from ``dead_zone_s`` after its start to its
end, so it delivers ``helper_current_a * (w - dead_zone_s)`` when it is longer
than the dead zone and nothing otherwise. Up and down pulses take their own dead zones
when the parameters give them. A pulse sets ``fll_busy`` once it has passed its dead zone
by the busy threshold, and it is then listed in ``busy_pulses`` as its time and direction.
The helper nears its dead zone from above after pull-in, so a flag set by any excess would
never fall quiet. The threshold is a designed delay in the helper, measured on the helper
bench at every corner. Without ``busy_threshold_s`` the model takes a threshold of 0.

You drive the model by setting its controls and calling ``advance(until_s, edges)``:

====================  ==================================================================
Control               Effect
====================  ==================================================================
``sspd_en``           detector pump on
``fll_en``            helper pump on
``preset``            ``vctrl`` and ``vc1`` held at ``vmid_v``, pumps overridden
``band``, ``trim``    bank code and pump trim
``fll_clr``           a rising edge clears ``fll_busy``, but a gated pulse in the same call keeps it set
``running``           bias on, and the oscillator stops while it is false
====================  ==================================================================

``advance`` returns the times at which ``cnt_clk`` (div/4 of the divider) toggles, every 64
oscillator cycles. Reference edges may be given up to and including ``until_s``, must be
sorted, and each edge is given once. After each call you can read ``fll_busy``,
``drift_low`` and ``drift_high`` (with the comparator's hysteresis each side of the
thresholds), ``rf_good`` (true once ``running`` has been true for ``rf_good_s``) and
``frequency_hz()``, which is 0 while the oscillator is stopped.

``anchor(vctrl_v, phase_rad)`` shifts the band curve so that the present band runs at
exactly 8.0 GHz at ``vctrl_v``, and moves the lock point of Q to ``phase_rad``. The
comparison with the transistor run anchors at that run's final mean ``vctrl`` and phase,
so that the few MHz by which decks with different time steps disagree do not enter it.

``run_step(params, start_error_s, vctrl, cycles)`` returns the phase error at each of
``cycles`` reference edges from t = 0, with the detector on and the helper off. It also
takes ``vc1`` and ``anchor``. ``slow_mode_vc1`` gives the ``vc1`` that leaves a step with no
share of the loop's slowest mode. It linearises one reference cycle of the stepping about
the lock point and makes the start state orthogonal to the slowest mode's left
eigenvector. A run preset this way settles at the rate of the fast poles, which set the
bandwidth.

The unit test of the helper's pull-in steps 60 us (15,000 grid steps and 15,000 reference
edges) in about 1 s of CPU on this machine.

Phase noise and jitter
----------------------

A noise source is ``(kind, f_hz, psd)`` with a one-sided PSD. Each kind reaches the output
phase through its own transfer:

===================  ==============  ====================================================
Kind                 PSD unit        Transfer of the PSD to output :math:`S_\varphi`
===================  ==============  ====================================================
``oscillator``       rad²/Hz         :math:`|1 - H|^2`
``pump_current``     A²/Hz           :math:`|H|^2 / K_d^2`
``control_voltage``  V²/Hz           :math:`|1 - H|^2 (K_v / f)^2`
``supply_voltage``   V²/Hz           :math:`|1 - H|^2 (\text{pushing} / f)^2`
===================  ==============  ====================================================

A pump noise current :math:`i_n` into ``vctrl`` is equivalent to a reference phase noise
:math:`i_n / K_d`, which the loop passes through :math:`H`. A voltage at ``vctrl`` moves
the phase by :math:`2\pi K_v / s`, and the loop suppresses it by :math:`1/(1 + L)`.

The filter resistor's noise sits in series with R inside Z. It drives the loop formed by R,
C1 and C2, and appears at ``vctrl`` through C2's share of that loop:

.. math::

   \frac{v_\text{ctrl}}{v_R} = \frac{1/(s C_2)}{R + 1/(s C_1) + 1/(s C_2)}
   = \frac{C_1}{C_1 + C_2 + s R C_1 C_2}

``model.noise.filter_resistor_source`` returns :math:`4kTR` times the square of that ratio
as a ``control_voltage`` source.

``model.noise.jitter_s`` integrates the output :math:`S_\varphi` from 10 kHz to 100 MHz on
a log grid of 400 points a decade and returns
:math:`\sqrt{\int S_\varphi \, df} / (2\pi \cdot 8.0\,\text{GHz})` in seconds, with each
source's own rms jitter beside the total. A source that does not cover the band is an
error. ngspice has no periodic noise analysis and its devices are silent in transient, so
every jitter figure is an estimate from simulated sensitivities and device noise. The
reference clock's own noise is not the IP's and is left out.

``model.noise.leeson_dbc_hz`` gives Leeson's estimate
:math:`10 \log_{10}[(2FkT/P)(1 + (f_0 / 2Q\Delta f)^2)]`, without a flicker corner. It is
printed beside the oscillator's noise as a check of its order of magnitude.

Figures
-------

Two benches print the model's figures, and each measures its own parameters at the corner.
Bench ``model`` (``benches/characterise.py``) measures the lock band's curve and local Kv,
Q(phi), the filter, the delay, the helper and the window comparator, and prints the loop's
dynamics. A fault that moves the loop reruns only this bench. Bench ``noise``
(``benches/noise.py``) measures the loop's gain again, then the noise sources, and prints
the jitter. It runs at every corner, although the specification judges jitter at typical
only, so that each corner's noise is simulated.

=======================  =======  ===========================================================
Figure                   Bench    Meaning
=======================  =======  ===========================================================
``bandwidth_mhz``        model    worst -3 dB frequency of :math:`|H|` over the three local Kv
``peaking_db``           model    worst largest :math:`|H|` over the three local Kv
``cold_start_us``        model    from ``rst_n`` released to the last time the phase error
                                  leaves 5 ps, from the stepping closed around the sequencer
``lock_in_low_mhz``      model    lock-in estimate at the local Kv of 0.35 V
``lock_in_high_mhz``     model    lock-in estimate at the local Kv of 0.85 V
``quiet_bound_mhz``      model    frequency error that the quiet test can leave
``lock_in_margin``       model    smaller lock-in over the quiet bound
``jitter_fs``            noise    rms jitter from the output phase noise, 10 kHz to 100 MHz
``jitter_<source>_fs``   noise    each source's share of it
=======================  =======  ===========================================================

The quiet bound needs the helper's busy threshold, which ``benches/helper_pulses.py``
measures. Without that file bench ``model`` keeps its own dead-zone fit, says that the
threshold was not measured and prints neither ``quiet_bound_mhz`` nor ``lock_in_margin``,
so their row fails.

Tests
-----

The unit tests in ``tests/test_model_*.py`` run in a few seconds and need no simulator.
They hold the bandwidth and peaking of a loop with C2 = 0 and no delay to the closed forms
of the classic type-II second-order loop, and the bandwidth of a small time-domain step to
within 5% of the one read from :math:`|H|`. They check the stepping's filter update against
a fine Euler integration, the dead zone with pulses just under and just over it in both
directions, the ``fll_clr`` timing, the count clock after the reference stops, the noise
integration against flat and :math:`1/f^2` spectra, and Leeson's estimate against a hand
figure.
