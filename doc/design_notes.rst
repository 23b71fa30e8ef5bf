Design notes
============

These notes keep the operating points, the level shift and the buffer-gate
peaking that hold S21 at every corner, the gain budget by stage, the supply
and ground, the headroom design, the extracted core against the schematic's
wire loads, its gates and current density, the input network for the
high-gain band, the model, the high-gain mode, the runs outside CI and every
design failure met so far, with its cause and fix.
Unless a paragraph says otherwise, figures come from
``signoff run signoff/lna.toml`` of this revision, in which lna_core is the
extracted layout (capacitance only) and every other block is the schematic
with estimated wire loads and pad capacitance. ``signoff sim signoff/lna.toml
BENCH --corner CORNER`` gives the same netlists for a single bench.

Operating points
----------------

Run: the op bench of ``signoff run signoff/lna.toml`` at each corner
(extracted core). The PMOS gate is the chip's VDD, after the bond wire and
its pad, less the PMOS source-gate voltage. The margins are the drain voltage less the saturation
voltage of a probe device of the same size held at the core's node voltages.
The stack and follower currents are those of the probes.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_hot_lowres
     - ss_cold
     - ff_cold
   * - Supply, temperature
     - 1.2 V, 27 C
     - 1.08 V, 105 C
     - 1.08 V, 105 C
     - 1.08 V, -40 C
     - 1.32 V, -40 C
   * - Resistors and capacitors
     - typical
     - high
     - low
     - high
     - low
   * - Reference branch (uA)
     - 96.1
     - 61.6
     - 65.0
     - 67.0
     - 115.6
   * - Inverter stack (mA)
     - 5.85
     - 3.59
     - 3.78
     - 3.64
     - 7.53
   * - Source follower (mA)
     - 7.08
     - 4.58
     - 4.91
     - 4.66
     - 8.67
   * - Supply current (mA)
     - 13.73
     - 8.71
     - 9.27
     - 8.83
     - 17.21
   * - Inverter input, PMOS gate (V)
     - 0.365
     - 0.289
     - 0.279
     - 0.258
     - 0.491
   * - Inverter output (V)
     - 0.544
     - 0.430
     - 0.414
     - 0.385
     - 0.732
   * - Follower output (V)
     - 0.551
     - 0.459
     - 0.452
     - 0.395
     - 0.671
   * - PMOS source-gate voltage (V)
     - 0.831
     - 0.789
     - 0.799
     - 0.819
     - 0.824
   * - NMOS gate-source voltage (V)
     - 0.792
     - 0.757
     - 0.766
     - 0.806
     - 0.787
   * - Inverter NMOS margin (mV)
     - 253
     - 163
     - 142
     - 147
     - 427
   * - Buffer sink margin (mV)
     - 235
     - 127
     - 110
     - 167
     - 391

The reference is a beta multiplier whose NMOS pair is 2 um long and runs
near strong inversion. Its current is nearly flat over temperature at the
slow corners (ss_hot, ss_hot_lowres and ss_cold lie within 9% of each
other), but it follows the process, at 0.64 times the typical current with
slow devices. The level shift puts the inverter output 0.13 to 0.24 V above
the PMOS gate (the input node), so the inverter NMOS keeps at least 142 mV
at 46% more stack current than before. The buffer sink, whose margin the
shift does not reach, sets the headroom at ss_hot_lowres with 110 mV.

Level shift and buffer-gate peaking
-----------------------------------

At ss_hot the design before this change peaked near 2 GHz and lost 2.9 dB
from 3.1 to 5 GHz (10.7 to 7.8 dB). Headroom capped the inverter's current
density, and the inverter output node, half of it the follower's gate and
wiring, set a pole near the band edge. Two changes close the row together.

A 1.6 kohm rppd (xrsh, 1 um by 6 um) runs from the input node to VSS through
an NMOS switch (xmsh, 20 um by 0.13 um) whose gate is the PD decode pdb. The
PMOS gate has no other DC path, so the shunt draws its current through Rf,
and the inverter output sits that drop (about 0.18 V at tt) above the PMOS
gate. The NMOS gains that much margin at the same current, and the margin is
spent on 46% more stack current (inverter mirror source xmpi from 13 um to
19 um, 5.85 mA at tt). The switch sits at the VSS end, where its source is
at ground and its gate sees the full supply. Its on-resistance is 95 ohm for
10 um at ss_hot, so 20 um keeps it under 3% of the shunt. In power-down the
switch opens the path from VDD through the PMOS, Rf and the shunt, and
pd_current stays below 7 uA.

Lo (2.1 nH, the lna_ind model with Q = 10 at 5 GHz) sits between Cb and the
follower gate, with a 100 ohm rppd (xrlo, 4 um by 1.3 um) across it. With the
follower's input it forms a series peaking network that lifts the
follower's gate by 2.4 dB over loi at 5 GHz and ss_hot. A follower with a capacitive
load shows a negative resistance to an inductive gate source, so the damping
is chosen for stability, with inductance in the ground as well as in the
supply. Lo lies outside the drawn core, like Lg.

The candidates were compared on sp and ground runs of a scratch copy of the
project whose sizes were deck parameters (``signoff sim ... --at``), with
the core extracted, and not kept. K is taken with 100 pH in VSS.

.. list-table::
   :header-rows: 1

   * - Lo (nH)
     - Damping (ohm)
     - S21, ss_hot_lowres (dB)
     - S21, ss_hot (dB)
     - K, ff_cold, 100 pH
     - K, tt, 100 pH
   * - 1.2
     - 100
     - 9.47
     - 9.57
     - 1.19
     - 1.31
   * - 1.5
     - 100
     - 9.58
     - 9.71
     - 1.17
     - 1.29
   * - 1.5
     - 150
     - 9.79
     - 9.89
     - 0.91
     - 0.98
   * - 1.5
     - 245
     - 9.96
     - 10.03
     - 0.53
     - 0.55
   * - 1.8
     - 150
     - 9.93
     - 10.07
     - 0.88
     - 0.94
   * - 2.1
     - 100
     - 9.64
     - 9.85
     - 1.20
     - 1.35
   * - 2.1
     - 150
     - 10.03
     - 10.22
     - 0.88
     - 0.95
   * - 2.1
     - 245
     - 10.40
     - 10.53
     - 0.34
     - 0.31

From 100 to 150 ohm the damping buys 0.2 to 0.4 dB at the slow corners and
costs about 0.3 of K with 100 pH in the ground. 2.1 nH with 100 ohm gives the
most gain for the most ground inductance, and damping below 100 ohm would
only trade gain for margin the ground row does not need.

The stack current and the shunt were then set on the op and sp benches of
the same copy, with Lo at 2.1 nH and 100 ohm. The sink margin (110 mV at
ss_hot_lowres) does not move with either, so the inverter margin and the
supply power bound the search.

.. list-table::
   :header-rows: 1

   * - Shunt (kohm)
     - Mirror source (um)
     - S21, ss_hot_lowres (dB)
     - Inverter margin, ss_hot_lowres (mV)
     - Inverter margin, ss_cold (mV)
     - Supply power, tt (mW)
   * - 2.4
     - 18
     - 9.64
     - 123
     - 128
     - 15.98
   * - 1.6
     - 18
     - 9.69
     - 155
     - 160
     - 16.18
   * - 1.6
     - 19
     - 9.76
     - 142
     - 147
     - 16.47
   * - 1.6
     - 20
     - 9.82
     - 129
     - 135
     - 16.76
   * - 2.4
     - 20
     - 9.75
     - 99
     - 105
     - 16.56

1.6 kohm and 19 um keep the supply power under 16.5 mW at tt and both
margins above 140 mV. Two later changes moved the worst corner: the output DC
block grew from 5 pF to 7.4 pF (+0.07 dB at ss_hot_lowres, below), and the
core was redrawn for current density (-0.17 dB at every slow corner, in
"Gates and current density").

The attempts at this change, each on the five corners with the core
extracted (sp and ground benches):

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst S21 (dB)
     - Where
     - Lowest K, 50 pH in VSS
     - From
   * - 4a. Shunt 2.4 kohm, mirror 18 um, Lo 1.5 nH with 150 ohm
     - 9.79
     - ss_hot_lowres
     - 1.66, ff_cold
     - core before its redraw
   * - 4b. Shunt 1.6 kohm, mirror 19 um, Lo 2.1 nH with 100 ohm
     - 9.76
     - ss_hot_lowres
     - 2.08, ff_cold
     - core before its redraw
   * - 4c. 4b with Co 7.4 pF and the core redrawn for current density
     - 9.66
     - ss_hot_lowres
     - 2.16, ff_cold
     - ``signoff run signoff/lna.toml``, extracted

Attempt 4a holds K above 1 only up to about 90 pH in VSS. 4b and 4c hold it
to 120 pH (see "Ground inductance").

Gain budget by stage
--------------------

The stages bench drives RFIN from 2 V behind 50 ohm, so the input node reads
1 when matched, and prints each stage's gain at 5 GHz, where the band is
narrowest. At ss_hot, with the core extracted (``signoff sim
signoff/lna.toml stages --corner ss_hot``), before the change (the design of
the drawn core's first sign-off, the same deck with bg in place of loi) and
now:

.. list-table::
   :header-rows: 1

   * - Stage at 5 GHz, ss_hot
     - Before (dB)
     - Now (dB)
   * - Input match, input node over the matched source voltage
     - 1.64
     - 1.23
   * - Inverter, inv over the input node
     - 11.62
     - 11.83
   * - Cb, loi over inv
     - -0.42
     - -0.54
   * - Buffer gate network, bg over loi (Lo and its damping)
     - 0
     - 2.36
   * - Follower, out over bg
     - -4.62
     - -4.70
   * - Output, RFOUT over out (Co, pad, detector tap)
     - -0.45
     - -0.31
   * - S21
     - 7.77
     - 9.87

The NMOS gate sees 2.58 dB (before) and 2.83 dB (now) more than the input
node through the Lg branch, which is part of the inverter's figure. At 5 GHz
and ss_hot the larger stack current gives the inverter 0.2 dB, the peaking
2.4 dB less 0.1 dB more loss in Cb, and the larger Co 0.14 dB, while the
input node loses 0.4 dB. At tt the same stages give -0.27, 15.55, -0.56, 2.12, -3.57
and -0.32 dB, 12.94 dB in all.

Inverter output capacitance
---------------------------

The table is the node as the core was first drawn, with Cb feeding the
follower gate directly. Lo now stands between Cb and the follower's gate, so
the follower's parts and Cb's bottom plate reach inv through the peaking
network instead of loading it as plain capacitance (see "Gain budget by
stage"). On this revision ``make budget`` gives the same device parts within
1 fF, the redrawn core puts 39.0 fF of wiring on inv and 13.4 fF on bg, and
the inverter's gm is 60.1 mS at tt.

Run: ``make budget`` (benches/op_budget.sp at tt on the schematic) for the
device parts, and ``signoff extract signoff/lna_core.toml lna_core`` for the
core's wiring, both on the first drawn core. The follower's gate-source part is bootstrapped by the
follower's gain into 50 ohm, 0.632 at 5 GHz (``signoff sim signoff/lna.toml
stages --corner tt``, extracted core), so 37% of it is counted. Cb's bottom
plate is the kit's cap_rfcmim figure for a 45 um plate, and the Rf body is
estimated from rppd's area coefficient (90 aF/um2).

.. list-table::
   :header-rows: 1

   * - Part
     - fF
     - From
   * - Inverter NMOS drain, intrinsic and junction
     - 14
     - schematic
   * - Inverter PMOS drain, intrinsic and junction
     - 17
     - schematic
   * - Gate-drain overlap of both inverter devices
     - 69
     - schematic
   * - Follower gate to drain and bulk, through Cb
     - 84
     - schematic
   * - Follower gate to source, 37% of 152
     - 56
     - schematic
   * - Cb bottom plate, on the follower gate
     - 21
     - kit figure
   * - Rf body (rppd, 4 um by 12.2 um)
     - 4
     - estimate
   * - Wiring of inv in the core
     - 28
     - extracted
   * - Wiring of bg, in the core and outside it
     - 23
     - 13 extracted, 10 schematic estimate
   * - Total, against a budget of 300
     - 316
     -

The inverter's gm is 49.2 mS at tt (``make budget``), so its gain-bandwidth
into 316 fF is about 25 GHz, and the stages bench gives it 15.5 dB at 5 GHz.
Half the node is the follower's gate and the wiring, which is why the
follower and the layout were the levers left once headroom fixed the
inverter's current density.

Supply decoupling
-----------------

Every bench feeds VDD through 1 nH in series with 0.3 ohm. On the first
circuit, which had no decoupling, that supply cost 4.3 dB of S21 and took K
to 0.59 at tt (sp).
The bank in lna_coupling has two parts. 20 pF of cap_cmim holds VDD at RF
(2 ohm at 4 GHz), and 60 pF behind 7.7 ohm of rppd (four branches of 15 pF
and 31 ohm) damps the resonance of the bond wire with the 20 pF near 1.1 GHz.
A damped bank alone had to trade damping against in-band gain, since the
inverter PMOS and the follower drain see its resistor.

The trials were sp runs on copies of the blocks with the bank changed, on
the first circuit with its bottom plates in place (schematic):

.. list-table::
   :header-rows: 1

   * - Bank
     - S21, tt (dB)
     - K, tt
     - S21, ss_hot_lowres (dB)
   * - none
     - 6.31
     - 0.63
     - 4.12
   * - 49 pF behind 4.3 ohm
     - 9.67
     - 3.23
     - 7.65
   * - 100 pF behind 2 ohm
     - 9.92
     - 4.18
     - 7.89
   * - 20 pF, and 60 pF behind 6 ohm
     - 10.47
     - 2.99
     - 8.42
   * - 20 pF, and 80 pF behind 5 ohm
     - 10.47
     - 3.27
     - 8.41

On this revision at tt (sp, extracted core), S21 has no bump near the bank
resonance (12.87 dB at 1.0 GHz, 12.99 dB at 1.1 GHz) and K has its minimum
over 10 MHz to 20 GHz, 2.88, at 1.44 GHz.

Ground inductance
-----------------

This section describes the revision before the supply and ground domains,
with one supply and one ground. The output current returned through VSS, which also references the inverter
NMOS source and, through the decoupling bank, the PMOS source, so inductance
in VSS couples the output back to the input. The ground bench
(benches/ground.sp) is the sp bench with an inductor lvss between the IP's
VSS and the ground that the ports, the supply and the mode pins share. The
own rows ground_k and ground_delta hold K above 1 and \|delta\| below 1 from
10 MHz to 20 GHz with 50 pH at every corner. K is lowest at ff_cold, 2.16
with 50 pH (``signoff run signoff/lna.toml``), against 2.40 with an ideal
ground.

``make ground`` sweeps lvss from 50 to 200 pH in steps of 10 pH at the five
corners and records doc/ground.txt:

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest VSS inductance with K above 1 (pH)
   * - tt
     - 120
   * - ss_hot
     - 150
   * - ss_hot_lowres
     - 170
   * - ss_cold
     - 130
   * - ff_cold
     - 120

The IP therefore needs at most 120 pH between its VSS and the board ground,
which takes several parallel down-bonds or a bumped ground. \|delta\| stays
below 1 throughout. K is lowest between 8.5 and 9.5 GHz, above the band,
where the peaking still holds S21 near 10 dB and the ground lifts S12 to
-20 dB (ff_cold, 120 pH, K 1.02). On the core before its redraw, attempt 4a of the
level shift and peaking (1.5 nH and 150 ohm) held K above 1 only to about
90 pH at ff_cold and 100 pH at tt.

With 50 pH in VSS, S21 falls by 0.29 dB at ss_hot_lowres and by up to
0.60 dB at ff_cold (ground bench against sp bench, same run), and its worst
is 9.37 dB at ss_hot_lowres.

Supply and ground domains
-------------------------

The follower's drain, the sink and its mirror input, and a damped bank of
their own sit on a second supply and ground, VDDO and VSSO. VDD and VSS keep
the input network, the inverter, the bias, the detector and the substrate.
VSS is the one substrate node, so the bulks of the sink and its mirror, the
kit's third terminals, Co's bottom plate, the isolated well's junction to the
substrate, the detector tap and both pads' capacitance stay on it. VSSO is a
metal return only and taps no substrate in the drawn core. The output bank
is the input bank again (20 pF, and 60 pF behind 7.7 ohm), between VDDO and
VSSO, and the isolated well's buried layer is tied to VDDO.

On one supply and one ground the IP was stable with at most 120 pH in VSS
(earlier revision, ``make ground``), because the output current returned
through the ground that references the inverter. With the split, the
follower's current returns through VSSO and the output bank. The trials
below are ground bench runs on the schematic with the same inductance in
each ground bond and 1 nH and 0.3 ohm in each supply
(``signoff sim signoff/lna.toml ground --corner CORNER --schematic --at
lbond=...``). Rf was 12.2 um long in the first three and 14.5 um in the
others.

.. list-table::
   :header-rows: 1

   * - Trial
     - K, 150 pH, lowest corner
     - K, 250 pH, ff_cold
     - K, 250 pH, tt
   * - split alone
     - 1.91 (ff_cold)
     - 0.64
     - 0.76
   * - damping across Lo 70 ohm
     - not run
     - 0.53
     - not run
   * - sink in its own isolated p-well, bulk on VSSO
     - 1.85 (tt)
     - 0.82
     - 0.96
   * - split alone, Rf 14.5 um
     - 1.88 (ff_cold)
     - 0.67
     - 0.69
   * - damping across Lo 150 ohm
     - not run
     - 0.61
     - 0.92
   * - Lo 1.5 nH
     - not run
     - 0.44
     - 0.46
   * - damper of 2 pF and 10 ohm between VSS and VSSO
     - 1.12 (ff_cold)
     - 0.32
     - 0.80
   * - damper of 4 pF and 30 ohm
     - 1.95 (ff_cold)
     - 1.31
     - 1.69
   * - damper of 4 pF and 100 ohm
     - 2.05 (ff_cold)
     - 1.12
     - 1.46
   * - damper of 8 pF and 50 ohm
     - 2.03 (ff_cold)
     - 1.31
     - 1.64
   * - damper of 4 pF and 40 ohm, chosen
     - 1.98 (ff_cold)
     - 1.31
     - 1.66

The split alone met the 150 pH rows by a wide margin but missed the design
target of 250 pH at tt and ff_cold, where K was lowest near 8.4 GHz with S12
lifted from -37 to -20 dB. Neither bond alone did it. With 250 pH in VSS
only, K was 1.32 at ff_cold, and with 250 pH in VSSO only 2.51. The out
node's capacitance to the substrate still returns part of the output current
into VSS, and the two bond wires with the capacitance between the grounds
form a resonance between VSS and VSSO near 8 GHz. A diagnostic copy with
every capacitance of the out node moved to VSSO, which the substrate does
not allow, gave K 3.49 at 250 pH and confirmed the path. The damping and the
inductance of Lo and a sink in its own well moved K by less than 0.2 and
were dropped (the isolated sink also lowered K at 150 pH at tt and
ss_hot_lowres). A damper of cap_cmim and rppd between VSS and VSSO damps
that resonance and leaves the grounds apart at DC. Below about 30 ohm it
joins them into one ground again, and with 3 ohm K fell to 0.37 at 150 pH
(ff_cold). The chosen 4 pF and 40 ohm hold K at least 1.31 with 250 pH and
1.15 with 300 pH in each bond at every corner (schematic), and they change
in-band S21 with ideal grounds by less than 0.01 dB.

The split costs normal-mode gain. The follower's drain current used to flow
through the shared VDD bond and bank into the PMOS source, which lifted the
inverter's gain, and without it S21 at ss_hot_lowres fell from 10.73 to
10.45 dB on the schematic (sp), the inverter stage losing 0.46 dB (stages)
while S11 improved from -9.16 to -9.71 dB. Rf was lengthened to win the gain
back within the S11 margin:

.. list-table::
   :header-rows: 1

   * - Rf length (um)
     - S21, ss_hot_lowres (dB)
     - S11, ss_hot (dB)
     - S11, tt (dB)
   * - 12.2, before the split
     - 10.73
     - not run
     - -8.83
   * - 12.2
     - 10.45
     - -8.80
     - -10.49
   * - 13.2
     - 10.54
     - not run
     - -10.03
   * - 14.0
     - 10.59
     - not run
     - -9.71
   * - 14.5, chosen
     - 10.62
     - -8.39
     - -9.52
   * - 15.0
     - 10.65
     - -8.29
     - not run

All are sp runs on the schematic. With 14.5 um the split costs 0.11 dB of
S21 at ss_hot_lowres on the schematic, and the inverter NMOS gains 20 mV of
margin at ss_hot_lowres (142 to 162 mV, op), because the shunt's current lifts the output
further. The supply power at tt is 16.60 mW on the schematic (startup).

The sequence bench (benches/sequence.sp) ramps one supply over 10 us, then
the other 5 us after the first is up, in both orders, and the own row
sequence holds each supply current within 5% of its final value 1 us after
the later ramp. Neither order leaves a latched or starved branch, because
the bias and the detector run from VDD alone and the output domain only
carries the follower, which the sink mirror on VDD sets.

Bottom plates
-------------

Cin, Cb and Co are cap_rfcmim, whose model carries the bottom plate and its
substrate network (31 fF for Cin's 57 um plate, 21 fF for Cb's 45 um, and
more for Co's 70 um). Each bottom
plate sits on the side where it costs least: the pads for Cin and Co, the
follower gate for Cb. Cc stays cap_cmim, as the specification names it, with
its bottom plate as a 16 fF cparasitic load, and so does the detector
divider, whose two cap_cmim must match for the MIM corner to cancel. Cd1's
bottom plate is a 4 fF load on RFOUT. On the first circuit the bottom plates
cost 0.4 dB of S21 at every corner (sp, schematic).

Output network
--------------

From the follower output (out) to RFOUT the signal kept 0.93 to 0.95 of its
voltage across the band at tt with the 5 pF Co, while 5 pF in series with
50 ohm alone keeps 0.987 at 4 GHz. The rest was placed by removing one load
at a time in a scratch copy of the blocks (ac at 3.1, 4.05 and 5 GHz, tt,
the core before its redraw, not kept):

.. list-table::
   :header-rows: 1

   * - Case
     - v(RFOUT)/v(out), 3.1 GHz
     - 4.05 GHz
     - 5 GHz
   * - As designed, Co 5 pF
     - 0.932
     - 0.941
     - 0.947
   * - No pad capacitance (80 fF)
     - 0.945
     - 0.954
     - 0.959
   * - No detector tap (Cd1 and its bottom plate)
     - 0.949
     - 0.958
     - 0.963
   * - Co without its bottom plate
     - 0.943
     - 0.951
     - 0.954
   * - No isolated-well junctions
     - 0.932
     - 0.941
     - 0.947
   * - Co ideal, no pad, no tap (Cin plain as well)
     - 0.977
     - 0.986
     - 0.990
   * - Co 7.4 pF (70 um)
     - 0.953
     - 0.959
     - 0.963

At 4 GHz the pad costs 0.12 dB, the detector tap 0.15 dB, Co's bottom plate
0.09 dB and Co's reactance 0.11 dB. The isolated well's junctions load out
itself, so they cost the follower's gain (0.674 against 0.681 at 4 GHz)
and not this ratio. The pad is an estimate and the tap is held by the
detector rows, so the cheap part was Co: at 7.4 pF its reactance falls to
5.4 ohm and its larger bottom plate still sits on the pad side, for 0.07 dB
at ss_hot_lowres and 0.06 dB at ss_hot (sp, the core before its redraw
extracted)
and 1650 um2 more MIM area. Moving Co's bottom plate to out gained another
0.01 dB and was left.

Headroom
--------

Before the level shift the inverter output sat one PMOS source-gate voltage
below VDD, because the PMOS gate is the input node and Rf carried no DC
current. This section keeps how the headroom was closed on that design, and
"Level shift and buffer-gate peaking" how the shift now lifts the output. At 1.08 V the PMOS
source-gate voltage, the NMOS saturation voltage and 100 mV must fit
together, and the follower's gate-source voltage, the sink's saturation
voltage and 100 mV likewise, since the follower gate is biased at VDD. The
kit's PSP model puts a floor of about 140 mV under the saturation voltage, so
both stacks are closed by current density, not by length. At ss_hot_lowres
the PMOS must stay below about 22 uA/um and the NMOS below about 40 uA/um.
These three figures come from a characterisation deck of single 0.13 um
devices swept in gate voltage at ss_hot_lowres and tt (schematic), run once
through ``signoff sim`` and not kept in the project.

The changes that closed both rows:

- The inverter stack ran at 25 uA/um in the PMOS (105 um) and 40 uA/um in
  the NMOS (66.5 um) at ss_hot_lowres, and at 38 and 60 uA/um at tt. With the
  level shift it runs at 57 uA/um in the NMOS at ss_hot_lowres and 88 uA/um
  at tt, and the PMOS carries the shunt's current as well.
- The reference of 2 um devices replaced the weak-inversion pair of 1 um
  devices, whose current went as the square of temperature, 0.61 times the
  typical at ss_cold. The new one gives the slow corners nearly the same
  current, so ss_cold no longer starves while ss_hot_lowres keeps its margin.
- The follower sits in an isolated p-well (the kit's isolbox) with its bulk on
  its source. Without body effect its gate-source voltage is about 40 mV
  lower at the slow corners, which the sink takes as margin, and S21 rises by
  0.8 to 0.9 dB (sp and op on copies of the blocks, schematic, bulk moved
  from VSS to the source with no junction model). The box's two junctions are not
  extracted, so lna_coupling carries the kit's isolbox model at the drawn
  box's outer size (29.17 um by 7.65 um).
- The sink is 185 um by 0.6 um (38 uA/um at tt).

S21 at the slow corners
-----------------------

Before the level shift and the peaking, S21 at the hot slow corners missed
the row: 7.77 dB at ss_hot and 7.84 dB at ss_hot_lowres on the extracted
core, while ss_cold held 9.49 dB and tt 11.08 dB. This section keeps the
three attempts at sizes and currents made on that design. With
headroom binding at ss_hot_lowres and ss_cold, the inverter's current
density, and with it its gm per fF, is fixed there, so the gain at 5 GHz comes down to the
capacitance outside the devices and to the follower. Each attempt below was
a coordinate search over the inverter widths, the stack and follower
currents, the sink, Rf and Lg, scored on the worst S21 of the sp bench at
the five corners, with the op bench's margins at least 110 mV, S11 at most
-7.8 dB, the Lg resonance at least 8.15 GHz and at most 13.5 mA at tt as
bounds. The searches ran on copies of the blocks (schematic, with the
estimated wire loads of the time).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Worst S21 (dB)
     - Where
     - From
   * - 1. First reference, sizes searched
     - 6.34
     - ss_cold
     - schematic
   * - 2. Reference of 2 um devices, sizes searched
     - 7.61
     - ss_hot
     - schematic
   * - 3. Isolated follower, sizes searched
     - 8.35
     - ss_hot
     - schematic
   * - 3, with lna_core extracted, first layout
     - 7.65
     - ss_hot
     - extracted
   * - 3, with the core's RF nets rerouted on Metal3 and Lg at 2.45 nH
     - 7.77
     - ss_hot
     - extracted

The 9.8 dB that the schematic was to hold before the core was drawn was not
reached. With Lg at 2.53 nH and no wire loads in the core, the schematic
gives 9.00 dB at ss_hot, and the extracted core 7.81 dB, 1.2 dB less. Two
smaller levers were measured and left: the detector tap costs 0.14 dB at tt, and an Rf 10%
longer gains 0.06 to 0.08 dB for 0.4 dB of S11. After these three
attempts the row stayed open, and the change of design in "Level shift and
buffer-gate peaking" (attempts 4a to 4c) closed it.

Extracted core against the schematic
------------------------------------

This section is the core before its rails were split into two domains;
"Split supply and ground rails" below gives the present core, 172.7 fF of
wiring in 75.11 um by 21.40 um.

``signoff run signoff/lna_core.toml`` gave lna_core.wiring_fF = 157.9 fF,
against the 45 fF that the schematic carried as cparasitic wire loads
(15 fF each on in, inv and out). By net, from ``signoff extract
signoff/lna_core.toml lna_core``, for this core and for the one drawn before
it was redrawn for current density:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Before the redraw (fF)
     - Schematic estimate (fF)
   * - inv
     - 39.0
     - 28.2
     - 15
   * - out
     - 56.3
     - 48.9
     - 15
   * - in
     - 8.0
     - 7.7
     - 15
   * - bg
     - 13.4
     - 13.0
     - none in the core
   * - ng
     - 7.8
     - 7.6
     - none in the core

About 17 fF of inv and 25 fF of out is Metal1 coupling between the source
and drain strips inside the kit's PCells, which no routing removes. The
first layout, with Metal2 plates over the rails, had 153.4 fF, and the
second, with Metal3 straps, 130.8 fF. On it the
wiring capacitors cost 0.87 dB of S21 at tt and the finger-by-finger devices
another 0.2 dB (sp, the extracted netlist simulated with and without its
capacitors). That core was 75.11 um by 18.18 um.

Drawn detector
--------------

lna_detector is drawn by layout/lna_detector.py from the kit's PCells and
measures 57.64 um by 51.90 um. From the bottom up it holds the tap divider
and the replica capacitor (crep, cd2, cd1), the substrate tie row, the sink
row, the detp and detn buses on Metal3, the follower row, the vdd bus and
the two hold capacitors. The rhigh resistors run up both sides, with their
tap and rep ends beside the divider and their vdd ends on Metal3 at the top.
Tie columns flank both rows and carry the bottom plates of the hold
capacitors to VSS.

The squarer and the replica are one row of 2.5 um by 1 um fingers in the
order D A B B A D, where A is the squarer, B the replica and D a dummy on
VSS, all in the same orientation. The sinks and their diode are one row of
0.5 um by 2 um fingers in the order D S P N S S N P S D, where S is the
diode and P and N the sinks of detp and detn, so that all three share one
centroid. The schematic gives each device the number of fingers drawn. cd1
and cd2 are the same PCell side by side, joined by a TopMetal1 bridge
between their top plates, which is the tap. cd1's bottom plate is on rfout,
so its capacitance to the substrate loads the output and not the tap.

``signoff run signoff/lna_detector.toml`` gives lna_detector.wiring_fF =
64.75 fF. Of it, the tap carries 10.7 fF: 6.9 fF to VSS, 1.6 fF to rfout,
0.7 fF to rep, 1.4 fF to detp, detn, detb and vdd and 0.1 fF to the
resistor body, where the schematic had estimated 5 fF. The capacitance to rfout adds to cd1 and lowers the gate's
share as the detector testbench measures it, which is 1 - 2 v(tap)/v(rfout)
at 4 GHz, since only the part of the tap that is not MIM moves the ratio
with the cap corner. A first floor plan, with the divider above the hold
capacitors, ran the tap 46 um on Metal4 and reached 7.1%.

.. list-table:: Detector testbench at tt, 27 C
   :header-rows: 1

   * - Figure
     - Schematic
     - Detector extracted
   * - tap_gate_pct (%)
     - 4.98
     - 6.48
   * - gain_error_db (dB)
     - 0.090
     - 0.224
   * - off_drift_uv (uV)
     - 0.00001
     - 0.00004

Both columns come from ``signoff sim signoff/lna.toml detector --corner tt
--samples 0``, the first with ``--schematic`` and the second from a copy of
signoff/lna.toml without the core's layout entry, because build/lna_core.gds
predates the VDDO and VSSO pins and cannot be extracted. The other blocks are
the schematic in both.

The own row of signoff/lna_detector.toml, detector_rise, drives rfout from a
50 ohm port with the other blocks in place and takes the rise of detp minus
detn, scaled to 40 mV peak at rfout and referred to 27 C by T/300.15 K. The
limit is 1 dB either side of the typical figure. The figures below are from
``signoff run signoff/lna_detector.toml`` on the extracted layout.

.. list-table::
   :header-rows: 1

   * - Corner
     - rfout (mV peak)
     - Tap ratio
     - Rise (mV)
   * - tt
     - 41.2
     - 0.468
     - 1.40
   * - ss_hot
     - 53.4
     - 0.473
     - 1.61
   * - ss_hot_lowres
     - 52.4
     - 0.467
     - 1.55
   * - ss_cold
     - 48.0
     - 0.473
     - 1.57
   * - ff_cold
     - 35.6
     - 0.461
     - 1.22

The committed conversion curve had been taken with the core extracted, the
detector as schematic and one supply domain. With both blocks extracted
the detector bench at tt read 0.13 dB further from S21, so ``make curve``
took the curve again on this revision (core and detector extracted, its
first line names them). At the same tone the output is 0.14 to 0.21 dB
lower and the rise 4.4 to 8.4% lower than in the old curve, and for a given
rise the new curve reads 0.05 to 0.16 dB more output power. With it,
``signoff run signoff/lna.toml`` gives:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Old curve
     - New curve
     - Worst
   * - detector_gain (dB)
     - 1.5
     - 0.82
     - 0.74
     - ff_cold
   * - detector_gain_mismatch (dB)
     - 1.5
     - 0.32
     - 0.24
     - tt
   * - detector_tap (%)
     - 8
     - 7.77
     - 7.77
     - ff_cold
   * - detector_gain_temperature (dB, stretch)
     - 1.5
     - 2.06
     - 1.94
     - ff_cold

Both columns are whole runs of this revision with both blocks extracted,
the first before ``make curve`` and the second after it. detector_tap does
not read the curve; at ff_cold it has 0.23% left to its limit. At tt the
extracted detector gives 6.48% against 4.98% on its schematic (table above),
because the extracted tap carries 10.7 fF of wiring against the 5 fF
estimate.

Gates and current density
-------------------------

Gate resistance
~~~~~~~~~~~~~~~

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

``make gate-resistance`` (scripts/gate_resistance.py, build/gate_resistance.txt) puts these resistors in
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
     - 13.728
     - 13.593
     - 2.825
     - 2.927
   * - ss_hot
     - 10.975
     - 10.829
     - 4.059
     - 4.195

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~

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
ff_cold --at temp=105 --at vdd=1.32``, core extracted): 8.43 mA in the inverter stack,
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
in a scratch script that was not kept. The Metal1 and Metal2 shares of a strip follow their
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
extracted, before and after the redraw, both with the 5 pF Co of that time:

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

Split supply and ground rails
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The follower and the sink have their own supply and ground pins (vddo and
vsso), and the drawn core gives each its own rail. The upper rail row is
split in two. The VDD rail ends 0.3 um past the PMOS, and the VDDO rail starts
at the outer edge of the isolbox, whose ring contacts lie on it along the
ring's lower side. The right inv link passes between them, and their
TopMetal1 pieces are more than TM1.b apart. The sink and its mirror input
are drawn with the nsink strap above them and their sources going down to a
VSSO rail under the sink, with TopMetal1 3.5 um wide below it. The VSS rail
above the sink therefore keeps the substrate tie row over the whole width of
the core.

Every ptap1 is on VSS. These are the row under the VSS rail and the columns
flanking the inverter row and the sink, which reach the VSS rail on Metal1 and
stop above the lower edge of the sink, clear of the VSSO rail. The tie inside
the follower's isolated p-well stays on out. VSSO taps no substrate, because
LVS merges two grounds that both tap it, and the bulks of the sink and of
xmsd reach VSS through the substrate. Every N+ area outside a well lies within
8.1 um of a tie (LU.b allows 20 um), the farthest being the top of the
follower, and no point of the sink is more than 6.6 um from one.
The core is 75.11 um by 21.40 um, against 18.18 um high before.

The inverter current now flows on VDD and VSS alone, and the follower current
on VDDO and VSSO. The currents below are those of the current-density
crossing above (8.43 mA in the stack, 9.61 mA in the follower), with each
mirror input's current added to its ground. The worst case of the supply
entering at either end of the TopMetal1 is given, from a resistive network of
Metal1, the via stacks and TopMetal1 with the kit's sheet and via resistances,
solved in a scratch script that was not kept. layout/lna_core.py also checks
every TopMetal1 rail and every landing's vias against its current with 10%
margin. The straps and links keep their widths, and the sink's strap now
widens downwards, away from nsink.

.. list-table::
   :header-rows: 1

   * - Rail
     - Current (mA)
     - Metal1, most (mA)
     - Via stack, most (mA)
     - Strips with a stack
   * - VDD
     - 8.43
     - 0.37
     - 0.78
     - 11 of 11
   * - VSS
     - 8.67
     - 1.16
     - 0.65
     - 14 of 20
   * - VDDO
     - 9.61
     - 1.49
     - 0.57
     - 18 of 24
   * - VSSO
     - 9.87
     - 0.26
     - 0.52
     - 20 of 20

The limits are 1.8 mA on the Metal1 rail, 52.5 mA on its TopMetal1 and 1.2 mA
a stack. The strips without a stack lie under the inv and out links and land
on Metal1 alone.

``signoff run signoff/lna_core.toml`` gives lna_core.wiring_fF = 172.7 fF,
against 157.9 fF for the core before the split. By net, from ``signoff
extract signoff/lna_core.toml lna_core`` of both layouts:

.. list-table::
   :header-rows: 1

   * - Net
     - Before (fF)
     - Now (fF)
   * - inv
     - 39.0
     - 39.1
   * - out
     - 56.3
     - 56.9
   * - in
     - 8.0
     - 8.0
   * - ng
     - 7.8
     - 7.8
   * - bg
     - 13.4
     - 13.4
   * - nsink
     - 31.9
     - 36.5
   * - Rf body
     - 6.1
     - 7.2
   * - Between supply and ground rails
     - 12.9
     - 21.4

The signal nets are within 0.6 fF of the old core. Of the 14.8 fF added,
8.5 fF lies between the rails, most of it VSSO and VDDO against VSS, 4.6 fF
on nsink, whose strap now runs beside the VSS rail and under its TopMetal1,
and 1.1 fF on the longer Rf body.

core_gain with the core extracted (``signoff run signoff/lna_core.toml``),
and on the schematic (``signoff sim signoff/lna_core.toml core_gain --corner
tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --schematic``), before the split
(shared rails, Rf 12.2 um) and now:

.. list-table::
   :header-rows: 1

   * - Corner
     - Extracted, before (dB)
     - Extracted, now (dB)
     - Schematic, before (dB)
     - Schematic, now (dB)
   * - tt
     - 14.05
     - 13.46
     - 15.16
     - 14.60
   * - ss_hot
     - 9.83
     - 9.51
     - 11.23
     - 10.89
   * - ss_hot_lowres
     - 9.77
     - 9.45
     - 11.09
     - 10.78
   * - ss_cold
     - 12.25
     - 11.78
     - 13.61
     - 13.12
   * - ff_cold
     - 16.18
     - 15.32
     - 17.03
     - 16.24

The extraction costs the same as before (1.32 dB and now 1.34 dB at
ss_hot_lowres), so the gain lost comes from the split in the schematic and
not from the redraw. 1 dB under the new worst corner would be 8.45 dB, so the
row keeps its 8.7 dB.

From ``signoff sim signoff/lna.toml sp --corner CORNER --samples 0 -j 2`` at
each corner and ``signoff sim signoff/lna.toml op --corner ss_hot_lowres -j
2``, core extracted and every other block the schematic, before the split and
now:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - K
   * - tt
     - 12.94 / 12.69
     - -9.75 / -10.01
     - 2.88 / 4.44
   * - ss_hot
     - 9.87 / 9.75
     - -8.45 / -7.96
     - 3.89 / 4.63
   * - ss_hot_lowres
     - 9.66 / 9.55
     - -9.33 / -8.76
     - 4.38 / 5.24
   * - ss_cold
     - 11.69 / 11.50
     - -10.09 / -9.69
     - 3.10 / 4.28
   * - ff_cold
     - 14.17 / 13.79
     - -9.10 / -10.25
     - 2.40 / 4.48

At ss_hot_lowres the inverter margin is 142 mV before and 162 mV now, and the
sink margin 110 mV and 111 mV.

Rules measured by the kit's deck alone
--------------------------------------

The specification asks for LU.b and the wide-line spacing rules to be
measured in a script of the project's own. No such script is built, because
the project writes no check that signoff makes, and signoff's drc runs the
kit's KLayout deck, which holds both rules, on lna_core and lna_detector.
They are judged by that deck only.

Gain outside the band
---------------------

From the sp bench at tt (extracted core, one supply domain), S21 was
12.9 dB at 1 GHz, 14.6 dB at 2.4 GHz, 11.4 dB at 7 GHz and 6.9 dB at
10 GHz, with its peak of 14.6 dB at 2.41 GHz, 1.7 dB above its value at
5 GHz (3 dB before the peaking).

With two domains (sp bench of ``make datasheet``, core and detector
extracted) the peak moved down and up: 15.77 dB at 1.03 GHz at tt, 3.1 dB
above its value at 5 GHz, with 15.0 dB at 2.4 GHz, 11.2 dB at 7 GHz and
6.9 dB at 10 GHz; at ss_cold the peak is 16.1 dB at 0.82 GHz. Between the
two runs lie the split into two domains, the ground damper, the longer Rf,
the redrawn core and the drawn detector; no run separated which of them
raises the gain below 2 GHz.
Interferers below the band therefore gain more than the signal, by up to
3.1 dB at tt. No row holds this.

Input network to 10.6 GHz
-------------------------

The NMOS branch of the input network hangs on the pad, ahead of Cin, and Lg
is split in two: xlgpad (0.4 nH) from the pad and xlg (2.05 nH) on to Cc. In
high-gain mode a 60 um NMOS switch in lna_lg_bypass shorts xlgpad. Its gate
is driven from hgon through rhigh, and its channel sits at the pad's DC
level, which an 8 kohm rhigh from the node between the two parts holds at
VSS, so the gate sees the whole supply. Cin now carries the PMOS gate alone.
In normal mode the switch is off and Lg keeps its 2.45 nH. The switch was
80 um wide as first landed, with 8.3 ohm at tt and 12.0 ohm at ss_hot against
the 26.6 ohm of xlgpad at 10.6 GHz, and it was later cut to 60 um (about
11 ohm and 16 ohm) for the high-gain match (see "Match and noise, further
attempts" under "High-gain mode"). The studies in this section used 80 um.
With that switch on, the peak of v(ng)/v(RFIN) lay at 9.26 GHz at tt, where
the sp bench puts the resonance at 8.54 GHz in normal mode.

The high-gain figures in this section come from study decks that are not
kept. Each is the sp bench's circuit run with ngspice directly, with lna_core
and lna_detector extracted (the netlists of a ``signoff sim`` run folder) and
the rest schematic. HG is high and the far end of the follower's rbg is
taken to VSS, which turns the idle buffer off. Stage 2 does not exist yet, so
the inverter output carries an estimated load: 1 pF, a 10 um NMOS switch with
its gate on hgon and its channel held at VSS through 20 kohm, 1 pF again, and
100 fF to VSSO for stage 2's gate. S11 is read from the RFIN voltage with a
50 ohm source. The noise figure (referred to 290 K) is taken at the inverter
output and at stage 2's gate, and a chain estimate adds 50 ohm of equivalent
noise resistance at stage 2's gate for stage 2 itself.

.. list-table:: Budget at 10.6 GHz, high-gain conditions, as landed
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - S11 (dB)
     - -5.09
     - -5.82
   * - Inverter gain over the matched source (dB)
     - 6.34
     - 4.68
   * - Noise figure at the inverter output (dB)
     - 3.07
     - 4.32
   * - Noise figure at stage 2's gate (dB)
     - 4.96
     - 7.41
   * - Chain estimate (dB)
     - 6.77
     - 9.14

At 10.6 GHz and tt the input reads 89 + j80 ohm. Above the resonance the NMOS
gate turns by more than 90 degrees, the two transconductances partly cancel,
and Rf no longer sets the input resistance. The idle buffer's gate network
also loads the inverter output in this mode, because Cb, Lo and the off
follower's gate come close to a series resonance near 11 GHz (hand).

Changing the value of Lg alone leaves little margin. With Lg set by hand in
the study deck (high-gain conditions, tt), the best value is near 2.05 nH,
and even there the middle of the band holds S11 at -7.44 dB. Normal mode
needs the full 2.45 nH, so the change must be made by a switch.

.. list-table::
   :header-rows: 1

   * - Lg (nH)
     - S11, worst from 3.1 to 10.6 GHz (dB)
     - Inverter gain at 10.6 GHz (dB)
     - Noise figure at the inverter output, worst (dB)
   * - 2.45
     - -5.09
     - 6.34
     - 3.07
   * - 2.2
     - -7.18
     - 7.89
     - 2.61
   * - 2.05
     - -7.44
     - 8.45
     - 2.61
   * - 1.85
     - -6.96
     - 8.78
     - 2.61
   * - 1.4
     - -5.82
     - 8.35
     - 2.74
   * - 1.0
     - -4.83
     - 7.50
     - 3.01

A resistor across the whole of Lg damps the resonance instead, but its noise
reaches the NMOS gate. 150 ohm gave -7.68 dB of S11 and 5.83 dB of noise
figure at the inverter output.

Three arrangements were tried, each sized by a short sweep on the study
decks at tt. The normal-mode figures of the first three rows are from the
same decks, against the as-landed circuit with the same stage-2 load.

.. list-table::
   :header-rows: 1

   * - Attempt
     - High-gain S11, worst (dB)
     - Noise figure at the inverter output, worst (dB)
     - Normal mode
   * - 1. Lg split behind a 4 pF DC block at the PMOS gate, 60 um switch across the 0.45 nH part next to it
     - -6.67
     - 3.47
     - S21 -0.32 dB at tt
   * - 2. 12.6 nH in parallel with Lg through a 20 um switch and two 1 pF DC blocks
     - -7.16
     - 2.72
     - lg_f0 7.88 GHz at tt
   * - 3a. Branch from the pad behind its own 4 pF DC block, 50 um switch, 5 nH to VSS in high-gain mode
     - -9.48
     - 3.61
     - S21 -0.17 dB at ss_hot_lowres, S11 -7.32 dB at ss_hot
   * - 3b. Branch from the pad with no DC block of its own, 80 um switch (chosen)
     - -7.73
     - 3.17
     - S21 +0.04 dB at ss_hot_lowres

In attempt 1 the block's bottom plate and the large switch load the PMOS
gate, and with 30 um the cost was still 0.28 dB. In attempt 2 the switch
costs little noise, because only part of the branch current passes it, but
the second DC block and the inductor's far end load lgo, and 12.6 nH is a
large coil for a 10.6 GHz path. In attempt 3a the DC block in series with Cc
weakens the NMOS gate drive in both modes, and the 5 nH shunt, which gave the
good S11, cannot win that back in normal mode. Attempt 3b leaves a single
coupling capacitor (Cc) in the NMOS path, where the design as landed had two
(Cin and Cc), so normal mode gains slightly. The switch's width trades S11
for noise. 40 um gave -8.41 dB and 3.71 dB, and 160 um -6.82 dB and 2.87 dB
(tt, with the 49 kohm bias of the first trials).

The chosen network in high-gain conditions (study deck, tt):

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - S11 (dB)
     - Inverter gain (dB)
     - Noise figure at the inverter output (dB)
     - Noise figure at stage 2's gate (dB)
     - Chain estimate (dB)
   * - 3.1
     - -9.16
     - 16.27
     - 2.63
     - 2.88
     - 3.20
   * - 5
     - -8.10
     - 12.78
     - 2.70
     - 3.23
     - 3.86
   * - 6
     - -7.76
     - 11.34
     - 2.75
     - 3.45
     - 4.29
   * - 8
     - -8.63
     - 9.64
     - 2.81
     - 3.79
     - 4.93
   * - 10.6
     - -12.77
     - 7.66
     - 3.17
     - 4.56
     - 6.08

S11 is at most -7.73 dB from 3.1 to 10.6 GHz (at 6.4 GHz), so the S11 target
of the high-gain rows is met at tt with this load. The noise figure target of
5 dB is not met, since the chain estimate reaches 6.08 dB at 10.6 GHz. The
input network's own share is the 3.17 dB at the inverter output, and the rest
comes from the low inverter gain at 10.6 GHz and from what follows it. The
10 um switch in front of stage 2, with its capacitors, adds 1.4 dB at
10.6 GHz. The idle buffer's gate network costs more. A study deck with Cb
removed (branch from the pad, 60 um switch, 0.55 nH shorted) lifted the
inverter's gain at 10.6 GHz from 7.60 to 10.01 dB, the chain estimate there
fell from 6.16 to 5.01 dB and the worst S11 went from -7.70 to -10.30 dB.
At ss_hot the chosen network gives S11 of -5.70 dB near 6 GHz and
-16.86 dB at 10.6 GHz, 4.64 dB at the inverter output and a chain estimate
of 8.69 dB.

The normal-mode rows below were taken with the core and the detector
extracted and the rest schematic (``signoff sim signoff/lna.toml sp noise
--corner CORNER --samples 0``, and ``ground`` at ff_cold). The figures before
the change are this revision's sign-off run, except those at tt and ss_hot,
which are the same commands on the design as landed.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S11 (dB)
     - Noise figure (dB)
     - lg_f0 (GHz)
     - K
   * - tt
     - 12.69 to 12.77
     - -10.01 to -11.07
     - 2.73 to 2.70
     - 8.54, unchanged
     - 4.44 to 4.36
   * - ss_hot
     - 9.75 to 9.77
     - -7.96 to -7.93
     - 3.98 to 3.97
     - 8.84, unchanged
     - 4.63 to 4.56
   * - ss_hot_lowres
     - 9.55 to 9.59
     - -8.94
     - 4.15 to 4.13
     - 9.05
     - 5.18
   * - ss_cold
     - 11.50 to 11.55
     - -9.74
     - not run
     - 8.64
     - 4.28 to 4.20
   * - ff_cold
     - 13.79 to 13.90
     - -11.66
     - not run
     - 8.25, unchanged
     - 4.37

\|delta\| is at most 0.9933 (ss_cold), against 0.9989 before, and K with
150 pH in each ground bond at ff_cold is 2.44.

With the branch on the pad, the NMOS gate sees the pad through Cc while Rf
closes the loop on the PMOS side of Cin. Between 7 and 9 MHz that loop alone
reads about -23 kohm at the pad (ff_cold), and with a 49 kohm bias resistor
S11 reached 1.0014 at 10 MHz at tt, with K of -728. The 8 kohm bias outweighs
it at every resistor corner for about 0.03 dB of noise figure (hand), and
RFIN is no longer DC-blocked.

The model kept the NMOS branch at the PMOS gate and read xlg alone at first,
so its S21 error at 4 GHz rose from at most 0.04 dB to 0.27 dB at tt and
0.22 dB at ss_hot (``signoff sim signoff/lna.toml model --corner CORNER``),
inside the 0.7 dB row. It now follows the new network and is back within
0.012 dB ("Supply domains" under "Model").

Not run: the high-gain figures at ss_hot_lowres, ss_cold and ff_cold, K in
high-gain mode, the ground bench at the other corners, the noise bench at
ss_cold and ff_cold, and any transient of the mode change. The switch is
schematic and has no drawn layout.

Model
-----

The package lna_model computes S21, S11, noise figure, input compression,
IIP3 and the detector's rise at 4 GHz. The model bench
(``python3 -m lna_model.bench``, the bench model of signoff/lna.toml) runs at
each corner. It simulates the whole circuit for its operating point and its
S21, then the blocks at that operating point, fits the parameters, writes
them with the run that gives each (parameters_*.json in the run folder) and
prints s21_error_db. The block runs are the port admittances of the
extracted core at 100 MHz and 4 GHz, those of each lna_ind instance that
the equations name (xlgpad, xlg and xlo) at its own inductance, and those of
every other top-level instance at 4 GHz, the core's short-circuit noise
currents at the inverter output and the follower output, DC sweeps of the
inverter and the follower about their operating points, and the squarer's
current and gm in test mode. The block decks take every instance's nets and
parameters from circuits/lna.spice.

The model's signal nodes are the nets of the core and of those three
inductors, the RF ports and the supplies. The nets of the bias and control
blocks (xbias and xswitch) and the control and meter pins are held at their
DC level with no signal, among them hgon, hgoff, nbias and pdb. Every other
top-level instance is a passive network on the signal nodes, and instances
that share a net which is neither a signal node nor held form one network,
whose block run leaves that net free. In normal mode this gives five
networks, each one instance: xpadin, xpadout, xcoupling, xbypass and
xdetector. Their admittances are summed at each node. An element that the
equations place between two nodes is read as -Y of that pair: Cin, Cc, Cb
and Co, the damping across Lo, and the off bypass switch across xlgpad. The
elements from out to VDDO enter the follower's drain as well as the shunt at
out, and the rest of each row is the shunt at its node. An element between
two signal nodes that the equations do not join is kept as a shunt at both
ends up to 10 uS at 4 GHz (0.4 fF), and a larger one stops the bench. 10 uS
at inv and out together moves the model's S21 by 0.005 dB (parameters of the
tt run under "Supply domains"). A block added on the top level therefore
enters the fit with no change to the model, and a node that the equations
read but the top level lacks, or an inductor that is moved off its nodes,
stops the bench.

The equations follow the signal. Both gates are driven from the pad. Cin
runs to the PMOS gate, whose admittance is Rf times (1 - A) in parallel with
the gate and the shunt at the input, which holds the level-shift resistor.
The Lg branch is a ladder from the pad: xlgpad with the off bypass switch
across it, the shunt at lgm (the 8 kohm to VSS and the switch's junctions),
xlg, the shunt at lgo, Cc and the NMOS gate. With no shunts and no bypass it
is one series circuit of both parts of Lg, so a plain gate capacitance sees
k/(1 - (f/f0)^2 + j (f/f0)/Q). The pad's admittance is the Cin path, the Lg
branch and the pad's shunt in parallel, and it sets S11 and the share of
the source reaching each gate. The inverter gain is the sum of gm_p and the
boosted gm_n into every admittance at its output, with Rf and both
gate-drain capacitances, and the boost is taken over the PMOS gate's
voltage, the gain's input. Cb runs from the inverter output to loi,
which has its own shunt, and Lo with its loss and its damping resistor in
parallel runs on to the follower gate. This divider loads the inverter
output, and the follower's gain into 50 ohm, Co and the detector tap closes
S21. An element from a signal node to a supply, such as the isolated well's
junctions at out (139 fF), is a shunt at that node, because that supply's
bank holds it. Two loops are solved by iteration: the Miller terms at the
NMOS gate and at the PMOS gate, which together set the boost, and the
bounce of VDD, which moves with the PMOS's signal current (below). The noise
figure solves the pad, the PMOS gate, lgm, lgo, the NMOS gate and the
inverter output as six nodes for the inverter's channel noise, the buffer's
noise referred back through the divider to the follower gate, and every
resistor and loss up to that gate. Each branch of admittance y adds
4kT Re(y) across its nodes and each shunt g adds 4kT g into its node: Rf,
Cin, both parts of Lg with the off switch, Cc, the shunts at the pad, the
input, lgm, lgo and the NMOS gate, Cb, Lo and its damping resistor.
Compression cascades the third-order terms of the two swept stages with that
divider between them. The squarer's source rises by Ut ln I0(A/(n Ut)) for a
gate amplitude A, with n taken as Id over gm Ut.

On the revision with one supply pin, ``signoff run signoff/lna.toml`` gave a model S21 error of 0.007 dB at tt,
0.007 dB at ss_hot, 0.006 dB at ss_hot_lowres, 0.005 dB at ss_cold and
0.017 dB at ff_cold, against the 0.7 dB of the row model_s21. ``make
model-sweep`` runs the bench at 1.08, 1.2 and 1.32 V at every corner, and on
that revision the model stayed within 0.03 dB of the transistors' S21 at all 75 points
(doc/model_sweep.txt). Without the elements to VDD the model was 0.04 to
0.11 dB high (model bench at each corner, first version of the change), and
without Lo it would be 1.0 dB low at tt.

The other figures were compared at tt, 1.2 V and 27 C, the model's from the
model bench of ``signoff run signoff/lna.toml`` and the transistors' from the
run named in each row (core extracted):

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Transistor run
   * - S21 at 4 GHz (dB)
     - 13.77
     - 13.76
     - model bench, whole circuit
   * - Noise figure at 4 GHz (dB)
     - 2.59
     - 2.80
     - noise bench
   * - Input 1 dB compression (dBm)
     - -16.85
     - -16.00
     - ``make compression``
   * - IIP3 (dBm)
     - -7.21
     - -6.09
     - iip3 bench
   * - Detector-read gain error, 27 C (dB)
     - -0.36
     - -0.12
     - detector bench
   * - Detector-read gain error, -40 C (dB)
     - +0.58
     - +0.97
     - ``make detector-spot``
   * - Detector-read gain error, 105 C (dB)
     - -1.27
     - -1.18
     - ``make detector-spot``

The noise figure leaves out the follower's bias resistor, the bias block and
the core's noise at its input and NMOS gate, and falls 0.21 dB short of the
transistors. The squarer runs at about 90 mV of drain-source voltage and
near moderate inversion, where Id over gm Ut overstates the slope factor, so
the model's rise is about 6% low and its read 0.36 dB low at tt and 27 C,
where the transistors read 0.12 dB low. The spread of the read over
temperature is modelled to within 0.4 dB, and the model's stretch row
detector_gain_temperature (at most 1.5 dB over -40 to 105 C) was missed at
ff_cold with 2.01 dB, of which the model's offset is part. The transistors at
tt read 0.97 dB high at -40 C and 1.18 dB low at 105 C, so the read is only
to be used near 27 C, as the specification holds it. On the two-domain
revision with both drawn blocks extracted the row is still missed, with
1.94 dB at ff_cold and 105 C, and the transistors at tt read 0.91 dB high
at -40 C and 1.01 dB low at 105 C (table under "Supply domains" below).

**Planted model fault.** tests/faults/reference_resistor_long.patch types the
bias reference resistor at twice its length in lna_bias, a block that stays
schematic. The model bench (``signoff sim signoff/lna.toml model --corner
tt``, core extracted), run once outside CI on a patched copy of the project
and not kept, fitted a reference current of 41.9 uA against 96.1 uA, a stack
current of 2.82 mA against 5.85 mA and a model S21 at 4 GHz of 10.61 dB
against 13.79 dB, while still agreeing with the transistors within 0.003 dB.
With the level shift the fault leaves 9.30 dB of S21 over the band at tt, so
s21_typical (at least 9 dB) no longer catches it, but it leaves 7.97 dB at
ss_hot (sp bench on a patched copy, final layout). The fault is therefore
aimed at s21, and ``signoff run signoff/lna.toml`` reports both planted
circuit faults caught.

Supply domains
~~~~~~~~~~~~~~

The inverter is fed from VDD and the follower from VDDO, each through its
own 1 nH and 0.3 ohm, and the follower's current returns through VSSO, which
the benches hold at the ports' ground. The block decks read every port list
from the schematics. A top-level pin whose name begins with vdd is fed
through its own bond wire, one that begins with vss is grounded, and any
other pin but the RF ports and the detector outputs is driven through 1 kohm,
low unless the mode holds it high. Each supply pin has its own bank, fitted
as the networks' shunt at that pin to ground, and its own bond wire.

Each domain's bank and bond wire act on its own devices:

.. list-table::
   :header-rows: 1

   * - Node
     - Current that moves it
     - Where the move acts
   * - VDD
     - gm_p (v_VDD - v_in) + y_ds_p (v_VDD - v_inv)
     - the PMOS current into the inverter output, cgs of the PMOS at the input
   * - VDDO
     - gm_f (v_bg - v_out) + y_drain (v_VDDO - v_out) + j omega cgd_f (v_VDDO - v_bg)
     - the follower output through y_drain, the follower gate through cgd_f

y_ds_p is the PMOS's gds and drain capacitance, read as Y(vdd, inv) of the
core, and y_drain is the follower's, read as Y(out, vddo), together with
every network's elements from out to VDDO (the isolated well's junctions in
lna_coupling). cgd_f is read as
Y(bg, vddo). The output node and VDDO are solved as two nodes, and VDD
inside the Miller loop, because its bounce depends on the inverter gain. In
the model at tt and 27 C (the parameters of the run below, each supply held
in turn), VDD moves by 0.041 of the input voltage and
VDDO by 0.27, and each domain costs about 0.085 dB of S21 (0.086 dB for
VDD, 0.083 dB for VDDO). On the circuit with one supply, the follower's
drain current also moved VDD, and the single bounce term was about 0.19 dB
at tt ("Model S21 0.3 dB high after that").

The block admittances composed into one nodal solution (a scratch script,
not kept) gave the transistors' S21 within 0.008 dB at tt, ss_hot and
ff_cold. With both supplies held in that solution and in the model, the
model was 0.02 to 0.05 dB low until each stage was driven by its forward
capacitance from gate to output (Y(inv, in), Y(inv, ng), Y(out, bg)) in
place of the gate-drain or gate-source capacitance of the reverse direction,
and then within 0.022 dB. The channel's transcapacitance makes the two
differ by 43% in the PMOS, 55% in the NMOS and 22% in the follower at tt.
The bounce term of the single supply had hidden this error.

The figures below are from ``signoff sim signoff/lna.toml model --corner
tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --schematic -j 2``, with every block
from its schematic, because the drawn core still has the single-supply
ports. Each corner is at its own supply and temperature.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21 (dB)
     - Transistor S21 (dB)
     - s21_error_db
   * - tt
     - 14.240
     - 14.248
     - 0.008
   * - ss_hot
     - 11.875
     - 11.907
     - 0.032
   * - ss_hot_lowres
     - 11.569
     - 11.596
     - 0.027
   * - ss_cold
     - 13.474
     - 13.491
     - 0.017
   * - ff_cold
     - 14.933
     - 14.929
     - 0.004

Over the five temperatures of each run the error stays within 0.032 dB.
Under the planted fault reference_resistor_long the same bench at tt
(``--schematic``, on a patched copy of the project, not kept) fitted a
reference current of 41.9 uA against 96.5 uA, a stack current of 2.86 mA
against 5.93 mA and a model S21 of 11.23 dB against 14.24 dB, within
0.032 dB of the transistors. These schematic runs came before the core was
redrawn on the split rails.

With the core redrawn and the detector drawn, ``signoff run
signoff/lna.toml`` (both blocks extracted, SIGNOFF PASS) gives a model S21
error of 0.015 dB at tt, 0.040 dB at ss_hot, 0.036 dB at ss_hot_lowres,
0.025 dB at ss_cold and 0.002 dB at ff_cold, and ``make model-sweep`` keeps
it within 0.04 dB at all 75 points (doc/model_sweep.txt, largest at ss_hot,
1.08 V and 105 C). At tt, 1.2 V and 27 C, on the same netlists:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Transistor run
   * - S21 at 4 GHz (dB)
     - 13.54
     - 13.56
     - model bench of ``make model-sweep``, whole circuit
   * - Noise figure at 4 GHz (dB)
     - 2.75
     - 2.73
     - noise bench of ``make datasheet``
   * - Input 1 dB compression (dBm)
     - -16.93
     - -15.66
     - ``make compression``
   * - IIP3 (dBm)
     - -7.29
     - -5.71
     - iip3 bench of the sign-off run
   * - Detector-read gain error, 27 C (dB)
     - -0.42
     - -0.12
     - detector bench of the sign-off run
   * - Detector-read gain error, -40 C (dB)
     - +0.48
     - +0.91
     - ``make detector-spot``
   * - Detector-read gain error, 105 C (dB)
     - -1.26
     - -1.01
     - ``make detector-spot``

The model's noise figure now comes within 0.02 dB of the transistors,
against 0.21 dB short on the one-supply revision; the added forward
capacitances and the PMOS output conductance in the bounce term changed it,
and no run separates the two. Under the planted fault
reference_resistor_long the model bench at tt (``signoff sim
signoff/lna.toml model --corner tt --samples 0`` on a patched copy with both
blocks extracted, not kept) fitted a reference current of 41.9 uA against
96.5 uA, a stack current of 2.86 mA against 5.93 mA and a model S21 of
10.26 dB against 13.54 dB, 0.041 dB from the transistors' 10.30 dB.

With the input network to 10.6 GHz the model was refitted on this revision
with the core and the detector extracted and the rest schematic
(``signoff sim signoff/lna.toml model --corner tt --samples 0 -j 2``, then
the other four corners in one call with ``--corner
ss_hot,ss_hot_lowres,ss_cold,ff_cold``). Each corner is at its own supply
and temperature. The transistor S11 is that of the same whole-circuit run at
4 GHz.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21 (dB)
     - Transistor S21 (dB)
     - s21_error_db
     - Largest error over the five temperatures (dB)
     - Model S11 (dB)
     - Transistor S11 (dB)
   * - tt
     - 13.686
     - 13.680
     - 0.005
     - 0.006
     - -11.30
     - -11.29
   * - ss_hot
     - 10.949
     - 10.960
     - 0.011
     - 0.011
     - -8.33
     - -8.34
   * - ss_hot_lowres
     - 10.710
     - 10.720
     - 0.009
     - 0.009
     - -9.33
     - -9.34
   * - ss_cold
     - 12.666
     - 12.668
     - 0.002
     - 0.011
     - -10.17
     - -10.17
   * - ff_cold
     - 14.656
     - 14.644
     - 0.012
     - 0.012
     - -11.96
     - -11.95

Before the change the same command at tt gave 13.407 dB against 13.680 dB
(0.273 dB). At tt and 27 C the off bypass switch reads 14.6 fF across
xlgpad and the shunt at lgm 110 uS with 22.6 fF. The fit now also counts the
16 fF wire load at lgo and the detector's load on VDD, which it left out
before. With the parameters of the tt run, setting the shunt at lgm to zero
raises the model's S21 by 0.027 dB and lowers its noise figure by 0.029 dB,
and setting the shunt at lgo to zero lowers its S21 by 0.026 dB. VDD now
moves by 0.040 of the PMOS gate's voltage and VDDO by 0.25, and holding
either supply raises the model's S21 by 0.09 dB.

At tt, 1.2 V and 27 C the model's noise figure at 4 GHz is 2.69 dB, against
2.68 dB at 4 GHz from the noise bench (``signoff sim signoff/lna.toml noise
--corner tt --samples 0``, core and detector extracted, read from its
noise.dat, whose band maximum nf_max_db is 2.70 dB). The stretch row
detector_gain_temperature is still missed, with 1.93 dB at ff_cold in the
runs above.

Under the planted fault reference_resistor_long the model bench at tt (the
same command on a patched copy with both blocks extracted, not kept)
fitted a reference current of 41.9 uA against 96.5 uA, a stack current of
2.86 mA against 5.93 mA and a model S21 of 10.38 dB against 13.69 dB,
0.011 dB from the transistors' 10.39 dB.

The networks were tried on a copy of this revision that held lna_stage2 of
the high-gain work as it stood before its merge, its four top-level
instances (xstage2, xlg2, xlp2 and xloh) and its changes to lna_bias,
lna_switch and lna_coupling, with lna_stage2 added to the model bench's
cells (not kept). The model bench at tt (same command) took the stage and
its three inductors as one network on inv, out and VDDO with the stage's own
nets free. In normal mode it reads 15.6 fF and 37 uS at inv, 54.5 fF at
out, of which 32.3 fF and 0.31 mS run to VDDO through the off buffer H, and
1.7 uS from inv to out. The transistors' S21 at 4 GHz fell from 13.680 to
13.466 dB with the stage, and the model gave 13.469 dB (s21_error_db 0.004)
with no change to the model.

Not run on this revision: ``make model-sweep``, the sign-off run,
``make compression``, the iip3 bench and ``make detector-spot`` against the
model's compression, IIP3 and read figures, and the noise bench at any
corner but tt. The model covers normal mode only.

Mode and high-gain read benches
-------------------------------

Both benches feed VDD and VDDO at the corner's supply through 1 nH and
0.3 ohm each, as the other benches do, and drive TE, PD and HG through 1 k.
HG reaches lna_switch (hgon and hgoff) in this revision but drives no stage
yet, so neither bench shows a change of mode until stage 2 and buffer H are
in place. The figures below check that both benches run and that their
figures parse. They come from this revision with the core and the detector
extracted and the rest schematic.

**Mode change.** benches/mode.sp holds HG low to 10 us, high to 30 us and
low again to 50 us, with 1 ns edges at the driver, in one transient at the
live operating point. Each supply current is averaged from 0.9 to 1 us after
each step and compared with its average over the last microsecond of the
same state (29 to 30 us, 49 to 50 us), as the sequence bench judges the
supply ramps. The bench prints the four errors in percent and the largest as
mode_error_pct, which the own row hg_mode holds at most 1% at tt.

.. list-table:: ``signoff sim signoff/lna.toml mode --corner tt --samples 0 -j 1``
   :header-rows: 1

   * - Figure
     - Value
   * - up_vdd_pct, up_vddo_pct (%)
     - 0, 0
   * - down_vdd_pct, down_vddo_pct (%)
     - 0, 0
   * - mode_error_pct (%)
     - 0
   * - VDD and VDDO current in either state (mA)
     - 6.726, 7.108

The currents agree to seven digits because hgon switches only the decode's
own gates. To show that the windows see a slow mode change, a copy of the
run's deck (not kept) added an NMOS load from VDDO to VSSO gated by hgon
through 200 k and 10 pF. That copy, run with ngspice and the run folder's
model setup, gave 3.59% on VDDO after the rising step and 1.22% after the
falling one, with hgon at 1.198 V in high-gain mode and at VSS afterwards.

**High-gain detector read.** benches/detector_hg.sp holds HG high
throughout. It takes S21 at 4 GHz with TE low, then raises TE and runs the
detector testbench's transient (tone off to 150 ns, detector output
averaged over 100 to 150 ns and 300 to 350 ns). benches/detector_hg_post.py
runs the detector testbench's read unchanged through the committed
conversion curve and adds the output power that it read and the distance of
that power from the curve's lowest and top rows. A refused read therefore
removes only this bench's figures. The own row hg_detector holds
gain_error_db within 1.5 dB at tt.

The curve covers -28.57 to -5.05 dBm of output. For a high-gain S21 at
4 GHz anywhere from 14 to 28 dB, the output must stay at least 3 dB above the
lowest row and below the top, which allows an available tone power from
-39.57 to -33.05 dBm. The bench uses -36 dBm (10.02 mV peak from 50 ohm),
the whole dBm nearest the middle of that range:

.. list-table::
   :header-rows: 1

   * - High-gain S21 at 4 GHz
     - Output at -36 dBm
     - Above the lowest row
     - Below the top row
   * - 14 dB
     - -22 dBm
     - 6.6 dB
     - 17.0 dB
   * - 28 dB
     - -8 dBm
     - 20.6 dB
     - 2.9 dB

The -30 dBm tone of the normal-mode read would leave the curve above about
25 dB of gain. Near the top row the normal chain is compressed by 0.2 dB
(-8.7 dBm of output in doc/compression_tt.txt), and buffer H's compression
there must be checked once it is in place.

.. list-table:: ``signoff sim signoff/lna.toml detector_hg --corner tt --samples 0 -j 1``
   :header-rows: 1

   * - Figure
     - Value
   * - s21_4g_db (dB)
     - 13.56
   * - gain_read_db (dB)
     - 13.43
   * - gain_error_db (dB)
     - 0.131
   * - pout_read_dbm (dBm)
     - -22.57
   * - floor_margin_db (dB)
     - 6.00
   * - top_margin_db (dB)
     - 17.52

These figures are those of the normal chain at a tone 6 dB below the
normal-mode read, because HG changes nothing yet. The run takes 144 CPU
seconds and the mode bench 25.

High-gain mode
--------------

In high-gain mode a second gain stage and a buffer of its own follow the
inverter, and the chain runs from the inverter output through C1, the
switch S_h and C2 to stage 2, then through Cbh and the series-peaking
inductor Loh to buffer H, whose source is the shared output node. Buffer N
and buffer H share the sink. The mode is chosen by bias, so no switch is in
series with the normal-mode signal. Unless a paragraph says otherwise, the
figures in this section are schematic runs of lna_stage2, lna_coupling,
lna_bias, lna_switch and lna_ind with the core and the detector extracted,
at tt.

.. list-table::
   :header-rows: 1

   * - Node
     - Normal mode (HG low)
     - High-gain mode (HG high)
   * - hgon, S_h gate (through rhigh) and buffer H gate (through rhigh)
     - VSS
     - VDD
   * - hgoff, far end of buffer N's gate resistor rbg
     - VDD
     - VSS
   * - Stage 2 mirror output in lna_bias (PMOS in series, gate on hgoff)
     - shut, input pulled to VSS
     - on
   * - Inverter mirror boost in lna_bias (PMOS in series, gate on hgoff)
     - shut
     - on
   * - Stage 2 current (``signoff sim signoff/lna.toml op``)
     - 0
     - 5.55 mA
   * - Inverter stack current (op bench)
     - 5.85 mA
     - 6.88 mA
   * - Supply power, VDD and VDDO (op bench, hg = 1)
     - 16.60 mW
     - 24.33 mW

PD high forces hgon low, so power-down holds the normal-mode bias with every
mirror off.

.. list-table::
   :header-rows: 1

   * - Part
     - Size
     - Reason
   * - C1, C2
     - 0.29 pF, 1.01 pF (cap_rfcmim)
     - with the gate and Lg2 (2.2 nH) a series resonance near 10 GHz
   * - S_h
     - 16 um, channel at VSS through rhigh
     - the switch side of C1 is what normal mode sees, and the width sets the
       noise figure at 10.6 GHz
   * - Stage 2
     - 72 um, 5.55 mA, mirror 1:36
     - 0.6 V across the 110 ohm load at tt, shunt peaked by Lp2 (1.2 nH)
   * - Feedback
     - 10 kohm behind 0.6 pF, drain to the gate inductor's input
     - kept weak, because 2 kohm cost 0.3 dB of mid-band gain for no better
       match
   * - Inverter mirror boost
     - 4 um by 1 um PMOS from pb, behind a 4 um switch on hgoff
     - about 1 mA more in the inverter in high-gain mode, at a decoupled dc
       node, so normal mode does not see it
   * - Cbh, Loh
     - 1.9 pF, 1.4 nH with 110 ohm across
     - series peaking of buffer H's gate, damped for K
   * - Buffer H
     - 96 um, bulk on VSS
     - normal-mode cost at out against high-gain gain and headroom

Gain budget at 10.6 GHz
~~~~~~~~~~~~~~~~~~~~~~~

The budget is written at ss_hot, where the gain is lowest. A scratch copy of
the sp deck driven from 2 V behind 50 ohm, with probes on every node of the
high-gain path (ngspice on the tt and ss_hot headers of the signoff run
folders, not kept), gives each stage's share at 10.6 GHz in dB:

.. list-table::
   :header-rows: 1

   * - Stage at 10.6 GHz
     - tt
     - ss_hot
   * - Inverter output over the matched source voltage
     - 7.52
     - 5.34
   * - C1 and S_h
     - -4.50
     - -8.97
   * - C2 and Lg2 (series resonance)
     - 4.78
     - 8.74
   * - Stage 2, gate to drain (gm 33.8 and 23.1 mS)
     - 6.63
     - 3.02
   * - Cbh and Loh
     - 3.66
     - 4.11
   * - Buffer H, out over its gate
     - -6.13
     - -7.73
   * - Co, pad and detector tap
     - -0.06
     - -0.03
   * - S21
     - 11.90
     - 4.48

From tt to ss_hot the high-gain chain loses 7.4 dB at 10.6 GHz: 2.2 dB at
the inverter output, 3.6 dB in the mirror-held stage 2 as its gm falls with
the reference current, and 1.6 dB in buffer H, while the passive networks
net to within 0.1 dB. In normal mode the shared chain loses 3.5 dB there
(4.19 to 0.72 dB). S21 of 9 dB at ss_hot therefore needs 16.4 dB at
10.6 GHz at tt, which is the design target. The first cut reaches 11.9 dB. The inverter output at 10.6 GHz is set by the input
network above the Lg resonance, and buffer H loses 6.1 dB because it is half
the width of buffer N (see "Normal-mode cost").

Results at tt
~~~~~~~~~~~~~

Run: ``signoff sim signoff/lna.toml sp_hg noise_hg op --corner tt --samples
0 -j 2 --at hg=1`` for the figures at tt, and ``signoff sim signoff/lna.toml
sp_hg ground --corner ss_hot,ss_hot_lowres,ss_cold,ff_cold --samples 0 -j 2``
with ``signoff sim signoff/lna.toml ground --corner tt --samples 0 -j 2`` for
the stability rows. The rows set hg = 1 with ``at``, and the stability rows
hold at every corner. The first cut's figures are those of attempt 3 under
"Attempts".

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Status
   * - hg_s21_typical, S21 over 3.1 to 10.6 GHz, tt
     - at least 12 dB
     - 12.18 dB
     - met
   * - hg_ripple, tt
     - at most 6 dB
     - 3.97 dB
     - met
   * - hg_nf, 290 K, tt
     - at most 5 dB
     - 4.86 dB
     - met
   * - hg_s11, tt
     - at most -7 dB
     - -5.50 dB
     - missed
   * - hg_power, VDD and VDDO, tt
     - at most 25 mW
     - 24.33 mW
     - met
   * - hg_k, 150 pH in each ground bond
     - at least 1
     - 1.19 (ff_cold)
     - met
   * - hg_delta, 150 pH in each ground bond
     - at most 1
     - 0.9928 (ss_cold)
     - met
   * - hg_k_ideal_ground
     - at least 1
     - 1.78 (ff_cold)
     - met
   * - hg_delta_ideal_ground
     - at most 1
     - 0.9928 (ss_cold)
     - met

.. list-table:: High-gain mode at tt, by frequency
   :header-rows: 1

   * - Frequency (GHz)
     - S21 (dB)
     - S11 (dB)
     - Noise figure (dB)
   * - 3.1
     - 14.21
     - -7.94
     - 3.18
   * - 5
     - 12.34
     - -6.47
     - 3.65
   * - 6
     - 12.22
     - -5.87
     - 3.90
   * - 7
     - 12.89
     - -5.53
     - 4.07
   * - 8
     - 14.31
     - -5.66
     - 4.14
   * - 9
     - 15.84
     - -6.74
     - 4.18
   * - 10
     - 15.81
     - -8.47
     - 4.43
   * - 10.6
     - 14.46
     - -8.26
     - 4.86

S21 peaks at 16.1 dB near 9.5 GHz and falls to 4.3 dB at 12.5 GHz. Its
lowest point, near 5.7 GHz, and the worst S11, near 7.3 GHz, both come from
the load on the inverter output, where buffer N's gate network takes most of
the current in this mode (see "Match and noise, further attempts"). The
noise figure is worst at 10.6 GHz, above the Lg resonance. At the other
corners the high-gain S21 over the band is 6.49 dB (ss_hot), 6.33 dB
(ss_hot_lowres), 10.68 dB (ss_cold) and 14.32 dB (ff_cold), from the
stability run. In the first cut the sink left saturation in high-gain mode at
ss_hot_lowres (sink margin of -2 mV, op bench with hg = 1), because buffer
H's smaller width and its body effect hold out 0.11 V below its normal-mode
voltage. That run was not repeated for this revision.

Stability
~~~~~~~~~

Undamped, Loh and buffer H's input made the follower's negative input
resistance visible at the output: with 150 pH in each ground bond, K was
-52 at 12.6 GHz with \|delta\| above 1 and S22 above 0 dB (scratch sweep, tt).
110 ohm across Loh raised K to 1.40, and the damped circuit meets every
stability row. Stage 2's source is on VSSO with buffer H's sink. With the
source on VSS, K was -0.13 undamped, so the damping, not the ground, is the
fix.

Normal-mode cost
~~~~~~~~~~~~~~~~

The high-gain parts cost normal-mode S21 0.32 dB at ss_hot_lowres (9.55 to
9.23 dB, ``signoff sim signoff/lna.toml sp op --corner ss_hot_lowres
--samples 0 -j 2``) and 0.24 dB at tt (12.69 to 12.45 dB). That is more than
the 0.19 dB left of the 0.3 dB that the whole change may cost. The other
normal-mode rows hold: S11 -7.67 dB at ss_hot (from -7.96 dB, ``signoff sim
signoff/lna.toml sp --corner ss_hot --samples 0``), -8.46 dB at
ss_hot_lowres and -9.97 dB at tt, noise figure 2.75 dB at tt, K 4.65, power 16.60 mW (startup bench) and model_s21
0.196 dB (``signoff sim signoff/lna.toml model --corner tt --samples 0``).
The model holds HG low but does not yet carry the off high-gain parts at inv
and out, which is most of its error.

Scratch sweeps at ss_hot_lowres (the sp deck with the sizes as parameters,
not kept) split the cost. Each figure is the loss against the circuit with
both parts reduced to a stub, 9.53 dB in these runs.

.. list-table::
   :header-rows: 1

   * - Part in place, the other reduced to a stub
     - Normal-mode S21 lost at ss_hot_lowres (dB)
   * - S_h 12 um, C1 0.29 pF
     - 0.185
   * - S_h 6 um, C1 0.15 pF
     - 0.115
   * - Buffer H 188 um
     - 0.18
   * - Buffer H 96 um
     - 0.08
   * - Buffer H 60 um
     - 0.044

Every femtofarad at inv costs about 0.0125 dB at 5 GHz (hand estimate from
the node's 500 fF, which the sweeps bear out), because the node's
capacitance dominates its admittance there. The switch side of C1 holds
about 10 fF that does not scale with the switch (C1's bottom plate, the
bias resistor and the wire), so a switch small enough for the budget leaves
stage 2 without drive. Buffer H's source junction and gate overlap load
out, and its gate overlap reaches stage 2's load resistor through Cbh.
With S_h 6 um and C1 0.15 pF, high-gain S21 fell to 6.7 dB and the noise
figure rose to 7.4 dB, and buffer H at 60 um held out at 0.36 V in
high-gain mode at tt, 0.07 V below this revision (scratch sweeps). No
sizing of this topology that was tried gave a useful high-gain path within
the budget.

Attempts
~~~~~~~~

Before the three attempts, scratch sweeps compared stage 2's load (a
resistor shunt peaked by Lp2, and an inductor alone, which gave 4 dB at
3.1 GHz and 18 dB at 10.6 GHz), the gate resonance, the feedback, the
series peaking of buffer H's gate and its damping, and stage 2's source on
VSS or VSSO.

.. list-table::
   :header-rows: 1

   * - Attempt
     - High-gain S21, ripple, S11, NF (tt)
     - Normal-mode S21 at ss_hot_lowres
     - Run
   * - 1. Buffer H 188 um, S_h 12 um
     - 10.98 dB, 3.56 dB, -4.28 dB, NF not run (5.6 to 5.8 dB in scratch sweeps)
     - 9.13 dB (0.42 dB lost)
     - ``signoff sim signoff/lna.toml sp_hg --corner tt`` and ``... sp op --corner ss_hot_lowres``
   * - 2. Buffer H 96 um, switch channel held at hgoff, which reverse-biases its junctions in normal mode
     - 10.6 dB over 16 points (scratch sweep)
     - 9.28 dB (scratch sweep), 0.01 dB better than at VSS, not kept
     - scratch sweep
   * - 3. Buffer H 96 um, channel at VSS (the first cut)
     - 11.15 dB, 3.87 dB, -3.72 dB, 5.54 dB
     - 9.23 dB (0.32 dB lost)
     - ``signoff sim signoff/lna.toml sp_hg noise_hg op sp noise --corner tt`` and ``... sp op --corner ss_hot_lowres``

The first cut left hg_s21_typical, hg_nf and hg_s11 open with the figures
of attempt 3. The normal-mode budget, the inverter's loading in high-gain
mode and the input network above 8.4 GHz decided them.

Match and noise, further attempts
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before these attempts the revision gave S11 of -5.30 dB, S21 of 10.78 dB
and a noise figure of 5.04 dB in high-gain mode at tt (``signoff sim
signoff/lna.toml sp_hg noise_hg --corner tt --samples 0 -j 2``, core and
detector extracted, the rest schematic). S11 was worst from 5 to 8 GHz
(-5.32 dB at 7 GHz), S21 lowest near 6 GHz and the noise figure highest at
10.6 GHz. Normal-mode S21 at ss_hot_lowres was 9.27 dB and S11 at ss_hot
-7.65 dB (the sp commands below, on the previous revision).

The studies use the sp_hg netlist of that run with the sizes as parameters,
driven from 50 ohm as in the noise bench and run with ngspice directly (not
kept). S11 is read from v(RFIN), S21 from v(RFOUT) into 50 ohm, and the
noise figure as in the noise bench. The deck gives the figures above to
0.01 dB. With HG low it gives normal-mode S21 over 3.1 to 5 GHz at tt
(12.52 dB before).

Current probes in series with C1 and with Cb split the load on the inverter
output in high-gain mode (study deck, tt):

.. list-table::
   :header-rows: 1

   * - Frequency (GHz)
     - Through C1, stage 2's input chain (mS)
     - Through Cb, buffer N's gate network (mS)
   * - 5
     - 1.67 + j3.89
     - 5.88 + j10.68
   * - 7
     - 3.93 + j5.44
     - 15.28 + j7.55
   * - 8
     - 5.79 + j5.57
     - 16.34 + j1.33
   * - 10.6
     - 9.73 + j1.51
     - 3.34 - j1.35

Buffer N's gate network takes most of the current from 5 to 9 GHz. The off
follower's gate capacitance to out, which swings in antiphase with inv in
this mode, is multiplied by the gain of the high-gain chain, and with Lo it
comes close to a series resonance near 8 GHz that Rlo turns into a
conductance. With Cb left out of the study deck, S11 reached -8.75 dB, S21
13.97 dB and the noise figure 4.31 dB, so this network alone would close all
three rows. With C1 left out instead, the conductance through Cb fell to
7.0 mS at 7 GHz, because out no longer swings. Moving the follower's gate
from 0 to 0.7 V in high-gain mode changed S11 by less than 0.05 dB, so the
capacitance is not a matter of bias.

Any size behind S_h that lifts S21 also raises the output swing and the
current through buffer N's network, so S11 falls as S21 rises. Changes from
the revision, one at a time (study deck, tt):

.. list-table::
   :header-rows: 1

   * - Change
     - S11, worst (dB)
     - S21, lowest (dB)
     - Noise figure, worst (dB)
   * - none
     - -5.30
     - 10.78
     - 5.04
   * - C2 0.73 to 1.35 pF
     - -5.09
     - 11.30
     - 4.99
   * - Lg2 2.2 to 1.6 nH
     - -5.65
     - 10.01
     - 5.28
   * - Lg2 2.2 to 3 nH
     - -4.54
     - 11.68
     - 4.98
   * - Feedback 2 to 10 kohm
     - -5.37
     - 11.11
     - 4.97
   * - Lp2 1 to 1.5 nH
     - -5.06
     - 11.31
     - 5.01
   * - Load 110 ohm to about 140 ohm
     - -5.35
     - 10.99
     - 5.05
   * - S_h 12 to 20 um
     - -5.22
     - 10.94
     - 4.58
   * - Rlo 100 to about 80 ohm
     - -5.59
     - 11.02
     - 5.06
   * - Lo shorted (ideal, no device)
     - -6.89
     - 12.03
     - 4.94

The larger load takes stage 2 to 0.47 V of drain voltage at tt and was not
pursued. Rlo and Lo are normal-mode parts. The parts at the edge of the
high-gain path trade against normal mode, and their shares were taken on a
base with C2 at 1.35 pF, 10 kohm of feedback and Lp2 at 1.2 nH (study deck,
tt):

.. list-table::
   :header-rows: 1

   * - Change
     - S11 (dB)
     - S21 (dB)
     - Noise figure (dB)
     - Normal-mode S21 (dB)
   * - Lg bypass 80 to 60 um
     - -0.28
     - +0.07
     - +0.25
     - +0.018
   * - Lg bypass 80 to 40 um
     - -0.61
     - +0.16
     - +0.64
     - +0.035
   * - S_h 12 to 16 um
     - +0.10
     - +0.11
     - -0.29
     - -0.011
   * - S_h 12 to 20 um, with the bypass at 40 um
     - +0.10
     - +0.15
     - -0.49
     - -0.037
   * - Inverter mirror boost, 4 um
     - -0.06
     - +0.31
     - -0.05
     - 0 (1.15 mW more in high-gain mode)
   * - 5 um NMOS across Lo, on in high-gain mode, S_h 16 um
     - -0.65
     - +0.47
     - +0.04
     - -0.049

A switch across Lo, its gate on hgon through rhigh, acts in high-gain mode
as damping at 5 um and as a short at 20 um and more. Off, its junctions load
loi and bg, and normal-mode S21 at tt fell by 0.049 dB at 5 um, 0.120 dB at
20 um and 0.216 dB at 40 um.

.. list-table::
   :header-rows: 1

   * - Attempt
     - High-gain S11, S21, NF (tt)
     - Normal mode
     - Run
   * - 1. Behind S_h: C2 1.01 pF, feedback 10 kohm, Lp2 1.2 nH, with the inverter mirror boost (24.33 mW)
     - -5.27 dB, 12.01 dB, 4.89 dB
     - unchanged, since every part is behind the off S_h or the shut mirror
     - study deck
   * - 2. Attempt 1 with S_h 16 um and the Lg bypass 60 um (kept)
     - -5.50 dB, 12.18 dB, 4.86 dB, ripple 3.97 dB, 24.33 mW
     - S21 9.28 dB at ss_hot_lowres, S11 -7.78 dB at ss_hot
     - ``signoff sim signoff/lna.toml sp_hg noise_hg op --corner tt --samples 0 -j 2 --at hg=1`` and ``signoff sim signoff/lna.toml sp --corner CORNER --samples 0 -j 2``
   * - 3. A switch across Lo with C2 1.35 pF, feedback 10 kohm, Lp2 1.2 nH and S_h 16 um (no boost), 5 um with the bypass at 80 um, and 10 um with the bypass at 60 um
     - -5.68 dB, 12.49 dB, 4.68 dB (5 um), -6.23 dB, 12.75 dB, 4.91 dB (10 um)
     - S21 at tt 0.049 dB lower at 5 um with either bypass (10 um not run), not kept
     - study deck

Attempt 1 meets S21 by 0.01 dB and leaves S11 where it was. Attempt 2 takes
the bypass's normal-mode gain and spends it on the wider S_h, which holds the
noise figure while the partial short of xlgpad improves the match. In
normal mode S21 at ss_hot_lowres reads 9.28 dB against 9.27 dB, and S11 at
ss_hot improves by about 0.13 dB.
Attempt 3 moves S11 furthest, but it costs normal-mode S21 that nothing else
in the high-gain path gives back, and no width reaches -7 dB. Attempt 2 is
kept, and its figures are those of "Results at tt". Its stage 2 sits at
0.57 V of drain voltage at tt (study deck), and the inverter margin is
216 mV at tt in high-gain mode (op bench).

hg_s11 stays open at -5.50 dB, worst near 7.3 GHz. Closing it needs buffer
N's gate network out of the high-gain path, or its capacitance to out
bootstrapped, without the normal-mode cost that every switch at loi or bg
brings.

Not run: the high-gain noise figure and the op bench with hg = 1 at any
corner but tt, the mode bench with the new mirror branch (hg_mode), the
detector_hg bench, the model bench with the narrower bypass, and the noise,
startup and op benches in normal mode. The ground and sp_hg benches ran at
all five corners, and sp at ss_hot and ss_hot_lowres.

First cut as signed off
~~~~~~~~~~~~~~~~~~~~~~~

``signoff run signoff/lna.toml`` on the merged circuit (input network on the
pad, stage 2 after the further attempts, core and detector extracted, rest
schematic) ends in SIGNOFF OPEN. Every locked row and every normal-mode own
row is met, the three planted circuit faults are caught, and two figures
stand in signoff/pending:

- hg_s11, -5.50 dB near 7 GHz at tt against -7 dB, after the three attempts
  above. Without Cb (a diagnostic copy) the mode reached -8.75 dB, so the
  next lever is the idle buffer N's gate network in high-gain mode, which
  must be opened without a switch in the normal-mode path.
- hg_normal_cost, normal-mode S21 of 9.28 dB at ss_hot_lowres against
  9.36 dB (9.66 dB before the high-gain work, less 0.3 dB). The two domains
  took 0.11 dB, the off input chain of stage 2 at inv about 0.18 dB and the
  off buffer H at out about 0.08 dB, and the input network on the pad gave
  0.04 dB back.

The other high-gain rows are met at tt (S21 12.18 dB, ripple 3.97 dB, noise
figure 4.86 dB, power 24.33 mW, mode change 0.17%, detector read 0.41 dB),
and K stays above 1 at every corner (1.19 at ff_cold with 150 pH in each
ground bond, 1.78 with ideal grounds). The high-gain parts lowered
core_gain to 9.05 dB at ss_hot_lowres (9.45 dB before, limit 8.7 dB) and
the normal-mode ground requirement from 430 to 410 pH in each bond
(``make ground``, doc/ground.txt). Not yet held by a row, and so not yet
run at every corner: the sink's and the inverter's headroom in high-gain
mode at the slow hot corners, where the first sizing left the sink 2 mV
out of saturation, and the high-gain rows other than stability.

Feedback branch beside Rf
~~~~~~~~~~~~~~~~~~~~~~~~~

A resistor switched in parallel with Rf in high-gain mode was tried as the
input-side lever for hg_s11, since buffer N's gate network cannot be
switched. The branch runs from in through a cap_rfcmim, a small NMOS switch
and a second cap_rfcmim to an rppd at inv. Both switch terminals are held at
VSS through rhigh and its gate is driven from hgon through rhigh, as S_h is.
The two capacitors block DC, because a DC path beside Rf would shrink the
level shift in proportion, and the inverter margin with hg = 1 stayed at
216 mV at tt and 113 mV at ss_hot_lowres in every attempt (op bench). The
rppd sits at inv so that the off switch's junctions, the bottom plate and the
bias resistors reach inv only through it.

The figures below come from ``signoff sim signoff/lna.toml BENCH --corner
CORNER --samples 0``, with ``--at hg=1`` for sp_hg and noise_hg, with the
core and the detector extracted and the rest schematic. Normal-mode S21 and
S11 are over 3.1 to 5 GHz, high-gain figures over 3.1 to 10.6 GHz.

.. list-table::
   :header-rows: 1

   * - Circuit
     - High-gain S11, tt / ss_hot / ff_cold (dB)
     - High-gain S21, tt / ss_hot / ff_cold (dB)
     - High-gain NF, tt (dB)
     - Normal-mode S21, tt / ss_hot / ss_hot_lowres (dB)
     - Normal-mode S11, tt / ss_hot (dB)
   * - Without the branch
     - -5.50 / -4.95 / -4.86
     - 12.18 / 6.49 / 14.32
     - 4.86
     - 12.53 / 9.44 / 9.28
     - -11.13 / -7.78
   * - 1. 2.8 kohm (rppd 1 um by 10.5 um), switch 4 um, both capacitors 0.29 pF (14 um)
     - -5.50 / -4.99 / -4.88
     - 11.91 / 6.48 / 14.05
     - 4.96
     - 12.36 / 9.27 / 9.07
     - -10.74 / -7.51
   * - 2. 1 kohm (rppd 2 um by 7.42 um), switch 8 um, capacitors as in 1
     - -5.81 / -5.41 / -4.53
     - 11.56 / 6.52 / 13.60
     - 5.00
     - 12.21 / 9.09 / 8.92
     - -10.72 / -7.40
   * - 3. 1 kohm (rppd 1 um by 3.58 um) in series with a 4 nH lna_ind, switch 8 um, capacitors as in 1
     - -5.83 / -5.37 / -4.55
     - 11.65 / 6.55 / 13.72
     - 5.00
     - 12.18 / 9.07 / 8.89
     - -10.64 / -7.36

No attempt comes near -7 dB, and each costs high-gain S21 at tt and
ff_cold and normal-mode S21 at ss_hot_lowres. Attempts 2 and 3 take
normal-mode S21 at ss_hot_lowres below the specification's 9 dB. The
inductor of attempt 3 was meant to turn the branch's admittance towards a
pure susceptance mid-band, and it moved S11 by only 0.02 dB against
attempt 2. None of the three is kept.

The reason is the phase of the inverter's gain in high-gain mode. From 5 to
8 GHz at tt, the gain A = v(inv)/v(in) is 2.9 to 4.6 at 111 to 120 degrees,
60 to 70 degrees behind a plain inversion, because buffer N's network loads
inv. A branch of admittance Y beside Rf adds Y (1 - A) at in, and for a
resistor that lies near -50 degrees, mostly conductance. At 7 GHz and tt the
input admittance is 17.7 mS plus 23.9 mS of capacitive susceptance, so the
input already has about the conductance a match needs and lacks only the
cancelling susceptance. At ff_cold the worst S11 lies near 9 GHz, next to
the Lg resonance, where the input is 13.8 + j4.7 ohm and 1 - A is at -108
degrees, so any resistor beside Rf makes it worse. A passive branch whose
admittance grows with frequency is capacitive and adds susceptance of the
wrong sign. Ideal elements in a copy of the sp_hg deck (ngspice on the
signoff run folders, not kept) bound what any resistor can do. The copy has
a resistor and 2 pF between in and inv and no switch:

.. list-table::
   :header-rows: 1

   * - Ideal resistor beside Rf
     - tt
     - ss_hot
     - ss_hot_lowres
     - ss_cold
     - ff_cold
   * - none
     - -5.50
     - -4.95
     - -5.69
     - -5.26
     - -4.86
   * - 4 kohm
     - -5.71 (-0.12)
     - -5.23 (+0.01)
     - -5.98 (-0.13)
     - -5.52 (-0.11)
     - -4.72 (-0.12)
   * - 2 kohm
     - -5.89 (-0.24)
     - -5.50 (+0.02)
     - -6.27 (-0.26)
     - -5.78 (-0.24)
     - -4.53 (-0.25)
   * - 1 kohm
     - -6.15 (-0.52)
     - -6.04 (+0.04)
     - -6.82 (-0.55)
     - -6.26 (-0.50)
     - -4.10 (-0.54)
   * - 700 ohm
     - -6.23 (-0.78)
     - -6.48 (0.00)
     - -7.27 (-0.82)
     - -6.61 (-0.75)
     - -3.72 (-0.82)

Each entry is the high-gain S11 in dB and, in parentheses, the change of
high-gain S21 in dB. A grid of series R, L and C in the same copy (150 ohm
to 1.2 kohm, 0 to 4 nH, 0.4 and 2 pF, tt) gave no better S11 than -6.48 dB,
for 0.57 dB of S21.

Off in normal mode, the branch costs about the same at any switch width from
2 to 8 um, because the fixed parts of each node (the bottom plate, the bias
rhigh and 5 fF of wire) outweigh the switch's junctions. The in side and the
inv side of attempt 1 were taken apart in the same copy:

.. list-table::
   :header-rows: 1

   * - Part in place, off
     - Normal-mode S21, ss_hot_lowres (dB)
     - Normal-mode S21, ss_hot (dB)
     - Normal-mode S11, ss_hot (dB)
   * - Switch, its bias and the capacitor at in
     - -0.04
     - -0.04 to -0.05
     - +0.14 to +0.17
   * - Switch, its bias, the capacitor and the rppd at inv
     - -0.15
     - -0.12
     - +0.15
   * - Whole branch
     - -0.19 to -0.21
     - -0.17 to -0.18
     - +0.27

The off branch also joins in and inv by 14 uS in the model's block runs,
an element the model's equations lack, so the model bench gave no value
with attempt 1 (``signoff sim signoff/lna.toml model --corner tt --samples 0``).

With Cb left out of the same copy as a diagnostic, the high-gain S11 is
-8.41 dB at tt, -8.67 dB at ss_hot, -9.58 dB at ss_hot_lowres, -9.65 dB at
ss_cold and -6.50 dB at ff_cold, the last at 10.6 GHz. The mid-band miss
therefore belongs to buffer N's network at inv, and the miss at ff_cold also
needs the input network above the Lg resonance. hg_s11 stays open at
-5.50 dB at tt.

High-gain mode at every corner
------------------------------

This section takes the high-gain mode from the typical corner to the five
sign-off corners. Unless a paragraph says otherwise, each figure is from
``signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`` with
``--at hg=1`` for the high-gain benches, on the core and the detector
extracted and every other block schematic. The rows are in
signoff/lna.toml: hg_s21 (at least 9 dB at every corner), hg_s21_mismatch
(30 samples at tt, at least 12 dB), hg_step, hg_ripple, hg_s11 and hg_mode
at every corner, hg_nf_corners (at most 6 dB), the three headroom rows and
the stability rows with 250 pH in each ground bond beside those with
150 pH.

Circuit changes
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Change
     - Reason
     - Run and figure
   * - Stage 2's mirror output (18 um by 1 um) shut at its gate: a
       transmission gate passes pb in high-gain mode and a 1 um pull-up holds
       the gate at VDD in normal mode; the 4 um series switch is gone
     - the series switch set stage 2's current and let it fall with slow
       devices
     - op with hg = 1: 3.87 mA at ss_hot against 3.50 mA with the series
       switch, 5.80 mA at tt
   * - Two fifths of the sink mirror (7.92 of 19.8 um) shut at its gate in
       high-gain mode, by the same kind of switch
     - buffer H, narrower than buffer N and with its bulk on VSS, holds out
       lower, and the whole sink left saturation at ss_hot_lowres
     - op with hg = 1: sink margin 106 mV at ss_hot_lowres against -4 mV
       with the whole sink on
   * - C1 from 0.29 pF to 0.43 pF (17 um square)
     - lifts the high-gain S21 at 4 GHz to normal mode's at tt (step bench)
     - step -0.002 dB at tt; K with 150 pH 1.053 at ff_cold
   * - Buffer N's gate resistor rbg from 49 to 25 kohm (rhigh 0.5 um by
       9 um)
     - with 3 pF of Cb the gate took more than 1 us to come back from
       high-gain mode at ss_cold, and the sink was briefly out of saturation
     - mode at ss_cold: 1.52% of the VDDO current 1 us after HG falls, then
       0.33%; normal-mode S21 at ss_hot_lowres 9.272 then 9.265 dB, S11 at
       ss_hot -7.764 then -7.771 dB (sp)

The step bench runs the S-parameters once with HG low and once with HG
high in one deck, its source altered between the two, and reads the
difference at 4 GHz. The op bench reads stage 2's current and drain margin
from probe copies of xmn2 and of the reference at labelled nets, as it does
for the inverter and the sink. The mode bench judges each supply's current
1 us after each step against the operating point of the mode entered.

Figures at every corner
~~~~~~~~~~~~~~~~~~~~~~~

Runs: ``signoff sim signoff/lna.toml sp_hg noise_hg op --corner
tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --samples 0 --at hg=1 -j 4``;
``signoff sim signoff/lna.toml step sp op mode --corner
tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --samples 0 -j 4``;
``signoff sim signoff/lna.toml ground --corner
tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --samples 0 --at hg=1 --at
lbond=150p,250p -j 4``. High-gain figures are over 3.1 to 10.6 GHz.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - tt
     - ss_hot
     - ss_hot_lowres
     - ss_cold
     - ff_cold
   * - S21, lowest, dB (at least 9; 12 at tt)
     - 12.59
     - 5.67
     - 6.58
     - 9.50
     - 14.94
   * - Ripple, dB (at most 6)
     - 3.39
     - 4.71
     - 2.54
     - 4.07
     - 5.00
   * - S11, highest, dB (at most -7)
     - -5.22
     - -4.82
     - -5.49
     - -5.11
     - -4.42
   * - Noise figure, highest, dB (at most 6; 5 at tt)
     - 4.74
     - 7.28
     - 7.17
     - 4.80
     - 3.36
   * - Step at 4 GHz, high-gain less normal-mode S21, dB (at least 0)
     - -0.002
     - -1.66
     - -2.46
     - -0.15
     - +1.02
   * - Inverter NMOS margin, mV (at least 100)
     - 216
     - 134
     - 113
     - 121
     - 393
   * - Sink margin, mV (at least 100)
     - 220
     - 121
     - 106
     - 156
     - 361
   * - Stage 2 drain margin, mV (at least 100)
     - 265
     - 348
     - 383
     - 370
     - 292
   * - Stage 2 current, mA
     - 5.80
     - 3.87
     - 4.17
     - 3.94
     - 7.08
   * - Supply power, mW (at most 25 at tt)
     - 21.50
     - 12.37
     - 13.19
     - 12.55
     - 29.71
   * - K, ideal grounds (at least 1)
     - 2.10
     - 3.90
     - 4.27
     - 2.70
     - 1.40
   * - K, 150 pH in each ground bond (at least 1)
     - 1.229
     - 1.782
     - 2.065
     - 1.377
     - 1.053
   * - K, 250 pH in each ground bond (at least 1)
     - 0.977
     - 1.269
     - 1.472
     - 1.046
     - 0.872
   * - \|delta\|, 250 pH in each ground bond (at most 1)
     - 0.9921
     - 0.9903
     - 0.9870
     - 0.9926
     - 0.9922
   * - Supply current error 1 us after HG steps, % (at most 1)
     - 0.014
     - 0.033
     - 0.00004
     - 0.33
     - 0.0018

Normal-mode S21 in the same runs is 12.52, 9.44, 9.27, 11.26 and 13.71 dB,
and normal-mode S11 -11.10, -7.77, -8.78, -9.56 and -11.93 dB, in the
order of the table. ``signoff run signoff/lna.toml`` on the same circuit
gave the same figures, and 12.42 dB for hg_s21_mismatch over 30 samples at
tt.

Met: hg_s21_typical, hg_ripple, hg_nf, hg_power, the three headroom rows,
hg_mode, hg_k and hg_delta (150 pH), hg_delta_250, the ideal-ground rows and
hg_s21_mismatch. Missed, in signoff/pending with these figures: hg_s21 at
ss_hot and ss_hot_lowres, hg_step at every corner but ff_cold (tt by
0.002 dB), hg_nf_corners at ss_hot and ss_hot_lowres, hg_k_250 at tt and
ff_cold, hg_s11 at every corner, and hg_normal_cost.

Output stage and stage 2's current (hg_s21, hg_nf_corners)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gain budget at 10.6 GHz (above) loses 7.4 dB from tt to ss_hot, most
of it in C1 and S_h (4.5 dB), in stage 2's gm and in buffer H. The levers
were taken in the order of the design review (G3, G6, J8). The attempts
below were run as copies of the circuit in scratch worktrees of the
repository, each a single bench at the corners named. Attempts 1 to 3 were
run before the machine was shut down during this work, and their scratch
record was lost; they give only the figures that survived in the notes of
that work, and a dash where none did.

.. list-table::
   :header-rows: 1

   * - Attempt
     - High-gain S21 (dB)
     - Other figures
     - Outcome
   * - 1. Stage 2 drives RFOUT itself through its own DC block from a
       choke, buffer H removed, sink shut in this mode, 144 um
     - 8.77 at tt, 3.68 at ss_hot, 4.19 at ss_hot_lowres
     - -
     - not kept: below the first cut at every corner
   * - 2. The same direct drive at 72 um
     - 0.7 at 10.6 GHz and ss_hot
     - -
     - not kept
   * - 3. Stage 2's current raised by an ideal +57 uA reference of its own
     - +0.6 to +0.9 dB at ss_hot
     - stage 2 reached 4.81 mA at ss_hot, capped by the drop across its
       load at 1.08 V
     - not kept: the load, not the reference, caps the current
   * - 4. Stage 2's mirror output 24 um (from 18 um), this revision
       otherwise
     - 5.95 at ss_hot, 6.89 at ss_hot_lowres
     - stage 2 4.69 mA at ss_hot, drain margin 229 mV; NF 7.25 and 7.13 dB
     - not kept: +0.29 dB for 0.8 mA
   * - 5. The whole sink on in high-gain mode, this revision otherwise
     - 7.06 at ss_hot, 7.56 at ss_hot_lowres
     - sink margin 13 mV at ss_hot and -4 mV at ss_hot_lowres; NF 7.36 and
       7.24 dB
     - not kept: fails hg_output_headroom
   * - 6. S_h 32 um (from 16 um), this revision otherwise
     - 7.74 at ss_hot, 7.04 at ss_hot_lowres
     - NF 6.54 and 6.46 dB; normal-mode S21 at ss_hot_lowres 9.17 dB
       (-0.09 dB), S11 -8.67 dB
     - not kept: a third of normal mode's remaining 0.27 dB above
       9 dB at ss_hot_lowres, which the drawn stage 2's wires at inv
       still need (design review, J11), for a row that stays missed

The runs of attempts 4 to 6: ``signoff sim signoff/lna.toml sp_hg noise_hg
op --corner ss_hot,ss_hot_lowres --samples 0 --at hg=1 -j 2`` and
``signoff sim signoff/lna.toml sp --corner ss_hot_lowres --samples 0`` in
each copy. For the sink's headroom, buffer H was also tried in its own
isolated well (normal-mode S21 cost 0.14 dB more), at 144 um with the sink
cut by 23%, and the sink cut by 23% alone (their figures were in the lost
record); the cut by two fifths was kept as the one that holds 100 mV at
ss_hot_lowres with no part added at out. Raising
the inverter's current at ss_hot was not tried again: the review found it
leaves the NMOS 19 mV of margin and loses gain.

The sink cut costs the high-gain S21 1.4 dB at ss_hot (attempt 5), and
S_h's channel resistance at 105 C with slow devices is the largest single
loss (attempt 6). Neither closes the 9 dB row, and together they would take
the normal-mode margin at ss_hot_lowres and the output headroom. The noise
figure at 10.6 GHz follows the same losses before stage 2. hg_s21 and
hg_nf_corners stay in signoff/pending with this revision's figures.

The step at 4 GHz (hg_step)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With stage 2's mirror shut at its gate, C1 was swept. The runs for 0.6 and
1 pF are copies with only C1 changed: ``signoff sim signoff/lna.toml step
--corner tt,ss_hot,ss_hot_lowres --samples 0`` and ``signoff sim
signoff/lna.toml ground --corner ff_cold,tt --samples 0 --at hg=1 --at
lbond=150p``.

.. list-table::
   :header-rows: 1

   * - C1
     - Step at 4 GHz, tt / ss_hot / ss_hot_lowres (dB)
     - K with 150 pH in each ground bond, tt / ff_cold
     - Outcome
   * - 0.29 pF (the first cut, series switch in stage 2's mirror)
     - -0.4 at tt (13.1 against 13.5 dB, design review, G1)
     - 1.19 at ff_cold
     - replaced
   * - 0.43 pF
     - -0.002 / -1.66 / -2.46
     - 1.229 / 1.053
     - kept
   * - 0.6 pF
     - +0.62 / -1.14 / -1.86
     - 1.126 / 0.955
     - not kept: hg_k at ff_cold
   * - 1 pF
     - +1.33 / -0.55 / -1.16
     - 1.021 / 0.857
     - not kept: hg_k at ff_cold

A larger C1 raises the high-gain peak near 10 GHz with the gain at 4 GHz,
and that peak is what K with ground inductance at ff_cold cannot carry. At
the slow corners the step also carries the losses of the previous
subsection at 4 GHz; attempts 4 to 6 were not run on the step bench.
hg_step stays in signoff/pending.

Stability with 250 pH in each ground bond (hg_k_250)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before this revision's changes the ground bench with HG high gave K of 0.54
at ff_cold and 0.98 at tt with 250 pH in each ground bond (design review,
J4). This revision gives 0.872 at ff_cold and 0.977 at tt, and \|delta\|
stays below 1 at every corner, so hg_delta_250 is met. The levers of the
design review were tried on copies, each with only the part named changed,
by ``signoff sim signoff/lna.toml ground --corner tt,ff_cold --samples 0
--at hg=1 --at lbond=250p``:

.. list-table::
   :header-rows: 1

   * - Attempt
     - K at tt / ff_cold, 250 pH
     - Outcome
   * - This revision
     - 0.977 / 0.872
     - kept
   * - 1. Damping across Loh 60 ohm (from 110 ohm)
     - 1.010 / 0.899
     - not kept: hg_s21_typical 11.98 dB, below 12 (sp_hg at tt)
   * - 2. Damper between VSS and VSSO at 8 pF with 20 ohm (from 4 pF with
       40 ohm)
     - 1.045 / 0.871
     - not kept: ff_cold unchanged, K with 150 pH at ff_cold 1.036 (from
       1.053), and normal mode no longer stable with 400 pH at tt and
       ss_cold (K 0.970 and 0.984; ground bench with hg = 0 and 1 and
       lbond = 150p, 250p and 400p at the five corners)
   * - 3. The same damper at 3 pF with 60 ohm
     - 0.938 / 0.871, \|delta\| 1.0007 at ff_cold
     - not kept
   * - 4. Stage 2's source on VSS rather than VSSO
     - 0.537 / 0.139
     - not kept
   * - 5. C1 at 1 pF (previous subsection)
     - 0.857 at ff_cold with 150 pH
     - not kept

Stage 2's feedback at 3 kohm, the Lg bypass off or across the whole of Lg,
no damper and a 2 kohm branch always on beside Rf were also tried in the
same way, and none lifted K at ff_cold above 1; their figures were in the
scratch record that was lost.

K is lowest at 10.1 GHz at ff_cold, inside the band, where S21 is 13.8 dB,
S12 -14.9 dB and S11 -4.7 dB with 250 pH in each ground bond (the ground
bench's Touchstone file, read with scikit-rf). The ground bonds carry the
output current's return and the input's reference together, so the
reverse transmission rises with the bond, and the high-gain peak near
10 GHz and the poor input match there leave K no margin. Above 12 GHz K is
above 1.1 at every corner. Loss above 10.6 GHz does not reach the dip.
Damping at buffer H's gate and a tighter damper move K at tt above 1, but
nothing tried moves it at ff_cold, where the dip follows the gain and the
input match at 10 GHz. hg_k_250 stays in signoff/pending; the datasheet states 150 pH in
each ground bond as the high-gain requirement. ``make ground``
(doc/ground.txt) gives the limit in both modes and for 1 to 3 nH in each
supply bond.

The input match (hg_s11)
~~~~~~~~~~~~~~~~~~~~~~~~

The feedback branch beside Rf (previous section) is the input-side lever
of the design review (G2, J1), and its three attempts stand. With this
revision's changes the high-gain S11 is -5.22 dB at tt and -4.42 dB at
ff_cold, the latter near 10.6 GHz above the Lg resonance.

Ground and supply requirement in both modes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ground`` (2 minutes 42 seconds on 8 cores, 570 runs) sweeps both
ground bonds together from 50 to 500 pH in steps of 25 pH, in both modes,
with 1, 2 and 3 nH (and 0.3 ohm) in each supply bond, at the five corners,
and records doc/ground.txt. The largest inductance in each ground bond with
K above 1 and \|delta\| below 1 from 10 MHz to 20 GHz at every corner is:

.. list-table::
   :header-rows: 1

   * - Supply bond
     - Normal mode
     - High-gain mode
   * - 1 nH
     - 400 pH (tt, ss_hot, ss_cold)
     - 150 pH (ff_cold; 225 pH at tt)
   * - 2 nH
     - 325 pH
     - 150 pH
   * - 3 nH
     - 300 pH
     - 125 pH

In normal mode the limit was 410 pH before this revision's high-gain
changes, in steps of 10 pH. The high-gain limit is set at ff_cold and tt,
where K dips near 10 GHz (above).

Runs outside CI
---------------

**Compression.** ``make compression`` sweeps one 4 GHz tone from -40 to
-2 dBm at tt on the extracted core and records doc/compression_tt.txt: a
small-signal gain of 13.75 dB and an input 1 dB compression of -16.00 dBm.

**Detector read over temperature.** ``make detector-spot`` runs the detector
bench at tt at -40 and 105 C and records doc/detector_temperature_tt.txt,
set beside the model above.

**Model sweep.** ``make model-sweep`` runs the model bench at the three
supplies at every corner (doc/model_sweep.txt), and ``make datasheet`` plots
it.

**Ground.** ``make ground`` sweeps the inductance in each ground bond, VSS
and VSSO together, in both modes and with 1, 2 and 3 nH in each supply bond,
at the five corners, and records doc/ground.txt ("Ground inductance", and
"Ground and supply requirement in both modes").

**Gate resistance.** ``make gate-resistance`` runs sp and noise at tt and
ss_hot on the schematic with and without the drawn gates' resistance
(build/gate_resistance.txt, "Gates and current density").

**Touchstone.** ``make touchstone`` writes the S-parameters of the five
corners to build/touchstone. They are not committed.

**Crossings.** ``make crossings`` runs sp, noise and op at the crossings of
the ranges that no locked corner holds (extracted core, build/crossings.txt):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Corner and overrides
     - S21 (dB)
     - S11 (dB)
     - NF (dB)
     - K
     - Inverter margin (mV)
     - Sink margin (mV)
   * - fast, 105 C, 1.08 V
     - ff_cold temp=105 vdd=1.08
     - 11.28
     - -9.197
     - 3.710
     - 3.767
     - 226
     - 161
   * - slow, -40 C, 1.32 V
     - ss_cold vdd=1.32
     - 13.39
     - -10.75
     - 2.218
     - 2.455
     - 384
     - 361
   * - typical, 27 C, 1.08 V
     - tt vdd=1.08
     - 11.74
     - -9.839
     - 3.029
     - 3.346
     - 179
     - 167
   * - typical, 27 C, 1.32 V
     - tt vdd=1.32
     - 13.74
     - -9.415
     - 2.676
     - 2.558
     - 337
     - 309

Every figure meets its limit at every crossing, the magnitude of delta
included (at most 0.9987). Slow devices at 105 C and 1.08 V with low resistors are not a
crossing here, because they are the locked corner ss_hot_lowres.

**RF device model.** ``make rfmode`` runs sp and noise at tt on the
schematic, as drawn and with rfmode=1 on xmp1, xmn1 and xmsf in a copy:

.. list-table::
   :header-rows: 1

   * - Figure
     - rfmode=0
     - rfmode=1
     - Change
   * - S21, worst in band (dB)
     - 13.73
     - 10.43
     - -3.30
   * - Noise figure, worst in band (dB)
     - 2.83
     - 4.76
     - +1.94

The RF model card adds gate resistance, a non-quasi-static channel and larger
charge dimensions. The drawn devices are plain PCells, which the extraction
simulates with the default card. Most of the card's gate resistance is its
offset rgo (22 ohm in the PMOS, 40 ohm in the NMOS), added to the device as
a whole, while the drawn gates, contacted on every finger, have 1.8 to
5.5 ohm ("Gates and current density"), which costs 0.14 dB of S21 and 0.10
to 0.14 dB of NF. The rest of the difference is the non-quasi-static channel
and the charge dimensions, which no run here separates, and every
signed-off figure carries it as a model uncertainty.

Design failures
---------------

Each figure below comes from the bench named in brackets at the corner
given, on the revision of the circuit that the paragraph describes. Up to
the drawn core every figure is from the schematic.

**First sizing mismatched the input.** With the plan's 7 mA stack in wide
devices (216 um PMOS, 158 um NMOS), S11 was -4.7 dB and S21 7.3 dB at tt (sp).
The gate-drain overlap of the sg13_lv devices is about 0.4 fF per um of
width, and times (1 + A) it put over 1 pF on the input node. Fix: narrower
devices at a higher current density, Rf chosen with them, and a lower stack
current (below).

**Lg resonance inside the band.** With 3.5 nH the series resonance of Lg with
the NMOS gate fell at 5.6 GHz (sp, tt), because the gate's Miller term is several times
its gate-source capacitance. Fix: the resonance is measured in the sp bench
as the peak of the NMOS gate boost and held by the own row lg_resonance
(at least 8 GHz). Lg was 2.77 nH, with 8.4 GHz at ff_cold, and is now
2.45 nH ("Lg resonance below 8 GHz after the reroute").

**Bias 60% above target.** The first reference resistor gave 80 uA a branch (sp operating point, tt).
Fix: rppd 2 um by 14.5 um, 49 uA at tt.

**Slow recovery from power-down at ss_cold.** One microsecond after PD
release the supply current was 16% short of its live value (startup, ss_cold). The NMOS gate is
fed through rhigh and Cc, and 50 kohm (about 70 kohm at ss_cold) with 2 pF
took 350 ns to settle, while the stack current depends steeply on that gate.
Fix: 15 kohm, 0.9% at ss_cold.

**Start-up pull-up too strong at ff_cold.** The start-up branch drew 1.09% of
a reference branch at ff_cold (startup). Fix: two 20 um pull-up devices in series,
0.54% at ff_cold.

**Detector gate too large against the tap.** The first squarer, 10 um by
1 um, with 150 fF over 150 fF in the tap, put its gate and wire at 10% of
the tap capacitance against 8% (an operating point in test mode at tt). Its gate-source capacitance is not
bootstrapped at 4 GHz, because the hold capacitor holds the source. Fix: a
5 um by 1 um squarer and replica and 200 fF over 200 fF, 5.8% at tt and 6.8%
at ff_cold (own row detector_tap). The larger tap loads RFOUT and costs
0.03 to 0.04 dB of S21 at the slow corners.

**Stack current lowered from 7 mA to 3.9 mA.** With 7 mA the inverter NMOS
left saturation at ss_hot, and widening either device to restore the margin
brought the Miller term back onto the input. Even at tt the NMOS kept only
98 mV of the 100 mV margin (op), which 1.7 um fingers mended before the
current was lowered. A search over the widths, Rf,
Lg and the stack current, scored on the worst S21 over the four corners with
S11 and the Lg resonance as bounds, settled on 3.9 mA: S21 rose from 10.1 to
10.8 dB at tt and from 7.8 to 9.0 dB at ss_hot, and the supply power fell to
11.2 mW (sp at all four corners, startup at tt). The architecture's 7 mA line is superseded by this.

**Reference current followed T squared.** The first beta multiplier's
1 um pair sat in weak inversion, where a constant-gm loop gives a current
that goes as the square of temperature: 0.61 times the typical current at
ss_cold (op). Sizing alone then left 6.34 dB at ss_cold (attempt 1 above).
Fix: a 2 um pair near strong inversion, 96 uA at tt and within 9% across the
slow corners.

**Short sink loaded the follower.** A 250 um sink at 0.13 um, tried for its
low saturation voltage, dropped the follower's gain into 50 ohm from 0.56 to
0.46 at tt through its output conductance (stages, on a copy of the blocks).
Fix: 0.6 um long and wider.

**Wider inverter lost its gain.** Widening the inverter to 200 um and
110 um, which closed both margins at once, lowered its gain at 5 GHz from
16.1 to 13.4 dB at tt through the overlap capacitance on its output
(stages). Fix: the searched widths (105 um and 66.5 um) with the other
headroom levers.

**Isolation box on the output.** The isolated follower gained 0.8 dB with
an ideal bulk, but the kit's isolbox model of its junctions takes some of it
back through the p-well capacitance on the output: 0.47 dB at ss_hot with a
first estimate of the box (36 um by 12 um), and 0.06 dB at tt and 0.17 dB at
ss_hot with the drawn box of 29.17 um by 7.65 um (sp, on copies of the
blocks with the core as schematic). The box is drawn as small as the
follower allows.

**Core wiring over the rails.** The first layout ran inv and out as Metal2
plates and bars over the VDD and VSS rails (153.4 fF of wiring), and S21 lost
0.87 dB to it at tt. Fix: Metal3 straps over the drains with one link over
the rails each (130.8 fF), 0.18 dB back at every corner (lna_core.toml,
core_gain).

**Conversion curve of the first circuit.** The detector read went on using
the curve taken on the first circuit, and erred by 0.32 dB at tt and
1.02 dB at ff_cold against S21 (whole sign-off run). The curve belongs to
the design it is read on. Fix: ``make curve`` at tt on this design, after
which the read errs by 0.16 dB at tt and 0.84 dB at ff_cold (detector bench,
extracted core).

**Lg resonance below 8 GHz after the reroute.** Moving inv and out onto
Metal3 changed the Miller load on the NMOS gate, and with Lg at 2.53 nH the
resonance fell to 7.97 GHz at ff_cold against the own row's 8 GHz (whole
sign-off run, extracted core). Fix: Lg 2.45 nH, 8.16 GHz at ff_cold, for
0.04 dB of S21 at ss_hot.

**Model S21 1.7 dB high.** The first model put the Miller term of the NMOS
gate into its capacitance and dropped the real part. The inverter gain has a
phase of about 115 degrees at 4 GHz, so cgd times (1 - A) is mostly a
conductance, which loads the Lg branch (6.2 mS against 0.3 mS). Fix: the gate
admittance is kept complex (model bench at tt with the core extracted,
13.99 dB against 12.33 dB on the transistors, then 12.61 dB).

**Model S21 0.3 dB high after that.** Composing the block admittances of the
model bench at tt into one nodal solution, in a scratch script that was not
kept, gave the transistors' S21 only once the
sink's gate was left free and the supply was given its bond wire. The sink
gate is held by nothing at RF but its mirror, so its cgd lifts it with the
output and its gm loads the follower (0.4 dB), and the PMOS and the follower
drain move VDD (0.19 dB the other way). Fix: both are terms of the model
(0.08 dB at tt, model bench, core extracted).

**Model noise figure 0.4 dB high.** Solving the input and the inverter output
as two nodes missed the channel noise that returns to the NMOS gate through
cgd. Fix: three nodes, checked against the same scratch nodal solution,
2.59 dB against 2.86 dB on the transistors (noise bench at tt, core
extracted).

**Model S21 0.1 dB high after the peaking inductor.** With Cb, loi and the
damped Lo in the model, S21 was 0.04 to 0.11 dB above the transistors at every
corner and temperature. The shunts of lna_coupling were the sums of its
admittance rows over the signal ports, VDD among them, so an element from a
node to VDD cancelled, and the 139 fF of the isolated well's junctions at out
was dropped. Fix: such elements count as shunts at their node (0.016 dB or
better at every corner, model bench, core extracted).

**Squarer slope from gms.** Taking the squarer's thermal voltage as Id over
gms and n as gms over gm made the rise 28% high against the conversion curve
(model bench at tt, core extracted), because at 90 mV of drain-source
voltage gds is most of gms. Fix: back to n as Id over gm Ut (6% low).

**S21 under 9 dB at the hot slow corners.** With headroom capping the
inverter's current density and the inverter output node setting a pole near
5 GHz, S21 stayed at 7.77 dB at ss_hot after three recorded attempts at
sizes and currents ("S21 at the slow corners"). Fix: a change of design, the
switched level-shift shunt with 46% more stack current and the damped
peaking inductor Lo, 9.66 dB at ss_hot_lowres and 9.87 dB at ss_hot (whole
sign-off run, core extracted).

**Peaking damped for the ideal ground only.** Lo at 1.5 nH with 150 ohm
across it held K at 2.3 with an ideal ground, but K fell below 1 with 90 pH
in VSS at ff_cold (ground bench, the core before its redraw). Fix: 2.1 nH
with 100 ohm,
which holds K above 1 up to 120 pH at every corner for 0.15 dB less S21 at
ss_hot_lowres.

**Drawn core over the current-density limits.** The VDD and VSS rails were
Metal1 1.8 um wide and carried the whole supply current, 18 mA with fast
devices at 105 C and 1.32 V against 1.8 mA for Metal1 of that width, and the
inv and out straps and links were up to 1.7 times over the Metal3 limit. The
first two layouts had this as well, at 4 and 7 mA. Fix: TopMetal1 over the
rails with a via stack at every landing strip, Metal2 over the source
strips, two inv links and straps stepped to their current, for 27 fF more
wiring and 0.11 to 0.17 dB of S21 ("Gates and current density").

**Buffer N's gate slow to return from high-gain mode.** With rbg at
49 kohm and Cb at 3 pF, the VDDO current 1 us after HG fell was 1.52% off
its normal-mode operating point at ss_cold (mode), because buffer N's gate
had reached only 96% of VDD and the output node sat 44 mV low, which took
the sink out of saturation for a while. Fix: rbg at 25 kohm, 0.33% at
ss_cold, for 0.007 dB of normal-mode S21 at ss_hot_lowres.

**Still open.** S22, a stretch row, is -3.97 dB at ff_cold, because the
7 mA isolated follower's output resistance is well below 50 ohm. The
model's own stretch row detector_gain_temperature is missed at ff_cold
(2.01 dB against 1.5 dB).

Testbench and fault failures
----------------------------

**Sweep short of 20 GHz.** A logarithmic sweep of 40 points a decade from
10 MHz ends at 19.95 GHz, and the post script refused it. The sp bench
sweeps 2000 linear points from 10 MHz to 20 GHz instead.

**Planted sink fault no longer applied.** When two fifths of the sink
mirror were given their own switched gate, the planted fault
sink_mirror_wide still patched the old single line, and the fault check
gave an error (``signoff run signoff/lna.toml``). Fix: the patch widens the
always-on part of the mirror ten times; the fault check catches it on
sink_headroom.

**Eleven digits in the data files.** The sign-off start-up file sets numdgt
to 10, which leaves wrdata eleven significant digits, short of the double
precision that K at 10 MHz needs. Every bench sets numdgt to 16 before it
writes.

**Live operating point at 0 V.** A PWL supply has its t = 0 value at DC, so
the first startup bench took its live reference with no supply. The supply
now starts at full value for the operating point and is switched to the ramp
by alterparam before the transient.

**One point from a two-point sweep.** In the model's block deck
``ac lin 2 100meg 4g`` gave a single frequency, so the admittances had no
4 GHz value. The deck sweeps 40 linear points, whose first is 100 MHz and
whose last 4 GHz.

**Six digits from echo.** The model's decks first printed their figures with
``echo $&vector``, which keeps six significant digits, too few for the shunts
that come from row sums of nearly equal admittances. They print with
``print``, at the start-up file's ten digits.

**Noise run on a removed node.** When the core's noise currents replaced the
device probes' noise in the block deck, the noise analyses of the probes were
left naming outputs that no longer existed, and ngspice stopped with an
internal error. The bench failed as it must; the stale analyses were removed.

**Device currents lost after reset.** A save list given before reset does
not carry over, and the start-up branch currents read zero. The save list is
given after each reset.

**First planted fault not caught.** A mirror output typed ten times too
wide in the bias block only raised the supply power to 15.5 mW at tt, because
the PMOS mirror left saturation and the inverter PMOS limited the stack. The
fault now planted is a buffer sink mirror input typed ten times too narrow,
which raises the power to 26 mW.

**Core gain taken without decoupling.** The core's own row first read 4.9 dB
at tt, because its bench fed VDD through the bond wire while lna_coupling had
no bank yet. The row's limit was set again, 1 dB under the worst extracted
corner, after the bank was in.

**Crossings read 31 runs.** Once the s21_mismatch row existed, ``signoff sim
... sp`` ran 30 samples beside the corner and the crossings script refused
the extra folders. The crossings and rfmode runs pass ``--samples 0``.

**Pending rows left behind.** Once the headroom rows were met, the first
whole sign-off run on the extracted core failed on the pending list itself,
because signoff refuses a pending row under which nothing fails. Fix: the
rows inverter_headroom and sink_headroom, and the items for the drawn core,
the layout fault and the crossings, left signoff/pending as each was built
and met.

**Planted fault moved off the drawn core.** The earlier fault patched
lna_core's schematic, which the extracted netlist replaces, so it would no
longer change anything simulated. The circuit fault is now the sink mirror
output in lna_bias typed ten times too wide, caught by sink_headroom, and the
layout fault is the inverter NMOS drawn one finger short in the layout
script, caught by LVS.

**Model deck on the peaking inductor.** When Lo and the level shift were
added, the model's block deck still listed the ports of lna_coupling in its code
and instanced lna_ind with no inductance, and ngspice stopped. The block decks
now take every instance's nets and parameters from circuits/lna.spice.

**Test-mode operating point at 65 C.** On the changed circuit the whole
circuit's test-mode operating point at tt and 65 C did not converge from
scratch (gmin and source stepping and the transient start failed at xiso's
diode), and the model bench failed. Its test-mode deck now starts the
amplifier's nets at their normal-mode voltages with .nodeset.

**pi in a subcircuit expression.** The first lna_ind with an inductance
parameter wrote its loss as pi times 1e9 times l, and every run stopped with
"Undefined parameter [pi]", because the sign-off's ngspice runs in no
compatibility mode. The resistance is written with the constant
3.14159265e9.

**Detector drift from a broken operating point.** ``make curve`` on the
changed circuit read a negative rise at the lowest tones (-0.17 mV at
-28 dBm out), and the detector's output wandered by 1 mV over the first
300 ns with no tone. ngspice's gmin stepping had left the node between Lg
and Cc at -6 V while the inverter's nodes were right, so every transient
started with a kick that took a microsecond to settle through the follower
gate's 49 kohm and 3 pF. The same circuit converged correctly with small
changes elsewhere, so it was numerical. Fix: rshunt=1e12 in the sign-off
options (1 Tohm from every node to ground), after which the output is flat
to 0.1 uV before the tone, and an own row detector_settled that fails any
detector run drifting by more than 10 uV in the tone-off window.

**Core gain bench on the new ports.** benches/core_gain.sp typed the top
level's wiring, so once lna_coupling gained the ports loi and pdb, the bench
stopped with an ngspice error. It now includes circuits/lna.spice.

**Planted reference fault no longer caught at tt.** With the level shift
the reference resistor typed at twice its length leaves 9.30 dB at tt, which
meets s21_typical. The fault is aimed at s21, which it fails at ss_hot
(7.97 dB), and both circuit fault patches were made again from the changed
lna_bias.

**Script runs into an older folder.** Once the rfmode and gate-resistance
scripts shared one run helper, ``make rfmode`` stopped with signoff's
refusal of build/rfmode_runs, which an earlier version of the script had
filled. The helper removes its run folder under build before each run.


**High-gain run folder not found.** The first ``make datasheet`` with the
high-gain plot stopped with "sp.dat: file not found", because the script
built the run folder's name as tt_hg_1 while signoff names it by the value
as it prints it, tt_hg_1.0. The script now looks for the one folder of the
bench at the corner with hg set, and fails when it finds none or more than
one.

**Normal-mode curve stale after a block was drawn.** The detector conversion
curve had been taken with the detector as schematic. With the detector
extracted the read at tt moved 0.13 dB, and ``make curve`` took the curve
again on the extracted blocks. Its first line now names the netlists that
made it, and the datasheet's curve figure quotes that line.
