* The cells of bench op
* lna_ind
.subckt lna_ind a b
l1 a mid 2.45n
r1 mid b 7.70
.ends lna_ind
