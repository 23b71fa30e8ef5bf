* high-gain bypass of the pad-side part of lg
.subckt lna_lg_bypass vss rfin lgm hgon

* switch across xlgpad
* its channel sits at the pad's dc level, which xrlgm holds at vss, so the gate
* sees the whole supply. 60 um gives about 11 ohm at tt and 16 ohm at ss_hot
* against the 27 ohm of xlgpad at 10.6 GHz. The partial short matches the
* input better mid-band in high-gain mode than 80 um did, for 0.25 dB of noise
* figure at 10.6 GHz, and leaves less capacitance at the pad in normal mode.
xmbp rfin gate lgm vss sg13_lv_nmos w=60u l=0.13u ng=30

* gate drive
* the gate floats at rf behind rhigh, so the off switch's overlap joins the
* pad and lgm in series rather than loading either to ground
xrgate hgon gate vss rhigh w=0.5u l=12u

* dc level of the lg branch and the pad, 8 k
* the nmos gate sees the pad through cc while the feedback resistor closes on
* the pmos side of cin, and near 9 MHz that loop alone shows about -23 k at
* the pad (ff_cold).
* 8 k outweighs it at every resistor corner for about 0.03 dB of noise figure.
xrlgm lgm vss vss rhigh w=0.5u l=3u
.ends lna_lg_bypass
