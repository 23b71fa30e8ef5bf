* lumped inductor, Q = 10 at 5 GHz
* l has no usable default: an instance that does not set it stops ngspice
.subckt lna_ind a b l=0
l1 a mid {l}
* 2 pi 5 GHz l / 10
r1 mid b {3.14159265e9*l}
.ends lna_ind
