lna operating point and headroom

* probe sizes, copied from the core's xmn1 and xmsk
.param inverter_w=66.5u inverter_l=0.13u
.param sink_w=185u sink_l=0.6u sink_ng=37
