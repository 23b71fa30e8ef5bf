* current-reuse inverter, feedback resistor, inverter bias mirror, output buffer
.subckt lna_core vdd vss in ng inv bg out nbias nsink

* inverter, 3.9 mA stack
* minimum length for gm per fF; the overlap capacitance of both devices times
* (1 + A) loads the input, so the widths stay small and the current low
xmp1 inv in vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24
* its gate and miller term set the lg resonance, kept above 8 GHz
xmn1 inv ng vss vss sg13_lv_nmos w=66.5u l=0.13u ng=35

* feedback, about 50 ohm x (1 + A)
xrf in inv vss rppd w=4u l=12.4u

* inverter mirror input, one finger of xmn1 (1:35)
xmn0 nbias nbias vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1

* source follower, 5 mA into 50 ohm, bulk on its source in the isolbox's p-well
* (26.11 x 7.65 um); Magic extracts no junction of that box
xmsf vdd bg out out sg13_lv_nmos w=164u l=0.13u ng=41
* sink and its mirror input (1:50); 0.5 um halves the sink gds against the 50 ohm load
xmsk out nsink vss vss sg13_lv_nmos w=110u l=0.5u ng=22
xmsd nsink nsink vss vss sg13_lv_nmos w=2.2u l=0.5u ng=1
.ends lna_core
