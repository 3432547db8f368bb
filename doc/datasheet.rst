arudriver datasheet
===================

arudriver is a fully differential class-AB folded-cascode amplifier on IHP SG13G2, built from sg13_hv MOS only. It drives the 10-bit SAR converter of a low-power microcontroller with up to 20 pF per side, from a 3.0 to 3.6 V supply over -40 to 85 C. Its differential phase margin stays above 80 degrees at every corner and temperature. That margin is set by ratios of devices and of rppd resistors, not by bias current, and the whole amplifier draws 97 uA at 3.3 V, or 30 uA in its low-power mode.

Design
------

A PMOS input pair folds into an NMOS cascode. Each side ends in a translinear class-AB output stage whose quiescent current is a geometric multiple of the bias current, with cap_cmim Miller compensation into the cascode sources and a series RC snubber at each output gate. The common-mode loop senses the outputs on rhigh resistors bypassed by cap_cmim and drives 7 of the 10 uA of each fold sink through an rppd-degenerated error pair, so its unity-gain frequency scales with the differential one. A constant-gm beta multiplier of about 2 uA on rppd, with a start-up circuit, biases every block. In the low-power mode a switch adds rppd segments to its resistor, and every current follows the bias down.

.. code-block:: text

                    vinp  vinm
                      |     |
             +--------v-----v---------+  gp_p gn_p   +--------------+
     cmc --->| aru_fold               |------------->| aru_classab  |-----> voutp
      ^      | PMOS pair, NMOS fold,  |  cp_p cn_p   | side p       |
      |      | cascoded PMOS sources  |<-------------| Miller cmim  |
      |      |                        |  gp_m gn_m   +--------------+
      |      |                        |------------->| aru_classab  |-----> voutm
      |      |                        |  cp_m cn_m   | side m       |
      |      |                        |<-------------| Miller cmim  |
      |      +------------------------+              +--------------+
      |                 ^ vbp vcp vbn vcn
      |      +----------+-------------+
      |      | aru_bias               |  bias lines to every block
      |      | beta multiplier, start-up, lp switch
      |      +------------------------+
      |      +------------------------+
      +------| aru_cmfb               |<----- voutp, voutm
             | rhigh // cmim sense,   |
      vref ->| degenerated pair       |
             +------------------------+

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Port
     - Direction
     - Function
   * - vinp, vinm
     - in
     - Differential input. The gain is positive from vinp - vinm to voutp - voutm.
   * - voutp, voutm
     - out
     - Differential output, rated for up to 20 pF per side.
   * - vref
     - in
     - Output common-mode reference, 1.5 V (works from 1.4 V up to VDD/2).
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V.
   * - pd
     - in
     - Power-down, active high, a level from 0 V to VDD that changes only to power down or wake. In power-down every branch is off and the outputs float, whatever lp is. Each fall takes MS1's gate in aru_bias beyond the kit's rating for a few tens of nanoseconds, and a few other gates beyond it by less (Operating conditions).
   * - lp
     - in
     - Low-power mode, active high, a static level from 0 V to VDD. Every current falls to about 0.31 of its normal value (Low-power mode below).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Condition
     - Range
     - Typical
   * - Supply VDD
     - 3.0 to 3.6 V
     - 3.3 V
   * - Junction temperature
     - -40 to 85 C
     - 27 C
   * - Output common-mode reference vref
     - 1.4 V to VDD/2
     - 1.5 V
   * - Load per output
     - up to 20 pF
     - 5 pF

The kit rates the VGS of sg13_hv devices to 3.3 V at L of 0.6 um and more (NMOS) and 0.5 um and more (PMOS). Every device that can see the full supply across its gate has at least that length, and operation at 3.6 V is the kit's 3.3 V rating plus 10 %. The peak device voltages over start-up, settling and wake-up in both modes, and over the change between them, are listed in doc/stress.txt (``make stress``, on the schematics). Some gates pass that bound as pd falls, and MS1 in aru_bias (1 by 1 um) passes it most. The fall kicks the start-up node su, MS1's gate, below ground, where its junctions clamp it near -0.6 V, while MS1's drain stays near VDD, so MS1 sees 4.187 V from gate to drain in doc/stress.txt (wake-up bench at fs_cold and lp = 1). The next in that record are MFP of each output stage at 3.92 V and MPS at 3.72 V, in the same wake-up. On the extracted cells, with pd falling in 5 ns through 1 kOhm as the wake-up bench drives it, MS1's peak is 4.33 V at fs_cold in both modes and 4.03 V at tt with lp = 0, and it stays more than 30 mV beyond VDD for 25 ns at fs_cold and 34 ns at tt (``signoff sim signoff/arudriver.toml wakeup --corner fs_cold,tt`` at lp = 0 and at fs_cold with lp = 1, each deck run again by hand with su and MS1's drain saved, 2026-12-26).

Electrical characteristics
--------------------------

Every figure below is from one ``.ci/run`` of 2026-12-25 (11:33 to 12:03 UTC) on a clean clone of commit 73143f9, whose ``make test`` ended SIGNOFF PASS on every configuration. The Run column names the configuration that made the figure:

- A: ``signoff run signoff/arudriver.toml``, the models configuration, on the extracted layouts of the four leaf cells (capacitance only) with the top-level wire loads of spice/arudriver.spice. The model rows fit the model at each corner from transistor runs on those same extractions and judge it against them.
- B: ``signoff run signoff/arudriver_top.toml``, on the whole amplifier extracted flat, the wiring between the cells included.
- C: ``signoff run signoff/CELL.toml`` of the cell that the row names, on that cell's own extraction in its block bench.

No figure comes from the schematic alone. The corners are tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, wcs passives), ff_hot (3.6 V, 85 C, bcs passives), fs_cold (3.6 V, -40 C, bcs passives) and sf_hot (3.0 V, 85 C, wcs passives). The phase and gain margins also run every corner at -40, 27 and 85 C. "Worst" is the worst figure over those runs, the lower and the upper end where the row has both limits; tt is at 27 C.

.. list-table::
   :header-rows: 1
   :widths: 34 13 11 15 12 11 4

   * - Row
     - Limit
     - tt
     - Worst
     - Where
     - From
     - Run
   * - DC differential gain
     - at least 70 dB
     - 109.1 dB
     - 107.2 dB
     - sf_hot
     - extracted cells
     - A
   * - Unity-gain bandwidth, 5 pF per side
     - at least 3 MHz
     - 5.32 MHz
     - 4.29 MHz
     - sf_hot
     - extracted cells
     - A
   * - Differential phase margin, 5 pF per side
     - at least 55 deg
     - 85.0 deg
     - 83.7 deg
     - ff_hot, 85 C
     - extracted cells
     - A
   * - Differential phase margin, whole amplifier extracted flat
     - at least 55 deg
     - 85.0 deg
     - 83.7 deg
     - ff_hot, 85 C
     - flat top
     - B
   * - Common-mode loop phase margin, 5 pF per side
     - at least 55 deg
     - 76.2 deg
     - 74.0 deg
     - ff_hot, -40 C
     - extracted cells
     - A
   * - 1 V differential step in unity feedback, settled to 0.05 %
     - at most 1.5 us
     - 0.41 us
     - 0.59 us
     - ss_cold
     - extracted cells
     - A
   * - Loop gain drop with each output at 0.35 V and at VDD - 0.35 V, read at 10 Hz
     - at most 6 dB
     - 2.2 dB
     - 3.0 dB
     - ff_hot
     - extracted cells
     - A
   * - Closed-loop gain error, gain -1, 10 kHz, 2 Vpp differential, typical
     - at most 0.1 %
     - 0.0023 %
     -
     - tt only
     - extracted cells
     - A
   * - Closed-loop gain error, gain -1, 10 kHz, 2 Vpp differential, every corner
     - at most 0.1 %
     - 0.0023 %
     - 0.0032 %
     - sf_hot
     - extracted cells
     - A
   * - Output common mode against the 1.5 V reference
     - at most 10 mV
     - 0.10 mV
     - 1.56 mV
     - fs_cold
     - extracted cells
     - A
   * - Input offset sigma, untrimmed, 30 mismatch samples
     - at most 3 mV
     - 1.19 mV
     - 1.21 mV
     - sf_hot
     - extracted cells
     - A
   * - Power at 3.3 V and 27 C
     - at most 0.56 mW
     - 0.319 mW
     -
     - tt only
     - extracted cells
     - A
   * - Bias and output common mode settled after the supply ramp, worst of four cases
     - at most 20 us
     - 1.09 us
     - 1.78 us
     - ss_cold
     - extracted cells
     - A
   * - Power-down released to output settled to 0.05 %, worst of two cases
     - at most 10 us
     - 0.60 us
     - 0.79 us
     - sf_hot
     - extracted cells
     - A
   * - Model settling time against the transistors
     - at most 15 %
     - 3.5 %
     - 4.4 %
     - ff_hot
     - model against extracted cells
     - A
   * - Differential THD at 10 kHz and 2 Vpp (stretch)
     - at most -80 dB
     - -145.3 dB
     - -136.0 dB
     - ss_cold
     - model
     - A
   * - Input-referred noise density at 100 kHz (stretch)
     - at most 40 nV/rtHz
     - 33.3 nV/rtHz
     - 39.0 nV/rtHz
     - sf_hot
     - extracted cells
     - A
   * - Gain margin, 5 pF per side (own row)
     - at least 10 dB
     - 15.9 dB
     - 14.5 dB
     - ff_hot, 85 C
     - extracted cells
     - A
   * - Gain margin, whole amplifier extracted flat (own row)
     - at least 10 dB
     - 15.9 dB
     - 14.5 dB
     - ff_hot, 85 C
     - flat top
     - B
   * - Quiescent current of one output stage in the amplifier (own row)
     - 14.5 to 38.8 uA
     - 24.1 uA
     - 16.5 uA / 33.2 uA
     - ss_cold / ff_hot
     - extracted cells
     - A
   * - Supply current with pd high (own row)
     - at most 1000 nA
     - 0.52 nA
     - 4.04 nA
     - ff_hot
     - extracted cells
     - A
   * - Output common mode error of each of 30 mismatch samples (own row)
     - at most 10 mV
     - 5.9 mV
     - 7.2 mV
     - sf_hot
     - extracted cells
     - A
   * - Differential THD of the transistors at 10 kHz and 2 Vpp (own stretch row)
     - at most -80 dB
     - -126.9 dB
     - -118.9 dB
     - ss_cold
     - extracted cells
     - A
   * - Differential phase margin, 20 pF per side (own row)
     - at least 55 deg
     - 74.6 deg
     - 71.1 deg
     - fs_cold, 85 C
     - extracted cells
     - A
   * - Gain margin, 20 pF per side (own row)
     - at least 10 dB
     - 14.9 dB
     - 12.8 dB
     - ff_hot, 85 C
     - extracted cells
     - A
   * - Model phase margin against the transistors at 2, 10, 20 and 50 pF per side (own rows)
     - at most 3 deg
     - 0.65 deg
     - 1.16 deg
     - 2 pF, fs_cold
     - model against extracted cells
     - A
   * - Model unity-gain frequency against the transistors at 2, 10, 20 and 50 pF per side (own rows)
     - at most 5 %
     - 1.68 %
     - 2.21 %
     - 50 pF, fs_cold
     - model against extracted cells
     - A
   * - Model input-referred noise against .noise at 1 kHz, 100 kHz and 1 MHz (own rows)
     - at most 1 dB
     - 0.54 dB
     - 0.59 dB
     - 1 MHz, fs_cold
     - model against extracted cells
     - A
   * - Model CM phase margin against the transistors' (own row)
     - at most 5 deg
     - 1.9 deg
     - 3.6 deg
     - ff_hot
     - model against extracted cells
     - A
   * - Fold transconductance, aru_fold
     - at least 50 uS
     - 84.2 uS
     - 75.0 uS
     - sf_hot
     - extracted aru_fold
     - C
   * - Quiescent current of one output stage, aru_classab
     - 5 to 100 uA
     - 24.6 uA
     - 16.8 uA / 33.8 uA
     - ss_cold / ff_hot
     - extracted aru_classab
     - C
   * - CM transconductance, aru_cmfb
     - at least 15 uS
     - 32.8 uS
     - 29.6 uS
     - sf_hot
     - extracted aru_cmfb
     - C
   * - Bias supply current after a ramp, aru_bias
     - 4 to 18 uA
     - 7.87 uA
     - 5.65 uA / 10.52 uA
     - ss_cold / ff_hot
     - extracted aru_bias
     - C

The start-up row takes the worst of four cases at each corner: a 10 us supply ramp from rest, a 10 ms ramp, both outputs held at VDD through the ramp and released 10 us after it, and the beta multiplier held at zero current and released likewise. The wake-up row takes the worst of two cases with a 1 V differential input in the gain -1 network: outputs held at 0 V, and outputs held at VDD, each released as pd falls with a 5 ns edge through 1 kOhm. A case of either row fails unless it ends with the output common mode within 10 mV of vref, the supply current near its operating value and the expected differential output.

The model's own rows take the worst of their loads or frequencies at each corner, and the tt column gives the worst of them at tt. The THD on the model lies between -154 and -136 dB, 17 to 25 dB below the transistors' -130 to -119 dB at each corner. The model carries the input pair's fitted shape and the output stage's cubic term, and neither accounts for the transistors' distortion, so design with the transistors' figure.

In run A, a few open-loop AC runs reached their operating point only through ngspice's transient fallback (ac at fs_cold, at -40 C and at -40 C with 20 pF, ac at sf_hot and 27 C with 5 and 20 pF, noise at fs_cold, cmloop at sf_hot and 27 C and at ss_cold and -40 C with lp = 1, swing at tt and fs_cold in both modes, and the model bench's transistor loop-gain, CM-following, noise and input runs at fs_cold and its CM loop run at ss_cold with lp = 1), and in run B the ac runs at fs_cold and -40 C and at sf_hot and 27 C with lp = 1. The cause is the kit's rhigh model; the operating_point row of signoff/pending gives the evidence. Their figures lie in line with the neighbouring runs that converged by stepping (doc/margins.csv marks them in the 5 C sweep).

Low-power mode
--------------

With lp high the beta multiplier's resistor grows from R1 to 3.17 R1 (RL, thirteen rppd segments of R1's size interleaved with R1's six), and every current follows the bias down to about 0.31 of its normal value. gm falls to about a third, so the phase margin is held by the same ratios, while everything that slews is about three times slower. The bias starts and wakes on R1 alone at the normal current and takes RL about 1.5 to 2 us later, once the switch's gate has charged from the bias. pd overrides lp. The lp rows are our own and run the normal rows' benches at lp = 1 at every corner (the lp offset at tt and sf_hot only), in run A of the table above.

.. list-table::
   :header-rows: 1
   :widths: 34 11 15 11 15 14

   * - Figure, 5 pF per side
     - Normal, tt
     - Normal, worst
     - lp, tt
     - lp, worst
     - lp limit
   * - Supply current at rest, gain -1 network
     - 96.6 uA
     - 67.0 to 131.9 uA
     - 30.1 uA
     - 0.321 of normal (fs_cold)
     - at most 0.35 of normal
   * - Power at 3.3 V and 27 C
     - 0.319 mW
     -
     - 0.099 mW
     -
     - at most 0.12 mW
   * - Unity-gain bandwidth
     - 5.32 MHz
     - 4.29 MHz (sf_hot)
     - 1.83 MHz
     - 1.46 MHz (sf_hot)
     - at least 1 MHz
   * - Differential phase margin, -40, 27 and 85 C
     - 85.0 deg
     - 83.7 deg (ff_hot, 85 C)
     - 86.6 deg
     - 85.7 deg (ff_hot, 85 C)
     - at least 55 deg
   * - Differential phase margin, whole amplifier extracted flat (run B)
     - 85.0 deg
     - 83.7 deg (ff_hot, 85 C)
     - 86.6 deg
     - 85.7 deg (ff_hot, 85 C)
     - at least 55 deg
   * - Gain margin
     - 15.9 dB
     - 14.5 dB (ff_hot, 85 C)
     - 14.8 dB
     - 13.0 dB (ff_hot, 85 C)
     - at least 10 dB
   * - Common-mode loop phase margin
     - 76.2 deg
     - 74.0 deg (ff_hot, -40 C)
     - 75.8 deg
     - 73.7 deg (ff_hot, -40 C)
     - at least 55 deg
   * - 1 V differential step settled to 0.05 %
     - 0.41 us
     - 0.59 us (ss_cold)
     - 1.38 us
     - 2.01 us (ss_cold)
     - at most 3 us
   * - Loop gain drop at the swing ends, read at 10 Hz
     - 2.2 dB
     - 3.0 dB (ff_hot)
     - 2.0 dB
     - 4.6 dB (ff_hot)
     - at most 6 dB
   * - Gain error, gain -1, 10 kHz, 2 Vpp
     - 0.0023 %
     - 0.0032 % (sf_hot)
     - 0.012 %
     - 0.021 % (sf_hot)
     - at most 0.1 %
   * - Differential THD of the transistors, same conditions
     - -126.9 dB
     - -118.9 dB (ss_cold)
     - -92.7 dB
     - -86.8 dB (ss_cold)
     -
   * - Input offset sigma, 30 mismatch samples
     - 1.19 mV
     - 1.21 mV (sf_hot)
     - 1.30 mV
     - 1.32 mV (sf_hot)
     - at most 3 mV
   * - Start-up, worst of four cases
     - 1.09 us
     - 1.78 us (ss_cold)
     - 2.78 us
     - 4.68 us (ss_cold)
     - at most 20 us
   * - Wake-up, worst of two cases
     - 0.60 us
     - 0.79 us (sf_hot)
     - 2.56 us
     - 2.90 us (ss_cold)
     - at most 10 us
   * - Supply current with pd high
     - 0.52 nA
     - 4.04 nA (ff_hot)
     - 0.51 nA
     - 4.04 nA (ff_hot)
     - at most 1000 nA
   * - lp toggled each way with 1 V held at the output, back within 0.05 %
     -
     -
     - 3.07 us
     - 3.66 us (ss_cold)
     - at most 10 us
   * - Output CM after each lp edge, against vref
     -
     -
     - 0.45 mV
     - 1.56 mV (fs_cold)
     - at most 10 mV
   * - Model settling against the transistors, each mode's own fit
     - 3.5 %
     - 4.4 % (ff_hot)
     - 4.8 %
     - 5.6 % (ff_hot)
     - at most 15 %
   * - lp switch on-resistance over R1, normal mode
     - 0.36 %
     - 0.40 % (ss_cold)
     -
     -
     - at most 1 %

In lp the start-up and wake-up checks expect the low-power supply current (37 uA at tt in the gain -1 network, within 60 %), and the settle deck's edges come at 12 and 22 us instead of 5 and 10 us. The mode change raises lp at 25 us and drops it at 40 us while the gain -1 network holds -1 V at the output. The edge into lp takes the longer, since the bias moves only once the switch's gate has charged, and each edge must end with the supply current of the mode that it went to. The CMFB degeneration and the gate snubbers are not switched with lp, and the margins above are taken with them fixed. Distortion in lp is 30 to 35 dB higher than in the normal mode, because the loop gain at 10 kHz falls with the unity-gain frequency, but the gain error stays within 0.021 %.

In lp at ff_hot, at each of -40, 27 and 85 C, and at fs_cold at 85 C, the DC conductance at the first-stage node is negative. The open loop is then bistable, and the loop gain's sign is reversed below a right-half-plane pole of 1.6 to 13 Hz, where its phase starts at -180 deg instead of 0 (the ac decks of ``signoff sim signoff/arudriver.toml ac --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --at lp=0,1 --at cload=5p``, each run again by hand with its sweep from 1 mHz, 2026-12-26). The closed loop is stable with that pole in its open loop: the margins given are read at the crossing near 2 MHz, far above the pole, and every lp row on the transistors at ff_hot is met, the steps, wake-up and mode change included. The model keeps its first-stage conductance positive, because a negative one latched the macro model at ff_hot (Design failures, Macro model latched at ff_hot in lp).

Loads, noise and large signal
-----------------------------

These figures come from the transistor runs in run A, on the extracted cells at each corner, except the output noise and the THD, whose runs are named. The loop ranges at 5 and 20 pF include -40, 27 and 85 C for the phase margin, the others are at each corner's own temperature. None of them is a row of the specification.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - Range over the corners
     - Run
   * - Loop gain, 5 pF per side: phase margin, unity-gain frequency
     - 85.0 deg, 5.32 MHz
     - 83.7 to 86.1 deg, 4.29 to 6.75 MHz
     - ac bench
   * - Loop gain, 20 pF per side
     - 74.6 deg, 5.39 MHz
     - 71.1 to 77.5 deg, 4.34 to 6.85 MHz
     - ac bench at 20 pF
   * - Loop gain, 50 pF per side (not rated)
     - 57.2 deg, 5.05 MHz
     - 51.5 to 62.1 deg, 4.12 to 6.32 MHz
     - model bench
   * - Differential slew rate, 2 V step in unity feedback
     - 3.35 V/us
     - 2.15 (ss_cold) to 5.00 V/us (ff_hot)
     - model bench
   * - Largest source current, one output held at 0.35 V
     - 6.35 mA
     - 5.01 (ss_cold) to 7.89 mA (fs_cold)
     - model bench
   * - Largest sink current, one output held at VDD - 0.35 V
     - 4.90 mA
     - 3.38 (sf_hot) to 7.06 mA (fs_cold)
     - model bench
   * - Input capacitance, each input to vss (common mode)
     - 17.1 fF
     - 17.0 to 17.3 fF
     - model bench
   * - Input capacitance between the inputs
     - 82 fF
     - 79 to 86 fF
     - model bench
   * - Input-referred noise density at 1 kHz
     - 132 nV/rtHz
     - 111 (fs_cold) to 149 nV/rtHz (sf_hot)
     - model bench
   * - Input-referred noise density at 100 kHz
     - 33.3 nV/rtHz
     - 27.2 (fs_cold) to 39.0 nV/rtHz (sf_hot)
     - model bench
   * - Input-referred noise density at 1 MHz
     - 31.7 nV/rtHz
     - 25.8 (fs_cold) to 37.2 nV/rtHz (sf_hot)
     - model bench
   * - Differential output noise of the gain -1 network, 1 Hz to 100 MHz
     - 218 uV rms
     - 185 (ss_cold) to 253 uV rms (ff_hot)
     - output_noise bench
   * - THD of the transistors, gain -1, 2 Vpp, at 1, 10 and 100 kHz
     - -148.2, -127.2 and -82.2 dB
     - worst -140.3, -118.8 and -72.5 dB (ss_cold)
     - ``make thd``

The records of ``make thd`` (13:44 to 14:27 UTC) and ``make model-check`` (13:35 to 13:44 UTC) were made on 2026-12-25 on commit 8d09562, in the normal mode. The 1/f corner of the input-referred noise lies near 20 kHz at every corner. The THD rises by about 45 dB a decade of frequency, because the loop gain that suppresses the distortion falls by 20 dB a decade at each harmonic. On the model it agrees with the transistors within 4.1 dB at 100 kHz, but lies 16 to 31 dB below them at 1 and 10 kHz (doc/thd.csv). Each run's source lies at least 18 dB below its output. The output noise bench integrates the differential output noise of the function bench's gain -1 network at rest, its 50 kOhm resistors included, over two decades beyond its closed-loop bandwidth (``signoff sim signoff/arudriver.toml output_noise``, in the datasheet run below). The 50 pF loop is shown because a converter's routing can reach it, but at ff_hot its phase margin falls to 51.5 deg, so loads above 20 pF per side are not rated.

Supply and common-mode rejection
--------------------------------

The psrr and cmrr benches place the amplifier in the function bench's gain -1 network (50 kOhm input and feedback resistors, 5 pF per side) and sweep one AC source from 100 Hz to 10 MHz. We take both figures as plain ratios at the differential output that the converter samples:

- PSRR is the ripple on VDD over the differential output ripple that it causes. In lp = 1 the lp pin follows VDD, so it carries the ripple too.
- CMRR is the common-mode signal on both sources over the differential output that it causes.

The closed-loop gain is 1 in magnitude at 10 kHz, so there both ratios equal the figures referred to the network's input. The network's resistors match, so the conversion seen is the amplifier's own. A run without mismatch has two matched sides and shows only the numerical floor, so the figures are taken over 30 mismatch samples of the kit's statistical models at every corner in both modes, 600 runs in all (doc/rejection.csv). The samples use seeds 1 to 30, so every corner and mode sees the same 30 dies. The specification gives no supply-ripple or common-mode figure for the converter, so no row judges these figures.

They come from the extracted leaf cells with the top-level wire loads, as run A does. The record was made by ``make rejection`` on 2026-12-25 (12:09 to 12:15 UTC, commit 68f0526), whose 600 runs took 6.0 minutes on three cores. 14 runs, all at fs_cold, reached their operating point only through ngspice's transient fallback, and the record counts them at each corner. "Worst" is the least rejection of the 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 26 16 16 16 26

   * - Figure at 10 kHz
     - Mean at tt
     - Sigma at tt
     - Worst at tt
     - Worst over the corners
   * - PSRR, lp = 0
     - 95.0 dB
     - 5.6 dB
     - 84.8 dB
     - 82.5 dB (ff_hot)
   * - PSRR, lp = 1
     - 85.7 dB
     - 6.8 dB
     - 77.5 dB
     - 73.8 dB (ss_cold)
   * - CMRR, lp = 0
     - 103.9 dB
     - 2.3 dB
     - 98.3 dB
     - 96.1 dB (ss_cold)
   * - CMRR, lp = 1
     - 95.9 dB
     - 5.6 dB
     - 87.0 dB
     - 83.0 dB (ss_cold)

Both figures stay flat at low frequency and then fall (the rejection plot below, at tt, each curve from the sample of least rejection at 10 kHz). In lp = 0 the PSRR is 3 dB down near 200 kHz and 67 dB at 1 MHz. In lp = 1 it is 3 dB down near 4.5 kHz, more than a decade lower, and 43 dB at 1 MHz, so ripple on VDD matters most in the low-power mode.

Macro with the gain network
---------------------------

arudriver_pga is arudriver with its feedback network on chip. aru_gain holds two strings of 90 rppd units of 7 by 26 um, with taps for the gains 1, 2, 4 and 8, a transmission gate of sg13_hv devices from each tap to the amplifier input, a static decoder and a 700 fF phase-lead capacitor from each string's output end to its summing node. g1 and g0 select the gain as core-level inputs (0 V or vddd, below), and aru_ctrl shifts them, pd and lp to VDD. The gain is positive from ainp - ainm to voutp - voutm. Each pin must stay at or above 0 V at full scale, so the source CM S must be at least 0.5/G V, since below 0 V the off gates' junctions and a pad's clamp would conduct. The gain rows below cover source CMs of 0.5 and 1.5 V only. The string puts the amplifier's input CM at S + (vref - S) k/90 for a tap k units from the input, which at gain 8 lies less than 0.24 V below S for any S up to VDD, so at gains 4 and 8 a source CM near VDD takes the amplifier's PMOS input pair out of its range and the gain fails. The macro is 462.4 by 558.0 um.

.. list-table::
   :header-rows: 1
   :widths: 10 10 14 20 20 26

   * - g1 g0
     - Gain
     - Tap
     - Rin per pin
     - Rf per side
     - Feedback factor
   * - 00
     - 1
     - 45
     - 43.9 kOhm
     - 43.9 kOhm
     - 1/2
   * - 01
     - 2
     - 30
     - 29.3 kOhm
     - 58.5 kOhm
     - 1/3
   * - 10
     - 4
     - 18
     - 17.6 kOhm
     - 70.2 kOhm
     - 1/5
   * - 11
     - 8
     - 10
     - 9.8 kOhm
     - 78.0 kOhm
     - 1/9

Rin and Rf are those of the 975 Ohm unit at tt. rppd moves by plus or minus 10 % at the res corners, alike in every unit, so the gain does not. A source resistance Rs on each pin adds a gain error of about Rs / Rin, which a user adds to the figures below, because the gain rows read the pins. The largest resistance that the layout adds outside the units is 0.38 Ohm, on each of the macro's TopMetal1 output plates, printed by layout/arudriver_pga.py. The string's own pin and output links are 0.25 to 0.28 Ohm and the links between rows 0.13 Ohm (layout/aru_gain.py).

The control pins are core-level inputs from the microcontroller's registers at vddd, the core supply of its 1.2 V devices. aru_ctrl shifts each to VDD (an sg13_lv inverter at vddd into an sg13_hv cross-coupled latch and output gate), and a detector holds the macro in its safe state while vddd is absent or low, with leakage as its only static current.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Pin
     - Level
     - Function
   * - vddd
     - 1.08 to 1.32 V
     - core supply of the control pins; aru_ctrl's static current at most 2.7 nA (ff_hot, ``.ci/run`` of commit 1502293)
   * - pd
     - 0 V or vddd
     - power-down when high
   * - lp
     - 0 V or vddd
     - low-power mode when high
   * - g1, g0
     - 0 V or vddd
     - gain code, as in the table above
   * - any, while vddd is low or absent
     -
     - safe state: pd = 1, lp = 0, gain 1

Either supply may come up first. With VDD first and vddd at 0 V the macro draws 3.0 nA from VDD at tt and 6.0 nA at ff_hot, within its power-down current, and it settles in the commanded state within 1.25 us (sf_hot) of vddd's ramp. With vddd first it settles as VDD rises. The control pins add their shifters' delay, 14 to 26 ns over the corners in the same run, to the wake-up and mode-change times. vddd should not be removed while VDD is up unless pd is set first: the detector then notices the loss only once its node has been recharged by leakage, tens of milliseconds at 85 C and longer when cold (hand operating points of aru_ctrl's extraction, leakage 20 pA at ff_hot), and until then the shifters hold their last state. As vddd rises with VDD up, the control cell draws a spike of up to 191 uA for about a microsecond (block bench of ``signoff run signoff/aru_ctrl.toml`` at fs_cold, commit 384321d).

The rows below are our own and hold on the extracted leaf cells with the macro's wire loads at every corner, except the DC gain rows (ss_cold and sf_hot, where the loop gain is least) and acquisition (tt and the slow corners). The overshoot rows hold on the flat extraction of the macro. Every bench drives the control pins from vddd through 1 kOhm. The DC gain rows read the pins, with a 50 Ohm source outside each pin and the kit's pad diodes diodevdd_2kv and diodevss_2kv at each pin, so the pins stayed between 0.25 and 1.75 V in every run. The figures are from the ``.ci/run`` of 2026-12-26 (02:37 UTC) on a clean clone of commit 1502293.

.. list-table::
   :header-rows: 1
   :widths: 34 12 20 20 14

   * - Figure
     - Limit
     - tt
     - Worst
     - Where
   * - DC gain error, every gain, source CM 0.5 and 1.5 V, 30 mismatch samples
     - 0.1 %
     - not run (ss_cold and sf_hot)
     - 0.064 %
     - sf_hot, gain 8
   * - DC gain error at lp = 1, the same
     - 0.1 %
     - not run
     - 0.070 %
     - sf_hot, gain 8
   * - Gain error at 10 kHz, 2 Vpp, nominal string, normal mode
     - 0.1 %
     - 0.023 % (gain 8)
     - 0.034 %
     - sf_hot, gain 8
   * - THD at 10 kHz, 2 Vpp, gains 1 and 8
     - -70 dB
     - -121.2 dB (gain 8)
     - -113.6 dB
     - ss_cold, gain 8
   * - Differential output noise, 1 Hz to 100 MHz
     - 0.5 mV rms
     - 0.206, 0.232, 0.274 and 0.348 mV at gains 1, 2, 4 and 8
     - 0.398 mV
     - ff_hot, gain 8
   * - Phase margin, each gain, -40 to 85 C, 5 pF per side
     - 55 deg
     - 76.3 deg (gain 1)
     - 73.6 deg
     - ff_hot, gain 1, 85 C
   * - Gain margin, the same
     - 10 dB
     - 23.2 dB
     - 17.9 dB
     - sf_hot, gain 1, -40 C
   * - Wake-up from the core-level pd pin, gain 1, to 0.05 %
     - 10 us
     - 0.80 us, 2.59 us in lp
     - 0.99 us, 2.94 us in lp
     - sf_hot, ss_cold in lp
   * - Mode change from the core-level lp pin, each way
     - 10 us
     - 3.05 us
     - 3.64 us
     - ss_cold
   * - Settling after power-up in either supply order, gain 8 commanded
     - 20 us
     - 0.92 us
     - 1.25 us
     - sf_hot, VDD first
   * - Supply current with vddd at 0 V
     - 1000 nA
     - 3.0 nA
     - 6.0 nA
     - ff_hot
   * - Overshoot of a 200 mV output step, flat macro, gain 1
     - 5 %
     - 1.70 %
     - 2.98 %
     - ff_hot
   * - Overshoot of the same step at gain 8
     - 5 %
     - 0
     - 0.000005 %
     - sf_hot

The DC gain error is the strings' mismatch plus one over the loop gain. In lp at 3.0 V the fold's NMOS sinks would sit at the edge of triode (cn near 0.15 V at sf_hot), so the bias lengthens its vcn diode by a third in lp alone, and lp adds at most about 0.01 % to a sample's error. At 10 kHz in lp the loop's share at gain 8 grows to 0.14 % at tt and 0.23 % at sf_hot (schematic runs of the design review of the plan for the macro, Q1), which is why only the normal mode has a 10 kHz row.

Acquisition is timed on the converter's sampling network, a 5 pF cap_cmim per side through a CMOS switch of sg13_hv devices, an NMOS of 14 by 0.6 um beside a PMOS of 28 by 0.5 um, their gates driven through 1 kOhm with 5 ns edges, with the 5 pF routing load in place, from the switch closing until the sampled differential voltage stays within 0.98 mV (half an LSB of 2 V at 10 bits) of its final value. In tracking the input is already at full scale and the cap holds the opposite full-scale code, so the output stages' local loop recovers the charge. In a channel change the cap was left at vref and the input steps from minus to plus full scale as the switch closes, as when a multiplexer ahead of the macro selects another channel, so the loop settles through its own bandwidth. The converter's DAC puts the code on the caps through switches of the same size that open 20 ns before the sampling switch closes. Tracking depends on the switch and its drive, so a converter with another switch must time it on its own network. The deck runs at reltol 1e-8, because tracking is the last exit from the band on a tail of a few microvolts. Tightening it tenfold and halving the step moved tracking by 0.37 % at most (tt, ss_cold and sf_hot, gains 1 and 8, both modes, hand runs of the deck). The table gives the worst of the five corners (``make acquisition``, doc/acquisition.csv, 2026-12-26 13:07 to 13:29 UTC on commit 1784546), always ss_cold or sf_hot. The sample rate is the one that the acquisition alone allows, one over the time, for a single channel tracked and for a channel change at every sample. The converter's conversion time adds to each period.

.. list-table::
   :header-rows: 1
   :widths: 8 13 15 13 15 18 18

   * - Gain
     - Tracking
     - Channel change
     - Tracking, lp
     - Channel change, lp
     - Sample rate, normal
     - Sample rate, lp
   * - 1
     - 0.25 us
     - 1.21 us
     - 0.75 us
     - 3.94 us
     - 4.0 and 0.82 MS/s
     - 1.3 and 0.25 MS/s
   * - 2
     - 0.31 us
     - 1.30 us
     - 1.03 us
     - 4.57 us
     - 3.2 and 0.77 MS/s
     - 0.97 and 0.22 MS/s
   * - 4
     - 0.39 us
     - 1.89 us
     - 1.47 us
     - 5.91 us
     - 2.6 and 0.53 MS/s
     - 0.68 and 0.17 MS/s
   * - 8
     - 0.58 us
     - 2.99 us
     - 2.17 us
     - 8.75 us
     - 1.7 and 0.33 MS/s
     - 0.46 and 0.11 MS/s

The phase-lead capacitors make tracking at gain 8 faster than at gain 4 at the cold corners (0.17 against 0.37 us at ss_cold), because the summing node then follows the output through them. The acquisition plot below shows both cases at gains 1 and 8 at ss_cold.

Model
-----

model/arudriver.va is a Verilog-A model of arudriver with the same ports, compiled by OpenVAF for ngspice. It keeps the structure of the circuit: the input pair's shaped tanh into the cascode source of each side, the first-stage node with its snubbers, the output stage as a transconductance into the output node with its current and swing limits, the Miller caps into the cascode sources, the CM sense network and the CM loop through the cmc mirror pole, the input capacitance and white and 1/f noise. The deck's own load therefore sets the output pole, as it does on the transistors. The model bench fits it at each corner from transistor runs of that corner, none of which it is judged on, and compares it in the same run.

- Phase margin and unity-gain frequency at 2, 10, 20 and 50 pF per side agree within 1.2 deg and 2.3 % at every corner.
- Input-referred noise agrees within 0.6 dB at 1 kHz, 100 kHz and 1 MHz, and the CM phase margin within 3.6 deg.
- The settle bench's 1 V step agrees within 4.4 %, and within 5.6 % in the low-power mode on the same card. Outside CI (``make model-check``, doc/model_check.txt), 30 of 35 further cases agree within 15 %, and the misses are the 1 V step at 50 pF per side (23.0 to 24.2 % slow at tt, ff_hot and sf_hot) and a switched sampling capacitor's kick-back (18.2 % at tt, 17.0 % at ss_cold).
- Its THD is 16 to 31 dB more optimistic than the transistors' at 1 and 10 kHz, and within 4.1 dB at 100 kHz.

It reads pd and lp as the transistors do. A continuous-time bias state follows them with the delays and time constants of the bias block's own record (bench/bias_modes.sp), and every fitted parameter moves with it between its normal and lp value, so one card holds both modes, fitted in one run of the model bench. Its wake-up and mode change are compared with the transistors' on the wakeup and mode benches, on which nothing is fitted: wake-up within 9.3 % at tt and 15.10 % at worst (ss_cold, against 15 %, and 15.04 % at sf_hot, pending after three recorded attempts), wake-up in lp within 11.6 %, and the mode change within 8.3 % into lp and 10.6 % out of it, in the ``.ci/run`` of commit 1502293. It has no mismatch, no supply rejection and no supply-ramp start-up. model/example.sp drives a 5 pF load and a 5 pF SAR sampling capacitor per side with the tt fit. The README's Model section says how to compile and instantiate it.

model/arudriver_pga_model.spice is the model of arudriver_pga. It places the fitted card inside the gain network as plain elements (each string's 90 units with the kit's rppd values at the corner and the drawing's wire capacitance, the tap gates as conductances, the phase-lead caps), with pd, lp, g0 and g1 read against vddd / 2 and the safe state (pd = 1, lp = 0, gain 1) held while vddd is below 0.6 V. The model bench runs the pga_acquire deck on it and on the transistors at gains 1 and 8 in both modes, with nothing fitted on those runs. The table gives the worst corner of each case with the sample rate that each time allows (one over the acquisition time, as above), from the model bench in ``signoff sim signoff/arudriver.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 1`` on commit 1784546 (2026-12-26, 13:08 to 13:27 UTC).

.. list-table::
   :header-rows: 1
   :widths: 24 8 34 34

   * - Case
     - Gain
     - Transistors, worst corner
     - Model at that corner
   * - Tracking
     - 1
     - 0.253 us (ss_cold), 4.0 MS/s
     - 0.257 us, 3.9 MS/s
   * - Tracking
     - 8
     - 0.582 us (sf_hot), 1.7 MS/s
     - 0.810 us, 1.2 MS/s
   * - Channel change
     - 1
     - 1.213 us (ss_cold), 0.82 MS/s
     - 1.249 us, 0.80 MS/s
   * - Channel change
     - 8
     - 2.993 us (ss_cold), 0.33 MS/s
     - 3.048 us, 0.33 MS/s
   * - Tracking, lp
     - 1
     - 0.747 us (sf_hot), 1.3 MS/s
     - 0.530 us, 1.9 MS/s
   * - Tracking, lp
     - 8
     - 2.169 us (sf_hot), 0.46 MS/s
     - 1.838 us, 0.54 MS/s
   * - Channel change, lp
     - 1
     - 3.936 us (ss_cold), 0.25 MS/s
     - 4.154 us, 0.24 MS/s
   * - Channel change, lp
     - 8
     - 8.749 us (ss_cold), 0.11 MS/s
     - 8.878 us, 0.11 MS/s

- The channel change agrees within 5.3 % in the normal mode and 7.5 % in lp at every corner, so a converter simulation that changes channel may rate its sample rate from the model.
- Tracking does not agree: 11.2 % at ff_hot and 39 to 366 % elsewhere in the normal mode, the worst at gain 8 at ss_cold, where the transistors' residue stays in the band from 0.175 us and the model's from 0.814 us, and 29 to 41 % in lp. Its rows stand in signoff/pending. Rate tracking from the transistors' figures.

model/example_pga.sp selects gain 8 from core-level pins and drives the same sampling network as model/example.sp.

Views for integration
---------------------

``make gds`` writes a LEF abstract of the top cell, build/lef/arudriver.lef, from its GDS (layout/lef.py). It is a CLASS BLOCK macro of 331.04 by 284.72 um with each port as a pin on the metal where the top cell labels it: vdd and vss on TopMetal2, every other port on Metal4, inside the outline. All other drawn metal from Metal1 to TopMetal2 is an obstruction. The obstructions follow the drawn metal, so the gaps over the amplifier on Metal5 and TopMetal1 are open to a router; keep switching lines out of them over the input pair and the output stages. signoff's lef check in ``signoff run signoff/arudriver_top.toml`` holds the LEF to the layout (size, 9 pins on their own nets, no metal outside a pin or an obstruction).

xschem/arudriver.sym places the amplifier in an xschem schematic, and its netlist carries the hand-written SPICE of the amplifier. The README says how to set up xschem for it. tests/test_symbol.py netlists the gain -1 schematic xschem/arudriver_gain_minus_one.sch and simulates it at tt on the schematic netlists, where it gives a gain of -0.99997.

Plots
-----

The plots are drawn by doc/plots.py (``make datasheet-plots``) from one run of the ac, settle, wakeup, model and output_noise benches at every corner (``signoff sim signoff/arudriver.toml ac settle wakeup model output_noise --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 3 --out build/datasheet``, run on 2026-12-25 from 12:37 to 12:55 UTC on commit 42d7473, whose circuits and benches are those of the commit that carries the plots) and from the committed records of ``make margins``, ``make offset300`` and ``make rejection``. Each plot names the run and the files that it read. The acquisition plot was drawn by ``doc/plots.py acquisition`` from the folders of ``signoff sim signoff/arudriver.toml pga_acquire --corner ss_cold -j 1 --out build/acq_plot`` on commit 1784546, with the deck at reltol 1e-8; ``make datasheet-plots`` runs pga_acquire too, but was not run again for this plot. The pictures of the new cells, doc/aru_gain.png and doc/arudriver_pga.png, are drawn by ``make plots``.

.. image:: datasheet/loop_gain.png

.. image:: datasheet/loop_load.png

.. image:: datasheet/noise.png

.. image:: datasheet/settle.png

.. image:: datasheet/margins.png

.. image:: datasheet/offset.png

.. image:: datasheet/rejection.png

.. image:: datasheet/wakeup.png

.. image:: datasheet/acquisition.png

.. image:: datasheet/layout.png
