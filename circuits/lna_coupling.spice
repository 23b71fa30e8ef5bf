* dc blocks, coupling capacitors, gate bias resistors, bias and supply decoupling
.subckt lna_coupling vdd vss vddo vsso rfin in lgo ng nbias inv loi bg out rfout pdb hgoff

* input dc block, 5 pF: 6 ohm at 5 GHz
* bottom plate on the pad side, where 50 ohm drives it
xcin in rfin vss cap_rfcmim w=57u l=57u

* nmos gate coupling, 2 pF, ten times the gate
xcc lgo ng cap_cmim w=36u l=36u
* cap_cmim has no bottom plate; 16 fF is the kit's cap_rfcmim figure for 36 um
xwcc lgo vss cparasitic c=16f
* gate bias from the mirror; 15 k sets a 30 ns time constant with cc, so the
* gate follows the mirror within 1 us of a pd release at ss_cold
xrng nbias ng vss rhigh w=0.5u l=5u

* buffer gate coupling, 3 pF, and bias at vdd in normal mode and at vss in
* high-gain mode, where buffer h drives the output
* rbg about 25 kohm: with 3 pF the gate comes back from high-gain mode within
* 1 us at ss_cold (49 kohm left the sink out of saturation there after 1 us);
* it is about 100 times the gate network's impedance in band
xcb inv loi vss cap_rfcmim w=45u l=45u
xrbg hgoff bg vss rhigh w=0.5u l=9u

* damping across lo, 100 ohm
* lo with the follower's input lifts the gain above the band too, where a
* follower with a capacitive load shows a negative resistance to an inductive
* gate source.
* 100 ohm keeps k above 1 with up to about 120 pH in vss; 150 ohm gave
* 0.15 dB more s21 and only about 90 pH.
xrlo loi bg vss rppd w=4u l=1.3u

* level shift of the inverter output, 1.6 k to vss
* the shunt draws about 0.2 mA through rf, so inv sits that drop (0.18 V at
* tt) above the pmos gate and the nmos gains margin. The switch opens it in power-down,
* where it would carry current from vdd through the pmos and rf; at the vss
* end and 20 um wide its on-resistance stays under 3% of the shunt.
xrsh in shl vss rppd w=1u l=6u
xmsh shl pdb vss vss sg13_lv_nmos w=20u l=0.13u ng=4

* output dc block, 7.4 pF, bottom plate on the pad side
* 5 pF kept 0.987 of the follower's output at 4 GHz against 0.994 now, and
* cost 0.07 dB of s21 at the slow corners
xco out rfout vss cap_rfcmim w=70u l=70u

* junctions of the follower's isolated p-well (pwell to buried layer, buried
* layer to substrate), the kit's model at the drawn box's outer size, because
* the core's extraction leaves them out
xiso out vddo vss isolbox l=29.17u w=7.65u

* mirror node decoupling
xcdn nbias vss cap_cmim w=30u l=30u

* input domain decoupling, beside the inverter
* 20 pF undamped holds vdd at rf (2 ohm at 4 GHz). With the 1 nH bond wire it
* would ring near 1.1 GHz, so 60 pF behind 7.7 ohm (four 31 ohm branches), near
* the 7 ohm of 1 nH against 20 pF, damps that resonance.
xcloc1 vdd vss cap_cmim w=81.6u l=81.6u
xcloc2 vdd vss cap_cmim w=81.6u l=81.6u
xcdec1 vdd dec1 cap_cmim w=100u l=100u
xrdec1 dec1 vss vss rppd w=10u l=0.92u
xcdec2 vdd dec2 cap_cmim w=100u l=100u
xrdec2 dec2 vss vss rppd w=10u l=0.92u
xcdec3 vdd dec3 cap_cmim w=100u l=100u
xrdec3 dec3 vss vss rppd w=10u l=0.92u
xcdec4 vdd dec4 cap_cmim w=100u l=100u
xrdec4 dec4 vss vss rppd w=10u l=0.92u

* output domain decoupling beside the follower, the same bank on vddo and vsso
* the follower's current returns here and not through vss, which references
* the inverter
xcloco1 vddo vsso cap_cmim w=81.6u l=81.6u
xcloco2 vddo vsso cap_cmim w=81.6u l=81.6u
xcdeco1 vddo deco1 cap_cmim w=100u l=100u
xrdeco1 deco1 vsso vss rppd w=10u l=0.92u
xcdeco2 vddo deco2 cap_cmim w=100u l=100u
xrdeco2 deco2 vsso vss rppd w=10u l=0.92u
xcdeco3 vddo deco3 cap_cmim w=100u l=100u
xrdeco3 deco3 vsso vss rppd w=10u l=0.92u
xcdeco4 vddo deco4 cap_cmim w=100u l=100u
xrdeco4 deco4 vsso vss rppd w=10u l=0.92u

* damper between the grounds, 4 pF and about 40 ohm
* the out node's capacitance to the substrate (sink drain, pad, co's bottom
* plate, detector tap) still returns part of the output current through vss,
* and with both bond wires it forms a ground-to-ground resonance near 8 GHz;
* the damper keeps k above 1 to 300 pH in each bond and leaves dc apart
xcgd vss gd cap_cmim w=52u l=52u
xrgd gd vsso vss rppd w=10u l=1.27u

* wire loads
xwng ng vss cparasitic c=10f
xwbg bg vss cparasitic c=10f
.ends lna_coupling
