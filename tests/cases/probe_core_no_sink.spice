* fixed copy of the lna_core devices
.subckt lna_core vdd vss vddo vsso in ng inv bg out nbias nsink
xmp1 inv in vdd vdd sg13_lv_pmos w=105u l=0.13u ng=21
xmn1 inv ng vss vss sg13_lv_nmos w=66.5u l=0.13u ng=35
xrf in inv vss rppd w=4u l=14.5u
xmn0 nbias nbias vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1
xmsf vddo bg out out sg13_lv_nmos w=188u l=0.13u ng=47
xmsd nsink nsink vsso vss sg13_lv_nmos w=5u l=0.6u ng=1
.ends lna_core
