* TSPC divide-by-2
.subckt tspc_div2 clk q qb vdd vss

* Input stage, transparent while clk is low
xpd1 a1 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpc1 a clk a1 vdd sg13_lv_pmos w=1.5u l=0.13u
xnd1 a d vss vss sg13_lv_nmos w=0.5u l=0.13u

* Precharged stage, evaluates while clk is high
* 0.35u: b has half a cycle to precharge, and a narrow device couples less of the
* clock edge into b while it floats.
xpc2 b clk vdd vdd sg13_lv_pmos w=0.35u l=0.13u
xna2 b a b1 vss sg13_lv_nmos w=1u l=0.13u
xnc2 b1 clk vss vss sg13_lv_nmos w=1u l=0.13u

* Output stage, driven on the rising edge
xpb3 d b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnc3 d clk c1 vss sg13_lv_nmos w=1u l=0.13u
xnb3 c1 b vss vss sg13_lv_nmos w=1u l=0.13u

* Output buffers
* 1.5u and 0.75u: the first inverter takes back the delay of the keepers' load on qb.
xpqb qb d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnqb qb d vss vss sg13_lv_nmos w=0.75u l=0.13u
xpq q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnq q qb vss vss sg13_lv_nmos w=1u l=0.13u

* Keepers on the floating nodes
* Each dynamic node is kicked past a rail by the clock or by its neighbour's edge while
* nothing drives it. Every keeper below conducts only while the stack it shadows is off,
* so none of them fights an evaluation.
* a1 floats at vdd once d rises, and the rise of d lifts it. b is already low by then.
xka1 a1 b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* b1 floats through the low phase while a is low, and the falling clock pulls it under
* vss. q is high in exactly that state.
xkb1 b1 q vss vss sg13_lv_nmos w=0.5u l=0.13u
* b floats low after an evaluation, and the falling edge of a pulls it under vss. c1 sits
* near vdd minus a threshold only in that state, and b1 is held through xnc2 or xkb1.
xkb b c1 b1 vss sg13_lv_nmos w=0.3u l=0.13u
* d floats through the low phase. The low side goes to vss through xnb3, which is on
* whenever b is high, so the keeper never meets xpb3.
xkdn d qb c1 vss sg13_lv_nmos w=0.35u l=0.13u
* 0.15u: the high side does meet the clocked pull-down, so it is kept weak.
xkdp d qb vdd vdd sg13_lv_pmos w=0.15u l=0.13u

* Coupling loads
* a sets up over half a cycle and is off the clock-to-output path, so about 19 fF on it cuts
* the clock kick through xpc1 without delaying q.
xca a vss cap_cmim w=3.5u l=3.5u
* b1 also floats low through the low phase before a rises.
xcb1 b1 vss cap_cmim w=1.5u l=1.5u

* Wire loads
xwa a vss cparasitic c=1f
xwb b vss cparasitic c=1f
xwd d vss cparasitic c=1.5f
xwqb qb vss cparasitic c=1.5f
xwq q vss cparasitic c=3f
.ends tspc_div2
