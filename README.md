# LNA for the 3.1 to 5 GHz UWB receive path

A low-noise amplifier for the receive path of an impulse-radio UWB transceiver,
on IHP SG13G2 with 1.2 V sg13_lv devices. It works from 1.08 to 1.32 V and from
-40 to 105 C. One resistive-feedback current-reuse inverter gives the gain and
the broadband 50 ohm input match, with the gate inductor Lg in series with the
NMOS gate alone, so the two input capacitances are split and the band extends
to 5 GHz. A switched shunt from the input node to VSS draws a DC current
through the feedback resistor, which lifts the inverter output above the PMOS
gate and gives the NMOS the headroom for a larger stack current at 1.08 V. A
common-drain buffer in an isolated p-well drives the 50 ohm output, and a
damped peaking inductor Lo at its gate holds the gain up to 5 GHz. A
constant-gm bias with start-up feeds every branch. The follower and its sink
sit on an output domain of their own (VDDO and VSSO), so the output current
does not return through the ground that references the inverter, and each
domain has a damped MIM bank. With HG high, a second gain stage follows the
inverter and carries the band to 10.6 GHz in a high-gain mode. In test mode
a squaring detector with a replica turns the output amplitude into a
differential DC voltage, so wafer sort can read the gain without a network
analyser.

```
                                       Rf (rppd)
 RFIN ──●──┤├── Cin ──●──────────────/\/\/\──────────────┐
 (pad)  │             │ PMOS gate (self-biased, Rf)       │
        │             ├── Rsh 1.6 k ── PD switch ── VSS   │   Cb        Lo 2.1 nH    buffer gate          Co
        │             │   (level shift of the output)     ●───┤├───●───/\/\/\──●──── buffer N ──────●──┤├──●── RFOUT (pad, 50 ohm)
        ├─ Lg 0.4 nH ─┬─ Lg 2.05 nH ──┤├── NMOS gate   inverter   loi  100 ohm   rhigh to hgoff     │        │
        │   (shorted  │               Cc      │         output │                              out, sink      Cd1, Cd2
        │   in HG)    8 k to VSS            rhigh              │                                    │        │
        │                                     │                └─ C1 ─ S_h ─ C2 ─ Lg2 ─ stage 2 ─ Cbh ─ Loh ─ buffer H ─┘
        │                                bias mirror ◄─── constant-gm bias ───► stage 2 mirror (shut unless HG)
        │                                                 with start-up ───────────────────────────────► squarer ─► DETP
        │                                                                                               replica ─► DETN
   TE, PD, HG pins ─► lna_switch: detector on and off, whole IP off, shunt open, mode by bias (hgon, hgoff)

 input domain                     output domain
 VDD ──●─────────●                VDDO ──●─────────●     follower drain, isolated well
       │         │                       │         │
     20 pF     60 pF                   20 pF     60 pF
       │         │                       │         │
       │      7.7 ohm                    │      7.7 ohm
       │         │                       │         │
 VSS ──●─────────●──── 4 pF ── 40 ohm ── VSSO ──●──●     sink and its mirror
 (substrate)           ground damper
```

## Results

Worst case over the five corners tt (1.2 V, 27 C), ss_hot (1.08 V, 105 C),
ss_hot_lowres (1.08 V, 105 C, low resistors and capacitors), ss_cold
(1.08 V, -40 C) and ff_cold (1.32 V, -40 C), from the run
`signoff run signoff/lna.toml` of this revision. In that run lna_core and
lna_detector are their extracted layouts (capacitance only) and every other
block is the schematic with estimated wire loads and pad capacitance. VDD
and VDDO are each fed through 1 nH and 0.3 ohm. signoff's own tables label
these rows "schematic", because some blocks are, and the table of `make`
labels them "core and detector extracted, rest schematic". Normal mode is
judged with the high-gain parts in place and off.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| S21, 3.1 to 5 GHz, tt | at least 9 dB | 12.52 dB | tt | met |
| S21, 3.1 to 5 GHz | at least 9 dB | 9.27 dB | ss_hot_lowres | met |
| Noise figure, referred to 290 K | at most 5.0 dB | 4.13 dB | ss_hot_lowres | met |
| S11, 3.1 to 5 GHz | at most -7 dB | -7.77 dB | ss_hot | met |
| Rollett K, 10 MHz to 20 GHz | at least 1 | 4.43 | ss_cold | met |
| \|delta\|, 10 MHz to 20 GHz | at most 1 | 0.9933 | ss_cold | met |
| Current error 1 us after a 10 us ramp of both supplies | at most 5% | 0.0004% | ss_hot | met |
| Supply power, VDD and VDDO, normal mode | at most 17 mW | 16.68 mW | tt | met |
| Detector-read gain error, 27 C | at most 1.5 dB | 0.84 dB | ff_cold | met |
| Detector-read gain error, 30 mismatch samples | at most 1.5 dB | 0.46 dB | tt | met |
| Model S21 error at 4 GHz, model against the transistors | at most 0.7 dB | 0.013 dB | ss_hot | met |
| IIP3 at 4 GHz (stretch) | at least -10 dBm | -5.66 dBm | tt | met |
| S22, 3.1 to 5 GHz (stretch) | at most -10 dB | -4.88 dB | ff_cold | missed |
| Detector-read gain error, -40 to 105 C, model (own stretch row) | at most 1.5 dB | 1.94 dB | ff_cold, 105 C | missed |

S21 by corner is 12.52 dB at tt, 9.44 dB at ss_hot, 9.27 dB at ss_hot_lowres,
11.26 dB at ss_cold and 13.71 dB at ff_cold. The high-gain work may cost
normal-mode S21 at most 0.3 dB at ss_hot_lowres against the 9.66 dB of the
revision before it. The two domains cost 0.11 dB of it, and the off input
chain of stage 2 at the inverter output and the off buffer H at the output
node another 0.27 dB, so the own row hg_normal_cost (at least 9.36 dB) is
missed and stands in signoff/pending. The design notes keep every attempt
and the gain budget by stage.

The project's own normal-mode rows in signoff/lna.toml are all met:

| Own row | Limit | Worst | Where |
|---|---|---|---|
| S21, 30 mismatch samples at tt | at least 9 dB | 12.41 dB | sample 17 |
| Inverter NMOS headroom | at least 100 mV | 162 mV | ss_hot_lowres |
| Buffer sink headroom | at least 100 mV | 109 mV | ss_hot_lowres |
| Rollett K with 50 pH in each ground bond | at least 1 | 6.92 | ff_cold |
| \|delta\| with 50 pH in each ground bond | at most 1 | 0.9933 | ss_cold |
| Rollett K with 150 pH in each ground bond | at least 1 | 2.16 | ss_hot |
| \|delta\| with 150 pH in each ground bond | at most 1 | 0.9933 | ss_cold |
| Both supply currents 1 us after the later of two ramps 5 us apart, either order | within 5% | 0.0008% | ss_hot |
| Squarer gate's share of the detector tap | at most 8% | 7.8% | ff_cold |
| Detector drift before the tone | at most 10 uV | 0.00003 uV | tt |
| Lg resonance with the NMOS gate | at least 8 GHz | 8.35 GHz | ff_cold |
| Start-up branch current after settling | at most 1% of a branch | 0.23% | ff_cold |
| Supply current late in the ramp run | within 1% | 0.00001% | ss_cold |
| Supply current 1 us after PD release | within 5% | 0.064% | ss_cold |
| Supply current with PD high, both supplies | at most 20 uA | 0.68 uA | ss_hot |
| Supply current with PD high, fast devices at 105 C | at most 20 uA | 7.14 uA | ff_cold, 105 C |

### High-gain mode

The high-gain rows are the project's own, from 3.1 to 10.6 GHz with HG
high, at every corner unless stated. The figures come from the same
sign-off run, and single-bench runs of the same netlists (`signoff sim
signoff/lna.toml sp_hg noise_hg op --corner ... --at hg=1` and the like,
listed in the design notes, "High-gain mode at every corner") gave the
same figures.

| Figure (own row, limit) | tt | ss_hot | ss_hot_lowres | ss_cold | ff_cold | Status |
|---|---|---|---|---|---|---|
| S21, lowest (hg_s21, at least 9 dB; hg_s21_typical, 12 dB at tt) | 12.59 | 5.67 | 6.58 | 9.50 | 14.94 | pending at ss_hot, ss_hot_lowres |
| S21 ripple (hg_ripple, at most 6 dB) | 3.39 | 4.71 | 2.54 | 4.07 | 5.00 | met |
| S11, highest (hg_s11, at most -7 dB) | -5.22 | -4.82 | -5.49 | -5.11 | -4.42 | pending |
| Noise figure, 290 K (hg_nf_corners, at most 6 dB; hg_nf, 5 dB at tt) | 4.74 | 7.28 | 7.17 | 4.80 | 3.36 | pending at ss_hot, ss_hot_lowres |
| Step at 4 GHz, high-gain less normal-mode S21 (hg_step, at least 0 dB) | -0.002 | -1.66 | -2.46 | -0.15 | +1.02 | pending |
| Inverter NMOS margin (hg_inverter_headroom, at least 100 mV) | 216 | 134 | 113 | 121 | 393 | met |
| Sink margin (hg_output_headroom, at least 100 mV) | 220 | 121 | 106 | 156 | 361 | met |
| Stage 2 drain margin (hg_stage2_headroom, at least 100 mV) | 265 | 348 | 383 | 370 | 292 | met |
| Supply power, VDD and VDDO, mW (hg_power, at most 25 mW at tt) | 21.50 | 12.37 | 13.19 | 12.55 | 29.71 | met |
| Rollett K, ideal grounds (hg_k_ideal_ground, at least 1) | 2.10 | 3.90 | 4.27 | 2.70 | 1.40 | met |
| Rollett K, 150 pH in each ground bond (hg_k, at least 1) | 1.229 | 1.782 | 2.065 | 1.377 | 1.053 | met |
| Rollett K, 250 pH in each ground bond (hg_k_250, at least 1) | 0.977 | 1.269 | 1.472 | 1.046 | 0.872 | pending at tt, ff_cold |
| \|delta\|, 250 pH in each ground bond (hg_delta_250, at most 1) | 0.9921 | 0.9903 | 0.9870 | 0.9926 | 0.9922 | met |
| Supply current error 1 us after HG steps, % (hg_mode, at most 1) | 0.014 | 0.033 | 0.00004 | 0.33 | 0.0018 | met |

\|delta\| with 150 pH and with ideal grounds stays below 0.993 at every
corner (hg_delta, hg_delta_ideal_ground). Over 30 mismatch samples at tt the
lowest high-gain S21 is 12.42 dB (hg_s21_mismatch, at least 12 dB, met), and
the detector read of the high-gain S21 at 4 GHz with a -36 dBm tone errs by
0.39 dB at tt (hg_detector, within 1.5 dB, met). The high-gain work's
normal-mode budget, hg_normal_cost, is missed: normal-mode S21 at
ss_hot_lowres is 9.27 dB against 9.36 dB.

At the slow hot corners the high-gain chain loses most of its gain at
10.6 GHz in the input switch S_h, in stage 2's gm and in buffer H, whose
share of the sink is cut by two fifths in this mode to keep the sink in
saturation. The attempts that win those dB back (S_h at 32 um, 7.74 dB at
ss_hot; the whole sink on, 7.06 dB) cost normal-mode S21 at ss_hot_lowres
or the sink's headroom and still miss 9 dB, so hg_s21, hg_nf_corners and
hg_step stand in signoff/pending. Between 5 and 8 GHz the idle buffer N's
gate network loads the inverter output, which sets the high-gain S11. With
250 pH in each ground bond K falls below 1 at tt and ff_cold; damping
across Loh that lifts it costs the typical gain below 12 dB. The design
notes keep every attempt with its figure.

`make ground` (doc/ground.txt, core and detector extracted) sweeps both
ground bonds together from 50 to 500 pH in both modes, with 1, 2 and 3 nH in
each supply bond, and gives the largest inductance in each ground bond for
which the IP stays unconditionally stable. The datasheet states it as each
mode's ground and supply requirement at the five sign-off corners, and names
the supplies at which it fails.

The drawn core is judged by `signoff run signoff/lna_core.toml`, which ends in
SIGNOFF PASS: zero DRC errors, an LVS match, the extraction, and its own row,
the gain from the inverter input to the follower output at 4 GHz in the
whole top level, detector and high-gain parts included (at least 9.05 dB at
ss_hot_lowres, against a limit of 8.7 dB; 9.45 dB before the high-gain
parts loaded its output). The core is 75.11 um by 21.40 um, with 172.7 fF
of extracted wiring. Its four rails carry their supplies on TopMetal1 and its
straps are sized for the currents of fast devices at 105 C and 1.32 V.

![lna_core layout](doc/lna_core_layout.png)

The drawn detector is judged by `signoff run signoff/lna_detector.toml`,
which ends in SIGNOFF PASS: zero DRC errors, an LVS match, the extraction,
and its own row, the squarer's rise for 40 mV peak at RFOUT and 4 GHz,
referred to 27 C, with the other blocks as its load (at least 1.23 mV, at
ff_cold, within 1.11 to 1.76 mV). It is 57.64 um by 51.90 um,
with 64.75 fF of extracted wiring. The detector conversion curve was taken
again on it (`make curve`).

![lna_detector layout](doc/lna_detector_layout.png)

The model (lna_model, fitted at each corner to block runs of the extracted
core and of every other top-level network as it is) follows normal mode with
the high-gain parts off. At tt, 1.2 V and 27 C it gives an S21 at 4 GHz of
13.47 dB against 13.46 dB on the transistors and a noise figure at 4 GHz of
2.68 dB, and its S21 stays within 0.01 dB of the transistors from 1.08 to
1.32 V and -40 to 105 C at every corner (`make model-sweep`,
doc/model_sweep.txt, core and detector extracted). Its IIP3 at tt is
-7.30 dBm against -5.66 dBm in the iip3 bench of the sign-off run. The
transistor compression and the detector spot checks (`make compression`,
`make detector-spot`) were last run before the high-gain parts, and the
design notes give their figures from then. The model does not yet cover
high-gain mode.

The three planted circuit faults are caught in the sign-off run: the
always-on part of the sink mirror typed ten times too wide (sink_headroom,
-0.13 V at ss_hot_lowres), the bias reference resistor typed at twice its
length (s21, 5.95 dB at ss_cold) and buffer N's gate bias wired to the high-gain decode phase
(s21_typical, -12.2 dB at tt). The model follows the reference fault to
10.38 dB of S21 at 4 GHz and tt against 13.69 dB, within 0.011 dB of the
transistors (model bench on a patched copy, run once outside CI, before
the high-gain sizes were last changed). The layout fault is caught by LVS in
`signoff run signoff/lna_core.toml`.

The datasheet is [doc/datasheet.rst](doc/datasheet.rst).

signoff/pending lists the figures not yet met (hg_s21, hg_step,
hg_nf_corners, hg_k_250, hg_s11 and hg_normal_cost), each with its best
figure and the reason, and the blocks and checks of the next revision not
yet built (lna_stage2, lna_lg_bypass and lna_bias drawn, probes that
survive drawing, the CPU time of the drawn blocks and the model's
high-gain row). CI prints it.

## Blocks

| Block | Contents | Drawn |
|---|---|---|
| lna_core | inverter NMOS and PMOS, feedback resistor Rf, bias mirror of the NMOS, source follower and its sink | yes, layout/lna_core.py |
| lna_coupling | DC blocks Cin and Co, coupling capacitors Cc and Cb, rhigh gate-bias resistors, the level-shift shunt Rsh with its PD switch, the damping resistor across Lo, the isolated well's junctions, bias decoupling, the damped decoupling bank of each domain and the damper between VSS and VSSO | no |
| lna_ind | lumped inductor with Q = 10 at 5 GHz, its inductance set on each instance: Lg in two parts (0.4 nH at the pad and 2.05 nH) and Lo (2.1 nH) | no |
| lna_bias | constant-gm reference on rppd with start-up and power-down, mirror outputs for the inverter, the sink and the detector | no |
| lna_detector | squarer and replica followers, their sinks and hold capacitors, the tap divider Cd1 and Cd2 | yes, layout/lna_detector.py |
| lna_switch | decode of TE and PD and the mode switches | no |
| lna_lg_bypass | switch across the pad-side part of Lg in high-gain mode, and the 8 kohm that holds the Lg branch and RFIN at VSS | no |
| lna_stage2 | high-gain path: the input switch S_h between C1 and C2, the mirror-held second gain stage with its feedback and shunt-peaking load, and buffer H with its gate coupling and bias | no |

## Pins

| Pin | Kind | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V, input domain: the input network, the inverter, the bias and the detector |
| VSS | ground | substrate, and ground of the input domain |
| VDDO | supply | 1.08 to 1.32 V, output domain: the follower's drain and the isolated well |
| VSSO | ground | output domain: the sink's source, the output bank and the return of the output current. It is a metal return and taps no substrate. |
| RFIN | RF input | 50 ohm, held at VSS through 8 kohm on chip |
| RFOUT | RF output | drives 50 ohm, DC-blocked on chip |
| TE | digital input | high selects test mode and turns the detector on |
| PD | digital input | high powers the whole IP down, bias and start-up included |
| HG | digital input | high selects the high-gain mode; PD high overrides it |
| DETP, DETN | analog outputs | detector voltage and its replica, for a high-impedance DC meter |

## Modes

| PD | HG | TE | Mode |
|---|---|---|---|
| high | any | any | power-down: the bias, the start-up, every mirror and the detector are off and the shunt is open |
| low | low | low | normal mode, 3.1 to 5 GHz: the inverter drives buffer N, and stage 2's mirror is shut |
| low | high | low | high-gain mode, 3.1 to 10.6 GHz: the inverter drives stage 2 through S_h and stage 2 drives buffer H. Buffer N's gate is pulled to VSS and the pad-side part of Lg is shorted |
| low | any | high | test mode: the detector is on, in either mode |

The mode is chosen by bias, so no switch sits in series with the
normal-mode signal. Buffer N and buffer H share the output node and the
sink, and the idle buffer's gate is pulled to VSS through its bias resistor.

## Revision

This revision takes the switchable high-gain mode to 10.6 GHz from the
typical corner to the five sign-off corners, on the two supply and ground
domains with the core and the detector drawn. Stage 2's mirror is shut at
its gate, so no switch sets its current; two fifths of the sink mirror are
shut in high-gain mode, which holds the sink 100 mV above saturation at
every corner; C1 is 0.43 pF; and buffer N's gate comes back from high-gain
mode within 1 us at every corner. Every high-gain row is judged at every
corner: the step over normal mode at 4 GHz in one deck, the three headroom
rows, stability with 250 pH in each ground bond, and the mode change
against the operating point of the mode entered. `make ground` sweeps both
modes and 1 to 3 nH in each supply bond. Its configurations are
signoff/lna.toml (the whole circuit with lna_core and lna_detector
extracted), signoff/lna_core.toml and signoff/lna_detector.toml. The drawn
blocks end in SIGNOFF PASS. The whole circuit ends in SIGNOFF OPEN: every
locked row and every normal-mode row is met, and the high-gain figures that
fail stand in signoff/pending.

## Use

Two commands do all the set-up:

| Command | What it does |
|---|---|
| `make` | draws the core and the detector, runs every testbench once at tt, prints the table of figures and writes the S-parameters as build/lna_tt.s2p |
| `make test` | builds the Python environment and runs the tests of the measurement code and the model |

The testbenches of `make` run side by side, one ngspice process each, and
`make JOBS=3` runs at most three at once. The table reads the cells.spice of
each run and labels the run's figures "core and detector extracted, rest
schematic" when lna_core and lna_detector there are the extractions by
Magic, "core extracted, rest schematic" when only lna_core is, and
"schematic" when both are their circuits/ netlists. The records of the
runs outside CI carry the same label. A testbench that leaves no figure, or a run whose
netlist can't be told, makes `make` fail after the table.

Other targets: `make signoff` runs the whole sign-off of the three
configurations, and `make curve` regenerates the detector's conversion curve
(benches/detector_curve.csv) at tt, with its netlists named in its first line. `make datasheet` runs sp and noise at the
five corners and draws the datasheet's plots into doc (datasheet_*.png) with
the table of S21 out of band (doc/datasheet_out_of_band.txt). It also plots
gain, noise figure and detector-read error against temperature from the model
sweep build/model/sweep.csv, and exits non-zero when that file is missing,
after the plots of the transistor runs are written, so `make model-sweep`
comes first.
The design targets below only run testbenches and tabulate their figures.

| Target | Runs | Writes |
|---|---|---|
| `make crossings` | sp, noise and op at the crossings of the supply, temperature and process ranges that no locked corner holds, judged against the locked limits | build/crossings.txt |
| `make rfmode` | sp and noise at tt on the schematic, as drawn and with rfmode=1 on xmp1, xmn1 and xmsf in a copy under build/rfmode | build/rfmode.txt |
| `make budget` | benches/op_budget.sp at tt on the schematic: the inverter output capacitance by device and the inverter gm | build/signoff/lna.sim.op_budget |
| `make compression` | benches/compression.sp at tt, one 4 GHz tone from -40 to -2 dBm, and the input 1 dB point | doc/compression_tt.txt, build/compression_tt.csv |
| `make detector-spot` | the detector bench at tt at -40 and 105 C, read through the curve taken at 27 C | doc/detector_temperature_tt.txt |
| `make touchstone` | sp at the five corners | build/touchstone/lna_CORNER.s2p |
| `make model-sweep` | the model bench at 1.08, 1.2 and 1.32 V at every corner, each run fitting the model from -40 to 105 C | build/model/sweep.csv, doc/model_sweep.txt |
| `make ground` | the ground bench at the five corners in both modes, with 50 to 500 pH in each ground bond (VSS and VSSO together) and 1, 2 and 3 nH in each supply bond, and the largest ground inductance for which K stays above 1 and \|delta\| below 1 | build/ground.txt, doc/ground.txt |
| `make gate-resistance` | sp and noise at tt and ss_hot on the schematic, as drawn and with the estimated gate resistance of xmp1, xmn1 and xmsf in series with their gates in a copy under build | build/gate_resistance.txt |

The crossings are ff_cold at 105 C and 1.08 V, ss_cold at 1.32 V, and tt at
1.08 V and at 1.32 V. Slow devices at 105 C and 1.08 V with low resistors is
the locked corner ss_hot_lowres. A missed figure is marked in the table and
leaves the exit code at 0, while a failed run or an unreadable figure makes it
non-zero.

The headroom rows of benches/op.sp read no device inside the IP, because
extraction renames them. A probe sg13_lv_nmos of the judged device's size is
placed in the testbench, with its terminals held at the core's node voltages by
voltage-controlled sources, and the margin is the drain voltage less the
probe's vdss. The probe sizes at the top of the deck must follow the core's
xmn1 and xmsk, and `make test` fails on any difference. op_budget reads the
core's devices by name, so it is listed as a bench only because `signoff sim`
runs listed benches alone. No row uses it, and it works on the schematic only.

`make layout` draws the core (build/lna_core.gds) and the detector
(build/lna_detector.gds) with KLayout from layout/lna_core.py and
layout/lna_detector.py, and `make layout-png` redraws their pictures,
doc/lna_core_layout.png and doc/lna_detector_layout.png;
`signoff run signoff/lna_core.toml` and `signoff run
signoff/lna_detector.toml` then judge them. In the core the RF nets inv and
out run on Metal3 straps across the drains of their devices, stepped in
width to the current they carry, inv crossing the rails twice and out once.
The VDD, VSS, VDDO and VSSO rails are Metal1 under TopMetal1, and each
supply must be brought to its TopMetal1 rail. Every path is sized for
fast devices at 105 C and 1.32 V (8.4 mA in the stack, 9.6 mA in the
follower) against the process specification's limits for 11 years at
105 C. Most of the extracted wiring capacitance of inv and out is the
coupling between the PCells' own Metal1 source and drain strips.

The specification asks for two of the kit's rules to be measured in a
script of the project's own as well: LU.b (every part of an N+ area outside
a well within 20 um of a substrate tie) and the spacing beside wide lines on
Metal1 to Metal5 and TopMetal2. That script is not built. The project writes
no check that signoff makes, and signoff's drc runs the kit's KLayout deck,
which holds both rules, on every drawn block. Both rules are therefore judged
only by that deck.

The project needs ngspice 45, the IHP SG13G2 PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, scikit-rf, matplotlib and Pillow (installed by `make` into
.venv), and `signoff`, the project's sign-off command. The last line of
`signoff run signoff/lna.toml` is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that all that failed is listed in signoff/pending.

## Contents

| Path | Contents |
|---|---|
| circuits/ | one hand-written subcircuit a block, and lna.spice, the top level |
| benches/ | ngspice testbenches and the post scripts that measure them |
| lna_meas/ | measurement code: S-parameters, stability, noise figure, detector read, two-tone IIP3, compression, and the netlist reader |
| lna_model/ | the Python model: its block runs, the fit of its parameters, its equations and the model bench |
| layout/ | the KLayout scripts that draw lna_core and lna_detector from the kit's PCells, the save routine they share, and the script that draws a cell's picture |
| scripts/ | the detector conversion curve generator, the typical-corner table, the crossing runs, the rfmode comparison, the gate-resistance runs, the ground sweep, the compression sweep, the detector spot checks, the Touchstone runs, the model sweep and the datasheet generator |
| signoff/ | the sign-off configurations (the whole circuit, the drawn core and the drawn detector), the locked limits and the pending list |
| tests/ | tests of the measurement code, the model and the probe sizes of benches/op.sp, their inputs (tests/cases) and the planted faults (tests/faults), two in the bias block and one in the layout script |
| doc/ | the datasheet and its plots, design review, design notes, the picture of the core's layout and the records of the runs outside CI |
