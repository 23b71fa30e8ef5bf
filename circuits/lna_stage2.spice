* high-gain path: input switch, second gain stage, buffer h
.subckt lna_stage2 vss vddo vsso inv hgon nstage gin gate peak loh bgh out

* input switch between two capacitors
* the channel sits at vss, so the gate sees the whole supply in high-gain
* mode. Off, the switch side of c1 still loads inv, and 16 um takes 0.3 dB
* off the high-gain noise figure at 10.6 GHz against 12 um. c1 at 0.43 pF
* lifts high-gain s21 at 4 GHz to normal mode's at tt. More raises the peak
* near 10 GHz with it, and 0.6 pF takes k below 1 at ff_cold with 150 pH in
* each ground bond.
xc1 inv tap vss cap_rfcmim w=17u l=17u
xrtap tap vss vss rhigh w=0.5u l=10u
xrsg hgon switch_gate vss rhigh w=0.5u l=10u
xmsw tap switch_gate pass vss sg13_lv_nmos w=16u l=0.13u ng=4
xrpass pass vss vss rhigh w=0.5u l=10u
xc2 gin pass vss cap_rfcmim w=26u l=26u

* gain stage, 5.8 mA at tt from the mirror (1:36)
* c1, c2 and the gate form a series resonance with the gate inductor near
* 10 GHz, which raises the gain towards the upper band edge
xmn2 drain gate vsso vss sg13_lv_nmos w=72u l=0.13u ng=36
xmn2d nstage nstage vsso vss sg13_lv_nmos w=2u l=0.13u ng=1
xrg2 nstage gate vss rhigh w=0.5u l=5u

* load, shunt peaked by the inductor from peak to vddo
* 0.6 V drops across it at tt, and more would take the stage out of
* saturation at 1.08 V
xrl drain peak vss rppd w=4u l=1.4u

* feedback, 10 k
xrfb drain feedback vss rppd w=1u l=40u
xcfb feedback gin cap_cmim w=20u l=20u

* buffer h gate, series peaked by the inductor from loh to bgh
* the follower with its capacitive load shows a negative resistance to an
* inductive gate source, so 110 ohm across the inductor holds k above 1
* with 150 pH in each ground bond, where it fell below 0 undamped
xcbh drain loh vss cap_rfcmim w=36u l=36u
xrloh loh bgh vss rppd w=4u l=1.7u
xrbgh hgon bgh vss rhigh w=0.5u l=18u

* buffer h, bulk on vss, half the width of buffer n
* its source junction and gate overlap load out in normal mode, 0.08 dB of
* s21 at ss_hot_lowres against 0.18 dB at buffer n's width. An isolated well
* would couple out to bgh through the accumulated gate and cost 0.18 dB more.
xmfh vddo bgh out vss sg13_lv_nmos w=96u l=0.13u ng=24

* wire loads
xwtap tap vss cparasitic c=5f
xwpass pass vss cparasitic c=5f
xwgate gate vss cparasitic c=10f
xwdrain drain vss cparasitic c=15f
xwbgh bgh vss cparasitic c=10f
xwnstage nstage vss cparasitic c=20f
xwhgon hgon vss cparasitic c=10f
.ends lna_stage2
