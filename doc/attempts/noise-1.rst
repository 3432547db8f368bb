Noise, attempt 1
================

Row: noise (stretch), input-referred noise density at 100 kHz, at most 40 nV/rtHz.

Starting point
   41.06 nV/rtHz at sf_hot and 35.30 nV/rtHz at tt on the schematic (``signoff sim signoff/arudriver.toml noise --corner sf_hot --schematic``).
   The device contributions from a ``noise ... 1`` summary run of the same deck at sf_hot put the input pair at about 28 % of the output noise, the CM injection devices at 27 %, the top sources at 23 % and the fixed sinks at 19 %. Thermal channel noise dominates each of them at 100 kHz.

Cause
   The three current sources of the fold each carry as much current as an input device, at a gm/ID that their Vds of 0.2 to 0.3 V allows, so their noise currents compare with the input pair's. Lowering their gm/ID would need more Vdsat, which the fold's headroom at ff_hot does not have (finding R5 of the design review).

Change
   The input pair widened from 48 um to 72 um at L = 1 um and the same 5 uA, which raises gm1 and divides every other source by it. MP1 and MP2 of the beta multiplier widened by the same factor (28.8 um and 115.2 um), so that they keep the input pair's width per microampere and gm1 still follows 1/R1. No current was added. The bias current fell by about 8 % (block_bias supply 8.74 to 8.05 uA at tt).

Result
   38.71 nV/rtHz at sf_hot and 33.08 nV/rtHz at tt on the schematic (``signoff sim signoff/arudriver.toml noise --corner sf_hot --schematic`` on a copy with the change). Phase margin 85.6 deg and gain margin 16.5 dB at tt, 15.5 dB at ff_hot -40 C, settling 0.58 us at ss_cold in the same runs. The change is kept, and the row is judged at every corner by ``signoff run signoff/arudriver.toml``.
