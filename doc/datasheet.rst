LNA for the 3.1 to 5 GHz UWB receive path
==========================================

Datasheet

The IP is a low-noise amplifier for the receive path of an impulse-radio UWB
transceiver on IHP SG13G2, built from 1.2 V sg13_lv devices. A
resistive-feedback current-reuse inverter gives the gain and a broadband
50 ohm input match. Its NMOS and PMOS share one bias current, so their
transconductances add. The gate inductor Lg sits in series with the NMOS gate
alone and extends the band to 5 GHz. A source follower in an isolated p-well
drives the 50 ohm output. A constant-gm bias with start-up feeds every branch,
and a damped MIM bank decouples the supply on chip. In test mode a squaring
detector reports the gain as a DC voltage, so wafer sort can read it without
a network analyser.

Block diagram
-------------

::

              Cin             Rf
   RFIN ──┤├──●───────────/\/\/\──────────┐
              │  PMOS gate                 │         Cb                       Co
              │                            ●─────────┤├──── follower ──●────┤├───●── RFOUT
              └── Lg ──┤├── NMOS gate      inverter output    (p-well)  │          │
                       Cc                                               sink    Cd1, Cd2
                                                                         │          │
      TE, PD ──► switches ──► constant-gm bias, start-up ──► mirrors ───┘     squarer ──► DETP
                                                                              replica ──► DETN

The drawn core (lna_core) holds the inverter, Rf, the inverter's bias mirror,
the follower and its sink. Lg is a lumped element outside the core. The DC
blocks, the coupling capacitors, the gate bias resistors and the supply
decoupling are in lna_coupling, and the bias, detector and mode switches are
blocks of their own.

Pins
----

=========== ============== =====================================================
Pin         Kind           Function
=========== ============== =====================================================
VDD         supply         1.08 to 1.32 V
VSS         ground         substrate and ground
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
Junction temperature     -40        27         105        C
Source and load          n/a        50         n/a        ohm
Detector meter load      10         n/a        n/a        Mohm
======================== ========== ========== ========== =====

The figures below were simulated with VDD fed through 1 nH in series with
0.3 ohm (a bond wire and its pad), 80 fF of pad capacitance on RFIN and
RFOUT, and TE and PD driven through 1 kohm.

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
- M: the Python model, fitted at each corner to block runs of the extracted
  core (``make model-sweep``, doc/model_sweep.txt).

================================================ ======= ======= ======= ==== ==== =================
Parameter                                        Minimum Typical Maximum Unit Src  Limit
================================================ ======= ======= ======= ==== ==== =================
S21, lowest over 3.1 to 5 GHz                    7.77    11.08   12.54   dB   A    at least 9 [1]_
S21, lowest over 3.1 to 5 GHz, mismatch          10.88   n/a     11.27   dB   B    at least 9
S21 at 4 GHz                                     9.20    12.33   13.59   dB   D    n/a
Noise figure, highest over the band, 290 K       2.09    2.88    4.40    dB   A    at most 5.0
S11, highest over the band                       -10.57  -10.22  -7.92   dB   A    at most -7
S22, highest over the band                       -7.05   -4.93   -3.97   dB   A    at most -10 [2]_
Rollett K, lowest from 10 MHz to 20 GHz          2.32    2.79    4.16         A    above 1
\|delta\|, highest from 10 MHz to 20 GHz         0.9984  0.9989  0.9992       A    below 1
IIP3 at 4.0 and 4.1 GHz                          n/a     -5.26   n/a     dBm  A    at least -10 [2]_
Input 1 dB compression at 4 GHz                  n/a     -15.58  n/a     dBm  C    n/a
Supply power, normal mode, TE low                n/a     13.91   n/a     mW   A    at most 17
Supply current with PD high                      0.17    0.26    0.68    uA   A    at most 20
Supply current with PD high, fast devices, 105 C n/a     n/a     6.71    uA   A    at most 20
Bias error 1 us after a 10 us supply ramp        0.0002  0.0002  0.0055  %    A    at most 5
Supply current error 1 us after PD release       0.011   0.14    1.08    %    A    n/a
Detector-read gain error, 27 C                   0.16    0.16    0.84    dB   A    at most 1.5
Detector-read gain error, 27 C, mismatch         0.09    n/a     0.35    dB   B    at most 1.5
Lg series resonance with the NMOS gate           8.16    8.74    9.47    GHz  A    n/a
Model S21 error against the transistors, 4 GHz   0.05    0.08    0.13    dB   A, M at most 0.7
================================================ ======= ======= ======= ==== ==== =================

.. [1] Missed at ss_hot (7.77 dB) and ss_hot_lowres (7.84 dB). At 1.08 V and
   105 C the 100 mV headroom of the inverter NMOS caps its current density.
   The row is open in signoff/pending, and the attempts to close it are kept
   in the design notes.
.. [2] Stretch goal. S22 misses it at every corner because the follower's
   output resistance is well below 50 ohm.

Gain outside the band is highest near 2 GHz, so interferers there are
amplified more than the UWB signal. Run D gives:

============= ======= ======= ======= =======
Corner        1 GHz   2.4 GHz 4 GHz   7 GHz
============= ======= ======= ======= =======
tt            12.57   14.01   12.33   8.88
ss_hot        11.58   11.96   9.32    5.31
ss_hot_lowres 10.51   11.22   9.20    5.58
ss_cold       12.41   13.39   10.98   7.06
ff_cold       12.74   14.61   13.59   10.50
============= ======= ======= ======= =======

S21 in dB. Touchstone files of every corner are written by
``make touchstone`` into build/touchstone.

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
linear in log10 of the rise between its rows. At the typical gain (12.33 dB
at 4 GHz) the curve gives a rise of about 1.6 mV.

.. figure:: datasheet_detector_curve.png

   Conversion curve (``make curve``, tt, 1.2 V, 27 C).

The read is accurate to 0.84 dB at 27 C over the corners (run A) and to
0.35 dB over the mismatch samples (run B). Away from 27 C the rise follows
the thermal voltage, and the read errs by +0.96 dB at -40 C and -1.17 dB at
105 C at tt (``make detector-spot``, doc/detector_temperature_tt.txt), so
sort must be done near 27 C. The model predicts this error over the whole
range; it reads 0.37 dB low at tt and 27 C, where the curve was taken, and
its largest figure is 1.99 dB at ff_cold and 105 C.

.. figure:: datasheet_read_error.png

   Detector-read gain error against temperature, from the model (M).

Power-down and start-up
-----------------------

PD high turns off the bias, the start-up circuit, every mirror and the
detector. The supply current is then at most 0.68 uA at the sign-off corners
and 6.71 uA with fast devices at 105 C. After PD is released the supply
current is within 1.08% of its live value 1 us later. After a 10 us supply
ramp from 0 V the bias is within 0.0055% of its final current 1 us later, and
the start-up branch then carries at most 0.23% of a reference branch. Every
figure is from run A.

Layout
------

lna_core is 75.11 um by 18.18 um. It is drawn from the kit's PCells by
layout/lna_core.py (``make layout``), is clean in DRC and LVS in
``signoff run signoff/lna_core.toml``, and carries 130.8 fF of extracted
wiring. The inverter output and the follower output run on Metal3 across the
drains. Cin, Cc, Cb, Co, the decoupling bank, the rhigh resistors, Lg and the
pads stay outside the core.

.. figure:: lna_core_layout.png

   lna_core as drawn.

Model
-----

The package lna_model gives S21, S11, noise figure, input compression, IIP3
and the detector's rise at 4 GHz. Its parameters are fitted at each corner to
block runs: the port admittances of the extracted core, of lna_coupling, of
Lg, of the pads and of the detector input, the core's noise currents, the
operating point and the squarer's slope factor. The model's S21 agrees with
the transistors within 0.13 dB at every point of the sweep from 1.08 to
1.32 V and -40 to 105 C at the five corners (M). At tt it gives a noise
figure of 2.59 dB against 2.86 dB on the transistors (noise bench on the
netlist of A), an input 1 dB compression of -16.07 dBm against -15.58 dBm
(C), and an IIP3 of -6.44 dBm against -5.26 dBm (A).
