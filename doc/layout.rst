Drawn bank
==========

The capacitor bank is the one block of the macro that is drawn. ``layout/bank.py`` places
the kit's PCells and standard cells and wires them for this block only, and
``layout/extract.py`` extracts the drawn bank with capacitance only. Every bench that holds
the bank simulates that extracted netlist: the tuning rows, the model's parameters and the
lock runs of ``signoff/pll.toml``, and the bank's own row in ``signoff/bank.toml``. The
coil stays a pi model outside the drawn cell.

Floorplan
---------

The bank is 222.8 um wide and 43.3 um high (9648 um\ :sup:`2`). It is mirrored about a
horizontal centre line, so ``tank_p`` (a 3 um TopMetal1 bus along the top edge) and
``tank_n`` (along the bottom edge) see the same wiring. From left to right:

=====================  ==========================================================================
Section                Content
=====================  ==========================================================================
Drivers                eight ``sg13g2_inv_1`` on the centre line, the four on ``vdd`` and, 2.3 um
                       apart, the four on ``vlift``, with the ``vlift`` divider (six 10 um
                       rppd) above them
Binary units           15 columns side by side (bit 0 one, bit 1 two, bit 2 four, bit 3 eight),
                       each a 5.3 um cap_cmim above, the switch on the centre line and the
                       mirrored cap_cmim below
Fixed capacitors       two 8.1 um cap_cmim, one each way across the tank, in 8.9 um of room
Lower varactor pair    coupling capacitors and the rfnmos pair in the substrate
Upper varactor pair    the rfnmos pair inside one isolation box (7 by 36.3 um), whose ring is
                       tied to ``vdd_rf`` and whose inner p-well is ``vbody``
Bias                   the gate-bias divider, the varactor feed and the two decoupling caps
=====================  ==========================================================================

The switch gates run on Metal2 along the centre line and the drive lines on Metal3 above
and below the switches. The second inverter of each bit runs from ``vlift``, half of
``vdd``, so an off switch's nodes sit at about 0.6 V and its largest terminal-pair voltage
stays under 1.32 V. Those four inverters have an n-well of their own, kept 1.8 um of
p-well from the first four. The varactors' sources and drains meet on the centre line.
Substrate ties run round the edge and between the switch columns. The ring is open in
Activ at its corners, because a closed ring makes the kit's LVS deck take every transistor
inside it for an RF transistor.

Building
--------

``make layout`` writes ``build/layout/bank.gds`` and its extraction
``build/layout/bank.spice``. ``make layout-plot`` redraws ``doc/plots/bank_layout.png``.
Neither the GDS nor the extraction is committed.

.. image:: plots/bank_layout.png

Extraction
----------

Magic's IHP deck has no isolation-box device, so signoff asks for the project's own
extraction (the cell's ``extracted`` key). ``layout/extract.py`` runs Magic on the
flattened GDS with every coupling capacitance kept, and then:

* joins Magic's substrate node to ``vss``,
* shares each poly resistor's body capacitance between its two ends, since Magic gives the
  body a node that only capacitors reach,
* joins the fingers of each transistor into one device of ng fingers, as the schematic
  has them, because the kit's RF varactor model depends on the finger count,
* marks the varactor fingers (the kit's RF MOSFET cells) with ``rfmode=1``,
* adds the isolation box, sized from the drawn buried layer, between the isolated p-well,
  the net that Magic finds on the buried layer at the box's centre (joined to the ring and
  to whatever the ring is wired to, ``vdd_rf`` as drawn) and ``vss``.

signoff's ``pex`` check compares that netlist with the schematic and requires at least half
of the capacitance that Magic finds.

Checks
------

``signoff run signoff/bank.toml`` runs the kit's DRC deck, the extraction check, the bank
bench at every corner and at both temperature ends, and the planted fault. Its LVS item is
open: signoff extracts the bank with the kit's KLayout deck for its isolation box, but then
refuses the isolbox in the schematic before it runs the deck. The kit's own LVS deck stands
in for it in ``tests/test_bank_layout.py`` in two comparisons, both of which must match:

* the deck's own extraction of the GDS, which matches all 59 devices and the ten ports,
  with the box's buried layer given a net of its own, because that deck never joins the
  buried layer to the ring,
* the deck's comparison of ``build/layout/bank.spice`` (devices and isolation box, without
  the wiring capacitance) with the schematic as written, which holds the box's three
  terminals as the extraction took them from the layout.

The planted fault (``tests/faults/bank_bit3_seven_units.patch``) draws bit 3 with seven
units a side, and the kit's LVS deck reports that the netlists do not match. signoff's
extraction check also refuses the faulted netlist, but as an error, which does not count
as a catch. A second planted case, ``tests/faults/bank_isolation_ring_open.patch``, leaves
out the via stack that joins the box's ring to ``vdd_rf``. The test
``test_kit_lvs_refuses_an_open_isolation_ring`` draws and extracts it in a copy of the
tree and expects the second comparison to fail. The deck's own extraction still matches
on it, which is why the second comparison is there.

Results
-------

The bank bench in ``signoff run signoff/bank.toml`` on commit 370e8f4 gave, against the
specification's 30%:

======  =========  ==============  ==========
Corner  -40 C      125 C           Limit
======  =========  ==============  ==========
typ     60.6%      47.4%           at least 30%
slow    53.3%      47.5%           at least 30%
fast    61.2%      48.6%           at least 30%
======  =========  ==============  ==========

``signoff sim signoff/pll.toml tuning --corner C`` at each corner on commit f3de519 judged
the tuning rows on the extracted bank:

======  ======================  ======================  ==========
Corner  Lowest band, low end    Highest band, high end  Overlap
======  ======================  ======================  ==========
typ     7.211 GHz (-40 C)       8.728 GHz (125 C)       49.9%
slow    6.934 GHz (-40 C)       8.477 GHz (125 C)       46.0%
fast    7.521 GHz (-40 C)       8.993 GHz (125 C)       52.6%
======  ======================  ======================  ==========

Each entry is the worse of the two temperature ends, so the bank reaches 3.6% inside
7.8 GHz and 3.4% beyond 8.2 GHz at its worst, and neighbouring bands overlap by at least
46.0%.

``signoff sim signoff/pll.toml bank_stress --corner C`` on commit 370e8f4 gave the largest
voltage across two terminals of a bank switch, over bands 0 and 15 with ``vctrl`` at 0 V
and at ``vdd``:

======  =====================  =====================  =========
Corner  Any switch             Off switch (band 15)   Limit
======  =====================  =====================  =========
typ     1.215 V (gate-bulk)    0.953 V (source-bulk)  1.32 V
slow    1.148 V (gate-source)  0.837 V (source-bulk)  1.32 V
fast    1.287 V (gate-bulk)    1.081 V (source-bulk)  1.32 V
======  =====================  =====================  =========

The largest is an on switch's gate at ``vdd``. With the nodes lifted to ``vdd`` the off
switch had reached 1.72 V at fast.
