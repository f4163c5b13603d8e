* Oscillator core
.subckt vco_core tank_p tank_n vdd_rf vss ib

* tail mirror, 3.5 mA from 50 uA (1:70)
* The tail runs at 1:70 rather than 1:100 because 5 mA swings the tank far enough
* to forward-bias the base-collector junctions by about 0.7 V at fast-cold.
* The tail gate is fed through an RC filter. The tail's gate-drain capacitance,
* large whenever the tail dips into triode, carries the emitters' 2f swing, and
* the diode would rectify it and raise the tail current by a fifth at fast-cold.
* xcf shunts that swing; the resistor only parts the diode from the gate. It is
* 4 squares (about 1 kOhm): the swing also lifts the gate's mean by about 4 mV
* as the oscillator starts, and the gate (xcf and the tail's Cgs, about 7 pF) then
* bleeds back through the resistor and the diode's 1/gm. With 40 squares that
* took about 120 ns and the frequency fell about 3 MHz after the start; now about 20 ns.
xmd ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2
xrf ib tail_gate vss rppd w=0.5u l=2u b=0
xcf tail_gate vss cap_cmim w=40u l=40u
xmt tail tail_gate vss vss sg13_lv_nmos w=10u l=1u ng=2 m=70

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

* base bias, 0.83 of vdd_rf
xrb1 vb base_p vss rppd w=0.5u l=10u b=0
xrb2 vb base_n vss rppd w=0.5u l=10u b=0
xrd1 vdd_rf vb vss rppd w=1u l=6u b=0
xrd2 vb vss vss rppd w=1u l=30u b=0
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
.ends vco_core
