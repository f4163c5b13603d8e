* RF rail regulator
.subckt ldo vdd33 vdd vss en33 vbg ib vdd_rf rf_good

* enable inverse
xmne en33_b en33 vss vss sg13_hv_nmos w=1u l=0.45u
xmpe en33_b en33 vdd33 vdd33 sg13_hv_pmos w=2u l=0.45u

* load on en33_b, about 40 fF
* The plate spreads the node's edge over several time steps. On the bare node
* the start-up bench's trapezoidal run rang 0.26 V below vss as en33 rose,
* 3.8 V across xmne at fast, where a gear run of the same deck shows 26 mV.
xcen en33_b vss cap_cmim w=5u l=5u

* bias diode, 50 uA
xmnd ib ib vss vss sg13_lv_nmos w=4u l=1u

* error amplifier, 200 uA tail
* Keep the pair and loads long and wide for about 44 dB of loop gain. The gate
* follows vdd33 through the load mirror, and only the loop gain divides it down.
xmnt tail ib vss vss sg13_lv_nmos w=4u l=1u m=4
xma1 da1 vref tail vss sg13_hv_nmos w=100u l=2u
xma2 gate vdd_rf tail vss sg13_hv_nmos w=100u l=2u
xmpa1 da1 da1 vdd33 vdd33 sg13_hv_pmos w=64u l=2u
xmpa2 gate da1 vdd33 vdd33 sg13_hv_pmos w=64u l=2u

* reference soft-start, 16 kOhm and 16 pF (0.25 us)
* The rail ramps behind vbg, so vbg has settled before vdd_rf can reach the
* rf_good threshold. Without it the rail tracks a bandgap that is still rising
* and the comparator below, which is referred to vbg, passes at any level.
* The resistor is kept low because the input pair's gate capacitance couples the
* tail's ripple into this node, and 62 kOhm cost 4 dB of ripple rejection.
xrss vbg vref vss rppd w=0.5u l=30u b=0
xcss vref vss cap_cmim w=103u l=103u

* dominant pole on the gate, 5 pF
* The capacitor goes to vss rather than to vdd_rf so that it also divides
* down the ripple that reaches the gate through the pass device's overlap.
xcc gate vss cap_cmim w=58u l=58u

* pass device, about 25 mA at 1.2 V of gate drive
xmp vdd33 gate vdd_rf vss sg13_hv_nmos w=20u l=0.45u ng=2 m=50
xmgo gate en33_b vss vss sg13_hv_nmos w=2u l=0.45u

* output decoupling, 200 pF in 8 plates of 129 um
xco vdd_rf vss cap_cmim w=129u l=129u m=8

* rf_good reference, vdd_rf lifted by 12.5 uA into 4.4 kOhm
* The lift tracks vbg through the bias current, so the threshold stays near
* vbg less 55 mV (1.14 V) over the corners. The sink copies the 4/1 um bias
* diode at 50 uA, and the 5/20 um output mirror sets the 12.5 uA.
xmnr irc ib vss vss sg13_lv_nmos w=4u l=1u
xmpr ir ir vdd33 vdd33 sg13_hv_pmos w=20u l=2u
xmpo lift ir vdd33 vdd33 sg13_hv_pmos w=5u l=2u
xrl lift vdd_rf vss rppd w=1u l=17u b=0

* thick-oxide cascode on the sink, gate on vdd
* The diode holds ir near 2 V, beyond the thin sink's rating, so the cascode
* takes that drop. Its gate on vdd keeps irc below vdd less a threshold with
* either supply first (0.28 to 0.44 V settled). At 10/0.45 um it needs only
* 0.82 to 0.86 V of gate drive at 50 uA, which leaves the sink in saturation.
xmnrc ir vdd irc vss sg13_hv_nmos w=10u l=0.45u

* rf_good comparator
xmnct ctail ib vss vss sg13_lv_nmos w=4u l=1u
xmc1 dc1 lift ctail vss sg13_hv_nmos w=10u l=1u
xmc2 cmp vbg ctail vss sg13_hv_nmos w=10u l=1u
xmpc1 dc1 dc1 vdd33 vdd33 sg13_hv_pmos w=8u l=1u
xmpc2 cmp dc1 vdd33 vdd33 sg13_hv_pmos w=8u l=1u
xmco cmp en33_b vss vss sg13_hv_nmos w=1u l=0.45u

* load on cmp, about 25 fF
* The plate takes the channel charge that xmco injects as it turns off. On the
* bare node cmp fell to -0.12 V, 3.58 V across xmng1 and xmpc2 at fast.
xccmp cmp vss cap_cmim w=4u l=4u

* gain stage and shift down to vdd
* The vdd stage takes good33, a buffered cmp, which is low for a bad rail and
* also while vdd33 is absent. Driven from cmp_b it read a good rail with vdd
* first. The devices on vdd are thick-oxide too, because the trapezoidal
* start-up run rang good_b 40 mV below vss and put 1.32 to 1.36 V across a
* thin inverter at fast.
xmng1 cmp_b cmp vss vss sg13_hv_nmos w=1u l=0.45u
xmpg1 cmp_b cmp vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u
xmng3 good33 cmp_b vss vss sg13_hv_nmos w=1u l=0.45u
xmpg3 good33 cmp_b vdd33 vdd33 sg13_hv_pmos w=1u l=0.45u

* good_b, pulled up from vdd unless good33 is high
* The narrow 0.5 um pull-down releases little charge into good_b as it turns
* off. The 0.3/0.45 um pull-up (about 4 uA) holds good_b high with good33
* undriven, and the 2 um device lowers rf_good within a few ns of a rail going off.
xmng2 good_b good33 vss vss sg13_hv_nmos w=0.5u l=0.45u
xmpg2 good_b good33 vdd vdd sg13_hv_pmos w=2u l=0.45u
xmpgw good_b vss vdd vdd sg13_hv_pmos w=0.3u l=0.45u

* output inverter, about 25 uA of pull-up at 1.2 V
xmnq rf_good good_b vss vss sg13_hv_nmos w=1u l=0.45u
xmpq rf_good good_b vdd vdd sg13_hv_pmos w=2u l=0.45u

* plate from good_b to vdd, about 25 fF
* Below the thick devices' threshold nothing drives good_b, so the plate
* carries it up with a vdd ramp and rf_good stays low.
xcgb good_b vdd cap_cmim w=4u l=4u

* wire loads
xw1 gate vss cparasitic c=20f
xw2 vdd_rf vss cparasitic c=100f
xw3 vbg vss cparasitic c=10f
xw4 lift vss cparasitic c=5f
xw7 vref vss cparasitic c=5f
xw5 cmp vss cparasitic c=3f
xw6 rf_good vss cparasitic c=10f
.ends ldo
