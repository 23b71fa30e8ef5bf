Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked failing cases through it by hand. A second reading of the plan
against the specification added cases S1 to S3. The table keeps each case
that held, its severity, the fix and the run or test that covers it. Runs are
named as ``signoff sim signoff/lna.toml BENCH --corner CORNER`` or as the
whole ``signoff run signoff/lna.toml``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A constant-gm bias raises current and overdrive as mobility falls, so
       margins set at ss_cold put the inverter NMOS and the buffer sink in
       triode at ss_hot. An rhigh reference widens the spread.
     - serious
     - The reference resistor is rppd. Headroom is judged at every corner by
       own rows on the inverter NMOS and the sink (at least 100 mV above
       their saturation voltage). Both rows still miss at ss_hot and the
       inverter row at ss_cold, and are pending.
     - op bench, rows inverter_headroom and sink_headroom; operating-point
       table in the design notes; s21 and s11 at ss_hot
   * - R2
     - The gain budget left out the inverter output capacitance, so S21 at
       5 GHz and ss_hot lands near the limit.
     - serious
     - The budget is written at 5 GHz with the output node capacitance taken
       from the devices at tt, and Rf is sized from the gain reached.
     - s21 at every corner; output node budget in the design notes
   * - R3
     - The Lg resonance with the NMOS gate placed near the band shorts the
       input through the inductor loss.
     - serious
     - Lg is 2.77 nH, which with the NMOS gate and its Miller term resonates
       at 8.44 GHz at ff_cold and higher at the other corners (schematic,
       whole sign-off run). The resonance is measured, not assumed.
     - own row lg_resonance (sp bench, peak of the NMOS gate boost, at
       least 8 GHz); s11; rollett_k around the resonance at ff_cold
   * - R4
     - ngspice gives the source resistor its noise at the circuit
       temperature, so NF reads low when hot and high when cold.
     - serious
     - The noise-figure measurement refers the source to 290 K. For a
       6.02 dB pad at 105 C the formula gives 6.91 dB (the review's text
       quoted 6.89 dB).
     - tests/test_noise.py: attenuator at 16.85 C reads its loss, and at
       105 C reads 10 log10(1 + (L - 1) T/290)
   * - R5
     - A single tap capacitor into the MOS gate moves with the MIM and oxide
       corners in opposite directions.
     - serious
     - Two-MIM divider (200 fF over 200 fF). The squarer gate and its wire
       are measured against the tap and held below 8%.
     - detector_gain at tt, ss_hot and ff_cold; own row detector_tap
   * - R6
     - The slope factor spreads at minimum length and moves the read.
     - serious
     - Squarer and replica are 1 um long at about 1 uA.
     - detector_gain at ss_hot
   * - R7
     - A start-up that never releases passes every locked row.
     - serious
     - The start-up branch current after settling is measured, and PD is
       held high through a ramp and released at 12 us.
     - own rows startup_release (at most 1% of a reference branch) and
       pd_release (within 5% 1 us after release), every corner
   * - R8
     - A signed error figure fails a lone maximum or lets a large negative
       error pass.
     - minor
     - Error figures are printed as magnitudes.
     - tests/test_detector.py, errors of both signs
   * - R9
     - K at 10 MHz is a small difference of terms near 1.
     - minor
     - The S-parameters are written with 16 digits and read in double
       precision.
     - tests/test_stability.py, a two-port with a known K near 10 MHz
   * - R10
     - A series resistance for Q = 10 at 4 GHz gives Q = 12.5 at 5 GHz.
     - minor
     - The resistance gives Q = 10 at 5 GHz (8.70 ohm for 2.77 nH).
     - circuits/lna_ind.spice
   * - S1
     - The settle error compares the current 1 us after the ramp with the
       same run's end, so a bias that never starts, or one still creeping
       at the end, reads near 0%.
     - serious
     - The startup bench takes the reference from the live operating point
       at full supply, the one the sp bench uses. The error after the ramp
       and after PD release is taken against it, and the run's own end
       value must lie within 1% of it.
     - rows startup and pd_release, own row startup_live, every corner
   * - S2
     - Headroom set at ss_hot misses slow devices at 105 C and 1.08 V with
       low resistors, where the constant-gm current is higher still.
     - serious
     - Not built yet. The corners count as closed only after that crossing
       and the others of the specification have been run.
     - pending item crossing_runs
   * - S3
     - No figure shows that PD turns the IP off, with TE low or high.
     - serious
     - The startup bench measures the supply current with PD high, for TE
       low and high, at every corner and once with fast devices at 105 C.
     - own rows pd_current and pd_current_fast_hot (at most 20 uA); the
       worst is 5.0 uA with fast devices at 105 C (schematic, whole
       sign-off run)

Found with no fault: supply power at tt, cap_cmim sizes, cancellation of the
detector offset between tone off and tone on, TE and PD leaving no harmful
floating node, compression at -30 dBm, and the CPU time of a whole run.
