* Phase-frequency detector
.subckt pfd ref div up dn vdd vss

* edge flip-flops
xref_flop up up_b ref vdd reset_b vdd vss pfd_flop
xdiv_flop dn dn_b div vdd reset_b vdd vss pfd_flop

* reset when both are high
* The 100 ps gate holds the reset off until both outputs have reached the rail, so a
* small phase error still gives full-swing pulses and the detector has no dead zone.
* The NAND is the kit's nand2_1 in devices. Its stack node is cut off at ground as up
* and dn fall together at reset, and the device that turns off last drags it 0.24 V
* below ground at fast. xboth_keep holds it at ground while up is low, and up_b rises
* ahead of up. A keeper to vdd or to both_b left the node high at rest and added 8 ps
* to the reset pulse.
xboth_p0 both_b up vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xboth_p1 both_b dn vdd vdd sg13_lv_pmos w=1.12u l=0.13u
xboth_n0 both_b up both_stack vss sg13_lv_nmos w=0.74u l=0.13u
xboth_n1 both_stack dn vss vss sg13_lv_nmos w=0.74u l=0.13u
xboth_keep both_stack up_b vss vss sg13_lv_nmos w=0.42u l=0.13u
xreset_delay reset_b both_b vdd vss sg13g2_dlygate4sd1_1

* wire loads
xc_up up vss cparasitic c=3f
xc_dn dn vss cparasitic c=3f
xc_both both_b vss cparasitic c=1f
xc_reset reset_b vss cparasitic c=2f
.ends pfd

* Edge flip-flop with stack-node keepers
* Devices and sizes are those of the kit's sg13g2_dfrbp_2, with its device names. The
* kit cell leaves five stack nodes floating at one rail while the stack is off, and the
* gate that turns off next kicks them 0.2 to 0.47 V past that rail. Each keeper holds
* its node at a safe level for as long as the device next to it is off.
.subckt pfd_flop q q_b clk d reset_b vdd vss

* clock buffers
xp2 clk_b clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xn2 clk_b clk vss vss sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06
xp3 clk_d clk_b vdd vdd sg13_lv_pmos w=1.12u l=0.13u ad=3.808e-13 as=3.808e-13 pd=2.92e-06 ps=2.92e-06
xn3 clk_d clk_b vss vss sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06

* data gate with reset
xp0 data_b reset_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp1 data_b d vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn0 data_b d data_stack vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn1 data_stack reset_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* master pass gate
xp4 data_b clk_d master_b vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn4 data_b clk_b master_b vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* master feedback
xp5 master_p master vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp6 master_b clk_b master_p vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp7 master_b reset_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn5 master_b clk_d master_n vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn6 master_n master master_r vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn7 master_r reset_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp8 master master_b vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn8 master master_b vss vss sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06

* master stack keepers
* xkeep_master_p ties the pMOS stack node to master_b while master is high, because the
* falling clk_b otherwise drags it 0.44 V below ground. A keeper to ground fought xp7
* through xp6 at reset and added 15 ps to the reset. During reset, master falls after
* reset_b and drags both nMOS stack nodes 0.47 V below ground, so xkeep_master_r holds
* the lower one at vdd while reset_b is low and xkeep_master_n the upper one while
* master is low.
xkeep_master_p master_p master master_b vss sg13_lv_nmos w=0.15u l=0.13u
xkeep_master_n master_n master vdd vdd sg13_lv_pmos w=0.42u l=0.13u
xkeep_master_r master_r reset_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u

* slave pass gate
xp9 master clk_b slave vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn9 master clk_d slave vss sg13_lv_nmos w=0.74u l=0.13u ad=2.516e-13 as=2.516e-13 pd=2.16e-06 ps=2.16e-06

* slave feedback
xp10 slave_p slave_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp11 slave clk_d slave_p vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn10 slave clk_b slave_n vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn11 slave_n slave_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp12 slave_b slave vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp13 slave_b reset_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn12 slave_b slave slave_r vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn13 slave_r reset_b vss vss sg13_lv_nmos w=0.42u l=0.13u ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06

* slave stack keepers
* Both hold a node at the far rail while slave_b has turned its rail-side device off,
* because the next gate edge otherwise carries it 0.22 V past the rail.
xkeep_slave_p slave_p slave_b vss vss sg13_lv_nmos w=0.42u l=0.13u
xkeep_slave_n slave_n slave_b vdd vdd sg13_lv_pmos w=0.42u l=0.13u

* outputs
xp14 q_b slave vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xn14 q_b slave vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
xp15 out_b slave vdd vdd sg13_lv_pmos w=1u l=0.13u ad=3.4e-13 as=3.4e-13 pd=2.68e-06 ps=2.68e-06
xn15 out_b slave vss vss sg13_lv_nmos w=0.64u l=0.13u ad=2.176e-13 as=2.176e-13 pd=1.96e-06 ps=1.96e-06
xp16 q out_b vdd vdd sg13_lv_pmos w=2.24u l=0.13u ng=2 ad=4.256e-13 as=7.616e-13 pd=3e-06 ps=5.84e-06
xn16 q out_b vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 ad=2.812e-13 as=5.032e-13 pd=2.24e-06 ps=4.32e-06
.ends pfd_flop
