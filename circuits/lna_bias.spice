* constant-gm reference with start-up and power-down, mirror outputs
.subckt lna_bias vdd vss pdi pdb ninv nsink ndet hgon hgoff nstage

* beta multiplier, 96 uA a branch at tt
* 2 um nmos lengths hold the pair near strong inversion. The 1 um pair of the
* first circuit sat in weak inversion, where the current follows T squared and
* fell to 0.6 times at -40 C; this one is nearly flat from -40 to 105 C.
xmpa na pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmna na na vss vss sg13_lv_nmos w=4u l=2u ng=2
xmnb pb na nr vss sg13_lv_nmos w=16u l=2u ng=8
* rppd, so the current tracks the inverter gm and not the rhigh spread
xrref nr vss vss rppd w=2u l=14.5u

* mirror outputs
* 180 uA to the inverter mirror, 190 uA to the sink mirror (7 mA); the stack
* takes 5.8 mA, not 35 times 180 uA, because its drains sit 0.25 V below the
* mirror input's
xmpi ninv pb vdd vdd sg13_lv_pmos w=19u l=1u ng=4
xmps nsink pb vdd vdd sg13_lv_pmos w=11.88u l=1u ng=3
* two fifths of the sink mirror, shut at its gate in high-gain mode
* buffer h's bulk sits at vss, so out is lower than under buffer n and the
* full sink current would leave the sink out of saturation at ss_hot
xmpsh nsink pbs vdd vdd sg13_lv_pmos w=7.92u l=1u ng=2
xmnsg pb hgoff pbs vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpsg pb hgon pbs vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmpsu pbs hgoff vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* a few uA for the detector; its value does not enter the read
xmpd ndet pb vdd vdd sg13_lv_pmos w=0.4u l=2u ng=1
* stage 2 mirror, shut at its gate in normal mode
* a series switch in the drain would set the current itself and let it fall
* with slow devices, so the transmission gate passes pb and the pull-up holds
* the gate at vdd
xmph nstage pbh vdd vdd sg13_lv_pmos w=18u l=1u ng=4
xmnhg pb hgon pbh vss sg13_lv_nmos w=1u l=0.13u ng=1
xmphg pb hgoff pbh vdd sg13_lv_pmos w=1u l=0.13u ng=1
xmphu pbh hgon vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* inverter mirror boost in high-gain mode, about 1 mA more in the stack
* ninv is a decoupled dc node, so the shut branch costs normal mode nothing
xmpih ninvh pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xmpihs ninv hgoff ninvh vdd sg13_lv_pmos w=4u l=0.13u ng=1

* start-up
* the pull-up, two 20 um devices in series, runs at well under 1% of a
* branch; the sense device pulls x low once na is up, so the injector releases
xmsu1 su pdi vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1
xmsu2 x pdi su vdd sg13_lv_pmos w=0.15u l=20u ng=1
xmss x na vss vss sg13_lv_nmos w=2u l=0.5u ng=1
xmsi pb x vss vss sg13_lv_nmos w=1u l=0.5u ng=1

* power-down
xmpdp pb pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmpdn na pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmpdx x pdi vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* mirror gate decoupling
xcpb pb vdd cap_cmim w=18u l=18u
.ends lna_bias
