* squaring detector with replica, capacitive tap on RFOUT
.subckt lna_detector vdd vss rfout detb detp detn

* tap divider, 150 fF over 150 fF
* both mim, so the cap corner cancels in the ratio
xcd1 rfout tap cap_cmim w=10u l=10u
xcd2 tap vss cap_cmim w=10u l=10u
* gate bias at vdd, no dc current
xrtap vdd tap vss rhigh w=0.5u l=36u
xrrep vdd rep vss rhigh w=0.5u l=36u
* replica gate carries the tap capacitance
xcrep rep vss cap_cmim w=14u l=14u

* squarer and replica, weak inversion at 1 uA
* 1 um long to hold the slope factor over process
xmsq vdd tap detp vss sg13_lv_nmos w=10u l=1u ng=2
xmrp vdd rep detn vss sg13_lv_nmos w=10u l=1u ng=2

* sinks, 1 uA each from the 2 uA input
xmsp detp detb vss vss sg13_lv_nmos w=1u l=2u ng=1
xmsn detn detb vss vss sg13_lv_nmos w=1u l=2u ng=1
xmsd detb detb vss vss sg13_lv_nmos w=2u l=2u ng=1

* hold capacitors, 0.6 pF
xchp detp vss cap_cmim w=20u l=20u
xchn detn vss cap_cmim w=20u l=20u

* wire loads
xwtap tap vss cparasitic c=5f
.ends lna_detector
