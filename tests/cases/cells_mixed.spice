* The cells of bench op
* lna_core, extracted by Magic
.subckt lna_core vdd vss vddo vsso in ng inv bg out nbias nsink
X0 out bg vddo out sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 out nsink vsso vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X2 vss ng inv vss sg13_lv_nmos ad=0.361p pd=2.28u as=0.361p ps=2.28u w=1.9u l=0.13u pre_layout=0
xmsk out nsink vsso vss sg13_lv_nmos w=185u l=0.6u ng=37
.ends lna_core
