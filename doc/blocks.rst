Block interfaces
================

Every block is one subcircuit in ``circuits/NAME.spice``, and ``circuits/pll.spice``
connects them. The port order below is the order of the ``.subckt`` line. Supplies are
``vdd`` (1.2 V core), ``vdd33`` (3.3 V), ``vdd_rf`` (the regulator's 1.2 V output) and
``vss``. Logic inputs and outputs swing between ``vss`` and ``vdd``.

Bias currents
-------------

The ``bias`` block sources one 50 uA reference current into the ``ib`` port of each
block that needs one. The current is set by the bandgap voltage across an rppd resistor,
so it moves as 1/R over the corners. The oscillator's ``ib_vco`` is the exception. Half of
it is that current and half is the bandgap voltage less one emitter voltage across rppd,
which rises with temperature, so the tail carries more current at slow than at typical
and less at fast. Every consumer sinks it into its own diode-connected
sg13_lv NMOS to ``vss`` and mirrors it up. The ``ib`` node therefore sits one NMOS gate
voltage above ``vss`` (about 0.45 to 0.7 V).

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 44 44

   * - Block
     - Ports
     - Function
   * - coil
     - ``p n ct sub``
     - 0.6 nH differential pi model, Q 11 at 8 GHz, centre tap ``ct`` to ``vdd_rf``
   * - vco_core
     - ``tank_p tank_n vdd_rf vss ib``
     - npn13G2 cross-coupled pair, 1:64 tail mirror (3.2 mA from 50 uA)
   * - bank
     - ``tank_p tank_n vctrl b0 b1 b2 b3 vdd vdd_rf vss``
     - 4-bit cap_cmim bank and varactor pair; code 0 is the lowest band, a 1 on ``bN`` removes capacitance
   * - sspd
     - ``tank_p tank_n ref hold_p hold_n pulse pulse_b sspd_en vdd vdd_rf vss ib``
     - sharpens ``ref``, samples the followed tank on its rising edge, and opens ``pulse`` for about 0.4 ns after it
   * - gm_pump
     - ``inp inn pulse pulse_b vctrl trim0 trim1 trim2 vdd vss ib``
     - while ``pulse`` is high, sources gm (V(inp) - V(inn)) into ``vctrl``; otherwise dumps its output into a node held at ``vctrl``
   * - loop_filter
     - ``vctrl vmid preset vdd vss``
     - R 10 kOhm in series with C1 40 pF, C2 1.5 pF, both to ``vss``; ``preset`` high ties ``vctrl`` to ``vmid``
   * - pfd
     - ``ref div up dn vdd vss``
     - three-state PFD; ``up`` when ``ref`` leads
   * - fll_pump
     - ``up dn fll_en fll_clr vctrl fll_busy vdd vss ib``
     - drops pulses under the dead zone; 200 uA into ``vctrl``; ``fll_busy`` is set by a pulse that passes the dead zone by the busy threshold and cleared by ``fll_clr``, set winning
   * - cml_div2
     - ``inp inn outp outn vdd_rf vss ib``
     - NMOS CML divide-by-2, tail current set per instance by the parameter ``itail``
   * - cml2cmos
     - ``inp inn out vdd vss ib``
     - 1 GHz CML to CMOS
   * - tspc_div2
     - ``clk q qb vdd vss``
     - TSPC divide-by-2
   * - cml_buffer
     - ``inp inn outp outn vdd_rf vss ib``
     - 8 GHz CML buffer into 150 fF a side
   * - window_comp
     - ``vctrl vlo vhi drift_lo drift_hi vdd vss ib``
     - ``drift_lo`` high below ``vlo``, ``drift_hi`` high above ``vhi``, about 20 mV of hysteresis
   * - ldo
     - ``vdd33 vdd vss en33 vbg ib vdd_rf rf_good``
     - sg13_hv NMOS source follower from ``vdd33``; ``rf_good`` (at ``vdd`` level) high once ``vdd_rf`` is above 1.10 V
   * - bias
     - ``vdd33 vdd vss bias_en filt_short vbg en33 vmid vlo vhi ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo``
     - bandgap, ``bias_en`` shifted to ``en33``, the 50 uA currents, ``vmid`` 0.6 V and the window thresholds 0.35 and 0.85 V

Helper pump
-----------

A net-error pulse passes ``fll_pump`` once it outlasts a current ramp into a cap_cmim,
and the pump switches then open. The busy flag comes from two small timers, copies of
the pump sides switched by the pump's own switches, which integrate the pump's on-time
and hold it until the detector is idle, so ``fll_busy`` sets only when a pulse passes
the dead zone by the busy threshold. Bench ``helper`` (``benches/helper_pulses.py``)
finds both figures by bisection on single pulses through the real ``pfd``, to about
1 ps. The table gives the ``signoff sim signoff/pll.toml helper --corner CORNER`` runs
of the schematic at this commit's circuit.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - typ
     - slow
     - fast
   * - dead zone, up / down (ps)
     - 149.4 / 153.0
     - 177.0 / 185.4
     - 127.8 / 131.4
   * - busy threshold, up / down (ps)
     - 24.0 / 21.6
     - 37.2 / 22.8
     - 18.0 / 22.8
   * - pump current, up / down (uA)
     - 196.0 / 199.3
     - 159.4 / 178.7
     - 227.0 / 209.1

Loop polarity
-------------

A higher ``vctrl`` gives a higher oscillator frequency. The sampler holds ``hold_p`` and
``hold_n`` from ``tank_p`` and ``tank_n``. In ``pll.spice`` the pump's ``inp`` takes
``hold_n`` and ``inn`` takes ``hold_p``, so a late oscillator (its rising differential
crossing after the reference edge, ``hold_p`` below ``hold_n``) raises ``vctrl``.

Divider chain
-------------

``tank`` feeds three ``cml_div2`` stages (8, 4 and 2 GHz in, ``itail`` 3.0, 2.0 and
1.5 mA), then ``cml2cmos`` (1 GHz), then two ``tspc_div2`` stages, which give ``div``
at 250 MHz. Two more ``tspc_div2`` stages give the count clock (div/4), and two on the
reference give ``clk_reg`` (ref/4).
