* constant-gm reference with start-up and power-down, mirror outputs
.subckt lna_bias vdd vss pdi pdb ninv nsink ndet

* beta multiplier, 50 uA a branch
* 1 um lengths for output resistance; 4:1 nmos ratio sets gm = 1/R
xmpa na pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmpb pb pb vdd vdd sg13_lv_pmos w=10u l=1u ng=2
xmna na na vss vss sg13_lv_nmos w=10u l=1u ng=2
xmnb pb na nr vss sg13_lv_nmos w=40u l=1u ng=8
* rppd, so the current tracks the inverter gm and not the rhigh spread
xrref nr vss vss rppd w=2u l=14.5u

* mirror outputs
* 0.125 mA to the inverter mirror, 0.1 mA to the buffer sink mirror
xmpi ninv pb vdd vdd sg13_lv_pmos w=25u l=1u ng=5
xmps nsink pb vdd vdd sg13_lv_pmos w=20u l=1u ng=4
* about 2.7 uA for the detector; its value does not enter the read
xmpd ndet pb vdd vdd sg13_lv_pmos w=0.8u l=2u ng=1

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
