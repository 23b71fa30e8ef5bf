* The cells of bench op, with lna_core and lna_detector extracted
* lna_core, extracted by Magic
.subckt lna_core vdd vss vddo vsso in ng inv bg out nbias nsink
X0 out bg vddo out sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0
X1 out nsink vsso vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u l=0.6u pre_layout=0
X2 vss ng inv vss sg13_lv_nmos ad=0.361p pd=2.28u as=0.361p ps=2.28u w=1.9u l=0.13u pre_layout=0
X3 inv ng vss vss sg13_lv_nmos ad=0.361p pd=2.28u as=0.361p ps=2.28u w=1.9u l=0.13u pre_layout=0
X4 vss ng inv vss sg13_lv_nmos ad=0.361p pd=2.28u as=0.361p ps=2.28u w=1.9u l=0.13u pre_layout=0
X86 in inv vss rppd l=14.5u w=4u b=0
Cw0 bg nsink 7.25e-18
Cw1 bg out 8.12082e-15
Cw2 bg vddo 4.49959e-15
Rfloat0 net_0_2_4_6 0 1e15
.ends lna_core
* lna_detector, extracted by Magic (a short stand-in: two of its devices)
.subckt lna_detector vdd vss rfout detb detp detn
X0 vdd tap detp vss sg13_lv_nmos ad=0.85p pd=5.68u as=0.48p ps=2.88u w=5u l=1u pre_layout=0
X1 detp detb vss vss sg13_lv_nmos ad=0.3p pd=2.2u as=0.3p ps=2.2u w=1u l=2u pre_layout=0
.ends
