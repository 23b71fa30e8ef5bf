* stage 2 at twice the width the op deck's probe repeats
.subckt lna_stage2 vss vddo vsso gate drain
xmn2 drain gate vsso vss sg13_lv_nmos w=144u l=0.13u ng=36
.ends lna_stage2
