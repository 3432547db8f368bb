arudriver datasheet
===================

arudriver is a fully differential class-AB folded-cascode amplifier on IHP SG13G2, built from sg13_hv MOS only. It drives the 10-bit SAR converter of a low-power microcontroller with 5 pF per side, from a 3.0 to 3.6 V supply over -40 to 85 C. Its differential phase margin stays above 80 degrees at every corner and temperature. That margin is set by ratios of devices and of rppd resistors, not by bias current, and the whole amplifier draws 97 uA at 3.3 V.

Design
------

A PMOS input pair folds into an NMOS cascode. Each side ends in a translinear class-AB output stage whose quiescent current is a geometric multiple of the bias current, with cap_cmim Miller compensation into the cascode sources and a series RC snubber at each output gate. The common-mode loop senses the outputs on rhigh resistors bypassed by cap_cmim and drives 7 of the 10 uA of each fold sink through an rppd-degenerated error pair, so its unity-gain frequency scales with the differential one. A constant-gm beta multiplier of about 2 uA on rppd, with a start-up circuit, biases every block.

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
      |      | beta multiplier, start-up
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
     - Differential output, rated for 5 pF per side.
   * - vref
     - in
     - Output common-mode reference, 1.5 V (works from 1.4 V up to VDD/2).
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V.
   * - pd
     - in
     - Power-down, active high, a static level from 0 V to VDD. In power-down every branch is off and the outputs float.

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
     - up to 5 pF
     - 5 pF

The kit rates the VGS of sg13_hv devices to 3.3 V at L of 0.6 um and more (NMOS) and 0.5 um and more (PMOS). Every device that can see the full supply across its gate has at least that length, and operation at 3.6 V is the kit's 3.3 V rating plus 10 %. The peak device voltages over start-up, settling and wake-up are listed in doc/stress.txt (``make stress``).

Electrical characteristics
--------------------------

Every figure below is from one ``make test`` of 2026-12-25 (02:06 to 02:21 UTC) on commit 41e214d, in which ``signoff run`` ended SIGNOFF PASS on every configuration. The Run column names the configuration that made the figure:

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
     - 107.3 dB
     - sf_hot
     - extracted cells
     - A
   * - Unity-gain bandwidth, 5 pF per side
     - at least 3 MHz
     - 5.34 MHz
     - 4.31 MHz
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
     - 76.1 deg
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
   * - Loop gain drop with each output at 0.35 V and at VDD - 0.35 V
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
     - 0.09 mV
     - 1.55 mV
     - fs_cold
     - extracted cells
     - A
   * - Input offset sigma, untrimmed, 30 mismatch samples
     - at most 3 mV
     - 1.50 mV
     - 1.52 mV
     - sf_hot
     - extracted cells
     - A
   * - Power at 3.3 V and 27 C
     - at most 0.56 mW
     - 0.320 mW
     -
     - tt only
     - extracted cells
     - A
   * - Bias and output common mode settled after the supply ramp, worst of four cases
     - at most 20 us
     - 1.31 us
     - 1.82 us
     - ss_cold
     - extracted cells
     - A
   * - Power-down released to output settled to 0.05 %, worst of two cases
     - at most 10 us
     - 1.85 us
     - 2.36 us
     - ss_cold
     - extracted cells
     - A
   * - Model settling time against the transistors
     - at most 15 %
     - 3.9 %
     - 4.7 %
     - fs_cold
     - model against extracted cells
     - A
   * - Differential THD at 10 kHz and 2 Vpp (stretch)
     - at most -80 dB
     - -139.9 dB
     - -130.2 dB
     - ss_cold
     - model
     - A
   * - Input-referred noise density at 100 kHz (stretch)
     - at most 40 nV/rtHz
     - 33.3 nV/rtHz
     - 38.9 nV/rtHz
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
     - 24.2 uA
     - 16.6 uA / 33.3 uA
     - ss_cold / ff_hot
     - extracted cells
     - A
   * - Supply current with pd high (own row)
     - at most 1000 nA
     - 0.48 nA
     - 3.98 nA
     - ff_hot
     - extracted cells
     - A
   * - Output common mode error of each of 30 mismatch samples (own row)
     - at most 10 mV
     - 6.8 mV
     - 8.0 mV
     - fs_cold
     - extracted cells
     - A
   * - Fold transconductance, aru_fold
     - at least 50 uS
     - 84.5 uS
     - 75.3 uS
     - sf_hot
     - extracted aru_fold
     - C
   * - Quiescent current of one output stage, aru_classab
     - 5 to 100 uA
     - 24.7 uA
     - 16.9 uA / 33.9 uA
     - ss_cold / ff_hot
     - extracted aru_classab
     - C
   * - CM transconductance, aru_cmfb
     - at least 15 uS
     - 32.8 uS
     - 29.7 uS
     - sf_hot
     - extracted aru_cmfb
     - C
   * - Bias supply current after a ramp, aru_bias
     - 4 to 18 uA
     - 7.90 uA
     - 5.67 uA / 10.56 uA
     - ss_cold / ff_hot
     - extracted aru_bias
     - C

The start-up row takes the worst of four cases at each corner: a 10 us supply ramp from rest, a 10 ms ramp, both outputs held at VDD through the ramp and released 10 us after it, and the beta multiplier held at zero current and released likewise. The wake-up row takes the worst of two cases with a 1 V differential input in the gain -1 network: outputs held at 0 V, and outputs held at VDD, each released as pd falls with a 5 ns edge through 1 kOhm. A case of either row fails unless it ends with the output common mode within 10 mV of vref, the supply current near its operating value and the expected differential output.

The THD figures are read on the model, whose only DC nonlinearity is the fitted cubic term of the output stage. Between -149 and -130 dB they are set by the simulator's numerical floor rather than by the amplifier (the fitted term alone gives about -167 dB at tt); no row judges the distortion of the transistors.

In run A, a few open-loop AC runs reached their operating point only through ngspice's transient fallback (ac and noise at fs_cold, cmloop at sf_hot and 27 C, swing at tt and fs_cold, and the model bench's loop-gain run at fs_cold), and in run B the ac run at fs_cold and -40 C. The cause is the kit's rhigh model; the operating_point row of signoff/pending gives the evidence. Their figures lie in line with the neighbouring runs that converged by stepping (doc/margins.csv marks them in the 5 C sweep).

Model
-----

model/arudriver.va is a Verilog-A model of arudriver with the same ports, compiled by OpenVAF for ngspice. It holds the input pair's tanh-limited current into a Miller integrator on each side, the output stage's cubic DC load, the output pole pair near 45 MHz, the step of a fold cascode cutting off at full steering, the swing limits, the CM loop to vref, pd, the input offset as a parameter and the supply current. The model bench fits it at each corner from transistor runs of that corner; its parameters at tt are in model/example.sp, which drives a 5 pF SAR sampling capacitor per side. It has no noise, no input capacitance, no output current limit and no start-up or wake-up timing. The README's Model section says how to compile and instantiate it.

Plots
-----

The plots are drawn by doc/plots.py (``make datasheet-plots``) from one run of the ac, settle and wakeup benches at every corner and from the committed records of ``make margins`` and ``make offset300``. Each plot names the run and the files that it read.

.. image:: datasheet/loop_gain.png

.. image:: datasheet/settle.png

.. image:: datasheet/margins.png

.. image:: datasheet/offset.png

.. image:: datasheet/wakeup.png

.. image:: datasheet/layout.png
