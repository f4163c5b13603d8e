* CML output buffer with its 4.0 GHz path
* Pair A (tank to clk_out) and its twin A' (tank to a dummy load) share one tail
* current, steered at the tails: A in 8 GHz mode, A' in 4 GHz mode, so the tank
* always sees one conducting and one idle pair. Pair B takes the first divider
* stage's 4 GHz through a small pre-amplifier P; both stay biased in both modes,
* and cascode switches steer B's drains to clk_out (4 GHz mode) or to the dummy
* load (8 GHz mode), so d4g's load and the vdd_rf current do not move with the mode.
* out_div2 comes from the sequencer on the core supply: 0 selects 8.0 GHz.
.subckt cml_buffer inp inn d4p d4n outp outn out_div2 vdd vdd_rf vss ib

* mode driver: m8 high in 8 GHz mode, m4 high in 4 GHz mode
* Two core inverters, sized to move the four cascode gates (about 40 fF each)
* and the two tail switches in well under a nanosecond.
xi1n m8 out_div2 vss vss sg13_lv_nmos w=2u l=0.13u
xi1p m8 out_div2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xi2n m4 m8 vss vss sg13_lv_nmos w=2u l=0.13u
xi2p m4 m8 vdd vdd sg13_lv_pmos w=4u l=0.13u

* bias diode, 2 units of 25 uA
xmd ib ib vss vss sg13_lv_nmos w=2u l=0.5u m=2

* tail, 1:130 from 50 uA, steered to A or A' by a switch each
* A 64 um switch drops about 60 mV at 6.5 mA with the core supply on its gate.
xmt tail ib vss vss sg13_lv_nmos w=2u l=0.5u m=260
xsa ta m8 tail vss sg13_lv_nmos w=64u l=0.13u ng=16
xsd td m4 tail vss sg13_lv_nmos w=64u l=0.13u ng=16

* pair A, tank to clk_out
* Sized for gain at slow-hot, where 0.25 V a side must still give 0.4 V out.
* The gates take the tank at vdd_rf plus its swing, up to about 1.6 V, so A and A'
* sit in isolated p-wells with each pair's bulk on its own sources: the gate then
* sees only its gate-source voltage across the oxide, and no body effect eats the
* tail's headroom.
xm1 outn inp ta ta sg13_lv_nmos w=32u l=0.13u ng=8
xm2 outp inn ta ta sg13_lv_nmos w=32u l=0.13u ng=8

* pair A', its twin into the dummy load
xm3 dumn inp td td sg13_lv_nmos w=32u l=0.13u ng=8
xm4 dump inn td td sg13_lv_nmos w=32u l=0.13u ng=8

* pre-amplifiers P1 and P2 on d4g
* The first divider stage swings only 0.1 to 0.15 V a side at 4 GHz, too little to
* steer pair B. One stage of 3 mA on 200 Ohm left slow at 0.14 V a side on B's gates,
* since B's 48 um gates put its pole near 5 GHz; two stages give B 0.3 V a side.
* P1: 16 um adds about 15 fF to d4g; 2 mA on 300 Ohm into P2's 24 um gates.
xmtp1 tailp1 ib vss vss sg13_lv_nmos w=2u l=0.5u m=80
xp1 an d4p tailp1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xp2 ap d4n tailp1 vss sg13_lv_nmos w=16u l=0.13u ng=4
xrp1 vdd_rf an vss rppd w=2u l=2.2u b=0
xrp2 vdd_rf ap vss rppd w=2u l=2.2u b=0
* P2: 3 mA on 200 Ohm, its pole near 8 GHz on B's gates.
xmtp2 tailp2 ib vss vss sg13_lv_nmos w=2u l=0.5u m=120
xp3 bn ap tailp2 vss sg13_lv_nmos w=24u l=0.13u ng=6
xp4 bp an tailp2 vss sg13_lv_nmos w=24u l=0.13u ng=6
xrp3 vdd_rf bn vss rppd w=2u l=1.5u b=0
xrp4 vdd_rf bp vss rppd w=2u l=1.5u b=0

* shorting switches, on in 8 GHz mode
* With B's drains on the dummy load, B still switched at 4 GHz and its drains swung,
* and the off cascodes passed that onto clk_out: -46.7 dBc of 4 GHz at typical against
* -50 dBc. Shorting P1's and P2's outputs in 8 GHz mode leaves B balanced, about 19 dB
* less, while P1's load on d4g and every current stay as they are. PMOS, gates on m4,
* since the outputs sit near 0.9 V. 32 um on P1's outputs (about 80 Ohm against
* 2 x 300 Ohm); 16 um on P2's, whose load sets the 4 GHz path's pole.
xsh1 ap m4 an vdd sg13_lv_pmos w=32u l=0.13u ng=8
xsh2 bp m4 bn vdd sg13_lv_pmos w=16u l=0.13u ng=4

* pair B, 5 mA, always biased
* 5 mA into the 120 Ohm loads gives 0.6 V fully steered, about 0.45 V at 4 GHz
* into 150 fF.
xmtb tailb ib vss vss sg13_lv_nmos w=2u l=0.5u m=200
xb1 dbn bp tailb tailb sg13_lv_nmos w=48u l=0.13u ng=12
xb2 dbp bn tailb tailb sg13_lv_nmos w=48u l=0.13u ng=12

* cascode switches: B to clk_out in 4 GHz mode, to the dummy load in 8 GHz mode
* 48 um each: 24 um left B's tail 0.12 V at slow and the 4 GHz swing 0.33 V; each
* adds about 30 fF to an output, which costs the 8 GHz swing about 10 mV.
xc1 outn m4 dbn vss sg13_lv_nmos w=48u l=0.13u ng=12
xc2 outp m4 dbp vss sg13_lv_nmos w=48u l=0.13u ng=12
xc3 dumn m8 dbn vss sg13_lv_nmos w=48u l=0.13u ng=12
xc4 dump m8 dbp vss sg13_lv_nmos w=48u l=0.13u ng=12

* loads, about 120 Ohm
xr1 vdd_rf outn vss rppd w=8u l=3.5u b=0
xr2 vdd_rf outp vss rppd w=8u l=3.5u b=0

* dummy load, a copy of the output's: 120 Ohm, the 150 fF clock-tree input and wire
* Pair A's Miller capacitance follows its load, so the twin's load must match for
* the tank to see the same capacitance in both modes.
xr3 vdd_rf dumn vss rppd w=8u l=3.5u b=0
xr4 vdd_rf dump vss rppd w=8u l=3.5u b=0
xcd1 dumn vss cap_cmim w=10u l=9.9u
xcd2 dump vss cap_cmim w=10u l=9.9u

* wire loads
xwi1 inp vss cparasitic c=4f
xwi2 inn vss cparasitic c=4f
xwd1 d4p vss cparasitic c=4f
xwd2 d4n vss cparasitic c=4f
xwt tail vss cparasitic c=5f
xwo1 outp vss cparasitic c=10f
xwo2 outn vss cparasitic c=10f
xwo3 dump vss cparasitic c=10f
xwo4 dumn vss cparasitic c=10f
xwb ib vss cparasitic c=2f
xwm1 m4 vss cparasitic c=5f
xwm2 m8 vss cparasitic c=5f
.ends cml_buffer
