* squaring detector with replica, capacitive tap on RFOUT
.subckt lna_detector vdd vss rfout detb detp detn

* tap divider, 200 fF over 200 fF
* both mim, so the cap corner cancels in the ratio; the squarer gate and its
* wire stay below 8% of the tap
* cd1's bottom plate sits on rfout, which keeps its substrate capacitance off the tap
xcd1 tap rfout cap_cmim w=11.5u l=11.5u
xcd2 tap vss cap_cmim w=11.5u l=11.5u
* gate bias at vdd, no dc current
xrtap vdd tap vss rhigh w=0.5u l=36u
xrrep vdd rep vss rhigh w=0.5u l=36u
* replica gate carries the tap capacitance
xcrep rep vss cap_cmim w=16.3u l=16.3u

* squarer and replica, weak inversion at about 1.3 uA
* 1 um long to hold the slope factor over process; two fingers each, drawn
* as one common-centroid row
xmsq vdd tap detp vss sg13_lv_nmos w=5u l=1u ng=2
xmrp vdd rep detn vss sg13_lv_nmos w=5u l=1u ng=2

* sinks, half the bias input each, in 0.5 um fingers matched with the diode
xmsp detp detb vss vss sg13_lv_nmos w=1u l=2u ng=2
xmsn detn detb vss vss sg13_lv_nmos w=1u l=2u ng=2
xmsd detb detb vss vss sg13_lv_nmos w=2u l=2u ng=4

* hold capacitors, 0.6 pF
xchp detp vss cap_cmim w=20u l=20u
xchn detn vss cap_cmim w=20u l=20u

* the block is drawn, so it carries no wire loads. cap_cmim models no bottom
* plate; the extraction gives each plate and wire its capacitance to the
* substrate (cd1's bottom plate on rfout)
.ends lna_detector
