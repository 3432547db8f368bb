Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and a second reading of the plan and the specification followed. The first cut and the layout plan were then reviewed, and the change of the compensation network that came out of that review was reviewed again by a reviewer who had only the specification and the changed plan. The finished design and the plan for the work beyond the specification were reviewed last. These tables keep every serious finding, its fix and the run that covers it, together with the findings that came up while building. In the first three tables the figures are from ``signoff run signoff/arudriver.toml`` on the schematic of the first cut (junction areas and estimated wire loads). In the next three they are from ``signoff run signoff/arudriver.toml`` on the extracted leaf cells, unless a row names another run, and the last table names its own run. Each figure is that of the run that closed the finding; the figures of the finished design are in the datasheet (doc/datasheet.rst).

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The CM loop's phase budget summed to 42 degrees at tt, against 55.
     - serious
     - Phase-lag budget: f_cm at 0.36 f_u (1.90 MHz against 5.22 MHz at tt), cmc mirror with 7 uA injection devices, 0.3 pF sense bypass caps, output devices at 25 uA and gm/ID near 11.
     - common_mode_phase_margin row at 15 corner and temperature points, worst 76.5 deg at ff_hot, -40 C.
   * - R2
     - The offset budget used the wrong matching constant and came to 2.4 to 3.1 mV.
     - serious
     - Input pair 48 um2, fold sinks and injection devices 96 um2 each, top sources 80 um2.
     - offset row, 30 samples at each of the 5 corners, worst sigma 1.61 mV at ff_hot. The 300-sample make target is not built yet and is on the pending list.
   * - R3
     - The function bench's 50 Ohm source resistance used up the gain-error limit.
     - serious
     - 49.95 kOhm input resistor, and gain error taken as the magnitude of the 10 kHz fundamental.
     - function_typical row (0.0030 % at tt), function row, and the known-answer tests of the fundamental in tests/test_measure.py.
   * - R4
     - The amplifier could latch with both outputs at VDD and the input pair cut off.
     - serious
     - cmc controls 7 of the 10 uA of each fold sink.
     - startup row, case with both outputs held at VDD and released at steady VDD, at every corner. The offset bench prints the output CM of every sample.
   * - R5
     - Fold headroom was checked only at ss_cold.
     - serious
     - Fold stacks sized at ff_hot (long-L sinks, wide cascodes).
     - output_swing row (worst 3.99 dB at ff_hot) and dc_gain row at every corner. The crossing runs on the extracted cells (``make crossings``, doc/crossings.txt, 2026-12-25, commit 8d09562) met every row in all 16 cases.
   * - R6
     - Devices can see the full 3.6 V across their gates.
     - serious
     - Output devices, the start-up devices and the beta-multiplier PMOS use the rated lengths (0.6 um NMOS, 0.5 um PMOS or longer).
     - ``make stress``, recorded in doc/stress.txt: every device above 3.3 V of gate stress in the startup and settle benches at ff_hot and fs_cold has a rated length. The wakeup bench joins the stress run with the power-down pin.
   * - R7
     - The settling bench measured a feedback factor of 0.5, not unity feedback.
     - serious
     - Floating step sources in unity feedback, band drawn around the settled value.
     - settling row at every corner, worst 0.56 us at ss_cold.

Findings of the second reading
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A latched amplifier, or a beta multiplier stuck at zero current, sits flat and counts as settled at once in the startup and wakeup rows.
     - serious
     - The startup measurement first checks the final output CM (within 10 mV of vref), the final supply current (107 uA within 60 %) and the final differential output, and fails otherwise.
     - startup row; tests/test_measure.py rejects a latched, a dead, an off-centre, a low-current and an unbalanced record. The wakeup bench is not built, and the same rule is written into its pending row.
   * - S2
     - No step assembles, extracts and judges the layout of the whole amplifier.
     - serious
     - An assembled arudriver layout with its own configuration of kind analog.
     - Not built. On the pending list as layout_arudriver.
   * - S3
     - A latch test started by a supply ramp loses its outputs-at-VDD state through the output PMOS junctions before the amplifier powers up.
     - serious
     - The case runs at steady VDD with the bias settled, holds both outputs at VDD through switches in the bench and releases them at 5 us.
     - startup row, case 3, at every corner.
   * - S4
     - Nothing checks that power-down turns the amplifier off, and clamping only gp and gn leaves the floating pair conducting.
     - serious
     - The wakeup bench must fail when the supply current with pd high exceeds its stated limit at any corner, and pd must also turn off the gates of the floating pair.
     - Not built. The rule stands in the pending row power_down.
   * - S5
     - A 10 us supply ramp can start a bias whose start-up circuit does not work at DC.
     - serious
     - A 10 ms ramp at every corner, and a release of the beta multiplier from zero current at constant VDD, both with the final current required.
     - startup row, cases 2 and 4, at every corner.

Findings while building
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The output CM missed vref by 14.7 mV at tt, because the cmc mirror diode and the injection devices stood at different Vds.
     - serious
     - Both mirror diodes in aru_cmfb sit under copies of the fold cascodes, biased from vcn. aru_cmfb gains a vcn port for this.
     - output_common_mode row, worst 5.84 mV at fs_cold.
   * - B2
     - The ac, noise and swing benches closed their DC loop through 1 GH inductors. Where ngspice fell back to its transient operating point, the inputs sat near 0 V and the figures were taken at the wrong input CM.
     - serious (verification)
     - Series sources that break the loop for AC only, so every bench has resistive feedback at DC.
     - dc_gain, unity_gain_bandwidth, phase_margin, output_swing and noise rows.
   * - B3
     - The Miller caps into the cascode sources form a complex pole pair near 60 to 75 MHz. The phase margin row reads 89 degrees and does not see it.
     - watch
     - None yet, since no row sets a gain margin. The worst gain margin is 9.6 dB at ff_hot, -40 C, and 10.3 dB at tt (hand runs of the ac deck at 7 corner and temperature points, read at the -180 degree crossing).
     - The settling row, worst 0.56 us, shows that any ringing has decayed inside the band by then. To be looked at again after extraction.

Findings of the review of the first cut and of the layout plan
--------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The loop gain at ff_hot, -40 C peaked near 65 MHz at the -180 degree crossing, 9.6 dB below 0 dB. The Miller caps into the cascode sources make a lightly damped pole pair there.
     - serious
     - A series RC snubber from gp to VDD and from gn to VSS on each class-AB side, rhigh of 40 kOhm with a 150 fF cap_cmim. It draws no current. A resistor in series with each Miller cap was tried first and lowered the margin (9.4 dB at 1 kOhm, 3.4 dB at 10 kOhm, ac bench at ff_hot, -40 C).
     - Own row gain_margin (10 dB or more at every corner and at -40, 27 and 85 C), worst 14.8 dB at ff_hot, 85 C on the extracted cells. On the schematic the worst was 16.0 dB.
   * - G2
     - At ss_cold, and in some cmloop and offset runs, the operating point came from ngspice's transient fallback.
     - serious (verification)
     - The transient benches (settle, function, power, offset, startup, wakeup) now start from rest with uic and a supply ramp, and solve no operating point. In the AC benches the cause is the kit's rhigh model: with every rhigh replaced by an ideal resistor of its value, all 45 AC runs converged by gmin stepping, against 6 of 45 falling back with the kit's model.
     - signoff's note on the fallback is gone from every transient bench. Five AC runs still fall back, and the pending row operating_point gives the evidence.
   * - G3
     - The class-AB quiescent current spread 5:1 over the corners (10.2, 27 and 51.5 uA at ss_cold, tt and ff_hot).
     - serious
     - Most of the spread was the block bench's, whose ideal 5 uA fold currents did not follow the bias (with copies of the fold in their place it read 0.6 to 1.5 times tt). The bench now has copies of the fold's top source, sink and cascodes. The rest came from output devices whose fingers were not the stack's unit. MPO and MNO are now eight fingers of exactly the stack devices' width (4.5 um and 1.4 um), at the same total width and current.
     - Own row classab_quiescent_spread (0.6 to 1.6 times the tt value), 16.6, 24.2 and 33.3 uA at ss_cold, tt and ff_hot.
   * - G4
     - The output CM carried 4 to 6 mV of systematic error.
     - serious
     - The fold's top sources run at about 0.25 V of Vds and give 3 % less than their ratio, so the injection devices had to make up the difference. The CMFB tail is now 2 % over its ratio, which balances the fold with the outputs at vref.
     - output_common_mode row, worst 1.55 mV at fs_cold. Own row output_common_mode_samples on each of the offset bench's 30 samples at every corner, worst 8.0 mV at fs_cold.
   * - G5
     - The noise stretch row missed at sf_hot, 41.1 against 40 nV/rtHz.
     - stretch
     - The input pair widened from 48 to 72 um, and MP1 and MP2 with it, at the same current (doc/attempts/noise-1.rst).
     - noise row, 38.9 nV/rtHz at sf_hot.
   * - L1
     - Once a cell is drawn, a circuit fault in its SPICE file no longer reaches the extraction that the models configuration simulates.
     - serious
     - Every layout script reads its sizes from the cell's SPICE file, and every circuit fault has ``build = "make gds"``.
     - faults check of signoff/arudriver.toml: small_miller_cap caught by phase_margin at 26.9 deg on the redrawn extraction.
   * - L2
     - The top configuration cannot pass LVS with the estimated wire capacitors of arudriver.spice in its schematic.
     - serious
     - Its LVS reads a copy of arudriver.spice without them, written at build time, with the four leaf files.
     - lvs of signoff/arudriver_top.toml, which passed with build/lvs/arudriver.spice from layout/lvs_netlist.py (``signoff run signoff/arudriver_top.toml``, SIGNOFF PASS).
   * - L3
     - The block rows are DC figures that an LVS-clean layout cannot move.
     - moderate
     - The block configurations show DRC, LVS and a working block at every corner. Parasitics are judged in the models configuration, which simulates all four leaf extractions.
     - phase_margin, gain_margin, common_mode_phase_margin and settling rows on the extracted cells.
   * - L4
     - Drawing the cells before the power-down pin would have meant drawing three of them twice.
     - moderate
     - pd went into aru_bias, aru_classab and aru_cmfb before they were drawn.
     - drc and lvs of signoff/aru_bias.toml, aru_classab.toml and aru_cmfb.toml.

Review of the compensation change
---------------------------------

The gate snubbers were given, with the specification and the changed plan, to a reviewer who worked by hand calculation and a small model of one half of the amplifier.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - rhigh spreads 2.2:1 over corner and temperature and does not track 1/gm. The reviewer's model put the gain margin at 9.5 dB at ff_hot, where the resistor falls to 26 kOhm, and proposed rppd of about 60 kOhm.
     - serious, not confirmed
     - Not changed. The damping optimum is flat in simulation: at ff_hot and fs_cold the gain margin was 15.6 to 16.7 dB with rhigh of 40 or 60 kOhm and with rppd of 60 kOhm alike (ac bench by hand on the schematic), and snubbers of 10 to 40 kOhm with 150 or 300 fF all gave 14.5 dB or more at ff_hot, -40 C. rhigh takes the least area.
     - Own row gain_margin at every corner and temperature, worst 14.8 dB at ff_hot, 85 C.
   * - C2
     - At f_u each snubber acts as a 150 fF cap on the output gates, so the pair moves down and the differential phase margin falls by 3.5 to 5 degrees.
     - moderate
     - Accepted. The phase margin fell from 89 to 85 degrees on the schematic, and the CM margin by 1 degree.
     - phase_margin, worst 83.9 deg, and common_mode_phase_margin, worst 73.7 deg, at every corner and temperature.

Findings while building the corners, the power-down pin and the cells
---------------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B4
     - In power-down with an output held at VDD, the fold's cn node follows it through the Miller cap while vcn sits at VSS, so the NMOS cascode at L = 0.5 um saw 3.46 V across its gate (``make stress``, wakeup bench at fs_cold).
     - serious
     - NMOS cascodes and their copies in the CMFB at the rated 0.6 um.
     - ``make stress``, recorded in doc/stress.txt.
   * - B5
     - Once the bias fell by 8 % with the wider input pair, one offset sample at fs_cold read 10.6 mV of output CM error.
     - serious
     - Sensitivity runs put the error pair (1 mV per mV of Vth each) and the cmc mirror diode (2.4 mV per mV) first. The error pair is now 48 um by 1 um (four times the area), its degeneration 5 kOhm, and the bypass caps 0.43 pF.
     - Own row output_common_mode_samples, worst 8.0 mV; common_mode_phase_margin, worst 73.7 deg.
   * - B6
     - A transient started with uic and the supply already at VDD put a supply step on every node at once, which the stress run read as 3.6 V across several gates.
     - moderate (verification)
     - The startup and wakeup benches ramp the supply over 10 us and 2 us before the case begins, and release held states after it.
     - startup and wakeup rows, ``make stress``.


Review of the finished design and of the plan beyond the specification
----------------------------------------------------------------------

The finished design was read on a clean clone with its run folders, and the model was run against the extracted transistors on loads and steps that its fit never used. The plan for work beyond the specification was then reviewed by hand calculation against the netlists and the model. Unless a row names another run, the figures below are from ``make test`` of 2026-12-25 (07:12 to 07:30 UTC) on commit 69e9faa, ``signoff run signoff/arudriver.toml`` on the extracted leaf cells at all five corners, which ended SIGNOFF PASS.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model did not see its load. With the tt fit it gave 84.9, 84.6 and 84.1 deg of phase margin at 5, 20 and 50 pF per side, the transistors 85.0, 74.6 and 57.2 deg.
     - serious
     - The output stage is a transconductance into the output node, so the deck's load sets the output pole, and the Miller caps return into a cascode-source node as built (P1). The fit takes the loop gain at 5 and 35 pF.
     - Own rows model_phase_margin and model_unity_gain at 2, 10, 20 and 50 pF at every corner, worst 1.16 deg (2 pF, fs_cold) and 2.21 % (50 pF, fs_cold).
   * - M2
     - The model's THD was 11 to 13 dB more optimistic than the transistors'.
     - serious
     - The pair's transfer is fitted to a shaped tanh from its DC sweep through the fold. It came out close to a tanh (shape 1.15 to 1.22), so the pair does not set the transistors' distortion and the model's THD stays optimistic. The transistors' THD is now printed at every corner and recorded at 1, 10 and 100 kHz.
     - Own stretch row function_distortion on the transistors, worst -118.9 dB at ss_cold, beside the model's distortion row (worst -136.0 dB at ss_cold), in the .ci/run of commit 8d09562. ``make thd``, doc/thd.csv.
   * - M3
     - The settling agreement was judged on the step that slew and jump were fitted on.
     - serious
     - Slew and the step at full steering come from a 2 V step, and the jump is now the tail's charge, which grows with the step. The settle bench's 1 V step is only judged.
     - model_agreement row, worst 4.4 % at ff_hot. ``make model-check`` (doc/model_check.txt): 30 of 35 cases within 15 %, the misses being the 1 V step at 50 pF (23.0 to 24.2 % at tt, ff_hot and sf_hot) and the SAR capacitor's kick-back (18.2 % at tt and 17.0 % at ss_cold), 2026-12-25, commit 8d09562.
   * - M4
     - The model had no noise, no output current limit and no input capacitance, and its CM loop ran at a fixed quarter of the differential bandwidth.
     - moderate
     - White and 1/f noise fitted from .noise, source and sink limits from one output held at each swing end, input capacitance from the AC input current, and the CM loop as the error pair into the cmc mirror pole, fitted from the cmloop bench (P3).
     - Own rows model_noise at 1 kHz, 100 kHz and 1 MHz, worst 0.59 dB (1 MHz, fs_cold), and model_cm_phase_margin, worst 3.6 deg at ff_hot.
   * - N1
     - ``make function``, the README's first command, failed on a fresh clone with an empty HOME, because make sim drew no cell.
     - serious
     - Every make target that simulates draws the cells first. The function bench lists its output CM error in mV as printed, which signoff had taken for a figure without its prefix.
     - .ci/run runs ``make function`` on its clean checkout before ``make test``.
   * - P1
     - A model with its second pole at gm2 over the load would give about 47 and 31 deg at 20 and 50 pF, where the transistors give 75 and 57.
     - serious
     - The compensation path is modelled as built, the cascode-source node with its conductance and capacitance feeding the first-stage node with its capacitance and snubbers.
     - The model rows at 2 to 50 pF, as for M1.
   * - P2
     - Four times R1 does not give a quarter of every current in the low-power mode.
     - serious
     - RL is 169 um of rppd in thirteen of R1's segments, interleaved with R1's six, so lp gives 3.17 R1 and 0.31 of the supply current. The switch's gate is charged from the bias once vbp is down, so the bias starts and wakes on R1 alone. The start-up's MS2 moved to vcn, the degeneration and snubbers stay fixed.
     - Own rows lp_supply_ratio (0.321 worst, fs_cold), lp_settling (2.01 us, ss_cold), lp_wakeup (2.90 us, ss_cold), lp_startup (4.68 us, ss_cold), lp_common_mode_phase_margin (73.7 deg, ff_hot, -40 C) and lp_switch_resistance (0.40 %, ss_cold), in the ``.ci/run`` of 2026-12-25 on commit 73143f9.
   * - P3
     - A bare integrator cannot model the CM loop within 5 deg.
     - serious
     - The CM path has the sense network, the error pair and the mirror pole, injects into the cascode sources so that it shares the output stage and its load, and takes the pole from the cmloop bench's phase at its unity-gain frequency.
     - Own row model_cm_phase_margin, both margins read from the output CM following vref (bench/cm_follow.sp), worst 3.6 deg at ff_hot.
   * - P4
     - The normal benches at lp = 1 would fail a working low-power mode and pass a broken one.
     - serious
     - In a run at lp = 1 the start-up and wake-up checks expect 37 uA, the lp figure at tt, within the same 60 %, and the settle deck's edges come at 12 and 22 us instead of 5 and 10 us. lp_supply_ratio holds the lp current to 0.35 of the normal one at every corner.
     - lp_supply_ratio, and the fault lp_switch_on_inverter (the switch's gate on the lp inverter's output), which that row caught in the same run.

The operating_point 'tool:' row was checked and stands. The ac deck at fs_cold with every rhigh replaced by an ideal resistor converged by dynamic gmin stepping, and its margins moved by 0.1 deg and 0.1 dB.

The amplifier itself was also held at 20 pF per side, so that the datasheet can rate loads up to 20 pF: own rows phase_margin_20p, worst 71.1 deg at fs_cold and 85 C, and gain_margin_20p, worst 12.8 dB at ff_hot and 85 C, at every corner and at -40, 27 and 85 C.

Review of the model's modes and of the plan for the macro
---------------------------------------------------------

The model was rerun from a clean clone against the transistors' wake-up and mode change, and the plan for arudriver_pga was reviewed by hand calculation with a few short runs on the schematic. The later rows of this table are findings met while building the macro. Unless a row names another run, the figures are from the ``.ci/run`` of 2026-12-25 (21:36 UTC) on a clean clone of commit b304e2a, ``signoff run`` of each configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M5
     - The model had an lp pin that nothing read, and pd enabled it at once, where the transistors wake in 0.6 to 0.8 us (2.6 to 2.9 us in lp) and change mode in up to 3.7 us.
     - serious
     - One card holds both modes, fitted in one run of the model bench. A continuous-time bias state follows pd and lp with the time constants of the bias block's own record (bench/bias_modes.sp), and every current-dependent parameter moves with it between its normal and lp value.
     - Own rows model_wakeup, lp_model_wakeup, model_mode_change_in and model_mode_change_out, each within 15 % at every corner: model_wakeup 9.3 % at tt and 15.10 % at ss_cold and 15.04 % at sf_hot, missed there and pending after three recorded attempts (doc/attempts/model_wakeup-1.rst to -3.rst), lp_model_wakeup 11.6 % worst, model_mode_change_in 8.3 % and model_mode_change_out 10.6 % worst, in the .ci/run of commit 1502293. Every earlier model row is still met.
   * - Q1
     - The gain budget took the loop gain at DC for a row judged at 10 kHz, and 78 um2 units left a gain sigma of 0.043 %.
     - serious
     - Units of 7 by 26 um (182 um2). The DC rows judge every mismatch sample in both modes, and the 10 kHz row holds the normal mode on the nominal string.
     - Own rows pga_gain_error and lp_pga_gain_error (30 samples at ss_cold and sf_hot) and pga_function (each gain): 0.064 % worst in the normal mode and 0.070 % in lp, and 0.023 % (tt) to 0.034 % (sf_hot) at 10 kHz, in the .ci/run of commit 1502293.
   * - Q2
     - 1200 function transients for the gain rows would have taken about 31 minutes of CI.
     - serious
     - One transient of held DC levels per sample covers the four gains at both source CMs (16 levels, 10 us holds, 24 us in lp), at the two 3.0 V corners, where the loop gain is least.
     - The CI time that .ci/run prints: 1707 s in the .ci/run of commit 1502293 with nothing else running, and 1800 s in a second run on commit 747bddc with the same code, at the 30-minute aim. The models configuration took 1302 s for its rows and 345 s for its faults. The held-level deck takes about 17 s of CPU a sample with the control cell in the macro, 120 runs in all at the two 3.0 V corners.
   * - Q4
     - A link between units that the layout adds is seen by no check, and 10 Ohm is 0.1 % of Rin at gain 8.
     - serious
     - Consecutive units are neighbours and every link within a row is part of its unit. The pin and output links are wide Metal1 with 98 Via1, and the macro's output wires TopMetal1 plates. The layout scripts print each added link's resistance from its squares and vias.
     - tests/test_aru_gain.py and tests/test_arudriver_pga.py hold each printed link under 0.5 Ohm: 0.25 to 0.28 Ohm in aru_gain, 0.13 Ohm between rows, 0.38 Ohm for the macro's output plates.
   * - Q5
     - With the source CM at 0 V, a full-scale input drives a pin to -0.5 V.
     - serious
     - Every pin stays within 0 V and VDD at full scale, so the gain rows run at source CM 0.5 and 1.5 V, with the kit's diodevdd_2kv and diodevss_2kv at each pin.
     - pga_gain prints the pin range of every run, 0.2505 to 1.7501 V.
   * - Q6
     - The first acquisition case, the cap at vref with the input already at full scale, recovered 5 to 20 times inside its planned row and rated nothing.
     - serious
     - Two cases, tracking (the cap holding the opposite full-scale code) and channel change (the input stepping from minus to plus full scale as the switch closes), with rows at gains 1 and 8 in both modes and ``make acquisition`` for gains 2 and 4.
     - Own rows acquisition_* and lp_acquisition_* at tt, ss_cold and sf_hot: worst 0.25, 0.57, 1.21 and 2.99 us in the normal mode and 0.76, 2.33, 3.98 and 8.83 us in lp against 0.5, 1.2, 1.5, 3.6, 1.5, 4.5, 5 and 11 us; doc/acquisition.csv for gains 2 and 4.
   * - B1
     - On aru_gain's extraction the strings carry about 2.6 pF each, against 1.7 pF in the budget. At gain 1 the phase margin fell from 64.6 to 56.6 deg (ff_hot, 85 C) and the drawn macro overshot a 200 mV step by up to 11.7 %.
     - serious
     - A 700 fF cap_cmim from each string's output end to its summing node gives the loop a direct path at high frequency. It bridges Rf only, so the DC gain is still the strings'.
     - Own rows pga_phase_margin and pga_gain_margin at every gain, corner and temperature, and overshoot_gain1 and overshoot_gain8 on the flat macro: phase margin 73.6 deg worst (ff_hot, gain 1, 85 C), gain margin 17.9 dB worst, overshoot at gain 1 2.98 % worst (ff_hot) on the flat macro. Without the caps the flat macro overshot by 11.7 % (doc/attempts/overshoot_gain1-1.rst).
     - In lp at 3.0 V the DC gain error reached 0.105 % in one of 30 samples at sf_hot, gain 8, source CM 1.5 V. The fold's NMOS sinks sat at the edge of triode (cn near 0.15 V).
     - moderate
     - MN4 in aru_bias gains 2 um in series (MN4L) while lp is high, shorted by MN4S while lp is low, so vcn rises in lp alone and the normal mode keeps its headroom at ff_hot. A 6 um MN4 in both modes had met the row but moved output_common_mode_samples (doc/attempts/lp_pga_gain_error-1.rst and -2.rst).
     - lp_pga_gain_error, 30 samples at ss_cold and sf_hot: 0.070 % at worst (sf_hot, gain 8) in the .ci/run of commit 1502293, where the same sample reads 0.064 % in the normal mode. The share that lp adds to a sample fell from 0.052 % to 0.010 % at most.
   * - Q3
     - No single VDD-domain device gated by vddd can hold the macro in power-down: a PMOS gated by vddd conducts tens of uA while vddd is up, an NMOS is off at vddd = 0 V and holds nothing, and a cross-coupled shifter keeps its random start state.
     - serious
     - aru_ctrl: a detector (a three-high NMOS stack gated by vddd against an off PMOS whose leakage is the only static current, a 600 fF cap_cmim to VDD that lifts the node with a VDD ramp, and a Schmitt inverter at VDD) drives a force line that sets every shifter to pd = 1, lp = 0, gain 1 and gates the outputs. The shifters take sg13_lv inverters at vddd and sg13_hv latches sized for slow NMOS against fast PMOS.
     - signoff/aru_ctrl.toml at every corner: static current 2.67 nA and 0.53 nA at worst with vddd up and at 0 V (10 nA), the safe state, both supply orders and every output following its input from 1.08 V, also at sf with -40 C, 3.6 V and vddd at 1.08 V. On the macro, pga_vddd_off_supply 6.0 nA at worst against 1000 nA, pga_vddd_off_peak 9.1 uA against 107 uA, and pga_power_up in both orders 1.25 us at worst against 20 us, in the .ci/run of commit 1502293. make crossings adds the shifters' hardest case.
   * - B3
     - With VDD up, a vddd that falls is noticed only once the off PMOS's leakage has recharged the detector's node: about 60 ms at 85 C, seconds at 27 C and practically never when cold (hand operating points of the extracted cell, 20 pA at ff_hot, 0.1 pA at tt). While vddd ramps up with VDD first, the control cell draws a spike of 94 to 191 uA for about a microsecond as the force line releases (aru_ctrl block bench).
     - moderate
     - None. Bounding the first needs a standing bias of a few nA, against the leakage-only detector of Q3. The datasheet asks for pd to be set before vddd is removed. The spike is recorded and not held by a row: pga_vddd_off_peak covers VDD's ramp and the 100 us with vddd at 0 V, not vddd's ramp.
     - The block bench of signoff/aru_ctrl.toml prints the spike (surge figures); no row holds either.
   * - B4
     - The macro model's tracking time differs from the transistors' by far more than 15 %, while its channel change agrees.
     - moderate
     - None yet. After the sampling cap's charge the model leaves a residue a few millivolts apart from the transistors', and tracking is the last exit from a 0.98 mV band on a tail that the loop settles in 0.17 to 0.58 us at gain 8, so the residue moves it by tenths of a microsecond.
     - macro_model_tracking and lp_macro_model_tracking, pending with their figures: 366 % at ss_cold and 41.4 % in lp at worst (model bench at every corner, commit 1784546). The channel change rows are met, 5.3 % and 7.5 % at worst.
   * - B5
     - At reltol 1e-4 the acquisition deck read tracking up to 13 % short, about half at gain 8 when cold.
     - serious
     - reltol 1e-8; 1e-9 with 5 ns steps moves tracking under 0.4 %.
     - Acquisition rows; make acquisition, commit 1784546.
