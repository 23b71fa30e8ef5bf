* TE and PD decode and the mode switches
.subckt lna_switch vdd vss te pd hg pdi pdb ndet detb nbias nsink hgon hgoff nstage

* pd decode
xmpa pdb pd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmna pdb pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xmpb pdi pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnb pdi pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* hg decode, pd overrides
xmpd hgoff hg vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmpe hgoff pdb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnd hgoff hg hgmid vss sg13_lv_nmos w=2u l=0.13u ng=1
xmne hgmid pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmpf hgon hgoff vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnf hgon hgoff vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* te decode
xmpc teb te vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnc teb te vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* detector current, passed only in test mode
xmpt detb teb ndet vdd sg13_lv_pmos w=2u l=0.13u ng=1
xmnt detb teb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xmnp detb pdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* mirror inputs held off in power-down
xmni nbias pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xmns nsink pdi vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* stage 2 mirror input held off in normal mode and power-down
xmnh nstage hgoff vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends lna_switch
