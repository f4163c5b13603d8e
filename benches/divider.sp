* Divider chain from the tank to the 250 MHz output

.include ../circuits/cml_div2.spice
.include ../circuits/cml2cmos.spice
.include ../circuits/tspc_div2.spice

* Add a 1 TOhm shunt on every node because the operating point fails to
* converge at slow and -40 C without it.
.options rshunt=1e12

.param fin=8g amp=0.4

* Supplies, with a sense source on each rail branch
vrf vdd_rf 0 {vdd}
vrf1 vdd_rf rf1 0
vrf2 vdd_rf rf2 0
vrf3 vdd_rf rf3 0
vdd vdd 0 {vdd}
vdiv vdd vdd_div 0
vc2c vdd_div vdd_c2c 0

* Bias currents
ib1 vdd ib1 50u
ib2 vdd ib2 50u
ib3 vdd ib3 50u
ib4 vdd ib4 50u

* Tank swing through 100 Ohm a side
vtp tp 0 sin({vdd} {amp} {fin} 0 0 0)
vtn tn 0 sin({vdd} {-amp} {fin} 0 0 0)
rtp tp inp 100
rtn tn inn 100

* Chain
x1 inp inn d1p d1n rf1 0 ib1 cml_div2 itail=3m
x2 d1p d1n d2p d2n rf2 0 ib2 cml_div2 itail=2m
x3 d2p d2n d3p d3n rf3 0 ib3 cml_div2 itail=1.5m
x4 d3p d3n c2c vdd_c2c 0 ib4 cml2cmos
x5 c2c t1 t1b vdd_div 0 tspc_div2
x6 t1 div divb vdd_div 0 tspc_div2

* Top-level load on div, a PFD flip-flop and the div/4 pair
xpfd pfd_q pfd_qb div vdd vdd vdd 0 sg13g2_dfrbp_1
x7 div q7 q7b vdd_div 0 tspc_div2
x8 q7 q8 q8b vdd_div 0 tspc_div2
xwdiv div 0 cparasitic c=10f

* First stage alone at the smallest tank swing, loaded by a second stage
* Band 0 at slow and 125 C swings 0.27 V differential peak, so each side is
* driven with 0.13 V through the same 100 Ohm as the chain above.
.param amp_small=0.13
vsp sp 0 sin({vdd} {amp_small} {fin} 0 0 0)
vsn sn 0 sin({vdd} {-amp_small} {fin} 0 0 0)
rsp sp sinp 100
rsn sn sinn 100
vrf4 vdd_rf rf4 0
vrf5 vdd_rf rf5 0
ib5 vdd ib5 50u
ib6 vdd ib6 50u
xs1 sinp sinn s1p s1n rf4 0 ib5 cml_div2 itail=3m
xs2 s1p s1n s2p s2n rf5 0 ib6 cml_div2 itail=2m

* Kick each stage once to break the symmetric start
* A noiseless run would otherwise hold the balanced state. A short differential
* current pulse is used in place of .ic, which stops the operating point converging
* at fast devices with wcs passives.
ikick1 d1n d1p pulse(0 1m 0 20p 20p 40p 1)
ikick2 d2n d2p pulse(0 1m 0 20p 20p 40p 1)
ikick3 d3n d3p pulse(0 1m 0 20p 20p 40p 1)
ikick4 s1n s1p pulse(0 1m 0 20p 20p 40p 1)
ikick5 s2n s2p pulse(0 1m 0 20p 20p 40p 1)

.tran 2.5p 44n 0 2.5p

.control
run

* Measure from 12 ns, after the chain has settled
let tstart = 12n
let tstop = 44n
meas tran vddmean avg v(vdd) from=$&tstart to=$&tstop
let half = vddmean/2

* Rail currents
meas tran irf avg i(vrf) from=$&tstart to=$&tstop
meas tran ivdd avg i(vdiv) from=$&tstart to=$&tstop
meas tran ic2c avg i(vc2c) from=$&tstart to=$&tstop
meas tran i1 avg i(vrf1) from=$&tstart to=$&tstop
meas tran i2 avg i(vrf2) from=$&tstart to=$&tstop
meas tran i3 avg i(vrf3) from=$&tstart to=$&tstop
let irf_ma = -irf*1e3
let ivdd_ma = ivdd*1e3
let c2c_ivdd_ma = ic2c*1e3
let div1_itail_ma = i1*1e3
let div2_itail_ma = i2*1e3
let div3_itail_ma = i3*1e3
print irf_ma ivdd_ma c2c_ivdd_ma div1_itail_ma div2_itail_ma div3_itail_ma

* Output common mode and differential swing of each CML stage
let cm1 = (v(d1p)+v(d1n))/2
let cm2 = (v(d2p)+v(d2n))/2
let cm3 = (v(d3p)+v(d3n))/2
let dif0 = v(inp)-v(inn)
let dif1 = v(d1p)-v(d1n)
let dif2 = v(d2p)-v(d2n)
let dif3 = v(d3p)-v(d3n)
meas tran div1_cm_v avg cm1 from=$&tstart to=$&tstop
meas tran div2_cm_v avg cm2 from=$&tstart to=$&tstop
meas tran div3_cm_v avg cm3 from=$&tstart to=$&tstop
meas tran pp1 pp dif1 from=$&tstart to=$&tstop
meas tran pp2 pp dif2 from=$&tstart to=$&tstop
meas tran pp3 pp dif3 from=$&tstart to=$&tstop
let div1_swing_v = pp1/2
let div2_swing_v = pp2/2
let div3_swing_v = pp3/2
print div1_swing_v div2_swing_v div3_swing_v

* Lowest tail node of each stage
meas tran vtm1 min v(x1.tailm) from=$&tstart to=$&tstop
meas tran vts1 min v(x1.tails) from=$&tstart to=$&tstop
meas tran vtm2 min v(x2.tailm) from=$&tstart to=$&tstop
meas tran vts2 min v(x2.tails) from=$&tstart to=$&tstop
meas tran vtm3 min v(x3.tailm) from=$&tstart to=$&tstop
meas tran vts3 min v(x3.tails) from=$&tstart to=$&tstop
let div1_vtail_v = min(vtm1, vts1)
let div2_vtail_v = min(vtm2, vts2)
let div3_vtail_v = min(vtm3, vts3)
print div1_vtail_v div2_vtail_v div3_vtail_v

* Frequency of each node over the same window, 30 ns of cycles
meas tran f0a when dif0=0 rise=1 td=$&tstart
meas tran f0b when dif0=0 rise=241 td=$&tstart
meas tran f1a when dif1=0 rise=1 td=$&tstart
meas tran f1b when dif1=0 rise=121 td=$&tstart
meas tran f2a when dif2=0 rise=1 td=$&tstart
meas tran f2b when dif2=0 rise=61 td=$&tstart
meas tran f3a when dif3=0 rise=1 td=$&tstart
meas tran f3b when dif3=0 rise=31 td=$&tstart
meas tran f4a when v(c2c)=$&half rise=1 td=$&tstart
meas tran f4b when v(c2c)=$&half rise=31 td=$&tstart
meas tran f5a when v(t1)=$&half rise=1 td=$&tstart
meas tran f5b when v(t1)=$&half rise=16 td=$&tstart
meas tran f6a when v(div)=$&half rise=1 td=$&tstart
meas tran f6b when v(div)=$&half rise=8 td=$&tstart
let fin_mhz = 240/(f0b-f0a)/1e6
let f1 = 120/(f1b-f1a)/1e6
let f2 = 60/(f2b-f2a)/1e6
let f3 = 30/(f3b-f3a)/1e6
let f4 = 30/(f4b-f4a)/1e6
let f5 = 15/(f5b-f5a)/1e6
let div_out_mhz = 7/(f6b-f6a)/1e6
let div1_ratio = f1/fin_mhz
let div2_ratio = f2/f1
let div3_ratio = f3/f2
let c2c_ratio = f4/f3
let tspc1_ratio = f5/f4
let tspc2_ratio = div_out_mhz/f5
print fin_mhz div_out_mhz div1_ratio div2_ratio div3_ratio c2c_ratio tspc1_ratio tspc2_ratio

* Duty cycle at the converter output, two cycles 20 periods apart
meas tran r1 when v(c2c)=$&half rise=2 td=$&tstart
meas tran r2 when v(c2c)=$&half rise=22 td=$&tstart
meas tran fall1 when v(c2c)=$&half fall=1 td=$&r1
meas tran fall2 when v(c2c)=$&half fall=1 td=$&r2
let c2c_duty_pct = 100*((fall1-r1)+(fall2-r2))/2/((r2-r1)/20)
print c2c_duty_pct

* First stage at the smallest swing
let difs0 = v(sinp)-v(sinn)
let difs1 = v(s1p)-v(s1n)
meas tran pps0 pp difs0 from=$&tstart to=$&tstop
meas tran pps1 pp difs1 from=$&tstart to=$&tstop
meas tran fs0a when difs0=0 rise=1 td=$&tstart
meas tran fs0b when difs0=0 rise=241 td=$&tstart
meas tran fs1a when difs1=0 rise=1 td=$&tstart
meas tran fs1b when difs1=0 rise=121 td=$&tstart
let small_in_swing_v = pps0/2
let small_out_swing_v = pps1/2
let small_div1_ratio = (120/(fs1b-fs1a))/(240/(fs0b-fs0a))
print small_in_swing_v small_out_swing_v small_div1_ratio
.endc

.end
