* Bandgap and bias currents
.subckt bias vdd33 vdd vss bias_en filt_short vbg en33 vmid vlo vhi
+ ib_vco ib_sspd ib_pump ib_fll ib_div1 ib_div2 ib_div3 ib_c2c ib_buf ib_win ib_ldo

* enable level shifter
* Only bias_en can pull ls_b down, so the shifter reads off while vdd is absent.
* A cross-coupled latch here came up enabled at random with vdd33 first. The
* 0.3/6 um pull-up gives about 5 uA, far below what the 1/0.45 um input sinks
* from a vdd-level gate (some 40 uA at typical), and flows only while enabled.
xmnl1 ls_b bias_en vss vss sg13_hv_nmos w=1u l=0.45u
xmpl1 ls_b vss vdd33 vdd33 sg13_hv_pmos w=0.3u l=6u
xmnl2 ls ls_b vss vss sg13_hv_nmos w=1u l=0.45u
xmpl2 ls ls_b vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u

* enable buffers, drawn small for edges of about 1 ns
* The weak 0.5/1 um pull-down and the plate spread the fall of en33_b over
* 0.9 to 1.5 ns, so the switches on d2, g_core and ns release their channel
* charge slowly. The slower edge also ends a ring of the trapezoidal start-up run,
* 3.8 V across xmne1 at fast, that a gear run of the same deck does not show.
xmne1 en33_b ls vss vss sg13_hv_nmos w=0.5u l=1u
xmpe1 en33_b ls vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u
xmne2 en33 en33_b vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpe2 en33 en33_b vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u
xcen en33_b vdd33 cap_cmim w=5u l=5u

* plate from ls_b to vdd33, about 55 fF
* Below a threshold of vdd33 the weak pull-up conducts almost nothing, so the
* plate carries ls_b up with the ramp. Without it en33 followed vdd33 to 0.86 V.
* The enable plates go to vdd33 rather than vss for the same reason.
xcls ls_b vdd33 cap_cmim w=6u l=6u

* filter short level shifter
xifs fs_b filt_short vdd vss sg13g2_inv_1
xmnf1 lf_b filt_short vss vss sg13_hv_nmos w=4u l=0.45u
xmnf2 lf fs_b vss vss sg13_hv_nmos w=4u l=0.45u
xmpf1 lf_b lf vdd33 vdd33 sg13_hv_pmos w=0.6u l=1u
xmpf2 lf lf_b vdd33 vdd33 sg13_hv_pmos w=0.6u l=1u

* amplifier bias, about 20 uA from vdd33 across 100 kOhm
xmpg pg pg vdd33 vdd33 sg13_hv_pmos w=8u l=2u
xrg pg ng vss rppd w=0.5u l=190u b=0
xmng ng en33 vss vss sg13_hv_nmos w=2u l=0.45u
xmpgo pg en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u
xmpn nb pg vdd33 vdd33 sg13_hv_pmos w=8u l=2u
xmnb nb nb vss vss sg13_lv_nmos w=2u l=1u
xmnbo nb en33_b vss vss sg13_hv_nmos w=1u l=0.45u

* bandgap core, 20 uA a branch, 1:8 emitters
xq1 vss vss ea pnpMPA
xq2 vss vss eb2 pnpMPA m=8
xr1 eb eb2 vss rppd w=2u l=20u b=0
xr2a vcore ea vss rppd w=2u l=132u b=0
xr2b vcore eb vss rppd w=2u l=132u b=0

* bandgap amplifier, PMOS pair then NMOS gain stage
xmpt tail1 pg vdd33 vdd33 sg13_hv_pmos w=8u l=2u m=2
xmpi1 d1 eb tail1 vdd33 sg13_hv_pmos w=20u l=1u
xmpi2 d2 ea tail1 vdd33 sg13_hv_pmos w=20u l=1u
xmnl3 d1 d1 vss vss sg13_hv_nmos w=4u l=2u
xmnl4 d2 d1 vss vss sg13_hv_nmos w=4u l=2u
xmns g_core d2 vss vss sg13_hv_nmos w=8u l=2u
xmps g_core pg vdd33 vdd33 sg13_hv_pmos w=16u l=2u
xcc g_core cz cap_cmim w=18u l=18u
xrz cz d2 vss rppd w=1u l=20u b=0
xmnf vdd33 g_core vcore vss sg13_hv_nmos w=10u l=0.45u

* amplifier off, d2 held low and g_core let down slowly
* Pulled down at 0.5 mA, g_core dragged d2 through the compensation 0.4 V below
* vss (3.7 V drain-body on xmpi2) when the bias turned off. The 0.3/2 um device
* sinks about 50 uA, and the 1/0.45 um switch (1.5 kOhm) holds d2 within 0.1 V.
* Holding d2 at vdd33 instead ran current back through the input pair.
xmngo g_core en33_b vss vss sg13_hv_nmos w=0.3u l=2u
xmndo d2 en33_b vss vss sg13_hv_nmos w=1u l=0.45u

* start-up pull on vcore until the emitters conduct
* Below about 0.6 V both amplifier inputs sit at vcore and the loop has no gain,
* so vcore is pulled up directly while it is low. The sense device is drawn
* at half width (1/1 um) so that the pull lets go near 0.9 V. Released at 0.8 V,
* the core sat there for 0.3 us at fast and -40 C before the amplifier took over.
* The pull-up copies pg at 2/2 um (about 5 uA, a quarter of xmpg) rather than
* switching on en33_b, because the channel that a gate edge of 3.3 V formed drew
* ns 0.5 V below vss and put 4 V on xmnsu.
xmpsd ns pg vdd33 vdd33 sg13_hv_pmos w=2u l=2u
xmnsd ns vcore vss vss sg13_hv_nmos w=1u l=1u
xmnso ns en33_b vss vss sg13_hv_nmos w=1u l=0.45u
xmnsu vdd33 ns vcore vss sg13_hv_nmos w=2u l=0.45u

* load on ns, about 40 fF
* The plate takes the channel charge that xmnso releases as the bias turns on.
* On the bare node ns fell 0.28 V below vss at typical, and 30 mV with it.
xcns ns vss cap_cmim w=5u l=5u

* follower load, 100 uA
* The extra current keeps the follower pole well above the loop crossover
* while the filter is shorted and the core drives 25 pF directly.
xmnsk vcore nb vss vss sg13_lv_nmos w=2u l=1u m=5

* reference filter, 400 kOhm and 25 pF (16 kHz)
xrf vcore vbg vss rppd w=0.5u l=770u b=0
xmsw vcore lf vbg vss sg13_hv_nmos w=4u l=0.45u
xcf vbg vss cap_cmim w=129u l=129u

* ladder buffer
xmtb tailb nb vss vss sg13_lv_nmos w=2u l=1u
xmb1 db1 vbg tailb vss sg13_hv_nmos w=10u l=1u
xmb2 db2 vlad tailb vss sg13_hv_nmos w=10u l=1u
xmpb1 db1 db1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u
xmpb2 db2 db1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u
xcb db2 vss cap_cmim w=20u l=20u
xmbf vdd33 db2 vlad vss sg13_hv_nmos w=20u l=0.45u
xmbo db2 en33_b vss vss sg13_hv_nmos w=1u l=0.45u

* threshold ladder, 100 uA, 1.2 V to 0.85, 0.6 and 0.35 V
xrl1 vlad vhi vss rppd w=2u l=26.9u b=0
xrl2 vhi vmid vss rppd w=2u l=19.2u b=0
xrl3 vmid vlo vss rppd w=2u l=19.2u b=0
xrl4 vlo vss vss rppd w=2u l=26.9u b=0

* current reference, vbg across 24 kOhm
xmtc tailc nb vss vss sg13_lv_nmos w=2u l=1u
xmc1 dc1 vbg tailc vss sg13_hv_nmos w=10u l=1u
xmc2 dc2 vr tailc vss sg13_hv_nmos w=10u l=1u
xmpc1 dc1 dc1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u
xmpc2 dc2 dc1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u
xccr dc2 vss cap_cmim w=20u l=20u
xmcf pm dc2 vr vss sg13_hv_nmos w=10u l=0.45u
xri vr vss vss rppd w=2u l=184u b=0
xmco dc2 en33_b vss vss sg13_hv_nmos w=1u l=0.45u

* PTAT share for the oscillator, about 52 uA at typical
* The amplifier holds vp at vbg, so xrp carries vbg less one emitter voltage,
* the same drop that the core's R2 carries, and its current rises with
* temperature. The oscillator's tail takes half of its current from here
* because vbg across rppd alone falls 12% from typical to slow and the hot
* tank then swings under 0.5 V.

* amplifier, copies of the current reference's own pair, loads and tail
xmtp tailp nb vss vss sg13_lv_nmos w=2u l=1u
xmp1 dp1 vbg tailp vss sg13_hv_nmos w=10u l=1u
xmp2 dp2 vp tailp vss sg13_hv_nmos w=10u l=1u
xmpp1 dp1 dp1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u
xmpp2 dp2 dp1 vdd33 vdd33 sg13_hv_pmos w=4u l=2u
xcpr dp2 vss cap_cmim w=20u l=20u
xmpo dp2 en33_b vss vss sg13_hv_nmos w=1u l=0.45u

* follower into 26 squares (6.8 kOhm) and one emitter
* The single pnpMPA runs at 2.5 times the core's current density, and the
* resistor is sized for about 52 uA at typical with that emitter voltage.
xmpf pv dp2 vp vss sg13_hv_nmos w=10u l=0.45u
xrp vp ep vss rppd w=2u l=52u b=0
xqp vss vss ep pnpMPA

* diode as wide as xmpm, held off with en33 low
xmpv pv pv vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmpvo pv en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u

* output mirror, 50 uA each
xmpm pm pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmpmo pm en33 vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u

* oscillator current, half-width copies of pm and pv
xmo1a ib_vco pm vdd33 vdd33 sg13_hv_pmos w=10u l=2u
xmo1b ib_vco pv vdd33 vdd33 sg13_hv_pmos w=10u l=2u

* other outputs, full-width copies of pm
xmo2 ib_sspd pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo3 ib_pump pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo4 ib_fll pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo5 ib_div1 pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo6 ib_div2 pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo7 ib_div3 pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo8 ib_c2c pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo9 ib_buf pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo10 ib_win pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmo11 ib_ldo pm vdd33 vdd33 sg13_hv_pmos w=20u l=2u

* wire loads
xw1 vbg vss cparasitic c=20f
xw2 vcore vss cparasitic c=10f
xw3 g_core vss cparasitic c=3f
xw4 pm vss cparasitic c=30f
xw21 pv vss cparasitic c=10f
xw22 vp vss cparasitic c=5f
xw5 vmid vss cparasitic c=20f
xw6 vlo vss cparasitic c=10f
xw7 vhi vss cparasitic c=10f
xw8 en33 vss cparasitic c=10f
xw9 lf vss cparasitic c=3f
xw10 ib_vco vss cparasitic c=20f
xw11 ib_sspd vss cparasitic c=20f
xw12 ib_pump vss cparasitic c=20f
xw13 ib_fll vss cparasitic c=20f
xw14 ib_div1 vss cparasitic c=20f
xw15 ib_div2 vss cparasitic c=20f
xw16 ib_div3 vss cparasitic c=20f
xw17 ib_c2c vss cparasitic c=20f
xw18 ib_buf vss cparasitic c=20f
xw19 ib_win vss cparasitic c=20f
xw20 ib_ldo vss cparasitic c=20f
.ends bias
