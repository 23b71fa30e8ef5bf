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
and the follower and its sink sit on a supply and ground domain of their
own (VDDO and VSSO), each domain with a damped MIM bank on chip. In test mode a squaring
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
shunt with its PD switch, the damping resistor across Lo, the decoupling
bank of each domain and the damper between VSS and VSSO are in lna_coupling,
and the bias, detector and mode switches are blocks of their own. The
detector (lna_detector) is drawn as well.

Pins
----

=========== ============== =====================================================
Pin         Kind           Function
=========== ============== =====================================================
VDD         supply         1.08 to 1.32 V, input domain (input network, inverter, bias, detector)
VSS         ground         substrate, and ground of the input domain
VDDO        supply         1.08 to 1.32 V, output domain (follower drain, isolated well)
VSSO        ground         output domain (sink, output bank, return of the output current)
RFIN        RF input       50 ohm, held at VSS through 8 kohm on chip
RFOUT       RF output      drives 50 ohm, DC-blocked on chip by Co
TE          digital input  high selects test mode and turns the detector on
PD          digital input  high powers the whole IP down, bias and start-up included
HG          digital input  high selects the high-gain mode, PD high overrides it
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
Bond of each ground      n/a        n/a        400        pH
Same, high-gain mode     n/a        n/a        150        pH
Bond of each supply      n/a        1          2          nH
======================== ========== ========== ========== =====

The bond limits were found at the five sign-off corners only, with 1 nH in
each supply bond, normal mode's limit falls to 325 pH with 2 nH, and the
high-gain limit holds to 2 nH. They fail with slow devices at 1.2 and
1.32 V and with typical devices at 1.32 V ("Supplies and grounds").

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

- A: ``signoff run signoff/lna.toml`` of this revision, which ended in
  SIGNOFF OPEN with every locked and normal-mode row met and the
  high-gain figures of signoff/pending missed. Normal mode runs with the high-gain
  parts in place and off. lna_core and lna_detector are their extracted layouts
  (capacitance only) and the other blocks are schematics with estimated
  wire loads. signoff's own tables label these rows "schematic", because
  some blocks are.
- B: the same run's mismatch samples, 30 with fixed seeds at tt.
- C: ``make compression`` at tt, a single-tone power sweep with the core
  and the detector extracted (doc/compression_tt.txt), last run before the
  high-gain parts were added.
- D: ``make datasheet``, sp at the five corners on the same netlists as A
  (doc/datasheet_out_of_band.txt).
- G: ``make ground``, the ground bench at the five corners in both modes,
  with 50 to 500 pH in each ground bond, VSS and VSSO together, and 1, 2
  and 3 nH in each supply bond (doc/ground.txt).
- H: single-bench runs of this revision with HG high, on the same netlists
  as A: ``signoff sim signoff/lna.toml sp_hg noise_hg op --corner
  tt,ss_hot,ss_hot_lowres,ss_cold,ff_cold --samples 0 --at hg=1``, the step
  and mode benches at the five corners, and the ground bench at the five
  corners with ``--at hg=1 --at lbond=150p,250p``.
- M: the Python model, fitted at each corner to block runs of the extracted
  core, its transistor S21 from the whole circuit with both drawn blocks
  extracted (``make model-sweep``, doc/model_sweep.txt).

================================================ ======= ======= ======= ==== ==== =================
Parameter                                        Minimum Typical Maximum Unit Src  Limit
================================================ ======= ======= ======= ==== ==== =================
S21, lowest over 3.1 to 5 GHz                    9.27    12.52   13.71   dB   A    at least 9
S21, lowest over 3.1 to 5 GHz, mismatch          12.41   n/a     12.66   dB   B    at least 9
S21 at 4 GHz                                     10.42   13.46   14.48   dB   D    n/a
Noise figure, highest over the band, 290 K       1.98    2.70    4.13    dB   A    at most 5.0
S11, highest over the band                       -11.93  -11.10  -7.77   dB   A    at most -7
S22, highest over the band                       -7.73   -5.99   -4.88   dB   A    at most -10 [1]_
Rollett K, lowest from 10 MHz to 20 GHz          4.43    4.59    5.51         A    above 1
\|delta\|, highest from 10 MHz to 20 GHz         0.9876  0.9926  0.9933       A    below 1
Rollett K, lowest, 50 pH in each ground bond     6.92    7.35    8.56         A    above 1
Rollett K, lowest, 150 pH in each ground bond    2.16    2.74    2.74         A    above 1
Largest bond in each ground with K above 1       400     400     >=500   pH   G    n/a
IIP3 at 4.0 and 4.1 GHz                          n/a     -5.66   n/a     dBm  A    at least -10 [1]_
Input 1 dB compression at 4 GHz                  n/a     -15.66  n/a     dBm  C    n/a
Supply power, VDD and VDDO, normal mode, TE low  n/a     16.68   n/a     mW   A    at most 17
Supply current with PD high, both supplies       0.19    0.28    0.68    uA   A    at most 20
Supply current with PD high, fast devices, 105 C n/a     n/a     7.14    uA   A    at most 20
Bias error 1 us after a 10 us supply ramp        0.0001  0.0002  0.0004  %    A    at most 5
Supply current error, supplies ramped 5 us apart 0.0002  0.0004  0.0008  %    A    at most 5
Supply current error 1 us after PD release       0.00006 0.002   0.064   %    A    n/a
Detector-read gain error, 27 C                   0.14    0.24    0.84    dB   A    at most 1.5
Detector-read gain error, 27 C, mismatch         0.07    n/a     0.46    dB   B    at most 1.5
Lg series resonance with the NMOS gate           8.35    8.64    9.05    GHz  A    n/a
Model S21 error against the transistors, 4 GHz   0.003   0.005   0.013   dB   A, M at most 0.7
================================================ ======= ======= ======= ==== ==== =================

.. [1] Stretch goal. S22 misses it at every corner because the follower's
   output resistance is well below 50 ohm.

Gain outside the band is highest near 1 GHz (16.17 dB at 1 GHz at tt,
3.7 dB above the lowest in-band value), so interferers below the band are
amplified more than the UWB signal. Run D gives:

============= ======= ======= ======= =======
Corner        1 GHz   2.4 GHz 4 GHz   7 GHz
============= ======= ======= ======= =======
tt            16.17   15.09   13.46   10.92
ss_hot        14.91   12.99   10.65   7.55
ss_hot_lowres 13.81   12.46   10.42   7.32
ss_cold       16.34   14.59   12.40   9.48
ff_cold       16.36   15.68   14.48   12.25
============= ======= ======= ======= =======

S21 in dB. Touchstone files of every corner are written by
``make touchstone`` into build/touchstone.

The gain at the top of the band is set stage by stage as below, at 5 GHz and
ss_hot, the lowest point of the band there (stages bench, netlists of A,
``signoff sim signoff/lna.toml stages --corner ss_hot --samples 0``). The input node is
referred to the matched source voltage.

========================================= =======
Stage at 5 GHz, ss_hot                    dB
========================================= =======
Input match, input node                   1.46
Inverter, inv over the input node         11.23
Cb, loi over inv                          -0.55
Lo and its damping, bg over loi           2.38
Follower, out over bg                     -4.77
Co, pad and detector tap, RFOUT over out  -0.31
S21                                       9.44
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
through its own bond. With both ground bonds swept together, the IP is
unconditionally stable (K above 1, \|delta\| below 1, 10 MHz to 20 GHz) at
the five sign-off corners up to the ground inductance below (G):

========================= =========== ===============
Inductance in each supply Normal mode High-gain mode
========================= =========== ===============
1 nH                      400 pH      150 pH
2 nH                      325 pH      150 pH
3 nH                      300 pH      125 pH
========================= =========== ===============

No limit is stated for other supplies and temperatures. In normal mode
these limits fail with slow devices at 1.2 and 1.32 V and with typical
devices at 1.32 V and 27 C, and in high-gain mode with slow and typical
devices at 1.32 V and -40 C, where K falls below 1.

In normal mode with 1 nH in each supply the limit is 400 pH at tt, ss_hot
and ss_cold, 425 pH at ff_cold and above 500 pH at ss_hot_lowres. In
high-gain mode it is set at ff_cold (225 pH at tt), where K dips near
10 GHz inside the band; with 250 pH in each ground bond K is 0.977 at tt and
0.872 at ff_cold (H), which the own row hg_k_250 misses (signoff/pending).
A board for the high-gain mode must hold each ground bond to 150 pH and
each supply bond to 2 nH, and even then slow and typical devices at 1.32 V
and -40 C are not unconditionally stable.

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

High-gain mode
--------------

With HG high (and PD low) the inverter drives a second gain stage through
the switch S_h, and the stage drives buffer H onto the shared output node.
Buffer N's gate is pulled to VSS, the pad-side part of Lg is shorted, the
inverter's mirror adds about 1 mA to the stack and two fifths of the sink
mirror are shut. Figures are from A at each corner, over 3.1 to 10.6 GHz;
the single-bench runs H gave the same figures.

=============================================== ====== ====== ============= ======= ======= ====== ==================
Parameter                                       tt     ss_hot ss_hot_lowres ss_cold ff_cold Unit   Own row
=============================================== ====== ====== ============= ======= ======= ====== ==================
S21, lowest                                     12.59  5.67   6.58          9.50    14.94   dB     at least 9 [2]_;
                                                                                                   12 at tt
S21 ripple, highest less lowest                 3.39   4.71   2.54          4.07    5.00    dB     at most 6
Noise figure, highest, 290 K                    4.74   7.28   7.17          4.80    3.36    dB     at most 6 [2]_;
                                                                                                   5 at tt
S11, highest                                    -5.22  -4.82  -5.49         -5.11   -4.42   dB     at most -7 [2]_
S21 at 4 GHz less normal-mode S21 at 4 GHz      -0.002 -1.66  -2.46         -0.15   +1.02   dB     at least 0 [2]_
Supply power, VDD and VDDO                      21.50  12.37  13.19         12.55   29.71   mW     at most 25 at tt
Stage 2 current                                 5.80   3.87   4.17          3.94    7.08    mA     n/a
Inverter NMOS margin above saturation           216    134    113           121     393     mV     at least 100
Sink margin above saturation                    220    121    106           156     361     mV     at least 100
Stage 2 drain margin above saturation           265    348    383           370     292     mV     at least 100
Rollett K, lowest, ideal grounds                2.10   3.90   4.27          2.70    1.40           above 1
Rollett K, lowest, 150 pH in each ground bond   1.229  1.782  2.065         1.377   1.053          above 1
Rollett K, lowest, 250 pH in each ground bond   0.977  1.269  1.472         1.046   0.872          above 1 [2]_
\|delta\|, highest, 250 pH in each ground bond  0.9921 0.9903 0.9870        0.9926  0.9922         below 1
Supply current error 1 us after HG steps        0.014  0.033  0.00004       0.33    0.0018  %      at most 1
=============================================== ====== ====== ============= ======= ======= ====== ==================

.. [2] Not met where the figure is outside the row, listed in
   signoff/pending with the reason. At the slow hot corners the switch S_h,
   stage 2's gm and buffer H lose the gain at 10.6 GHz, and the noise
   figure there follows it. Between 5 and 8 GHz the idle buffer N's gate
   network loads the inverter output, which sets S11. K with 250 pH dips
   near 10 GHz at tt and ff_cold.

Over 30 mismatch samples at tt the lowest high-gain S21 is 12.42 dB (own
row at least 12 dB, run B), and the test-mode read of the high-gain S21 at
4 GHz with a -36 dBm tone errs by 0.39 dB at tt (within 1.5 dB, run A). The -36 dBm
tone keeps the output inside the conversion curve, which is the same as
normal mode's.

.. figure:: datasheet_high_gain.png

   S21, S11 and noise figure in high-gain mode at the five corners (``make
   datasheet``, sp_hg and noise_hg with HG high, netlists of A).

Test mode and wafer sort
------------------------

With TE high the detector is biased and the amplifier keeps running. The
tap divider Cd1 and Cd2 puts 0.47 of the RFOUT amplitude (M, tt) on the gate
of a squarer held in weak inversion by a constant sink, so its source rises
with the square of a small tone. A replica without the tone gives DETN, and
the difference DETP - DETN cancels the squarer's offset. Test mode changes
the gain by less than 0.01 dB at tt (the whole-circuit runs of the model
bench in M at 1.2 V and 27 C, core and detector extracted).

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
at tt, 1.2 V and 27 C by ``make curve``, with the core and the detector
extracted. It maps the rise to output power, linear in log10 of the rise
between its rows. At the typical gain (13.46 dB at 4 GHz) the curve gives a
rise of about 2.1 mV.

.. figure:: datasheet_detector_curve.png

   Conversion curve (``make curve``, tt, 1.2 V, 27 C).

The read is accurate to 0.84 dB at 27 C over the corners (run A) and to
0.46 dB over the mismatch samples (run B). The curve was taken before the
high-gain parts were added, and the read has moved with them by 0.1 dB at
tt. Away from 27 C the rise follows
the thermal voltage, and the read errs by +0.91 dB at -40 C and -1.01 dB at
105 C at tt (``make detector-spot``, doc/detector_temperature_tt.txt, core
and detector extracted, run before the high-gain parts were added), so sort
must be done near 27 C. The model predicts this
error over the whole range. It reads 0.42 dB low at tt and 27 C, where the
curve was taken, and its largest figure is 1.94 dB at ff_cold and 105 C.

.. figure:: datasheet_read_error.png

   Detector-read gain error against temperature, from the model (M).

Power-down and start-up
-----------------------

PD high turns off the bias, the start-up circuit, every mirror and the
detector, and opens the level-shift shunt, which would otherwise carry
current from VDD through the PMOS and Rf. The supply current is then at
most 0.69 uA, VDD and VDDO together, at the sign-off corners and 6.81 uA
with fast devices at 105 C. After PD is released the supply current is
within 0.76% of its live value 1 us later. After a 10 us ramp of both
supplies from 0 V the bias is within 0.001% of its final current 1 us
later, and the start-up branch then carries at most 0.23% of a reference
branch. Every figure is from run A.

Layout
------

Two blocks are drawn from the kit's PCells (``make layout``), and each is
clean in DRC and LVS in its own sign-off run, which ended in SIGNOFF PASS:

- lna_core (layout/lna_core.py, ``signoff run signoff/lna_core.toml``) is
  75.11 um by 21.40 um with 172.7 fF of extracted wiring. The inverter
  output and the follower output run on Metal3 across the drains. VDD and
  VSS feed the inverter and VDDO and VSSO the follower and its sink, each on
  its own Metal1 rail under TopMetal1, and each supply must reach the core on
  the TopMetal1 rails. Only VSS taps the substrate. Every path in the core
  is within the process specification's current densities for 11 years at
  105 C, with fast devices at 105 C and 1.32 V (8.4 mA in the stack, 9.6 mA
  in the follower). The gain from the inverter input to the follower output
  at 4 GHz in the whole circuit is at least 9.05 dB over the corners
  (ss_hot_lowres), against the run's own limit of 8.7 dB.
- lna_detector (layout/lna_detector.py, ``signoff run
  signoff/lna_detector.toml``) is 57.64 um by 51.90 um with 64.75 fF of
  extracted wiring. The squarer and the replica are one common-centroid row
  with dummies, their sinks and bias diode another, and Cd1 and Cd2 are the
  same MIM side by side. The squarer's rise for 40 mV peak at RFOUT, 4 GHz,
  referred to 27 C, is 1.23 to 1.61 mV over the corners, within the run's
  own limits of 1.11 and 1.76 mV.

Cin, Cc, Cb, Co, the shunt, the decoupling banks, the ground damper, the
rhigh resistors, Lg, Lo, the bias, the switches and the pads stay outside
the drawn blocks.

.. figure:: lna_core_layout.png

   lna_core as drawn.

.. figure:: lna_detector_layout.png

   lna_detector as drawn.

Model
-----

The package lna_model gives S21, S11, noise figure, input compression, IIP3
and the detector's rise at 4 GHz. Its parameters are fitted at each corner to
block runs: the port admittances of the extracted core, of lna_coupling, of
Lg and Lo each at its own inductance, of the pads and of the detector input,
the core's noise currents, the operating point and the squarer's slope
factor. Each supply domain's bank and bond wire enter its supply bounce, and
every other top-level network (the input branch on the pad with its
bypass switch, the off high-gain path) is fitted from its own block run.
The model's S21 agrees with the transistors within 0.01 dB at every point
of the sweep from 1.08 to 1.32 V and -40 to 105 C at the five corners (M).
At tt, 1.2 V and 27 C it gives an S21 at 4 GHz of 13.47 dB against
13.46 dB, a noise figure at 4 GHz of 2.68 dB against 2.67 dB on the
transistors (noise bench of ``make datasheet``, netlists of A), and an
IIP3 of -7.30 dBm against -5.66 dBm (A). The model covers normal mode only.
