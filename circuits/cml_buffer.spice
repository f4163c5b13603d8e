* CML output buffer with its 4.0 GHz path
* Pair A (tank to clk_out) and its twin A' (tank to a dummy load) share one tail
* current, steered at the tails: A in 8 GHz mode, A' in 4 GHz mode, so the tank
* always sees one conducting and one idle pair. Pair B takes the first divider
* stage's 4 GHz through two pre-amplifiers, P1 and P2; all stay biased and switching
* in both modes, and cascode switches steer B's drains to clk_out (4 GHz mode) or to
* the dummy load (8 GHz mode). So d4g's load, the vdd_rf current and the idle pair's
* surroundings do not move with the mode.
* out_div2 comes from the sequencer on the core supply: 0 selects 8.0 GHz.
.subckt cml_buffer inp inn d4p d4n outp outn out_div2 vdd vdd_rf vss ib

* mode driver: m8 high in 8 GHz mode, m4 high in 4 GHz mode
* Two core inverters. Each drives two cascode gates and a tail switch, about 0.4 pF,
* which its 2 um nMOS moves in roughly a nanosecond (an estimate; the switch's own
* transient is not simulated yet).
xi1n m8 out_div2 vss vss sg13_lv_nmos w=2u l=0.13u
xi1p m8 out_div2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xi2n m4 m8 vss vss sg13_lv_nmos w=2u l=0.13u
xi2p m4 m8 vdd vdd sg13_lv_pmos w=4u l=0.13u

* bias diode, 2 units of 25 uA
xmd ib ib vss vss sg13_lv_nmos w=2u l=0.5u m=2

* tail, 1:140 from 50 uA (7 mA), steered to A or A' by a switch each
* 6.5 mA gave 0.410 V of 8 GHz at slow once the cascodes and the neutralising caps sat
* on the outputs; 7 mA gives 0.425 V. A 64 um switch drops about 65 mV at 7 mA with the
* core supply on its gate.
xmt tail ib vss vss sg13_lv_nmos w=2u l=0.5u m=280
xsa ta m8 tail vss sg13_lv_nmos w=64u l=0.13u ng=16
xsd td m4 tail vss sg13_lv_nmos w=64u l=0.13u ng=16

* pair A, tank to clk_out
* Sized for gain at slow-hot, where the tank's 0.37 V a side must still give 0.4 V out.
* The gates take the tank at vdd_rf plus its swing, up to about 1.6 V, so A and A'
* sit in isolated p-wells (the kit's isolbox, its n-type ring on vdd_rf) with each
* pair's bulk on its own sources: the gate then sees only its gate-source voltage
* across the oxide, and no body effect eats the tail's headroom. Gates coupled through
* 0.3 pF and held at 0.75 of vdd_rf instead starved the tail at 0.11 V and gave 0.33 V
* at typical in bench buffer.
xm1 outn inp ta ta sg13_lv_nmos w=32u l=0.13u ng=8
xm2 outp inn ta ta sg13_lv_nmos w=32u l=0.13u ng=8

* pair A', its twin into the dummy load
xm3 dumn inp td td sg13_lv_nmos w=32u l=0.13u ng=8
xm4 dump inn td td sg13_lv_nmos w=32u l=0.13u ng=8

* pre-amplifiers P1 and P2 on d4g
* The first divider stage swings only 0.12 V a side at 4 GHz at slow, too little to
* steer pair B. One stage of 3 mA on 200 Ohm left slow at 0.14 V a side on B's gates,
* since B's 48 um gates put its pole near 5 GHz; two stages steer B. Both sit in
* isolated p-wells with bulk on source, since their tails had only 0.19 to 0.23 V at
* slow with the bulk on vss.
* Each stage's input is coupled through a cap and held at 0.75 of vdd_rf through
* 50 kOhm (corners near 15 and 5 MHz), so that neither the divider's output offset nor
* P1's reaches the next stage. DC-coupled, they spread the 4 GHz duty cycle over ten
* mismatch samples at typical by 1.0% (sigma) and put one at 52.5%; coupled at both
* inputs, by 0.24%.
xcp1 d4p g1p cap_cmim w=12u l=12u
xcp2 d4n g1n cap_cmim w=12u l=12u
xrg1 vbp g1p vss rhigh w=0.5u l=18u b=0
xrg2 vbp g1n vss rhigh w=0.5u l=18u b=0
* bias divider of about 10 and 30 kOhm (30 uA), decoupled by 0.6 pF, which shunts
* the two stages' gate resistors at 4 GHz to ground
xrb1 vdd_rf vbp vss rppd w=1u l=36u b=0
xrb2 vbp vss vss rppd w=1u l=108u b=0
xcbp vbp vss cap_cmim w=20u l=20u
* P1: 16 um adds about 15 fF behind its 0.2 pF coupling cap; 2 mA on about 430 Ohm,
* where 300 Ohm left the 4 GHz swing at slow 0.404 V against 0.433 V.
xmtp1 tailp1 ib vss vss sg13_lv_nmos w=2u l=0.5u m=80
xp1 an g1p tailp1 tailp1 sg13_lv_nmos w=16u l=0.13u ng=4
xp2 ap g1n tailp1 tailp1 sg13_lv_nmos w=16u l=0.13u ng=4
xrp1 vdd_rf an vss rppd w=2u l=3.2u b=0
xrp2 vdd_rf ap vss rppd w=2u l=3.2u b=0
* P2: 3 mA on 250 Ohm, its pole near 7 GHz on B's gates. Its 0.6 pF coupling caps
* against its gates' 35 fF or so keep about 95% of P1's swing; 0.3 pF caps left the
* 4 GHz swing at slow at 0.395 V (with P1 on 300 Ohm).
xcq1 ap g2p cap_cmim w=20u l=20u
xcq2 an g2n cap_cmim w=20u l=20u
xrh1 vbp g2p vss rhigh w=0.5u l=18u b=0
xrh2 vbp g2n vss rhigh w=0.5u l=18u b=0
xmtp2 tailp2 ib vss vss sg13_lv_nmos w=2u l=0.5u m=120
xp3 bn g2p tailp2 tailp2 sg13_lv_nmos w=24u l=0.13u ng=6
xp4 bp g2n tailp2 tailp2 sg13_lv_nmos w=24u l=0.13u ng=6
xrp3 vdd_rf bn vss rppd w=2u l=1.9u b=0
xrp4 vdd_rf bp vss rppd w=2u l=1.9u b=0

* pair B, 7 mA (1:140), always biased, in an isolated p-well with bulk on source
* 7 mA into the 120 Ohm loads gives 0.84 V fully steered. At slow B is only partly
* steered: 5 mA with P2 on 200 Ohm gave 0.354 V at 4 GHz into 150 fF, 6 mA with P2 on
* 250 Ohm 0.407 V, and 7 mA gives 0.429 V (bench output).
xmtb tailb ib vss vss sg13_lv_nmos w=2u l=0.5u m=280
xb1 dbn bp tailb tailb sg13_lv_nmos w=48u l=0.13u ng=12
xb2 dbp bn tailb tailb sg13_lv_nmos w=48u l=0.13u ng=12

* cascode switches: B to clk_out in 4 GHz mode, to the dummy load in 8 GHz mode
* 48 um each: 24 um left B's tail 0.12 V at slow and the 4 GHz swing 0.33 V (bench
* buffer); each adds about 30 fF to an output.
xc1 outn m4 dbn vss sg13_lv_nmos w=48u l=0.13u ng=12
xc2 outp m4 dbp vss sg13_lv_nmos w=48u l=0.13u ng=12
xc3 dumn m8 dbn vss sg13_lv_nmos w=48u l=0.13u ng=12
xc4 dump m8 dbp vss sg13_lv_nmos w=48u l=0.13u ng=12

* neutralising caps, 4.2 um MIM (about 26 fF)
* In 8 GHz mode B switches into the dummy load at 4 GHz, and the idle A' carries that
* through its gate-drain capacitance onto the tank, where A passes it to clk_out
* (-46.1 dBc at typical without these caps, against -50 dBc). A cap from each load
* node to the opposite gate cancels that path, and in 4 GHz mode the idle A's 8 GHz
* onto clk_out, which moved the duty cycle to 52.3% at slow. With A at 6.5 mA and B at
* 6 mA, 2.0, 2.5, 3.05 and 3.6 um gave -46.2, -47.2, -48.7 and -50.4 dBc at typical,
* and 4.2 um -54.1 dBc.
* Shorting B's inputs in 8 GHz mode instead held -64 dBc, but A' then idled on a
* quiet dummy while A idled on a 4 GHz output, and the tank stepped 2.5 to 5.7 MHz.
xn1 inn outn cap_cmim w=4.2u l=4.2u
xn2 inp outp cap_cmim w=4.2u l=4.2u
xn3 inn dumn cap_cmim w=4.2u l=4.2u
xn4 inp dump cap_cmim w=4.2u l=4.2u

* loads, about 120 Ohm
xr1 vdd_rf outn vss rppd w=8u l=3.5u b=0
xr2 vdd_rf outp vss rppd w=8u l=3.5u b=0

* dummy load, a copy of the output's: 120 Ohm, the 150 fF clock-tree input and wire
* Pair A's Miller capacitance follows its load, so the twin's load must match for
* the tank to see the same capacitance in both modes. The MIM cap moves 10% with the
* kit's capacitor corner, so it matches a MIM load, not a gate's fixed 150 fF.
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
