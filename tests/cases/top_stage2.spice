* lna top level with a second stage on inv and out, as a test of the model's networks
.subckt lna vdd vss vddo vsso rfin rfout te pd hg detp detn

* pads
xpadin rfin vss cparasitic c=80f
xpadout rfout vss cparasitic c=80f

xcoupling vdd vss vddo vsso rfin in lgo ng nbias inv loi bg out rfout pdb hgoff lna_coupling
xlgpad rfin lgm lna_ind l=0.4n
xlg lgm lgo lna_ind l=2.05n
xbypass vss rfin lgm hgon lna_lg_bypass
xlo loi bg lna_ind l=2.1n
xcore vdd vss vddo vsso in ng inv bg out nbias nsink lna_core
xbias vdd vss pdi pdb nbias nsink ndet hgoff stage2_bias lna_bias
xswitch vdd vss te pd hg pdi pdb ndet detb nbias nsink hgon hgoff stage2_bias lna_switch
xstage2 vss vddo vsso inv hgon stage2_bias stage2_in stage2_gate stage2_peak loh bgh out lna_stage2
xlg2 stage2_in stage2_gate lna_ind l=2.2n
xlp2 stage2_peak vddo lna_ind l=1n
xloh loh bgh lna_ind l=1.4n
xdetector vdd vss rfout detb detp detn lna_detector
.ends lna
