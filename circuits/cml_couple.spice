* CML clock coupling
.subckt cml_couple inp inn outp outn vdd_rf vss

* Bias the clock gates at 0.88 of vdd_rf
* A previous stage's outputs sit near 0.85 V, too low for the next tail to keep
* 0.2 V at ss and -40 C. The level stays below vdd_rf so that the gates of stage 3
* reach at most 1.28 V at fast. The divider draws about 12 uA.
xtop vdd_rf level vss rhigh w=0.5u l=4u b=0
xbottom level vss vss rhigh w=0.5u l=30u b=0

* Couple through 380 fF, about seven times the clock gates' load
xcap_p inp outp cap_cmim w=16u l=16u
xcap_n inn outn cap_cmim w=16u l=16u

* Feed the level through about 40 kOhm, a corner near 10 MHz
xfeed_p level outp vss rhigh w=0.5u l=15u b=0
xfeed_n level outn vss rhigh w=0.5u l=15u b=0

* Bottom plates and wire loads, estimated
xwip inp vss cparasitic c=4f
xwin inn vss cparasitic c=4f
xwop outp vss cparasitic c=2f
xwon outn vss cparasitic c=2f
.ends cml_couple
