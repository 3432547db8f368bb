Gain error of arudriver_pga in lp, attempt 1
============================================

Row: lp_pga_gain_error, DC gain error of arudriver_pga at lp = 1 from its pins, every gain at 0.5 and 1.5 V source CM, at most 0.1 % in each of 30 mismatch samples at every corner.

Starting point
   0.105 % in sample 5 at sf_hot with the schematic of aru_gain (``signoff sim signoff/arudriver.toml pga_gain --corner sf_hot --samples 30`` on a copy of the configuration without aru_gain's layout). On the configured netlists, with aru_gain extracted, the draw is another one: 0.0979 % worst at sf_hot and 0.0856 % at ss_cold, both in sample 9 (``--corner sf_hot`` and ``--corner ss_cold``, same command).
   A hand deck held arudriver_pga at gain 8 at plus and minus 0.5 V differential output with ``op`` on the schematic at sf_hot and listed every MOS of arudriver. The amplifier's gain between the two levels, read at its own input pins, was 87.7 dB in lp at 1.5 V source CM, 96.4 dB in lp at 0.5 V, 101.9 dB and 103.9 dB in the normal mode.

Cause
   In lp the fold's NMOS cascode sources cn stand at 0.145 V at sf_hot and 0.103 V at ss_cold, against 0.263 V and 0.185 V in the normal mode. MN4 makes vcn a cascode Vgs plus a margin, and at the lp current MN4 and the cascodes are in weak inversion, where that margin shrinks to a few n Ut. The fixed sinks (Vds 0.145 V, Vdsat 0.135 V) and the CM injection devices (Vds 0.145 V, Vdsat 0.152 V) are then at the edge of triode, with gm/gds of 45 and 21. The resistance at gn falls to about 60 MOhm, against about 1 GOhm at gp (from the node moves and the input pair's current in the two cases).
   The source CM decides which output device carries the signal. At 1.5 V the strings draw no standing current, so between the two levels each output stage goes from sourcing 4 uA to sinking 4 uA and the NMOS output device takes a third of the change: gn moves by 28 mV. At 0.5 V source CM each output sources 6 to 14 uA into its string, the NMOS output device stays near its minimum current and gn moves by 9 mV. gn's low resistance therefore costs gain only at 1.5 V source CM. The input pair and the tail keep 0.95 V of Vds or more in both cases, and the top sources keep gm/gds of 115. In the normal mode cn has 0.12 V more, and the sinks' gm/gds is 50 or more.

Change
   MN4 in aru_bias lengthened from 4 um to 6 um at 0.6 um width and the same 1 uA, which raises vcn and cn. No current changed. cn in lp rose to 0.195 V at sf_hot and 0.144 V at ss_cold, and in the normal mode to 0.39 V at ff_hot, where the cascode keeps 0.27 V of Vds against a Vdsat of 0.145 V (same hand deck). At 8 um the lp gain rose further, to 100.2 dB at sf_hot, but the normal-mode cascode at ff_hot kept only 0.19 V of Vds. At 12 um it went into triode there (89.6 dB between the levels).
   The hand deck on the schematic then read 96.9 dB in lp at 1.5 V source CM at sf_hot and 101.1 dB at ss_cold (91.8 dB before). The cell passes its own configuration (``signoff run -j 2 signoff/aru_bias.toml``, drc, lvs and its row), and its size is unchanged.

Result
   The rows on the configured netlists, each run by ``signoff sim signoff/arudriver.toml BENCH`` with the options given, before and after the change:

   .. list-table::
      :header-rows: 1

      * - Row, options
        - Before
        - After
      * - lp_pga_gain_error, ``--corner sf_hot --samples 30``
        - 0.0979 %
        - 0.0650 %
      * - lp_pga_gain_error, ``--corner ss_cold --samples 30``
        - 0.0856 %
        - 0.0600 %
      * - lp_pga_gain_error, ``--corner ff_hot,fs_cold --samples 30``
        -
        - 0.0627 % (ff_hot)
      * - pga_gain_error, ``--corner sf_hot --samples 30``
        - 0.0595 %
        - 0.0569 %
      * - pga_gain_error, ``--corner ss_cold --samples 30``
        - 0.0578 %
        - 0.0556 %
      * - dc_gain, ac, ``--corner ff_hot,fs_cold --at temp=-40,85 --at lp=0,1``
        - 102.8 dB
        - 102.1 dB
      * - phase_margin, same run
        - 83.72 deg
        - 83.54 deg
      * - gain_margin, same run
        - 12.99 dB
        - 12.92 dB
      * - phase_margin_20p, same run
        - 71.10 deg
        - 70.84 deg
      * - gain_margin_20p, same run
        - 11.07 dB
        - 10.97 dB
      * - output_swing, both modes, ``--corner tt,ss_cold,ff_hot,fs_cold,sf_hot --at lp=0,1``
        - 4.60 dB (ff_hot, lp)
        - 2.07 dB (ff_hot)
      * - lp_settling, ``--corner ss_cold,sf_hot,ff_hot --at lp=0,1``
        - 2.011 us
        - 1.982 us
      * - settling at lp = 0, same run
        - 0.594 us
        - 0.592 us
      * - common_mode_phase_margin, cmloop, ``--corner ff_hot,ss_cold,sf_hot --at temp=-40,85 --at lp=0,1``
        - 73.68 deg
        - 73.96 deg
      * - offset, ``--corner tt,fs_cold --samples 5 --at lp=0,1``
        - 0.602 mV
        - 0.585 mV
      * - output_common_mode_samples, ``--samples 30`` (every corner)
        - 7.23 mV (sf_hot, sample 15)
        - 9.06 mV (sf_hot, sample 5)

   The lp row is met at every corner with the change, and the other rows moved by a few tenths of a degree or decibel, except output_common_mode_samples, which rose from 7.23 mV to 9.06 mV of its 10 mV. The same five samples at tt moved by -1.6 to +5.3 mV each, so the sinks' and injection devices' move out of triode changes how each sample's mismatch reaches the output CM, not only its mean (1501.7 mV at sf_hot over the 30 samples). The offset sigma went from 1.212 mV to 1.218 mV and the lp offset sigma from 1.320 mV to 1.345 mV (same run, sf_hot).
   The change is not kept, because it weakens output_common_mode_samples, and the sources are as before.
