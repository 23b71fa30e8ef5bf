* lna top level: pins VDD VSS VDDO VSSO RFIN RFOUT TE PD HG DETP DETN
.subckt lna vdd vss vddo vsso rfin rfout te pd hg detp detn

* pads
xpadin rfin vss cparasitic c=80f
xpadout rfout vss cparasitic c=80f

xcoupling vdd vss vddo vsso rfin in lgo ng nbias inv loi bg out rfout pdb lna_coupling
* lg resonates with the nmos gate and its miller term at 8.1 GHz or above
* the nmos branch hangs on the pad ahead of cin, so cin carries the pmos gate
* alone. xlgpad is shorted in high-gain mode, which lifts the resonance to
* 9.3 GHz at tt and keeps the input matched at 10.6 GHz.
xlgpad rfin lgm lna_ind l=0.4n
xlg lgm lgo lna_ind l=2.05n
xbypass vss rfin lgm hgon lna_lg_bypass
* lo peaks the follower gate at the band edge, damped in lna_coupling
xlo loi bg lna_ind l=2.1n
xcore vdd vss vddo vsso in ng inv bg out nbias nsink lna_core
xbias vdd vss pdi pdb nbias nsink ndet lna_bias
xswitch vdd vss te pd hg pdi pdb ndet detb nbias nsink hgon hgoff lna_switch
xdetector vdd vss rfout detb detp detn lna_detector
.ends lna
