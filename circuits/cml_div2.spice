* CML divide-by-2
.subckt cml_div2 inp inn outp outn vdd_rf vss ib itail=3m

* Size each stage by its tail current (3, 2 and 1.5 mA)
* At ss and -40 C the data and hold pairs need about 0.6 V of gate-source voltage,
* which sets how high the tail can sit. The pairs are widened and the first stage
* swings 0.45 V a side, so every tail keeps 0.2 V. Stages 2 and 3 take their clock
* through cml_couple, biased near 1.0 V.
.param fingers={itail/100u}
.param rload={(itail > 2.5m ? 0.9 : 1.2)/itail}
.param lload={(rload*2u-70e-6)/260}

* Clock pairs
* Stage 1 keeps 24 um, since its gates load the tank. Stage 2 has 20 um, which lowers
* the clock pair's drop into the tail and still leaves stage 1 its swing.
.param wclock={itail > 2.5m ? 24u : (itail > 1.75m ? 20u : 12u)}

* Data and hold pairs
* Wider pairs lower the stack, but each step also slows the latch. Stage 1 stops at
* 1.25 times its old width because wider pairs stopped it dividing from 0.13 V a side.
* The hold pair of stage 3 is the widest because a weaker one let that stage run at
* its own 1.6 GHz at slow.
.param wdata={itail > 2.5m ? 40u : (itail > 1.75m ? 32u : 24u)}
.param whold={itail > 2.5m ? 30u : (itail > 1.75m ? 29.3u : 32u)}

* Mirror 50 uA into two tails of itail/2
* The tails sit near 0.3 V at typical against the diode's 0.5 V, so their fingers
* are drawn 4% wider than the diode's to land on itail there.
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtailm tailm ib vss vss sg13_lv_nmos w={4.15u*fingers} l=0.5u ng={fingers}
xtails tails ib vss vss sg13_lv_nmos w={4.15u*fingers} l=0.5u ng={fingers}

* Master latch, tracks while inp is high
xclkmt trackm inp tailm vss sg13_lv_nmos w={wclock} l=0.13u ng=8
xclkmh holdm inn tailm vss sg13_lv_nmos w={wclock} l=0.13u ng=8
xdatmp mp outp trackm vss sg13_lv_nmos w={wdata} l=0.13u ng=8
xdatmn mn outn trackm vss sg13_lv_nmos w={wdata} l=0.13u ng=8
xlatmp mp mn holdm vss sg13_lv_nmos w={whold} l=0.13u ng=8
xlatmn mn mp holdm vss sg13_lv_nmos w={whold} l=0.13u ng=8

* Slave latch, tracks while inn is high
xclkst tracks inn tails vss sg13_lv_nmos w={wclock} l=0.13u ng=8
xclksh holds inp tails vss sg13_lv_nmos w={wclock} l=0.13u ng=8
xdatsp outn mp tracks vss sg13_lv_nmos w={wdata} l=0.13u ng=8
xdatsn outp mn tracks vss sg13_lv_nmos w={wdata} l=0.13u ng=8
xlatsp outn outp holds vss sg13_lv_nmos w={whold} l=0.13u ng=8
xlatsn outp outn holds vss sg13_lv_nmos w={whold} l=0.13u ng=8

* Loads, 0.6 V swing a side in stages 2 and 3
* The swing is kept this large because the next stage's clock pair runs in
* triode and steers its tail only with a wide gate swing.
xloadmp vdd_rf mp vss rppd w=2u l={lload} b=0
xloadmn vdd_rf mn vss rppd w=2u l={lload} b=0
xloadsp vdd_rf outp vss rppd w=2u l={lload} b=0
xloadsn vdd_rf outn vss rppd w=2u l={lload} b=0

* Wire loads
xwip inp vss cparasitic c=3f
xwin inn vss cparasitic c=3f
xwmp mp vss cparasitic c=3f
xwmn mn vss cparasitic c=3f
xwop outp vss cparasitic c=5f
xwon outn vss cparasitic c=5f
xwtm tailm vss cparasitic c=2f
xwts tails vss cparasitic c=2f
xwkm trackm vss cparasitic c=1f
xwhm holdm vss cparasitic c=1f
xwks tracks vss cparasitic c=1f
xwhs holds vss cparasitic c=1f
.ends cml_div2
