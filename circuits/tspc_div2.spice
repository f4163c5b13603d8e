* TSPC divide-by-2
.subckt tspc_div2 clk q qb vdd vss

* Input stage, transparent while clk is low
xpd1 a1 d vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xpc1 a clk a1 vdd sg13_lv_pmos w=1.5u l=0.13u
xnd1 a d vss vss sg13_lv_nmos w=0.5u l=0.13u

* Precharged stage, evaluates while clk is high
xpc2 b clk vdd vdd sg13_lv_pmos w=1u l=0.13u
xna2 b a b1 vss sg13_lv_nmos w=1u l=0.13u
xnc2 b1 clk vss vss sg13_lv_nmos w=1u l=0.13u

* Output stage, driven on the rising edge
xpb3 d b vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnc3 d clk c1 vss sg13_lv_nmos w=1u l=0.13u
xnb3 c1 b vss vss sg13_lv_nmos w=1u l=0.13u

* Output buffers
xpqb qb d vdd vdd sg13_lv_pmos w=1u l=0.13u
xnqb qb d vss vss sg13_lv_nmos w=0.5u l=0.13u
xpq q qb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnq q qb vss vss sg13_lv_nmos w=1u l=0.13u

* Wire loads
xwa a vss cparasitic c=1f
xwb b vss cparasitic c=1f
xwd d vss cparasitic c=1.5f
xwqb qb vss cparasitic c=1.5f
xwq q vss cparasitic c=3f
.ends tspc_div2
