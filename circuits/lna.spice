* lna top level: pins VDD VSS VDDO VSSO RFIN RFOUT TE PD HG DETP DETN
.subckt lna vdd vss vddo vsso rfin rfout te pd hg detp detn

* pads
xpadin rfin vss cparasitic c=80f
xpadout rfout vss cparasitic c=80f

xcoupling vdd vss vddo vsso rfin in lgo ng nbias inv loi bg out rfout pdb hgoff lna_coupling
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
xbias vdd vss pdi pdb nbias nsink ndet hgon hgoff stage2_bias lna_bias
xswitch vdd vss te pd hg pdi pdb ndet detb nbias nsink hgon hgoff stage2_bias lna_switch
* high-gain path
xstage2 vss vddo vsso inv hgon stage2_bias stage2_in stage2_gate stage2_peak loh bgh out lna_stage2
* gate inductor of stage 2, in series resonance with c1, c2 and the gate
xlg2 stage2_in stage2_gate lna_ind l=2.2n
* shunt peaking of stage 2's load
xlp2 stage2_peak vddo lna_ind l=1.2n
* series peaking of buffer h's gate, damped in lna_stage2
xloh loh bgh lna_ind l=1.4n
xdetector vdd vss rfout detb detp detn lna_detector
.ends lna
