* Oscillator core
.subckt vco_core tank_p tank_n vdd_rf vss ib

* tail mirror, 3.2 mA from 50 uA (1:64)
* The tail runs at 1:64 rather than 1:100 because 5 mA swings the tank far enough
* to forward-bias the base-collector junctions by about 0.7 V at fast-cold, and
* 1:64 keeps the typical swing where the loop gain and the lock presets put it.
* The tail is drawn twice as wide as at first (20 um a finger) so that it saturates
* near 0.13 V at typical and 0.16 V at slow, under its drain's 2f troughs.
* A wider tail swung the tank harder than its current alone explains, through
* the tail node's larger capacitance at 2f, so the width stops at twice.
* xrs drops about 50 mV, so the diode's drain sits near the tail node rather than
* at its own gate voltage, because at l = 1 um the drain voltage moves the current
* by about 5% per 0.1 V. The drop tracks the bias across the corners, since the
* bias current is vbg across the same kind of resistor.
* The tail gate is fed through an RC filter. The tail's gate-drain capacitance,
* large whenever the tail dips into triode, carries the emitters' 2f swing, and
* the diode would rectify it and raise the tail current by a fifth at fast-cold.
* xcf shunts that swing; the resistor only parts the diode from the gate. It is
* 4 squares (about 1 kOhm): the swing also lifts the gate's mean by about 4 mV
* as the oscillator starts, and the gate (xcf and the tail's Cgs) then
* bleeds back through the resistor and the diode's 1/gm. With 40 squares that
* took about 120 ns and the frequency fell about 3 MHz after the start.
xmd diode_drain ib vss vss sg13_lv_nmos w=20u l=1u ng=4
xrs ib diode_drain vss rppd w=0.5u l=2u b=0
xrf ib tail_gate vss rppd w=0.5u l=2u b=0
xcf tail_gate vss cap_cmim w=40u l=40u
xmt tail tail_gate vss vss sg13_lv_nmos w=20u l=1u ng=4 m=64

* cross-coupled pair
xq1 tank_p base_p tail vss npn13G2 Nx=4
xq2 tank_n base_n tail vss npn13G2 Nx=4

* base drive from the opposite collector, tap about 0.5
* A smaller tap leaves too little loop gain to reach full swing at slow-hot, and a
* larger one forward-biases the base-collector junctions at fast-cold.
xcc1 tank_n base_p cap_cmim w=10u l=10u
xcc2 tank_p base_n cap_cmim w=10u l=10u
xct1 base_p vss cap_cmim w=8.5u l=8.5u
xct2 base_n vss cap_cmim w=8.5u l=8.5u

* base bias, 0.85 of vdd_rf
* The tail current is larger at slow than at typical, and with the base at 0.83
* of vdd_rf the slow tail sat only 23 mV over its knee. The higher tap lifts the
* tail node by about 20 mV. Base-collector forward bias rises by about 25 mV,
* and fast stays under 0.4 V because its tail current is now lower.
xrb1 vb base_p vss rppd w=0.5u l=10u b=0
xrb2 vb base_n vss rppd w=0.5u l=10u b=0
xrd1 vdd_rf vb vss rppd w=1u l=6u b=0
xrd2 vb vss vss rppd w=1u l=34u b=0
xcb vb vss cap_cmim w=20u l=20u

* wire loads
xw1 tank_p vss cparasitic c=5f
xw2 tank_n vss cparasitic c=5f
xw3 base_p vss cparasitic c=3f
xw4 base_n vss cparasitic c=3f
xw5 tail vss cparasitic c=8f
xw6 vb vss cparasitic c=3f
xw7 ib vss cparasitic c=3f
xw8 tail_gate vss cparasitic c=3f
xw9 diode_drain vss cparasitic c=2f
.ends vco_core
