* squaring detector with replica, capacitive tap on RFOUT
.subckt lna_detector vdd vss rfout detb detp detn

* tap divider, 200 fF over 200 fF
* both mim, so the cap corner cancels in the ratio; the squarer gate and its
* wire stay below 8% of the tap
xcd1 rfout tap cap_cmim w=11.5u l=11.5u
xcd2 tap vss cap_cmim w=11.5u l=11.5u
* gate bias at vdd, no dc current
xrtap vdd tap vss rhigh w=0.5u l=36u
xrrep vdd rep vss rhigh w=0.5u l=36u
* replica gate carries the tap capacitance
xcrep rep vss cap_cmim w=16.3u l=16.3u

* squarer and replica, weak inversion at about 1.3 uA
* 1 um long to hold the slope factor over process
xmsq vdd tap detp vss sg13_lv_nmos w=5u l=1u ng=1
xmrp vdd rep detn vss sg13_lv_nmos w=5u l=1u ng=1

* sinks, half the bias input each
xmsp detp detb vss vss sg13_lv_nmos w=1u l=2u ng=1
xmsn detn detb vss vss sg13_lv_nmos w=1u l=2u ng=1
xmsd detb detb vss vss sg13_lv_nmos w=2u l=2u ng=1

* hold capacitors, 0.6 pF
xchp detp vss cap_cmim w=20u l=20u
xchn detn vss cap_cmim w=20u l=20u

* wire loads, and cd1's bottom plate (the kit's cap_rfcmim figure for 11.5 um)
xwtap tap vss cparasitic c=5f
xwcd1 rfout vss cparasitic c=4f
.ends lna_detector
