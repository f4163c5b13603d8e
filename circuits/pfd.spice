* Phase-frequency detector
.subckt pfd ref div up dn vdd vss

* edge flip-flops
xref_flop up up_b ref vdd reset_b vdd vss sg13g2_dfrbp_2
xdiv_flop dn dn_b div vdd reset_b vdd vss sg13g2_dfrbp_2

* reset when both are high
* The 100 ps gate holds the reset off until both outputs have reached the rail, so a
* small phase error still gives full-swing pulses and the detector has no dead zone.
xboth both_b up dn vdd vss sg13g2_nand2_1
xreset_delay reset_b both_b vdd vss sg13g2_dlygate4sd1_1

* wire loads
xc_up up vss cparasitic c=3f
xc_dn dn vss cparasitic c=3f
xc_both both_b vss cparasitic c=1f
xc_reset reset_b vss cparasitic c=2f
.ends pfd
