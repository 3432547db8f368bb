Gain error of arudriver_pga in lp, attempt 2
============================================

Row: lp_pga_gain_error, DC gain error of arudriver_pga at lp = 1 from its pins, every gain at 0.5 and 1.5 V source CM, at most 0.1 % in each of 30 mismatch samples at every corner.

Starting point
   0.1059 % in sample 28 at sf_hot in the .ci/run of commit b304e2a, on the extracted cells, with 0.0922 % at ss_cold and 0.0881 % at tt. The normal mode's worst was 0.0759 % in the same sample. Attempt 1 showed the cause, the fold's NMOS sinks at the edge of triode in lp at 3.0 V, and raised cn with a 6 um MN4 in both modes, which also moved output_common_mode_samples in the normal mode.

Change
   MN4 in aru_bias is now a 4 um device with a 2 um device of the same width in series under it (MN4L), and a switch (MN4S, 1 x 0.6 um, gate on lpb) shorts MN4L while lp is low. In lp vcn therefore stands as with a 6 um MN4, the figure of attempt 1, and in the normal mode as before, with the switch's drop of a few millivolts at 1 uA. The cell grew by 0.68 um in height and passes its own configuration (``signoff run -j 2 signoff/aru_bias.toml``: drc, lvs and its row); the macro's drawings are unchanged in size.
   The two added devices change the mismatch draw of every sample, because the draw follows the device list, so figures before and after are compared within the same draw below.

Runs and figures
   - Schematic, ``signoff sim signoff/arudriver.toml pga_gain --corner sf_hot --samples 30 --at lp=1 --schematic``: 0.054 % at worst (sample 23), against 0.105 % before (sample 5, attempt 1's draw).
   - Configured netlists, ``signoff sim signoff/arudriver.toml pga_gain --corner sf_hot,ss_cold,tt --samples 30 --at lp=1``: 29 of 30 samples at ss_cold and all at sf_hot and tt met the row (0.060 % at worst), but sample 2 at ss_cold stopped during the supply ramp with 'timestep too small' at a pad diode. The same deck with trtol = 7, with a 0.5 us step or with rshunt = 1e12 ran it to the end (0.0172 % to 0.0174 %). The deck now carries rshunt = 1e12, as the other macro decks do (Design failures, A mismatch sample lost at a pad diode).
   - With rshunt, ``signoff sim signoff/arudriver.toml pga_gain --corner sf_hot,ss_cold,tt --samples 30 --at lp=0,1``, all 180 runs ended. lp: 0.0599 % (sf_hot), 0.0621 % (ss_cold, sample 15), 0.0603 % (tt). Normal mode: 0.0592 %, 0.0607 % and 0.0605 %.
   - The share that lp adds, each sample's lp figure less its normal-mode figure in the same run: at most 0.0096 % (sf_hot), 0.0086 % (ss_cold) and 0.0049 % (tt), mean 0.0035 %, 0.0030 % and 0.0016 %. In the .ci/run of commit b304e2a the same difference was at most 0.0516 %, 0.0406 % and 0.0315 %, mean 0.0170 %, 0.0102 % and 0.0079 %. The worst sample of that draw (0.0759 % in the normal mode) would therefore stand near 0.086 % in lp.
   - Same draw, schematic, ``signoff sim signoff/arudriver.toml offset --samples 30 --corner sf_hot,tt --at lp=0,1 --schematic`` with MN4S as drawn and again with its gate on VDD (MN4L shorted in both modes, the previous circuit with the same device list): the normal mode gave the same figures in both (output CM error 9.034 mV at worst at sf_hot, offset sigma 1.63 mV); in lp the offset sigma was 1.83 mV in both and the output CM error 7.30 mV against 7.15 mV.
   - Configured netlists, ``signoff sim signoff/arudriver.toml offset --samples 30``, each corner: output_common_mode_samples 9.837 mV at worst (fs_cold, sample 6; 8.495 mV at tt, 7.243 mV at sf_hot), offset sigma 1.485 mV (ff_hot), lp_offset 1.688 mV (sf_hot). In the draw of commit b304e2a they were 7.23 mV, 1.212 mV and 1.320 mV. The rise is the new draw's, as the runs above show: the change leaves the normal mode's figures unchanged, and the normal-mode offset sigma rose with the draw as the lp one did.

Result
   The row is met at every corner that it runs at, with 0.038 % of margin, and the change is kept. The other rows are judged by the whole configuration in CI.
