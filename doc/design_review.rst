Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked failing cases through it by hand. A second reading of the plan
against the specification added cases S1 to S3, and a device-by-device
reading of the first circuit, each finding shown by one simulation, added
cases C1 to C7. A reading of the drawn core and the model added cases D1 to
D6, each shown by one simulation on copies of the blocks, and a reading of
the planned change from the circuits, with no simulation, added D7 to D12.
A run of the signed-off revision with bonded grounds and a reading of the
high-gain plan added E1 to E5 and H1 to H5. The whole sign-off of the
high-gain first cut, run again with the op bench in high-gain mode at the
slow corners and with trials on copies of the blocks that were not kept,
added G1 to G9. A reading by hand of the plan for the high-gain mode at
every corner and for the drawn high-gain blocks, against the netlists and
run folders of that revision, added J1 to J11.

The table keeps each case that held, its severity, the fix and the run or
test that covers it. The own rows named in the last column are in
signoff/lna.toml, and signoff/pending lists any that is not yet met. Some
cases are covered only by the next stage of work, in which lna_stage2,
lna_lg_bypass and lna_bias are drawn and the model gains the high-gain path.
Their last column says that they are not yet covered. Runs are named as
``signoff sim signoff/lna.toml BENCH --corner CORNER`` or as the whole
``signoff run signoff/lna.toml``, in which lna_core and lna_detector are
the extracted layouts and every other block is the schematic.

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
       their saturation voltage). Both rows are met since the changes of C3.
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
     - Lg is 2.45 nH, which with the NMOS gate and its Miller term resonates
       at 8.16 GHz at ff_cold and higher at the other corners (extracted
       core, whole sign-off run). The resonance is measured, not assumed.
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
     - The resistance gives Q = 10 at 5 GHz (7.70 ohm for 2.45 nH, and 6.60 ohm for Lo's 2.1 nH).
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
     - That case is the locked corner ss_hot_lowres (C4). The other crossings
       run outside CI and are recorded in the design notes.
     - every row at ss_hot_lowres; ``make crossings``
   * - S3
     - No figure shows that PD turns the IP off, with TE low or high.
     - serious
     - The startup bench measures the supply current with PD high, for TE
       low and high, at every corner and once with fast devices at 105 C.
     - own rows pd_current and pd_current_fast_hot (at most 20 uA); the
       worst is 6.8 uA with fast devices at 105 C (whole sign-off run)
   * - C1
     - No supply decoupling in the IP and an ideal supply in every bench.
       With 1 nH and 0.3 ohm in VDD, S21 fell from 10.80 to 6.54 dB at tt
       and K to 0.59 (sp, schematic of the first circuit).
     - serious
     - Every bench feeds VDD through 1 nH and 0.3 ohm. lna_coupling holds
       20 pF of undamped cap_cmim and 60 pF behind 7.7 ohm of rppd, which
       damps the 1.1 GHz resonance of the bond wire with the 20 pF.
     - s21, rollett_k and rollett_delta at every corner with the supply
       model in place
   * - C2
     - No S21 margin for the drawn core, and no MIM bottom plates.
     - serious
     - Cin, Cb and Co are cap_rfcmim, each bottom plate on the side that
       costs least. Cc stays cap_cmim with its bottom plate as a 16 fF load.
       The 9.8 dB target on the schematic was not reached (9.0 dB at ss_hot
       without the core's wiring), and the extracted core loses another
       1.2 dB there, most of it to Metal1 coupling inside the devices.
     - s21 at every corner on the extracted core, met since the change of
       D1
   * - C3
     - Headroom cannot be closed by sizing at 1.08 V.
     - serious
     - A reference of 2 um devices near strong inversion, flat over
       temperature; the inverter at 21 and 66 uA/um (PMOS, NMOS) at tt; the
       follower in an isolated p-well with its bulk on its source, which
       lowers its gate-source voltage; a 185 um by 0.6 um sink.
     - own rows inverter_headroom and sink_headroom at every corner, on
       node voltages of the extracted core
   * - C4
     - Slow devices hot at 1.08 V with low resistors were not a corner.
     - serious
     - ss_hot_lowres is a locked corner. It sets the headroom, with 142 mV
       on the inverter NMOS and 110 mV on the sink.
     - every row at ss_hot_lowres
   * - C5
     - The headroom figures read device internals that extraction renames.
     - serious
     - The op bench holds a probe device of each judged size at the core's
       node voltages through voltage-controlled sources and reads the
       probe's saturation voltage.
     - own rows inverter_headroom and sink_headroom on the extracted core
   * - C6
     - The default rfmode=0 leaves out gate resistance and the
       non-quasi-static channel.
     - minor
     - Measured, not changed. rfmode=1 on the inverter and follower costs
       3.1 dB of S21 and adds 1.8 dB of noise figure at tt (schematic), far
       more than the 0.2 dB estimated. The drawn devices are plain PCells,
       which the extraction simulates with rfmode=0.
     - ``make rfmode``, recorded in the design notes
   * - C7
     - S21 peaks below the band, so interferers below 3.1 GHz gain more
       than the signal.
     - minor
     - No row holds it. The gain at 1, 2.4 and 7 GHz at every corner is
       given in the datasheet.
     - ``make datasheet`` (doc/datasheet_out_of_band.txt), design notes
   * - D1
     - S21 missed 9 dB at ss_hot (7.77 dB) and ss_hot_lowres (7.84 dB) on
       the extracted core, because the response fell 2.9 dB across the band
       and headroom capped the stack current. Sizes and currents alone moved
       it by tenths of a dB and broke a headroom row first.
     - serious
     - A switched 1.6 kohm shunt from the input node to VSS shifts the
       inverter output 0.18 V above the PMOS gate, which carries 46% more
       stack current. A 2.1 nH Lo with 100 ohm across it peaks the follower
       gate. S21 is at least 9.66 dB (ss_hot_lowres) with the core redrawn.
     - s21 at every corner on the extracted core; pd_current and
       pd_current_fast_hot; rollett_k; ground_k
   * - D2
     - The drawn core is simulated with rfmode=0 and a capacitance-only
       extraction, so its gate resistance is nowhere.
     - serious
     - Each device's gate resistance was estimated from its drawn fingers,
       contacts and the kit's GatPoly sheet resistance (5.49 ohm for xmp1,
       1.75 for xmn1, 2.08 for xmsf). In series at the gates it costs 0.14 dB
       of S21 and 0.10 to 0.14 dB of NF at tt and ss_hot, under the 0.2 dB
       that would call for contacts at both ends.
     - ``make gate-resistance``; design notes, "Gates and current density"
   * - D3
     - No bench put inductance in the ground, and the peaking inductor lowers
       the ground inductance the amplifier tolerates.
     - serious
     - The ground bench puts 50 pH between VSS and the ports' ground, and
       the damping of Lo was chosen for it (100 ohm, not 150). ``make
       ground`` finds the largest ground inductance with K above 1 at every
       corner, which the datasheet states.
     - own rows ground_k and ground_delta at every corner; ``make ground``
       (doc/ground.txt)
   * - D4
     - The op bench's probe devices repeated the sizes of xmn1 and xmsk by
       hand, and nothing caught a drift.
     - minor
     - A test reads both files and fails on any difference.
     - tests/test_probe_sizes.py, with a drifted case in tests/cases
   * - D5
     - The documents blamed the miss on headroom alone and gave no gain
       budget by stage.
     - minor
     - The stages bench prints the gain of each stage at 5 GHz, and the
       design notes and datasheet carry the budget at ss_hot before and
       after the change.
     - stages bench; design notes, "Gain budget by stage"
   * - D6
     - From the follower output to RFOUT the signal kept 0.93 to 0.95, where
       Co alone explains 0.987, and nobody had placed the rest.
     - minor
     - The loss was placed among the pad (0.12 dB), the detector tap
       (0.15 dB), Co's bottom plate (0.09 dB) and Co's reactance (0.11 dB).
       Co grew to 7.4 pF for 0.07 dB at the slow corners.
     - design notes, "Output network"; s21 at every corner
   * - D7
     - The power-down switch can eat the level shift when it is small or
       sits at the input end of the shunt.
     - serious
     - The switch is at the VSS end and 20 um wide, under 3% of the shunt
       at ss_hot. The shunt is rppd, whose spread over temperature is
       small.
     - inverter_headroom at every corner (at least 142 mV);
       pd_current_fast_hot
   * - D8
     - lna_ind fixed 2.45 nH, so an instance for Lo would have been Lg.
     - minor
     - lna_ind takes l on each instance, with its series resistance derived
       for Q = 10 at 5 GHz. Its default of 0 stops ngspice, so an instance
       that forgets l cannot run.
     - circuits/lna_ind.spice; every bench
   * - D9
     - The model fed the follower gate straight through Cb and typed the
       block ports by hand, so Lo would have been a division by zero.
     - minor
     - Cb, loi's shunt and the damped Lo are a series term of the model,
       carried into the noise and compression paths, and fitted from block
       runs of each inductor instance. The block decks read their ports
       from the schematics, and a missing or zero admittance stops the
       bench.
     - model_s21 at every corner; tests/test_model.py
   * - D10
     - The planted circuit faults used lna_bias lines as context that the
       change moves.
     - minor
     - Both patches were made again from the changed lna_bias. The
       reference fault now leaves 9.30 dB at tt, so it is aimed at s21,
       which it fails at the slow hot corners.
     - faults check of ``signoff run signoff/lna.toml``
   * - D11
     - benches/core_gain.sp typed the top-level wiring again.
     - minor
     - The bench includes circuits/lna.spice and probes the core through
       the top level.
     - core_gain in ``signoff run signoff/lna_core.toml``
   * - D12
     - ``make`` labelled every figure "schematic" and ran its benches one
       after another.
     - minor
     - The table labels each figure by the netlist that made it, read from
       each run's cells.spice, and the benches run side by side.
     - ``make``; tests/test_netlist_label.py
   * - E1
     - The output current returned through VSS, which also references the
       inverter, so K fell below 1 with 130 pH in VSS at tt and 200 pH at
       ff_cold, with or without Lo. With the output domain split, the
       output's capacitance to the substrate (sink drain, pad, Co's bottom
       plate, detector tap) and the two bond wires still resonated near
       8 GHz, and K was 0.64 with 250 pH in each bond at ff_cold.
     - serious
     - The follower drain, the sink and its mirror and a damped bank of
       their own move to VDDO and VSSO. A damper of 4 pF and 40 ohm joins
       VSS to VSSO at RF and leaves them apart at DC, and K stays above 1
       to 430 pH in each bond at every corner (``make ground``, core and
       detector extracted).
     - own rows bonded_k and bonded_delta (150 pH in each ground bond, 1 nH
       and 0.3 ohm in each supply) and ground_k, ground_delta (50 pH) at
       every corner; ``make ground`` (doc/ground.txt)
   * - E2
     - A second inverting stage on the single supply pin oscillates near
       1 GHz (K -0.81 at tt).
     - serious
     - The output domain has its own supply pin VDDO and bank. Stage 2 and
       both buffers sit on it.
     - own rows hg_k and hg_delta (150 pH in each ground bond, 1 nH and
       0.3 ohm in each supply) and hg_k_ideal_ground, hg_delta_ideal_ground,
       at every corner in high-gain mode
   * - E3
     - A self-biased stage 2 has almost no current at the slow corners.
     - serious
     - Stage 2's current is held by a mirror from lna_bias, shut at its
       PMOS output in normal mode.
     - stage2_ma of the op bench (hg = 1) and hg_power at tt; hg_s21_typical
       at tt, which is met
   * - E4
     - \|delta\| is 0.999 near 10 MHz at ff_cold, where both DC blocks make
       the ports almost lossless reflections.
     - minor
     - None needed. It is printed by every sp and ground run.
     - rollett_delta, ground_delta and bonded_delta
   * - E5
     - Normal-mode power is close to the 17 mW limit, and the high-gain
       parts must add no normal-mode current.
     - minor
     - The split adds no current. The power row sums VDD and VDDO. Stage
       2's mirror is to be shut at its PMOS output.
     - power (startup bench, both supplies summed)
   * - H1
     - A series switch in the normal-mode path costs 0.8 to 0.9 dB of S21
       at ss_hot_lowres, more than the margin.
     - serious
     - The mode is chosen by bias, with the one RF switch at stage 2's
       input and the idle buffer's gate pulled to VSS.
     - s21 and every normal-mode row with the high-gain parts in place and
       off; own row hg_normal_cost, which stands in signoff/pending
   * - H2
     - The Lg resonance lies inside the high-gain band, so S11 at 10.6 GHz
       is -4.4 to -6.9 dB.
     - serious
     - The input network was run to 10.6 GHz before stage 2 was sized, and
       a switch shorts the pad-side part of Lg in high-gain mode.
     - hg_nf at tt, which is met, and hg_nf_corners; hg_s11 at every corner
       (G2); lg_resonance in normal mode
   * - H3
     - High-gain targets written at tt miss the slow hot corner by about
       7 dB at 10.6 GHz.
     - serious
     - The budget is written at ss_hot and 10.6 GHz, which puts the design
       point near 16 dB at tt.
     - hg_s21_typical at tt, hg_s21 and hg_ripple at every corner; the
       budget in the design notes, "High-gain mode"
   * - H4
     - The high-gain detector read leaves the conversion curve and would
       take the locked detector figures with it.
     - serious
     - The read has its own bench and post script at tt, with a -36 dBm
       tone.
     - own row hg_detector at tt
   * - H5
     - The model typed its own pins, so VDDO and VSSO would be undriven in
       its reference run, and its supply-bounce term coupled the buffer
       drain into the PMOS supply.
     - serious
     - The model's decks read their pins from the schematics and feed
       VDDO through its own bond wire, and each domain's bond and bank act
       on its own devices.
     - model_s21 at every corner; tests/test_model.py
   * - G1
     - Below 5 GHz the high-gain mode gave no more gain than normal mode.
       At 4 GHz and tt its S21 was 13.1 dB against 13.5 dB, and at 3.1 GHz
       and ss_hot 10.0 dB against 11.9 dB (whole sign-off run of the first
       cut). Stage 2's gain was lost in buffer H, half as wide as buffer N,
       and in buffer N's gate network, which loads the inverter output in
       this mode.
     - serious
     - Stage 2's gain and the output stage are set so that high-gain mode
       is a step up wherever both modes work, with a design target of 3 dB
       at 4 GHz.
     - own row hg_step at every corner (step bench, high-gain less
       normal-mode S21 at 4 GHz, one deck running both modes, at least
       0 dB). Missed and pending: -0.002 dB at tt, -2.46 dB at
       ss_hot_lowres, +1.02 dB at ff_cold (design notes, "High-gain mode
       at every corner")
   * - G2
     - Buffer N's gate network cannot be switched out. A PMOS switch in
       series inside it, where the DC level is VDD, took the high-gain S11
       to -8.1 to -9.6 dB at tt, ss_hot and ss_hot_lowres, but at its best
       width (80 um) cost normal-mode S21 1.0 dB at tt and 1.35 dB at
       ss_hot_lowres and left normal-mode S11 at ss_hot at -6.92 dB. Used
       as the damping of Lo in place of its resistor, it kept normal-mode
       S21 but K fell below 1 with ideal grounds (trials on copies, not
       kept).
     - serious
     - No switch is placed in buffer N's network. The high-gain match is
       taken from the input side by a feedback branch beside Rf that is
       switched in by HG, with a device whose off capacitance is a few fF.
     - own row hg_s11 at every corner; normal-mode s11 and s21 at every
       corner. The branch was tried three times and not kept (design notes,
       "Feedback branch beside Rf"); hg_s11 is pending at -4.42 dB
       (ff_cold) to -5.49 dB
   * - G3
     - At the slow corners the high-gain S21 is set at 10.6 GHz by three
       stages of 0.13 um devices at 105 C. The first cut gave 6.49 dB at
       ss_hot and 6.33 dB at ss_hot_lowres (whole sign-off run). On copies,
       stage 2 driving RFOUT itself from a choke, with buffer H removed and
       the sink shut in this mode, gave 7.22 and 6.72 dB. Stage 2's current
       held at its tt value added 0.45 to 0.6 dB to the first cut and
       1.4 dB to the direct drive (8.66 dB at ss_hot). Buffer N's network
       removed added 0.5 dB, and more inverter current at ss_hot lost
       0.44 dB and left its NMOS 19 mV of margin.
     - serious
     - The levers are taken in that order. Stage 2's current is held over
       process, and the output stage is chosen on gain at ss_hot and on
       stability. The row at every corner stays at 9 dB, and if three
       recorded attempts leave it missed it stands in signoff/pending with
       its best figure and this analysis.
     - own rows hg_s21 at every corner (at least 9 dB) and hg_s21_mismatch
       (30 mismatch samples at tt, at least 12 dB); hg_s21_typical at tt.
       hg_s21_typical (12.59 dB) and hg_s21_mismatch (12.41 dB) are met;
       hg_s21 is pending at 5.67 dB (ss_hot) and 6.58 dB (ss_hot_lowres)
       after six recorded attempts
   * - G4
     - In high-gain mode the sink left saturation at ss_hot_lowres (margin
       -2 mV, 16 mV at ss_hot, inverter NMOS 113 mV, op bench with HG high
       on the first cut), because buffer H, narrower and with its bulk on
       VSS, holds the output node lower than buffer N. No row held headroom
       in this mode.
     - serious
     - Headroom in high-gain mode is judged at every corner for the
       inverter NMOS, the device that carries the output current and
       stage 2, each at least 100 mV above saturation. The output stage and
       the headroom are chosen together (J8).
     - own rows hg_inverter_headroom, hg_output_headroom and
       hg_stage2_headroom at every corner (op bench, HG high). Met: 113, 106
       and 265 mV at their worst corners, with two fifths of the sink
       mirror shut in this mode
   * - G5
     - The high-gain parts took most of the normal-mode margin. S21 at
       ss_hot_lowres fell from 9.66 to 9.28 dB and S11 at ss_hot from
       -8.45 to -7.78 dB (whole sign-off runs). The S11 share comes from
       the parts on the pad (the Lg bypass switch, the 8 kohm and the
       pad-side part of Lg), so a pad a little above its 80 fF estimate
       leaves little margin.
     - serious
     - hg_normal_cost stays, and normal-mode S11 is designed to -8 dB at
       every corner. lna_lg_bypass is drawn and extracted in the next
       stage.
     - s11 and s21 at every corner; own row hg_normal_cost at
       ss_hot_lowres. The drawn lna_lg_bypass is not yet covered and comes
       with the next stage. Normal-mode S11 at ss_hot is -7.77 dB, met
       against -7 dB but short of the -8 dB target; hg_normal_cost is
       pending at 9.27 dB
   * - G6
     - Stage 2's current was set by the 4 um series PMOS that shuts its
       mirror in normal mode, not by the mirror. Widening the mirror source
       from 20 to 60 um moved stage 2 only from 3.50 to 5.18 mA at ss_hot
       (trial on a copy).
     - serious
     - Either the mirror is shut at its gate (pulled to VDD), so that no
       switch sits in its current path, or the series switch is sized to
       drop less than 50 mV at the slow corners.
     - stage2_ma of the op bench with HG high at every corner; own row
       hg_stage2_headroom. The mirror is shut at its gate: 3.87 mA at
       ss_hot against 3.50 mA, 5.80 mA at tt, drain margin at least
       265 mV
   * - G7
     - High-gain stability has little margin against ground inductance.
       With 150 pH in each ground bond, hg_k was 1.19 at ff_cold against
       2.28 in normal mode, held by the damping of Loh (K was -52 near
       12.6 GHz without it). The direct drive gave 1.04 at tt (trial on a
       copy).
     - serious
     - The high-gain stability rows are judged with 250 pH in each ground
       bond. ``make ground`` sweeps the ground bonds and the supply bonds
       (1 to 3 nH) in both modes, and the datasheet gives each mode's
       requirement.
     - own rows hg_k_250 and hg_delta_250 at every corner; hg_k and
       hg_delta (150 pH); ``make ground`` (doc/ground.txt). hg_k (1.053 at
       ff_cold), hg_delta and hg_delta_250 are met; hg_k_250 is pending at
       0.977 (tt) and 0.872 (ff_cold). The high-gain requirement is
       150 pH in each ground bond with up to 2 nH in each supply bond
   * - G8
     - The README began with the news of the revision before it said what
       the IP is, and this table still gave hg_s21_typical (E3) and hg_nf
       (H2) as pending, though both are met.
     - minor
     - The README opens with the design, its block diagram and its results,
       with the revision's news under a heading of its own lower down. E3
       and H2 are mended.
     - the README and this table (no run). Done
   * - G9
     - ``signoff sim ... --at hg=1,lbond=150p`` is read as a sweep of hg,
       not as two settings.
     - minor
     - None needed in the rows, which set both values themselves. Runs
       outside CI give each setting its own ``--at`` flag.
     - hg_k, hg_delta, hg_k_250 and hg_delta_250, each setting hg and
       lbond in its own row. Done
   * - J1
     - A feedback branch beside Rf removes the level shift. At
       ss_hot_lowres in normal mode the input node sits at 0.276 V and the
       inverter output at 0.435 V, a shift of 0.159 V that leaves the NMOS
       162 mV (113 mV in high-gain mode). A DC-coupled branch that brings
       the feedback to k times Rf scales the shift by k, and the k of 0.7
       to 0.8 that a high-gain S11 of -7 dB needs takes 28 to 42 mV, which
       fails the 100 mV row (by hand).
     - serious
     - The branch is DC-blocked by a MIM behind its switch, and the
       switch's channel is held at VSS through rhigh, as S_h's is.
     - own row hg_inverter_headroom at every corner; inverter_headroom at
       every corner. The three attempts were built this way and kept the
       inverter margin at 216 mV (tt) and 113 mV (ss_hot_lowres); none was
       kept, for S11
   * - J2
     - Drawing lna_bias voids two planted faults. sink_mirror_wide and
       reference_resistor_long patch the schematic of lna_bias, which the
       extracted netlist replaces once its layout key lands, so neither
       patch changes what is simulated and the faults check fails. The
       second is also the fault that moves a figure of the model.
     - serious
     - Both faults are planted again on blocks that stay schematic before
       the layout key lands, one of them still moving a model figure.
     - not yet covered. The next stage covers it with the faults check of
       ``signoff run signoff/lna.toml``.
   * - J3
     - Drawing renames the devices that benches read, since the extractor
       numbers devices finger by finger. The startup bench reads xbias.xmna,
       xmsu2 and xmsi (startup_release), the model's block runs read
       xbias.xmna as the reference current (model_s21), and the op bench
       took stage 2's current from xstage2.xmn2.
     - serious
     - These figures move to probe copies at labelled nets before the
       layout keys land, as the op bench does for the inverter and the
       sink, and the layout scripts label the internal nets.
     - partly covered. The op bench reads stage 2's current and drain
       margin from probe copies at labelled nets (tests/test_probe_sizes.py
       checks their sizes against the blocks). The next stage covers
       startup_release, model_s21 and the stage-2 rows at every corner with
       the blocks extracted.
   * - J4
     - The high-gain stability rows at 250 pH had no lever. In normal mode
       K at ff_cold falls roughly as one over the ground inductance (6.89
       at 50 pH, 2.28 at 150 pH, 1.0 at 410 pH). With HG high the ground
       bench gave K of 0.79 with 200 pH and 0.54 with 250 pH in each ground
       bond at ff_cold, and 1.17 and 0.98 at tt (``signoff sim
       signoff/lna.toml ground --corner ff_cold --samples 0 --at hg=1 --at
       lbond=250p`` and its 200 pH and tt runs, on the first cut).
     - serious
     - ``make ground`` is run in high-gain mode first to give the present
       limit. The levers are damping at stage 2's output or at buffer H's
       gate, the damper between VSS and VSSO retuned, and loss above
       10.6 GHz.
     - own rows hg_k_250 and hg_delta_250 at every corner; ``make ground``.
       ``make ground`` gives 150 pH in high-gain mode with 1 nH in each
       supply bond; hg_k_250 is pending at 0.872 (ff_cold) after five
       recorded attempts, hg_delta_250 is met
   * - J5
     - The drawn blocks have no CPU budget. The whole circuit holds about
       204 MOS instances, 146 of them in the extracted core, and drawing
       lna_stage2, lna_lg_bypass and lna_bias brings it to about 320, since
       drawn blocks are simulated finger by finger. Each detector transient
       grows from about 130 to about 205 CPU-seconds (by hand).
     - serious
     - One detector transient is timed on the netlist with the three
       blocks drawn before their layout keys land, and the detector bench's
       windows are cut to what its settling needs (the hold node settles in
       12 to 15 ns).
     - not yet covered. The next stage covers it with the CI time on
       8 cores, at most 30 minutes.
   * - J6
     - The mode row compared the current 1 us after a step with the same
       state later in the run, so a reference that never starts in the
       transient would read 0%.
     - minor
     - The mode bench judges each supply's current against the operating
       point of the mode entered, as startup_live does.
     - own row hg_mode at every corner. Met, 0.33% at ss_cold after buffer
       N's gate resistor was halved
   * - J7
     - Holding 100 mV of drain margin on stage 2 with its current held
       costs about 0.3 dB of load at ss_hot (77 mV of margin in the trial).
     - minor
     - The 0.3 dB is counted in the high-gain budget at ss_hot, and the
       stage-2 headroom row stays at 100 mV.
     - own rows hg_stage2_headroom and hg_s21 at every corner. Stage 2's
       current was not raised to its tt value (the drop across its load
       caps it), and its drain margin is at least 265 mV
   * - J8
     - Buffer H cannot hold the sink's margin within the normal-mode
       budget. At 188 um it costs 0.10 dB more of normal-mode S21, which
       the first cut already exceeds by 0.08 dB.
     - minor
     - The output stage and the headroom are chosen together, and the
       headroom row judges whichever device carries the output current in
       high-gain mode.
     - own rows hg_output_headroom at every corner and hg_normal_cost.
       Buffer H stays at 96 um and the sink is cut by two fifths in this
       mode: 106 mV at ss_hot_lowres
   * - J9
     - A model row at 8 GHz would sit at 0.89 of the high-gain Lg
       resonance, where 1% of fitted gate capacitance moves the gate boost
       by about 0.5 dB, and the blocks are fitted at 100 MHz and 4 GHz
       only.
     - minor
     - The model's high-gain row is placed at 6 GHz, with the blocks swept
       at that frequency.
     - not yet covered. The next stage covers it with the model's
       high-gain row at every corner.
   * - J10
     - lna_bias's mirror input xmpb has two fingers and feeds six outputs,
       and xmpd and xmpih are not whole units, so every output cannot be
       interdigitated with the input.
     - minor
     - The mirror is drawn as unit fingers in a common centroid around
       xmpb, with the partial outputs beside it.
     - not yet covered. The next stage covers it with the drawn lna_bias
       in its own configuration (drc, lvs and pex).
   * - J11
     - No load stands for the top-level wires from the inverter output and
       the output node to a drawn lna_stage2, and the inverter output costs
       about 0.0125 dB of normal-mode S21 per fF.
     - minor
     - Those wires get cparasitic estimates in the top level when
       lna_stage2 is drawn.
     - not yet covered. The next stage covers it with s21 and
       hg_normal_cost at every corner with lna_stage2 extracted.
   * - K1
     - The datasheet's ground-bond limits, found at the five sign-off
       corners, fail with slow devices at 1.2 and 1.32 V and typical ones
       at 1.32 V.
     - serious
     - The datasheet scopes them and names the failing supplies.
     - datasheet (no run). Done

Found with no fault: supply power at tt, cap_cmim sizes, cancellation of the
detector offset between tone off and tone on, TE and PD leaving no harmful
floating node, compression at -30 dBm, and the CPU time of a whole run.

The high-gain first cut was found sound in the decode of HG with PD
overriding it, the S_h channel held at VSS between its two capacitors,
stage 2's mirror shut at its PMOS output in normal mode, the idle buffer's
gate pulled to VSS through its bias resistor, the 8 kohm that holds the
Lg branch and RFIN at VSS, and the planted fault on the decode phase. The model's code beyond its netlist reader and the layout scripts
beyond their pictures were not read for G1 to G9. The reading for J1 to J11
found sound the one-deck read of the gain step, the -36 dBm high-gain read
inside the conversion curve, the buffer gate's recovery within 1 us at
ss_cold, the absence of a path between VDD and VDDO in either power-up
order, and the direct drive's 0.55 V of headroom at about 24.2 mW at tt.
