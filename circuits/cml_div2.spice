* CML divide-by-2
.subckt cml_div2 inp inn outp outn vdd_rf vss ib itail=3m

* Scale devices and loads with the tail current
.param fingers={itail/100u}
.param scale={itail/3m}
.param rload={1.2/itail}
.param lload={(rload*2u-70e-6)/260}

* Widen the hold pairs of the slower stages
* A 1.5 mA stage with its hold pair scaled like the rest settled into its balanced
* state at ff, 125 C and 1.14 V. The 3 mA stage keeps 24 um for speed.
.param whold={24u*scale*(5-2*scale)/3}

* Mirror 50 uA into two tails of itail/2
* The tails sit near 0.25 V against the diode's 0.5 V, so their fingers are drawn
* 8% wider than the diode's to land on itail at typical.
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1
xtailm tailm ib vss vss sg13_lv_nmos w={4.32u*fingers} l=0.5u ng={fingers}
xtails tails ib vss vss sg13_lv_nmos w={4.32u*fingers} l=0.5u ng={fingers}

* Master latch, tracks while inp is high
xclkmt trackm inp tailm vss sg13_lv_nmos w={24u*scale} l=0.13u ng=8
xclkmh holdm inn tailm vss sg13_lv_nmos w={24u*scale} l=0.13u ng=8
xdatmp mp outp trackm vss sg13_lv_nmos w={32u*scale} l=0.13u ng=8
xdatmn mn outn trackm vss sg13_lv_nmos w={32u*scale} l=0.13u ng=8
xlatmp mp mn holdm vss sg13_lv_nmos w={whold} l=0.13u ng=8
xlatmn mn mp holdm vss sg13_lv_nmos w={whold} l=0.13u ng=8

* Slave latch, tracks while inn is high
xclkst tracks inn tails vss sg13_lv_nmos w={24u*scale} l=0.13u ng=8
xclksh holds inp tails vss sg13_lv_nmos w={24u*scale} l=0.13u ng=8
xdatsp outn mp tracks vss sg13_lv_nmos w={32u*scale} l=0.13u ng=8
xdatsn outp mn tracks vss sg13_lv_nmos w={32u*scale} l=0.13u ng=8
xlatsp outn outp holds vss sg13_lv_nmos w={whold} l=0.13u ng=8
xlatsn outp outn holds vss sg13_lv_nmos w={whold} l=0.13u ng=8

* Loads, 0.6 V swing a side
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
