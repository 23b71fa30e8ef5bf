* lna top level: pins VDD VSS RFIN RFOUT TE PD DETP DETN
.subckt lna vdd vss rfin rfout te pd detp detn

* pads
xpadin rfin vss cparasitic c=80f
xpadout rfout vss cparasitic c=80f

xcoupling vdd vss rfin in lgo ng nbias inv bg out rfout lna_coupling
xlg in lgo lna_ind
xcore vdd vss in ng inv bg out nbias nsink lna_core
xbias vdd vss pdi pdb nbias nsink ndet lna_bias
xswitch vdd vss te pd pdi pdb ndet detb nbias nsink lna_switch
xdetector vdd vss rfout detb detp detn lna_detector
.ends lna
