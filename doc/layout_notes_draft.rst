Gates and current density of the drawn core
===========================================

Gate resistance
---------------

Every finger of the core devices is contacted at one end only, through one
contact on a poly bar beyond the end of the finger, and the contacts of a
device are joined by a Metal1 strap. A finger contacted at one end has an
effective gate resistance of Rsh W / (3 L). The poly from the edge of the
active to the bar (0.18 um), the contact and the salicide edge are added in
series, and the fingers are in parallel. The figures are the target values of
the process specification: salicided GatPoly 7.0 ohm/sq (RSNRSIL, at most
7.8) with a TC1 of 3100 ppm/K, 15 ohm for a Metal1 to silicide contact on
GatPoly (RCM1NPLY, at most 20) and 4.5 ohm um at the salicide edge (RCRSIL).

.. list-table::
   :header-rows: 1

   * - Device
     - Finger (um)
     - Fingers
     - Distributed (ohm)
     - Stub, contact, edge (ohm)
     - Total at 27 C (ohm)
   * - xmp1
     - 5.0 x 0.13
     - 21
     - 4.27
     - 1.22
     - 5.49
   * - xmn1
     - 1.9 x 0.13
     - 35
     - 0.97
     - 0.77
     - 1.75
   * - xmsf
     - 4.0 x 0.13
     - 47
     - 1.53
     - 0.55
     - 2.08
   * - xmsk
     - 5.0 x 0.6
     - 37
     - 0.53
     - 0.49
     - 1.01

``make gate-resistance`` (scripts/gate_resistance.py) puts these resistors in
series with the gates of xmp1, xmn1 and xmsf in a copy of the schematic, and
runs sp and noise at tt and ss_hot with ``--schematic`` on the copy and on the
unchanged schematic. The sink's gate is a mirror node and is left out.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 without (dB)
     - S21 with (dB)
     - NF without (dB)
     - NF with (dB)
   * - tt
     - 13.655
     - 13.520
     - 2.824
     - 2.927
   * - ss_hot
     - 10.924
     - 10.778
     - 4.058
     - 4.194

xmp1 alone accounts for about 60% of either change, xmn1 for 30% and xmsf for
the rest. At the specification's maxima (7.8 ohm/sq and 20 ohm a contact) the
noise figure rises by 0.12 dB at tt and 0.16 dB at ss_hot. Both stay under
0.2 dB, so the gates keep their contacts at one end. Contacts at both ends
would bring the totals to 1.68, 0.63 and 0.66 ohm.

The kit's RF card (rfmode=1) gives these devices far more gate resistance than
the drawn gates have. The real part of the gate impedance at 100 MHz, from an
AC run of single devices of the drawn size at the tt operating point, is
25.1 ohm for xmp1, 42.7 ohm for xmn1 and 41.4 ohm for xmsf. Most of it is the
card's offset rgo (22 ohm in the PMOS, 40 ohm in the NMOS), which is added to
the device as a whole and not divided among its fingers. The RF device model
row of the design notes therefore overstates the gate resistance of a layout
that contacts every finger.

Gate capacitance against the RF model
-------------------------------------

The RF card widens the charge width of each finger by dwq (0.481 um in the
NMOS, 0.476 um in the PMOS), which is 10.0 um on xmp1 (9.5%), 16.8 um on
xmn1 (25%) and 22.6 um on xmsf (12%). It also changes the charge length and
the fringe term, so its net effect on the gate capacitance was taken from the
same AC runs, with drain and source held (cgg). The wiring is from
``signoff extract signoff/lna_core.toml lna_core`` of this layout.

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted wiring (fF)
     - Device
     - cgg, rfmode=0 (fF)
     - cgg, rfmode=1 at 100 MHz (fF)
     - cgg, rfmode=1 at 4 GHz (fF)
   * - in
     - 8.0
     - xmp1
     - 134.3
     - 130.6
     - 129.7
   * - ng
     - 7.8
     - xmn1
     - 90.0
     - 101.5
     - 100.3
   * - bg
     - 13.4
     - xmsf
     - 235.9
     - 241.0
     - 226.7

Only at ng does the RF card add more capacitance (about 11 fF) than the
extraction puts on the net. At in the card lowers the gate capacitance. At
4 GHz the card's gate resistance hides part of the capacitance behind it,
6% of it at bg, which is why xmsf reads less there than at 100 MHz.

Current density
---------------

The limits are those of the process specification for 11 years at 105 C.

.. list-table::
   :header-rows: 1

   * - Layer
     - Limit
   * - Metal1, 0.16 to 0.36 um wide
     - 0.36 mA
   * - Metal1, wider
     - 1 mA/um
   * - Metal2 to Metal5, 0.2 to 0.3 um wide
     - 0.6 mA
   * - Metal2 to Metal5, wider
     - 2 mA/um
   * - TopMetal1
     - 15 mA/um
   * - Contact
     - 0.3 mA
   * - Via1 to Via4
     - 0.4 mA
   * - TopVia1
     - 1.4 mA

The largest currents at 105 C are those of fast devices at 1.32 V, a crossing
that no locked corner holds (``signoff sim signoff/lna.toml op --corner
ff_cold --at temp=105 --at vdd=1.32``): 8.43 mA in the inverter stack,
9.61 mA in the follower and 19.13 mA from the supply. At ss_hot they are
3.59 mA and 4.59 mA. layout/lna_core.py sizes its power wiring from the
first two with 10% margin.

Each rail is Metal1 1.8 um wide under TopMetal1 3.5 um wide, joined by a via
stack (three Via1 to Via4 and one TopVia1) at every source or drain strip that
lands on it, except under a link, where the strip lands on Metal1 alone. The
TopMetal1 rails are moved apart by 0.32 um each to keep TM1.b. The supply is
to be brought to the TopMetal1 rails. A Metal2 strip with a row of Via1 runs
over each source strip to a rail, from the rail to where the strip's Metal1
alone carries 0.36 mA. inv crosses the rails twice, at both ends of the PMOS,
where no strip lands on the VDD rail. The inv and out straps are Metal3,
stepped in width to the current between strips, and they widen away from the
gate straps of in, ng and nsink, while the follower's strap widens towards bg,
whose coupling the follower bootstraps.

.. list-table::
   :header-rows: 1

   * - Path
     - Current (mA)
     - Drawn
     - Limit (mA)
     - Before
   * - VDD and VSS rails
     - 18.0 and 18.5
     - TopMetal1 3.5 um, Metal1 at most 1.63 mA
     - 52.5 and 1.8
     - 1.8 on Metal1 alone
   * - Rail via stacks
     - at most 0.73
     - 3 Via1 to Via4, 1 TopVia1
     - 1.2 and 1.4
     - none
   * - PMOS source strip
     - 0.80
     - Metal1 0.31, Metal2 0.2 um 0.49
     - 0.36 and 0.6
     - Metal1 alone
   * - PMOS drain strip
     - 0.80
     - Metal1 to the stack 0.34, 3 Via1 and Via2
     - 0.36 and 1.2
     - passed
   * - inv NMOS source strip
     - 0.48
     - Metal1 0.19, Metal2 0.29
     - 0.36 and 0.6
     - Metal1 alone
   * - Sink source strip
     - 0.52
     - Metal1 0.20, Metal2 0.32
     - 0.36 and 0.6
     - Metal1 alone
   * - Follower drain strip
     - 0.41
     - Metal1 0.16, Metal2 0.25
     - 0.36 and 0.6
     - Metal1 alone
   * - Contacts, worst strip
     - 0.06
     - 14 a PMOS strip
     - 0.3
     - passed
   * - inv links
     - 4.13 and 4.30
     - Metal3 2.5 um each
     - 5.0
     - one link, 8.43 on 1.5 um
   * - inv PMOS strap
     - 3.32
     - Metal3 1.8 um at that point
     - 3.6
     - 4.2 on 1.5 um
   * - inv NMOS strap
     - 2.62
     - Metal3 1.5 um
     - 3.0
     - 4.3 on 1.5 um
   * - out link
     - 9.61
     - Metal3 5.3 um
     - 10.6
     - 2.0 um
   * - Follower strap
     - 4.70
     - Metal3 2.6 um at that point
     - 5.2
     - 4.8 on 2.0 um
   * - Sink strap
     - 5.45
     - Metal3 3.0 um at that point
     - 6.0
     - 6.4 on 2.0 um

The strap and link currents of inv come from a resistive network of the
straps and both links, and the rail currents from one of Metal1, the via
stacks and TopMetal1 with the supply entering at either end, both solved once
by hand and not kept. The Metal1 and Metal2 shares of a strip follow their
conductance per length.

The power wiring adds 27.1 fF to the core (lna_core.wiring_fF 157.9 fF against
130.8 fF), 10.8 fF of it on inv and 7.4 fF on out, of which the Metal2 over
the source strips is about 6 fF on inv and 3 fF on out.

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
   * - inv
     - 28.2
     - 39.0
   * - out
     - 48.9
     - 56.3
   * - in
     - 7.7
     - 8.0
   * - ng
     - 7.6
     - 7.8
   * - bg
     - 13.0
     - 13.4

From ``signoff sim signoff/lna.toml sp noise op --corner
tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --samples 0`` with the core
extracted, before and after:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - K
     - Inverter margin (mV)
     - Sink margin (mV)
   * - tt
     - 13.00 / 12.86
     - -9.68 / -9.78
     - 2.81 / 2.81
     - 2.85 / 2.87
     - 253 / 253
     - 235 / 235
   * - ss_hot
     - 9.99 / 9.81
     - -8.67 / -8.47
     - 4.06 / 4.07
     - 3.87 / 3.89
     - 163 / 163
     - 127 / 127
   * - ss_hot_lowres
     - 9.76 / 9.59
     - -9.41 / -9.35
     - 4.24 / 4.25
     - 4.36 / 4.37
     - 142 / 142
     - 110 / 110
   * - ss_cold
     - 11.78 / 11.62
     - -10.14 / -10.10
     - 2.50 / 2.51
     - 3.07 / 3.09
     - 147 / 147
     - 167 / 167
   * - ff_cold
     - 14.19 / 14.08
     - -8.98 / -9.14
     - 2.08 / 2.08
     - 2.38 / 2.39
     - 427 / 427
     - 391 / 391
