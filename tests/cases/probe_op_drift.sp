lna operating point and headroom

* probe sizes, copied from the core's xmn1 and xmsk
.param inverter_w=66.5u inverter_l=0.13u inverter_ng=35
.param sink_w=185u sink_l=0.6u sink_ng=36
