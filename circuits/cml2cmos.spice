* CML to CMOS converter
.subckt cml2cmos inp inn out vdd vss ib

* Reference current sink
* The 50 uA is only sunk here. The AC-coupled inverters need no bias current.
xbias ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1

* Couple the CML swing onto the vdd domain
xcap_p inp ap cap_cmim w=11.5u l=11.5u
xcap_n inn an cap_cmim w=11.5u l=11.5u

* Self-biased inverters, each held at its own trip point
* The trip point tracks process and supply, so the edges stay near 50% without trim.
xnap bp ap vss vss sg13_lv_nmos w=1u l=0.13u
xpap bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u
xrap ap bp vss rppd w=0.5u l=76u b=0
xnan bn an vss vss sg13_lv_nmos w=1u l=0.13u
xpan bn an vdd vdd sg13_lv_pmos w=2u l=0.13u
xran an bn vss rppd w=0.5u l=76u b=0

* Second inverters
xnbp cp bp vss vss sg13_lv_nmos w=1u l=0.13u
xpbp cp bp vdd vdd sg13_lv_pmos w=2u l=0.13u
xnbn cn bn vss vss sg13_lv_nmos w=1u l=0.13u
xpbn cn bn vdd vdd sg13_lv_pmos w=2u l=0.13u

* Cross-coupled keepers align the two sides
xnkp cn cp vss vss sg13_lv_nmos w=0.3u l=0.13u
xpkp cn cp vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnkn cp cn vss vss sg13_lv_nmos w=0.3u l=0.13u
xpkn cp cn vdd vdd sg13_lv_pmos w=0.6u l=0.13u

* Output driver on cn, dummy on cp for equal loading
xnout out cn vss vss sg13_lv_nmos w=1.5u l=0.13u
xpout out cn vdd vdd sg13_lv_pmos w=3u l=0.13u
xndum dum cp vss vss sg13_lv_nmos w=1.5u l=0.13u
xpdum dum cp vdd vdd sg13_lv_pmos w=3u l=0.13u

* Wire loads
xwap ap vss cparasitic c=2f
xwan an vss cparasitic c=2f
xwbp bp vss cparasitic c=1f
xwbn bn vss cparasitic c=1f
xwcp cp vss cparasitic c=1.5f
xwcn cn vss cparasitic c=1.5f
xwout out vss cparasitic c=4f
.ends cml2cmos
