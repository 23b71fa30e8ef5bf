* current-reuse inverter, feedback resistor, inverter bias mirror, output buffer
.subckt lna_core vdd vss vddo vsso in ng inv bg out nbias nsink

* inverter, 4.0 mA stack at tt
* 25 uA/um in the pmos and 40 uA/um in the nmos at ss_hot_lowres (38 and 60 at
* tt) leave 110 mV of nmos margin at 1.08 V; wider devices would put more
* overlap times (1 + A) on the input
xmp1 inv in vdd vdd sg13_lv_pmos w=105u l=0.13u ng=21
* its gate and miller term set the lg resonance, kept above 8 GHz
xmn1 inv ng vss vss sg13_lv_nmos w=66.5u l=0.13u ng=35

* feedback, about 50 ohm x (1 + A)
* 14.5 um since the split supplies: the follower's drain current no longer
* lifts the inverter gain through a shared vdd, and the longer rf wins back
* 0.17 of the 0.28 dB lost at ss_hot_lowres, within the s11 margin
xrf in inv vss rppd w=4u l=14.5u

* inverter mirror input, one finger of xmn1 (1:35)
xmn0 nbias nbias vss vss sg13_lv_nmos w=1.9u l=0.13u ng=1

* source follower, 7 mA into 50 ohm
* bulk on its source in an isolated p-well, which removes the body effect
* (0.8 dB of s21 and 40 mV of sink margin); the well's junctions are modelled
* in lna_coupling, because the extraction does not give them
xmsf vddo bg out out sg13_lv_nmos w=188u l=0.13u ng=47

* sink and its mirror input (1:37)
* 0.6 um for gds against the 50 ohm load; 185 um (38 uA/um at tt) keeps its
* saturation voltage 110 mV under the output at ss_hot_lowres
* sources on vsso, the output current's return; bulks on vss, the substrate
xmsk out nsink vsso vss sg13_lv_nmos w=185u l=0.6u ng=37
xmsd nsink nsink vsso vss sg13_lv_nmos w=5u l=0.6u ng=1
.ends lna_core
