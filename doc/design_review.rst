Design review
=============

The plan was reviewed before any design work by reading and hand calculation, and a second reading of the plan and the specification followed. This table keeps every serious finding, its fix and the run that covers it, together with the findings that came up while the first cut was built. Figures are from ``signoff run signoff/arudriver.toml`` on the schematic (junction areas and estimated wire loads), unless a row names another run.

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
     - output_swing row (worst 3.99 dB at ff_hot) and dc_gain row at every corner. The crossing runs are not done yet and are on the pending list.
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
