Design notes
============

These notes keep the operating points, the capacitance budget of the
inverter output and every design failure met so far, with its cause and fix.
All figures are from the schematic with estimated wire loads, simulated by
``signoff sim signoff/lna.toml BENCH --corner CORNER`` or by the whole
``signoff run signoff/lna.toml``. No block is drawn yet, so no figure here
comes from an extracted layout.

Operating points
----------------

Run: ``signoff sim signoff/lna.toml op --corner CORNER`` for each corner
(schematic). The margins are the drain voltage less the saturation voltage
that the device model reports.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - Supply, temperature
     - 1.2 V, 27 C
     - 1.08 V, 105 C
     - 1.08 V, -40 C
     - 1.32 V, -40 C
   * - Reference branch (uA)
     - 49.4
     - 51.1
     - 30.1
     - 48.9
   * - Inverter stack (mA)
     - 3.85
     - 3.49
     - 2.15
     - 4.13
   * - Source follower (mA)
     - 5.15
     - 4.80
     - 3.15
     - 5.39
   * - Supply current (mA)
     - 9.32
     - 8.61
     - 5.49
     - 9.84
   * - Inverter output (V)
     - 0.487
     - 0.336
     - 0.359
     - 0.646
   * - PMOS source-gate voltage (V)
     - 0.713
     - 0.744
     - 0.721
     - 0.674
   * - gm of NMOS plus PMOS (mS)
     - 49.9
     - 41.0
     - 38.1
     - 57.6
   * - Inverter NMOS margin (mV)
     - 231
     - 67
     - 159
     - 399
   * - Buffer sink margin (mV)
     - 202
     - 9
     - 156
     - 380

The reference does not follow the plan's expectation of 1.4 times the
typical current at ss_hot. The beta multiplier runs at about the typical
current at ss_hot and at 0.6 times at ss_cold, because its 1 um devices sit
in moderate inversion, where the square law behind a constant gm does not
hold. The inverter's gm therefore falls by 18% at ss_hot and by 24% at
ss_cold. At ss_hot the margins are short for another reason: at 1.08 V the
PMOS source-gate voltage and the NMOS saturation voltage leave 67 mV, and the
follower's gate-source voltage leaves the sink 9 mV.

Inverter output capacitance
---------------------------

Run: ``signoff sim signoff/lna.toml op --corner tt`` (schematic) for the
device parts. The Rf body is estimated from the kit's area coefficient of
rppd (90 aF/um2), and the wire is the cparasitic loads of the netlist. The
follower's gate-source part is bootstrapped by the follower gain, 0.57
into 50 ohm, so 45% of it is counted.

.. list-table::
   :header-rows: 1

   * - Part
     - fF
   * - Inverter NMOS drain, intrinsic and junction
     - 14
   * - Inverter PMOS drain, intrinsic and junction
     - 18
   * - Gate-drain overlap of both inverter devices
     - 75
   * - Follower gate to drain and bulk, through Cb
     - 72
   * - Follower gate to source, 45% of 131
     - 59
   * - Rf body (rppd, 4 um by 12.4 um)
     - 5
   * - Wire at the inverter output and the follower gate
     - 25
   * - Total, against a budget of 300
     - 268

With 50 mS of gm into 268 fF the inverter's gain-bandwidth is about 30 GHz.
Run ``signoff sim signoff/lna.toml stages --corner tt`` (schematic) gives
the gain by stage: the inverter has 17.8 dB at 3 GHz and 16.1 dB at 5 GHz,
Cb and the follower gate lose 0.4 dB, and the follower loses 4.8 dB into
50 ohm (a gain of 0.57).

Design failures
---------------

Each figure below comes from the schematic, from the bench named in
brackets at the corner given, on the revision of the circuit that the
paragraph describes.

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

**Still open.** S21 is 8.95 dB at ss_cold and 8.98 dB at ss_hot, against
9 dB. The inverter NMOS keeps 67 mV and the sink 9 mV above saturation at
ss_hot, against 100 mV. A wider sink restores its margin but its drain
capacitance costs 0.2 dB at ss_cold, and a reference of 0.13 um devices
raises the ss_cold current but not the ss_hot gm. These rows are pending and
are to be closed with the corners. S22 (a stretch row) is -6.2 dB at ff_cold,
because the 5 mA follower's output resistance is about 20 ohm.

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

**Device currents lost after reset.** A save list given before reset does
not carry over, and the start-up branch currents read zero. The save list is
given after each reset.

**First planted fault not caught.** A mirror output typed ten times too
wide in the bias block only raised the supply power to 15.5 mW at tt, because
the PMOS mirror left saturation and the inverter PMOS limited the stack. The
fault now planted is a buffer sink mirror input typed ten times too narrow,
which raises the power to 26 mW.
