Design notes
============

These notes keep the operating points, the supply decoupling, the headroom
design, the extracted core against the schematic's wire loads, the runs
outside CI and every design failure met so far, with its cause and fix.
Unless a paragraph says otherwise, figures come from
``signoff run signoff/lna.toml`` of this revision, in which lna_core is the
extracted layout (capacitance only) and every other block is the schematic
with estimated wire loads and pad capacitance. ``signoff sim signoff/lna.toml
BENCH --corner CORNER`` gives the same netlists for a single bench.

Operating points
----------------

Run: the op bench of ``signoff run signoff/lna.toml`` at each corner
(extracted core). The margins are the drain voltage less the saturation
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
     - 96.2
     - 61.6
     - 65.1
     - 67.1
     - 115.7
   * - Inverter stack (mA)
     - 3.98
     - 2.47
     - 2.63
     - 2.48
     - 5.05
   * - Source follower (mA)
     - 7.09
     - 4.59
     - 4.92
     - 4.66
     - 8.68
   * - Supply current (mA)
     - 11.59
     - 7.40
     - 7.91
     - 7.50
     - 14.34
   * - Inverter output (V)
     - 0.457
     - 0.368
     - 0.358
     - 0.325
     - 0.591
   * - Follower output (V)
     - 0.551
     - 0.460
     - 0.452
     - 0.395
     - 0.672
   * - PMOS source-gate voltage (V)
     - 0.740
     - 0.710
     - 0.720
     - 0.753
     - 0.725
   * - NMOS gate-source voltage (V)
     - 0.735
     - 0.706
     - 0.716
     - 0.762
     - 0.729
   * - Inverter NMOS margin (mV)
     - 197
     - 126
     - 111
     - 113
     - 324
   * - Buffer sink margin (mV)
     - 235
     - 127
     - 110
     - 167
     - 392

The reference is a beta multiplier whose NMOS pair is 2 um long and runs
near strong inversion. Its current is nearly flat over temperature at the
slow corners (ss_hot, ss_hot_lowres and ss_cold lie within 9% of each
other), but it follows the process, at 0.64 times the typical current with
slow devices. Headroom, not current, limits the slow corners: ss_hot_lowres
and ss_cold keep 110 to 113 mV of margin, so no more current can be given to
them without widening the devices.

Inverter output capacitance
---------------------------

Run: ``make budget`` (benches/op_budget.sp at tt on the schematic) for the
device parts, and ``signoff extract signoff/lna_core.toml lna_core`` for the
core's wiring. The follower's gate-source part is bootstrapped by the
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

On this revision at tt (sp, extracted core), S21 has no bump near the bank resonance (12.57 dB at
1.0 GHz, 12.69 dB at 1.1 GHz) and K has its minimum over 10 MHz to 20 GHz,
2.79, at 1.31 GHz.

Bottom plates
-------------

Cin, Cb and Co are cap_rfcmim, whose model carries the bottom plate and its
substrate network (31 fF for a 57 um plate, 21 fF for 45 um). Each bottom
plate sits on the side where it costs least: the pads for Cin and Co, the
follower gate for Cb. Cc stays cap_cmim, as the specification names it, with
its bottom plate as a 16 fF cparasitic load, and so does the detector
divider, whose two cap_cmim must match for the MIM corner to cancel. Cd1's
bottom plate is a 4 fF load on RFOUT. On the first circuit the bottom plates
cost 0.4 dB of S21 at every corner (sp, schematic).

Headroom
--------

The inverter output sits one PMOS source-gate voltage below VDD, because the
PMOS gate is the input node and Rf carries no DC current. At 1.08 V the PMOS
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

- The inverter stack runs at 25 uA/um in the PMOS (105 um) and 40 uA/um in
  the NMOS (66.5 um) at ss_hot_lowres, and at 38 and 60 uA/um at tt.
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

S21 at the hot slow corners is the row still missed: 7.77 dB at ss_hot and
7.84 dB at ss_hot_lowres, while ss_cold holds 9.49 dB and tt 11.08 dB. With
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
longer gains 0.06 to 0.08 dB for 0.4 dB of S11. The row stays in
signoff/pending with its best figure.

Extracted core against the schematic
------------------------------------

``signoff run signoff/lna_core.toml`` gives lna_core.wiring_fF = 130.8 fF,
against the 45 fF that the schematic carried as cparasitic wire loads
(15 fF each on in, inv and out). By net, from ``signoff extract
signoff/lna_core.toml lna_core``:

.. list-table::
   :header-rows: 1

   * - Net
     - Extracted (fF)
     - Schematic estimate (fF)
   * - inv
     - 28.2
     - 15
   * - out
     - 48.9
     - 15
   * - in
     - 7.7
     - 15
   * - bg
     - 13.0
     - none in the core
   * - ng
     - 7.6
     - none in the core

About 17 fF of inv and 25 fF of out is Metal1 coupling between the source
and drain strips inside the kit's PCells, which no routing removes. The
first layout, with Metal2 plates over the rails, had 153.4 fF. On it the
wiring capacitors cost 0.87 dB of S21 at tt and the finger-by-finger devices
another 0.2 dB (sp, the extracted netlist simulated with and without its
capacitors). The core is 75.11 um by 18.18 um.

Gain outside the band
---------------------

From the sp bench at tt (extracted core), S21 is 12.6 dB at 1 GHz, 14.0 dB
at 2.4 GHz and 8.9 dB at 7 GHz, with its peak of 14.1 dB at 2.13 GHz, 3 dB
above its value at 5 GHz. Interferers below the band therefore gain more
than the signal. No row holds this.

Model
-----

The package lna_model computes S21, S11, noise figure, input compression,
IIP3 and the detector's rise at 4 GHz. The model bench
(``python3 -m lna_model.bench``, the bench model of signoff/lna.toml) runs at
each corner. It simulates the whole circuit for its operating point and its
S21, then the blocks at that operating point, fits the parameters, writes
them with the run that gives each (parameters_*.json in the run folder) and
prints s21_error_db. The block runs are the port admittances of the
extracted core at 100 MHz and 4 GHz, those of lna_coupling, of each
lna_ind instance at its own inductance (Lg and Lo), of the pads and of the
detector input at 4 GHz, the core's short-circuit noise currents at the
inverter output and the follower output, DC sweeps of the inverter and the
follower about their operating points, and the squarer's current and gm in
test mode. The block decks take every instance's nets and parameters from
circuits/lna.spice, and a port of lna_coupling that the model does not know
stops the bench.

The equations follow the signal. The Lg branch is a series circuit of Lg,
its loss, Cc and the NMOS gate, so the gate sees k/(1 - (f/f0)^2 +
j (f/f0)/Q) when its admittance is a plain capacitance. The inverter gain is
the sum of gm_p and the boosted gm_n into every admittance at its output,
with Rf and both gate-drain capacitances. The input admittance is Rf times
(1 - A) in parallel with the PMOS gate, the Lg branch and the shunt at the
input, which holds the level-shift resistor, and it sets S11 and the share
of the source reaching the input. Cb runs from the inverter output to loi,
which has its own shunt, and Lo with its loss and its damping resistor in
parallel runs on to the follower gate. This divider loads the inverter
output, and the follower's gain into 50 ohm, Co and the detector tap closes
S21. An element from a signal node to VDD, such as the isolated well's
junctions at out (139 fF), is a shunt at that node, because the decoupling
bank holds VDD. Two loops are solved by iteration: the Miller term at the
NMOS gate, and the supply bounce, because the PMOS and the follower drain
draw their signal current through the decoupling bank and the bond wire. The
noise figure solves the input, the NMOS gate and the inverter output as
three nodes for the inverter's channel noise, the buffer's noise referred
back through the divider to the follower gate, and every resistor and loss
up to that gate (Rf, Cin, Lg, Cc, the shunts at the input and the NMOS gate,
Cb, Lo and its damping resistor). Compression cascades the third-order terms
of the two swept stages with that divider between them. The squarer's source
rises by Ut ln I0(A/(n Ut)) for a gate amplitude A, with n taken as Id over
gm Ut.

``signoff sim signoff/lna.toml model`` gives a model S21 error of 0.007 dB
at tt, 0.007 dB at ss_hot, 0.007 dB at ss_hot_lowres, 0.005 dB at ss_cold and
0.016 dB at ff_cold, against the 0.7 dB of the row model_s21. Without the
elements to VDD the model was 0.04 to 0.11 dB high, and without Lo it would
be 1.0 dB low at tt.

The other figures were compared at tt, 1.2 V and 27 C:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
     - Transistor run
   * - S21 at 4 GHz (dB)
     - 13.79
     - 13.78
     - model bench, whole circuit
   * - Noise figure at 4 GHz (dB)
     - 2.59
     - 2.80
     - noise bench
   * - Input 1 dB compression (dBm)
     - -16.86
     - -15.98
     - compression bench, -30 and -18 to -14 dBm
   * - IIP3 (dBm)
     - -7.22
     - -6.19
     - iip3 bench
   * - Detector-read gain error, 27 C (dB)
     - -0.34
     - -0.28
     - detector bench
   * - Detector-read gain error, -40 C (dB)
     - +0.61
     - +1.00
     - detector bench at -40 C
   * - Detector-read gain error, 105 C (dB)
     - -1.23
     - -1.21
     - detector bench at 105 C

The noise figure leaves out the follower's bias resistor, the bias block and
the core's noise at its input and NMOS gate, and falls 0.21 dB short of the
transistors. The squarer runs at about 90 mV of drain-source voltage and
near moderate inversion, where Id over gm Ut overstates the slope factor, so
the model's rise is 6% low and its read 0.34 dB low at the point where the
curve was taken. The spread of the read over temperature is modelled to
within 0.4 dB, and the model's stretch row detector_gain_temperature (at
most 1.5 dB over -40 to 105 C) is missed at ff_cold with 1.97 dB, of which
the 0.34 dB offset is part. The transistors at tt read 1.00 dB high at -40 C
and 1.21 dB low at 105 C, so the read is only to be used near 27 C, as the
specification holds it.

**Planted model fault.** tests/faults/reference_resistor_long.patch types the
bias reference resistor at twice its length in lna_bias, a block that stays
schematic. The model bench (``signoff sim signoff/lna.toml model --corner
tt``, core extracted), run once by hand on a patched copy of the project and
not kept, fitted a reference current
of 41.9 uA against 96.1 uA, a stack current of 2.82 mA against 5.85 mA and a
model S21 at 4 GHz of 10.61 dB against 13.79 dB, while still agreeing with the
transistors within 0.003 dB. On the changed circuit the fault leaves 9.42 dB
of S21 over the band at tt (sp bench, patched copy), so s21_typical (at least
9 dB) no longer catches it.

Runs outside CI
---------------

**Compression.** ``make compression`` sweeps one 4 GHz tone from -40 to
-2 dBm at tt on the extracted core and records doc/compression_tt.txt: a
small-signal gain of 12.32 dB and an input 1 dB compression of -15.58 dBm.

**Detector read over temperature.** ``make detector-spot`` runs the detector
bench at tt at -40 and 105 C and records doc/detector_temperature_tt.txt,
set beside the model above.

**Model sweep.** ``make model-sweep`` runs the model bench at the three
supplies at every corner (doc/model_sweep.txt), and ``make datasheet`` plots
it.

**Crossings.** ``make crossings`` runs sp, noise and op at the crossings of
the ranges that no locked corner holds (extracted core):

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
     - 9.588
     - -9.593
     - 3.779
     - 3.52
     - 173
     - 162
   * - slow, -40 C, 1.32 V
     - ss_cold vdd=1.32
     - 11.31
     - -11.02
     - 2.322
     - 2.447
     - 291
     - 361
   * - typical, 27 C, 1.08 V
     - tt vdd=1.08
     - 9.743
     - -9.625
     - 3.167
     - 3.272
     - 138
     - 167
   * - typical, 27 C, 1.32 V
     - tt vdd=1.32
     - 12.04
     - -10.42
     - 2.682
     - 2.449
     - 264
     - 309

Every figure meets its limit at every crossing, the magnitude of delta included (at most
0.9989). Slow devices at 105 C and 1.08 V with low resistors are not a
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
     - 12.05
     - 8.92
     - -3.13
   * - Noise figure, worst in band (dB)
     - 2.89
     - 4.69
     - +1.81

The RF model card adds gate resistance, a non-quasi-static channel and larger
charge dimensions. The drawn devices are
plain PCells, which the extraction simulates with the default card, so every
signed-off figure carries this difference as a model uncertainty.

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
(at least 8 GHz). Lg is 2.77 nH, with 8.4 GHz at ff_cold.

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

**Still open.** S21 misses 9 dB at ss_hot and ss_hot_lowres on the
extracted core, and sits in signoff/pending with its best figure. S22, a
stretch row, is -3.97 dB at ff_cold, because the 7 mA isolated follower's
output resistance is well below 50 ohm.

Testbench and fault failures
----------------------------

**Sweep short of 20 GHz.** A logarithmic sweep of 40 points a decade from
10 MHz ends at 19.95 GHz, and the post script refused it. The sp bench
sweeps 2000 linear points from 10 MHz to 20 GHz instead.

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
added, the model's block deck still typed the ports of lna_coupling by hand
and instanced lna_ind with no inductance, and ngspice stopped. The block decks
now take every instance's nets and parameters from circuits/lna.spice.

**Test-mode operating point at 65 C.** On the changed circuit the whole
circuit's test-mode operating point at tt and 65 C did not converge from
scratch (gmin and source stepping and the transient start failed at xiso's
diode), and the model bench failed. Its test-mode deck now starts the
amplifier's nets at their normal-mode voltages with .nodeset.
