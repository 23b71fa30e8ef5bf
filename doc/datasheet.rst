LNA for the 3.1 to 5 GHz UWB receive path
==========================================

Datasheet

The IP is a low-noise amplifier for the receive path of an impulse-radio UWB
transceiver on IHP SG13G2, built from 1.2 V sg13_lv devices. A
resistive-feedback current-reuse inverter gives the gain and a broadband
50 ohm input match. Its NMOS and PMOS share one bias current, so their
transconductances add. The gate inductor Lg sits in series with the NMOS gate
alone and extends the band to 5 GHz. A switched shunt from the input node to
VSS draws a DC current through the feedback resistor, so the inverter output
sits above the PMOS gate and the NMOS keeps its headroom at 1.08 V with a
larger stack current. A source follower in an isolated p-well drives the
50 ohm output, and a damped peaking inductor Lo at its gate holds the gain up
at the top of the band. A constant-gm bias with start-up feeds every branch,
and a damped MIM bank decouples the supply on chip. In test mode a squaring
detector reports the gain as a DC voltage, so wafer sort can read it without
a network analyser.

Block diagram
-------------

::

              Cin             Rf
   RFIN ──┤├──●───────────/\/\/\──────────┐
              │  PMOS gate                 │         Cb      Lo                         Co
              ├── Rsh ── PD switch ── VSS  ●─────────┤├──●──/\/\──●── follower ──●────┤├───●── RFOUT
              └── Lg ──┤├── NMOS gate      inverter output   100 ohm      (p-well)  │          │
                       Cc                                    across Lo             sink    Cd1, Cd2
                                                                                     │          │
      TE, PD ──► switches ──► constant-gm bias, start-up ──► mirrors ───────────────┘     squarer ──► DETP
                                                                                          replica ──► DETN

The drawn core (lna_core) holds the inverter, Rf, the inverter's bias mirror,
the follower and its sink. Lg and Lo are lumped elements outside the core. The DC
blocks, the coupling capacitors, the gate bias resistors, the level-shift
shunt with its PD switch, the damping resistor across Lo and the supply
decoupling are in lna_coupling, and the bias, detector and mode switches are
blocks of their own.

Pins
----

=========== ============== =====================================================
Pin         Kind           Function
=========== ============== =====================================================
VDD         supply         1.08 to 1.32 V, input domain (input network, inverter, bias, detector)
VSS         ground         substrate, and ground of the input domain
VDDO        supply         1.08 to 1.32 V, output domain (follower drain, isolated well)
VSSO        ground         output domain (sink, output bank, return of the output current)
RFIN        RF input       50 ohm, DC-blocked on chip by Cin
RFOUT       RF output      drives 50 ohm, DC-blocked on chip by Co
TE          digital input  high selects test mode and turns the detector on
PD          digital input  high powers the whole IP down, bias and start-up included
DETP        analog output  squarer output, for a high-impedance DC meter
DETN        analog output  replica output, the reference for DETP
=========== ============== =====================================================

Operating conditions
--------------------

======================== ========== ========== ========== =====
Condition                Minimum    Typical    Maximum    Unit
======================== ========== ========== ========== =====
Supply voltage VDD       1.08       1.2        1.32       V
Supply voltage VDDO      1.08       1.2        1.32       V
Junction temperature     -40        27         105        C
Source and load          n/a        50         n/a        ohm
Detector meter load      10         n/a        n/a        Mohm
Bond of each ground      n/a        n/a        430        pH
======================== ========== ========== ========== =====

The figures below were simulated with VDD and VDDO each fed through 1 nH in
series with 0.3 ohm (a bond wire and its pad), VSS and VSSO at the board
ground unless a row names a bond, 80 fF of pad capacitance on RFIN and
RFOUT, and TE and PD driven through 1 kohm. VDD and VDDO take the same
voltage.

Electrical characteristics
--------------------------

Minimum and maximum are taken over the five sign-off corners, tt (1.2 V,
27 C), ss_hot (1.08 V, 105 C), ss_hot_lowres (1.08 V, 105 C, low resistors
and capacitors), ss_cold (1.08 V, -40 C) and ff_cold (1.32 V, -40 C).
Typical is tt. The source column names the run:

- A: ``signoff run signoff/lna.toml`` of this revision. lna_core is its
  extracted layout (capacitance only) and the other blocks are schematics
  with estimated wire loads. signoff's own tables label these rows
  "schematic", because some blocks are.
- B: the same run's mismatch samples, 30 with fixed seeds at tt.
- C: ``make compression`` at tt, a single-tone power sweep on the same netlist
  as A (doc/compression_tt.txt).
- D: ``make datasheet``, sp at the five corners on the same netlist as A
  (doc/datasheet_out_of_band.txt).
- G: ``make ground``, the ground bench at the five corners with 50 to
  600 pH in each ground bond, VSS and VSSO together (doc/ground.txt).
- M: the Python model, fitted at each corner to block runs of the extracted
  core (``make model-sweep``, doc/model_sweep.txt).

================================================ ======= ======= ======= ==== ==== =================
Parameter                                        Minimum Typical Maximum Unit Src  Limit
================================================ ======= ======= ======= ==== ==== =================
S21, lowest over 3.1 to 5 GHz                    9.66    12.94   14.17   dB   A    at least 9
S21, lowest over 3.1 to 5 GHz, mismatch          12.76   n/a     13.02   dB   B    at least 9
S21 at 4 GHz                                     10.71   13.76   14.76   dB   D    n/a
Noise figure, highest over the band, 290 K       2.08    2.81    4.25    dB   A    at most 5.0
S11, highest over the band                       -10.08  -9.75   -8.45   dB   A    at most -7
S22, highest over the band                       -7.52   -4.93   -3.97   dB   A    at most -10 [1]_
Rollett K, lowest from 10 MHz to 20 GHz          2.40    2.88    4.38         A    above 1
\|delta\|, highest from 10 MHz to 20 GHz         0.9981  0.9987  0.9990       A    below 1
Rollett K, lowest, 50 pH from VSS to board       2.16    2.68    4.50         A    above 1
Largest VSS inductance with K above 1            120     120     170     pH   G    n/a
IIP3 at 4.0 and 4.1 GHz                          n/a     -6.09   n/a     dBm  A    at least -10 [1]_
Input 1 dB compression at 4 GHz                  n/a     -16.00  n/a     dBm  C    n/a
Supply power, normal mode, TE low                n/a     16.47   n/a     mW   A    at most 17
Supply current with PD high                      0.21    0.30    0.69    uA   A    at most 20
Supply current with PD high, fast devices, 105 C n/a     n/a     6.81    uA   A    at most 20
Bias error 1 us after a 10 us supply ramp        <0.0001 <0.0001 0.0019  %    A    at most 5
Supply current error 1 us after PD release       0.007   0.11    0.75    %    A    n/a
Detector-read gain error, 27 C                   0.12    0.12    0.75    dB   A    at most 1.5
Detector-read gain error, 27 C, mismatch         0.01    n/a     0.20    dB   B    at most 1.5
Lg series resonance with the NMOS gate           8.16    8.54    9.05    GHz  A    n/a
Model S21 error against the transistors, 4 GHz   0.005   0.007   0.017   dB   A, M at most 0.7
================================================ ======= ======= ======= ==== ==== =================

.. [1] Stretch goal. S22 misses it at every corner because the follower's
   output resistance is well below 50 ohm.

Gain outside the band is highest near 2.4 GHz, so interferers there are
amplified more than the UWB signal. Run D gives:

============= ======= ======= ======= =======
Corner        1 GHz   2.4 GHz 4 GHz   7 GHz
============= ======= ======= ======= =======
tt            12.87   14.63   13.76   11.35
ss_hot        11.99   12.91   11.02   8.01
ss_hot_lowres 10.98   12.06   10.71   7.79
ss_cold       12.91   14.40   12.76   9.90
ff_cold       12.93   14.94   14.76   12.73
============= ======= ======= ======= =======

S21 in dB. Touchstone files of every corner are written by
``make touchstone`` into build/touchstone.

The gain at the top of the band is set stage by stage as below, at 5 GHz and
ss_hot, the lowest point of the band there (stages bench, netlist of A,
``signoff sim signoff/lna.toml stages --corner ss_hot``). The input node is
referred to the matched source voltage.

========================================= =======
Stage at 5 GHz, ss_hot                    dB
========================================= =======
Input match, input node                   1.23
Inverter, inv over the input node         11.83
Cb, loi over inv                          -0.54
Lo and its damping, bg over loi           2.36
Follower, out over bg                     -4.70
Co, pad and detector tap, RFOUT over out  -0.31
S21                                       9.87
========================================= =======

Supplies and grounds
--------------------

The IP has two supply and ground domains. VDD and VSS feed the input
network, the inverter, the bias and the detector, and VSS is the substrate.
VDDO and VSSO feed the follower and its sink, so the output current returns
through VSSO and not through the ground that references the inverter. Each
domain has its own damped decoupling bank on chip, and a damper of 4 pF and
40 ohm joins VSS to VSSO at RF. The two grounds must not be joined off chip
closer than the board ground, and VSSO must have its own bond.

Each supply should be brought in through its own bond wire, and each ground
through its own bond of at most 430 pH. With both ground bonds swept
together, the IP is unconditionally stable (K above 1, \|delta\| below 1,
10 MHz to 20 GHz) up to 430 pH at ff_cold, 540 pH at tt and ss_cold, 550 pH
at ss_hot, and over the whole sweep to 600 pH at ss_hot_lowres (G).

The supplies can be applied in either order. With one supply ramped over
10 us and the other ramped 5 us after it, both supply currents are within
0.0004% of their final values 1 us after the later ramp at tt (sequence
bench, ``signoff sim signoff/lna.toml sequence --corner tt``, core and
detector extracted). The own row sequence holds this within 5% at every
corner in run A.

Typical curves
--------------

.. figure:: datasheet_s21.png

   S21 at the five corners (run D).

.. figure:: datasheet_s11_s22.png

   S11 and S22 at the five corners (run D).

.. figure:: datasheet_nf.png

   Noise figure at the five corners (``make datasheet``, noise bench on the
   same netlist as A).

.. figure:: datasheet_model_gain.png

   S21 at 4 GHz against temperature, from the model (M). ss_hot and ss_cold
   share their process, resistor and capacitor corners, so at equal supply
   their lines coincide.

.. figure:: datasheet_model_nf.png

   Noise figure at 4 GHz against temperature, from the model (M).

Test mode and wafer sort
------------------------

With TE high the detector is biased and the amplifier keeps running. The
tap divider Cd1 and Cd2 puts 0.47 of the RFOUT amplitude (M, tt) on the gate
of a squarer held in weak inversion by a constant sink, so its source rises
with the square of a small tone. A replica without the tone gives DETN, and
the difference DETP - DETN cancels the squarer's offset. Test mode changes
the gain by less than 0.01 dB at tt (the model bench's whole-circuit run,
core extracted).

Wafer sort reads the gain as follows:

1. Apply PD low and TE high, and a 4 GHz tone of -30 dBm available from
   50 ohm at RFIN, with RFOUT into 50 ohm.
2. Read DETP - DETN with the tone off, then with the tone on, each averaged
   over a window that starts after the hold node has settled. The
   testbench turns the tone on at 150 ns and averages 100 to 150 ns (off)
   and 300 to 350 ns (on).
3. Take the rise (on less off) through the conversion curve to the output
   power at 4 GHz, and subtract -30 dBm.

The conversion curve is benches/detector_curve.csv, taken on the transistors
at tt, 1.2 V and 27 C by ``make curve``. It maps the rise to output power,
linear in log10 of the rise between its rows. At the typical gain (13.76 dB
at 4 GHz) the curve gives a rise of about 2.1 mV.

.. figure:: datasheet_detector_curve.png

   Conversion curve (``make curve``, tt, 1.2 V, 27 C).

The read is accurate to 0.75 dB at 27 C over the corners (run A) and to
0.20 dB over the mismatch samples (run B). Away from 27 C the rise follows
the thermal voltage, and the read errs by +0.97 dB at -40 C and -1.18 dB at
105 C at tt (``make detector-spot``, doc/detector_temperature_tt.txt), so
sort must be done near 27 C. The model predicts this error over the whole
range. It reads 0.36 dB low at tt and 27 C, where the curve was taken, and
its largest figure is 2.01 dB at ff_cold and 105 C.

.. figure:: datasheet_read_error.png

   Detector-read gain error against temperature, from the model (M).

Power-down and start-up
-----------------------

PD high turns off the bias, the start-up circuit, every mirror and the
detector, and opens the level-shift shunt, which would otherwise carry
current from VDD through the PMOS and Rf. The supply current is then at
most 0.69 uA at the sign-off corners and 6.81 uA with fast devices at
105 C. After PD is released the supply current is within 0.75% of its live
value 1 us later. After a 10 us supply ramp from 0 V the bias is within
0.002% of its final current 1 us later, and the start-up branch then carries
at most 0.23% of a reference branch. Every figure is from run A.

Layout
------

lna_core is 75.11 um by 18.18 um. It is drawn from the kit's PCells by
layout/lna_core.py (``make layout``), is clean in DRC and LVS in
``signoff run signoff/lna_core.toml``, and carries 157.9 fF of extracted
wiring. The inverter output and the follower output run on Metal3 across the
drains. The VDD and VSS rails are Metal1 under TopMetal1, and the supply
(up to 19 mA with fast devices at 105 C and 1.32 V) must reach the core on
the TopMetal1 rails. Every path in the core is within the process
specification's current densities for 11 years at 105 C. Cin, Cc, Cb, Co,
the shunt, the decoupling bank, the rhigh resistors, Lg, Lo and the pads stay
outside the core.

.. figure:: lna_core_layout.png

   lna_core as drawn.

Model
-----

The package lna_model gives S21, S11, noise figure, input compression, IIP3
and the detector's rise at 4 GHz. Its parameters are fitted at each corner to
block runs: the port admittances of the extracted core, of lna_coupling, of
Lg and Lo each at its own inductance, of the pads and of the detector input,
the core's noise currents, the operating point and the squarer's slope
factor. The model's S21 agrees with the transistors within 0.03 dB at every
point of the sweep from 1.08 to 1.32 V and -40 to 105 C at the five corners
(M). At tt it gives a noise figure at 4 GHz of 2.59 dB against 2.80 dB on
the transistors (noise bench on the netlist of A), an input 1 dB compression
of -16.85 dBm against -16.00 dBm (C), and an IIP3 of -7.21 dBm against
-6.09 dBm (A).
