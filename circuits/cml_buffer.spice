* CML output buffer
.subckt cml_buffer inp inn outp outn vdd_rf vss ib

* bias diode, 2 units of 25 uA
xmd ib ib vss vss sg13_lv_nmos w=2u l=0.5u m=2

* tail, 1:130 from 50 uA
* The ratio is set above 1:120 because the tail sits at about 0.25 V of drain
* voltage against 0.5 V on the diode, so it copies short by about 8%.
xmt tail ib vss vss sg13_lv_nmos w=2u l=0.5u m=260

* switching pair
* Sized for gain at slow-hot, where 0.25 V a side must still give 0.4 V out.
* Narrower pairs save input capacitance but miss the swing at 125 C.
xm1 outn inp tail vss sg13_lv_nmos w=32u l=0.13u ng=8
xm2 outp inn tail vss sg13_lv_nmos w=32u l=0.13u ng=8

* loads, about 120 Ohm
xr1 vdd_rf outn vss rppd w=8u l=3.5u b=0
xr2 vdd_rf outp vss rppd w=8u l=3.5u b=0

* wire loads
xwi1 inp vss cparasitic c=4f
xwi2 inn vss cparasitic c=4f
xwt tail vss cparasitic c=5f
xwo1 outp vss cparasitic c=10f
xwo2 outn vss cparasitic c=10f
xwb ib vss cparasitic c=2f
.ends cml_buffer
