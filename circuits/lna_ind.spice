* gate inductor Lg, lumped, Q = 10 at 5 GHz
.subckt lna_ind a b
* 2.45 nH resonates with the nmos gate and its miller term at 8.1 GHz or above
l1 a mid 2.45n
* 2 pi 5 GHz 2.45 nH / 10
r1 mid b 7.70
.ends lna_ind
