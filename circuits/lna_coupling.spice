* dc blocks, coupling capacitors, gate bias resistors, bias decoupling
.subckt lna_coupling vdd vss rfin in lgo ng nbias inv bg out rfout

* input dc block, 5 pF: 6 ohm at 5 GHz
xcin rfin in cap_cmim w=57u l=57u

* nmos gate coupling, 2 pF, ten times the gate
xcc lgo ng cap_cmim w=36u l=36u
* gate bias from the mirror; 15 k sets a 50 ns time constant with cc, so the
* gate follows the mirror within 1 us of a pd release at ss_cold
xrng nbias ng vss rhigh w=0.5u l=5u

* buffer gate coupling, 3 pF, and bias at vdd
xcb inv bg cap_cmim w=45u l=45u
xrbg vdd bg vss rhigh w=0.5u l=18u

* output dc block, 5 pF
xco out rfout cap_cmim w=57u l=57u

* mirror node decoupling
xcdn nbias vss cap_cmim w=30u l=30u

* wire loads
xwng ng vss cparasitic c=10f
xwbg bg vss cparasitic c=10f
.ends lna_coupling
