# arudriver

arudriver is a fully differential class-AB folded-cascode amplifier on IHP SG13G2. It drives the 10-bit SAR converter of a low-power microcontroller from a 3.0 to 3.6 V supply over -40 to 85 C, built from sg13_hv MOS only. A PMOS input pair folds into an NMOS cascode, and each side ends in a translinear class-AB output stage with cap_cmim Miller compensation into the cascode sources. Common-mode feedback senses the outputs on rhigh resistors bypassed by cap_cmim and drives 7 of the 10 uA of each fold sink through an rppd-degenerated error pair. A constant-gm beta multiplier of about 2 uA on rppd biases everything, so the differential phase margin is held by ratios rather than by current. A low-power mode, lp, switches more rppd into the beta multiplier and cuts every current to about 0.31.

Everything in the specification is built. The four leaf cells and the top cell are drawn, each by a short KLayout script from the kit's PCells, and pass DRC and LVS in configurations of their own. The models configuration simulates every bench on the leaf cells' extractions with the top-level wire loads taken from the flat extraction of the top cell, and the top cell's own configuration simulates that flat extraction. The power-down pin and the low-power mode are in place, the mode with rows of our own at every corner. The Verilog-A model, model/arudriver.va, keeps the circuit's structure, so the user's load sets its poles. It is fitted at each corner by the model bench from transistor runs of the same corner and compared with them at loads, frequencies and steps that the fit does not use. The amplifier is rated for loads up to 20 pF per side. For a chip integrator there are a LEF abstract and an xschem symbol, and PSRR and CMRR are recorded over mismatch in both modes. The model reads pd and lp, so one card holds both modes and wakes and changes mode in time. Beyond the specification, arudriver_pga places the amplifier with its gain network aru_gain on chip (gains 1, 2, 4 and 8 from two pins) and is judged on the converter's switched sampling capacitor. Its control pins take core-level logic from a vddd pin through the level shifters of aru_ctrl, which hold the macro in power-down while vddd is absent, and a model of the whole macro places the amplifier's model inside the gain network. All three new cells are drawn. The datasheet is doc/datasheet.rst. signoff/pending holds four rows: operating_point, whose reason starts with 'tool:' (the section below the results says what it is), model_wakeup (the model's wake-up at ss_cold, after three recorded attempts), and the macro model's two tracking rows, which have no recorded attempt yet, each with its figures.

## Block diagram

```
                 vinp  vinm
                   |     |
          +--------v-----v---------+  gp_p gn_p   +--------------+
  cmc --->| aru_fold               |------------->| aru_classab  |--+--> voutp
   ^      | PMOS pair, NMOS fold,  |  cp_p cn_p   | side p       |  |
   |      | cascoded PMOS sources  |<-------------| Miller cmim  |  |
   |      |                        |  gp_m gn_m   +--------------+  |
   |      |                        |------------->| aru_classab  |--|--+--> voutm
   |      |                        |  cp_m cn_m   | side m       |  |  |
   |      |                        |<-------------| Miller cmim  |  |  |
   |      +------------------------+              +--------------+  |  |
   |                 ^ vbp vcp vbn vcn                               |  |
   |      +----------+-------------+                                 |  |
   |      | aru_bias               |  bias lines to every block       |  |
   |      | beta multiplier,       |                                 |  |
   |      | start-up, lp switch    |                                 |  |
   |      +------------------------+                                 |  |
   |      +------------------------+                                 |  |
   +------| aru_cmfb               |<--------------------------------+  |
          | rhigh // cmim sense,   |<-----------------------------------+
   vref ->| degenerated pair       |
          +------------------------+
```

| Port | Direction | Function |
|---|---|---|
| vinp, vinm | in | differential input; the gain is positive from vinp - vinm to voutp - voutm |
| voutp, voutm | out | differential output, 5 pF per side |
| vref | in | output common-mode reference, 1.5 V |
| vdd, vss | supply | 3.0 to 3.6 V |
| pd | in | power-down, active high, a level from 0 V to VDD that changes only to power down or wake; in power-down every branch is off and the outputs float, whatever lp is; each fall takes MS1's gate in aru_bias beyond the kit's rating for a few tens of nanoseconds, and a few other gates beyond it by less (datasheet, Operating conditions) |
| lp | in | low-power mode, active high, a static level from 0 V to VDD; every current falls to about 0.31 of its normal value |

pd and lp are static levels, so the IP has no logic: there is no RTL, no OpenROAD flow and no logic fault.

## Low-power mode

With lp high every current of the amplifier falls to about 0.31 of its normal value: 30.1 uA instead of 96.6 uA at tt, 0.099 mW at 3.3 V. The beta multiplier's resistor grows from R1 to R1 + RL, and every mirrored current and the class-AB quiescent current follow the bias. MP1 runs in moderate inversion, so the current does not fall as one over the resistance. RL is 169 um of rppd, thirteen segments of R1's own 0.5 by 13 um interleaved with R1's six in one row, which makes 3.17 R1. gm falls to about a third, so the unity-gain frequency, the output stage and the cascode pole pair move down together and the phase margin is held by the same ratios. Everything that slews is about three times slower.

A PMOS switch of 40 by 0.5 um shorts RL in the normal mode. Its on-resistance is 0.35 to 0.40 % of R1 over the corners, read as the ratio of the voltages across the two. Its gate, lpg, is held low while lp is low and in power-down. With lp high it is charged from a copy of the bias current once vbp is down, so the bias starts and wakes at the normal current on R1 alone and takes RL about 1.5 to 2 us later. Without that, MN5 would pull vbp's 2 pF down from VDD at the low-power current alone, and wake-up would take most of its 10 us. The CMFB degeneration, the gate snubbers and the start-up pull-up are not switched. Their ratios move, but the margins below hold with them fixed. The start-up's hold-down MS2 is gated by vcn instead of vbn, because at the low-power current vbn left it too weak at the cold corners and the start-up fed the bias (doc/failures.rst).

Every lp row is a normal row's bench run at lp = 1, with lp driven as lp times VDD through 1 kOhm. The rows are our own, in signoff/arudriver.toml, and run at every corner. The start-up and wake-up checks then expect 37 uA, the low-power supply current at tt in the gain -1 network, with the normal rows' 60 % tolerance. The settle deck's edges come at 12 and 22 us instead of 5 and 10 us, after the longer start-up, and the record is 10 us longer. A stuck switch would pass most lp rows on the normal current, so lp_supply_ratio holds the low-power current to at most 0.35 of the normal one at every corner, and the fault lp_switch_on_inverter (the switch's gate on the lp inverter's output) must fail it.

Both modes, from the `.ci/run` of 2026-12-25 (11:33 to 12:03 UTC) on a clean clone of commit 73143f9, on the extracted leaf cells with the top-level wire loads. "Worst" is over the five corners, and over -40, 27 and 85 C for the margins.

| Figure, 5 pF per side | Normal, tt | Normal, worst | lp, tt | lp, worst | lp row, limit |
|---|---|---|---|---|---|
| Supply current at rest in the gain -1 network | 96.6 uA | 66.99 to 131.9 uA | 30.1 uA | | lp_power, 0.12 mW at tt (0.099 mW) |
| Low-power over normal supply current | | | 0.311 | 0.321 (fs_cold) | lp_supply_ratio, at most 0.35 |
| Unity-gain bandwidth | 5.32 MHz | 4.29 MHz (sf_hot) | 1.83 MHz | 1.46 MHz (sf_hot) | lp_unity_gain_bandwidth, at least 1 MHz |
| Differential phase margin | 85.0 deg | 83.7 deg (ff_hot, 85 C) | 86.6 deg | 85.7 deg (ff_hot, 85 C) | lp_phase_margin, at least 55 deg |
| Gain margin | 15.9 dB | 14.5 dB (ff_hot, 85 C) | 14.8 dB | 13.0 dB (ff_hot, 85 C) | lp_gain_margin, at least 10 dB |
| CM loop phase margin | 76.2 deg | 74.0 deg (ff_hot, -40 C) | 75.8 deg | 73.7 deg (ff_hot, -40 C) | lp_common_mode_phase_margin, at least 55 deg |
| 1 V step settled to 0.05 % | 0.41 us | 0.59 us (ss_cold) | 1.38 us | 2.01 us (ss_cold) | lp_settling, at most 3 us |
| Loop gain drop at the swing ends, read at 10 Hz | 2.2 dB | 3.0 dB (ff_hot) | 2.0 dB | 4.6 dB (ff_hot) | lp_output_swing, at most 6 dB |
| Gain error, gain -1, 10 kHz, 2 Vpp | 0.0023 % | 0.0032 % (sf_hot) | 0.012 % | 0.021 % (sf_hot) | lp_function, at most 0.1 % |
| Offset sigma, 30 mismatch samples | 1.19 mV | 1.21 mV (sf_hot) | 1.30 mV | 1.32 mV (sf_hot) | lp_offset, at most 3 mV |
| Start-up, worst of four cases | 1.09 us | 1.78 us (ss_cold) | 2.78 us | 4.68 us (ss_cold) | lp_startup, at most 20 us |
| Wake-up, worst of two cases | 0.60 us | 0.79 us (sf_hot) | 2.56 us | 2.90 us (ss_cold) | lp_wakeup, at most 10 us |
| Supply current with pd high | 0.52 nA | 4.04 nA (ff_hot) | 0.51 nA | 4.04 nA (ff_hot) | lp_power_down_current, at most 1000 nA |
| Mode change, lp toggled each way, back within 0.05 % | | | 3.07 us | 3.66 us (ss_cold) | mode_change, at most 10 us |
| Output CM after each lp edge, against vref | | | 0.45 mV | 1.56 mV (fs_cold) | mode_change_common_mode, at most 10 mV |
| Model settling against the transistors | 3.5 % | 4.4 % (ff_hot) | 4.8 % | 5.6 % (ff_hot) | lp_model_agreement, at most 15 % |
| Transistors' THD, gain -1, 10 kHz, 2 Vpp | -126.9 dB | -118.9 dB (ss_cold) | -92.7 dB | -86.8 dB (ss_cold) | none |

The lp switch's on-resistance row, lp_switch_resistance (at most 1 % of R1), reads 0.36 % at tt and 0.40 % at ss_cold. The mode change holds a 1 V differential output in the gain -1 network while lp rises at 25 us and falls at 40 us, each edge 5 ns through 1 kOhm, and each edge must end with the output back at -1 V, its CM within 10 mV of vref and the supply current at that of the mode it went to. The edge into lp takes the longer, since the bias moves only once lpg has charged. The lp offset row runs at tt and sf_hot only, to hold down CI time: at all five corners it lay between 1.26 and 1.32 mV in `make test` of commit 56ee75d, which ran it there. The top configuration also holds the lp phase margin on the flat extraction, 86.6 deg at tt and 85.7 deg worst (ff_hot, 85 C).

In lp at ff_hot, at each of -40, 27 and 85 C, and at fs_cold at 85 C, the DC conductance at the first-stage node is negative. The open loop is then bistable, and the loop gain's sign is reversed below a right-half-plane pole of 1.6 to 13 Hz, where its phase starts at -180 deg instead of 0 (the ac decks of `signoff sim signoff/arudriver.toml ac --corner tt,ss_cold,ff_hot,fs_cold,sf_hot --at lp=0,1 --at cload=5p`, each run again by hand with its sweep from 1 mHz, 2026-12-26). The closed loop is stable with that pole in its open loop: the margins given are read at the crossing near 2 MHz, far above the pole, and every lp row on the transistors at ff_hot is met, the steps, wake-up and mode change included. The model keeps its first-stage conductance positive, because a negative one latched the macro model at ff_hot (Design failures, Macro model latched at ff_hot in lp).

## The macro with its gain network

arudriver_pga is arudriver with its feedback network on chip, as a microcontroller's integrated amplifier carries it, so that the converter's designer picks a gain from two register bits and designs no resistors. aru_gain holds two strings of 90 equal rppd units (7 by 26 um, about 975 Ohm). Each string runs from its input pin to the opposite output, and a tap k units from the input gives Rin = k Ru and Rf = (90 - k) Ru. The tap reaches the amplifier input through a CMOS transmission gate of sg13_hv devices, which carries only the charge of the input capacitance, so its on-resistance stays out of the gain. A static decoder at VDD level turns exactly one gate per side on. A 700 fF cap_cmim from each string's output end to the summing node on its side gives the loop a direct path at high frequency, which the strings' own capacitance (about 2.6 pF a string, extracted) would otherwise delay at gain 1.

```
 ainp --[ string p: 90 rppd units, taps at 45 30 18 10 ]-- voutm
                     |  tap gates (one on), 700 fF from voutm
                     +---------------------> vinp  arudriver  voutp, voutm
                     +---------------------> vinm
                     |  tap gates (one on), 700 fF from voutp
 ainm --[ string m: 90 rppd units, taps at 45 30 18 10 ]-- voutp
 g1 g0 --> decoder (sg13_hv static CMOS) --> one tap gate per side on

 pd lp g0 g1 (core level) --> aru_ctrl: sg13_lv inverter and sg13_hv latch per input --> pd lp (arudriver), g0 g1 (aru_gain)
 vddd ---------------------> aru_ctrl: detector holds pd = 1, lp = 0, gain 1 while vddd is low
```

| Port | Direction | Function |
|---|---|---|
| ainp, ainm | in | differential input, each pin at or above 0 V at full scale, so the source CM is at least 0.5/G V; at gains 4 and 8 a source CM near VDD fails (below); the gain is positive from ainp - ainm to voutp - voutm |
| voutp, voutm | out | differential output into the converter's sampling network |
| vref | in | output common-mode reference, 1.5 V |
| vdd, vss | supply | 3.0 to 3.6 V |
| pd, lp | in | power-down and low-power mode, as on arudriver, at the core level (0 V or vddd) |
| g0, g1 | in | gain select, at the core level |
| vddd | supply | core supply of the control pins, 1.08 to 1.32 V |

| g1 g0 | Gain | Tap (units from the input) | Rin | Rf |
|---|---|---|---|---|
| 00 | 1 | 45 | 43.9 kOhm | 43.9 kOhm |
| 01 | 2 | 30 | 29.3 kOhm | 58.5 kOhm |
| 10 | 4 | 18 | 17.6 kOhm | 70.2 kOhm |
| 11 | 8 | 10 | 9.8 kOhm | 78.0 kOhm |

Each pin must stay at or above 0 V at full scale, so the source CM S must be at least 0.5/G V, since below 0 V the off gates' junctions and a pad's clamp would conduct. The gain rows cover source CMs of 0.5 and 1.5 V only. The string puts the amplifier's input CM at S + (vref - S) k/90 for a tap k units from the input, which at gain 8 lies less than 0.24 V below S for any S up to VDD. At gains 4 and 8 a source CM near VDD therefore takes the amplifier's PMOS input pair out of its range, and the gain fails.

Rin is what the source sees on each pin, so a source resistance Rs adds a gain error of Rs / Rin. The pin and output links of the strings are wide Metal1 with 98 Via1 each, 0.25 to 0.28 Ohm, and the macro's own output wires are TopMetal1 plates of about 0.38 Ohm (printed by the layout scripts and held under 0.5 Ohm by tests/test_aru_gain.py and tests/test_arudriver_pga.py), because neither LVS nor the capacitance-only extraction sees them.

The cells are drawn. aru_gain (310.1 by 268.3 um, layout/aru_gain.py) stacks the two strings in six rows of 15 p and 15 m units, interleaved unit by unit with a dummy at each row end, and each string turns at a row end into the row below in the same column, so every link inside a row is the same piece of its unit. The tap gates stand beside the strings, the phase-lead caps under them and the decoder below. The script reads the unit size and every tap node from spice/aru_gain.spice, which spice/aru_gain.py types out unit by unit. arudriver_pga (462.4 by 558.0 um, layout/arudriver_pga.py) places aru_gain mirrored above the amplifier with its string ends between the amplifier's output columns. The macro's top-level wire loads in spice/arudriver_pga.spice come from its flat extraction less those of arudriver, aru_gain and aru_ctrl (`make wire-loads`). `make gds` writes the macro's LEF abstract to build/lef/arudriver_pga.lef.

### Control from the core supply

pd, lp, g0 and g1 of the macro are core-level pins, driven from registers at vddd (1.08 to 1.32 V). Each passes a vddd-level inverter of sg13_lv devices into a cross-coupled sg13_hv shifter at VDD level and an output gate, all in aru_ctrl (layout/aru_ctrl.py, 84 by 120 um, placed right of aru_gain and above the output plates). While vddd is absent or low the macro is held in its safe state, pd = 1, lp = 0 and gain 1. A detector does it with leakage as its only static current: a stack of NMOS gated by vddd pulls a node down against an off PMOS, a 600 fF cap_cmim to VDD lifts that node with a VDD ramp, and a Schmitt inverter at VDD drives a force line that sets every shifter and gates every output. The supplies may come up in either order. With VDD first the macro draws the power-down current until vddd rises. The safe state is taken when VDD ramps with vddd low, but a vddd that falls while VDD stays up is noticed only once the off PMOS's leakage has recharged the node (tens of milliseconds at 85 C and longer when cold, from hand operating points of aru_ctrl's extraction), so vddd should not be removed while VDD is up unless pd is set first.

| Pin (core level) | Low | High |
|---|---|---|
| pd | running | power-down |
| lp | normal mode | low-power mode |
| g1 g0 | gain code, as in the table above | |
| vddd low or absent | safe state: pd = 1, lp = 0, gain 1, whatever the pins say | |

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/arudriver.toml | models | aru_gain is a leaf cell with its layout; the macro's rows below run on the leaf extractions with the macro's wire loads |
| signoff/aru_gain.toml | analog | aru_gain alone: drc, lvs, and each tap's divider ratio within 0.02 % of k/90 with its gate on and the others off (tap_ratio) |
| signoff/aru_ctrl.toml | analog | aru_ctrl alone: drc, lvs, static current with vddd up and at 0 V (10 nA or less each), the safe state at vddd = 0, both supply orders, every output following its input from 1.08 V inputs, the delay, and the follow row again at sf with -40 C, 3.6 V and vddd at 1.08 V |
| signoff/arudriver_pga.toml | analog | the flat macro: drc, lvs, lef, and the overshoot of a 200 mV output step at gains 1 and 8 (overshoot_gain1, overshoot_gain8) |

The three configurations without a locked limits file of their own include the project's five corners from signoff/common/corners.toml, with the core supply vddd at each.

The rows of the macro are our own, held at every corner unless the table names fewer. Acquisition is timed on the converter's sampling network, a 5 pF cap_cmim per side through a CMOS switch of sg13_hv devices (an NMOS of 14 by 0.6 um beside a PMOS of 28 by 0.5 um, their gates driven through 1 kOhm with 5 ns edges) with the 5 pF routing load in place, from the switch closing until the sampled differential voltage stays within 0.98 mV (half an LSB of 2 V at 10 bits) of its final value. In tracking the input is already at full scale and the cap holds the opposite full-scale code. In a channel change the cap was left at vref and the input steps from minus to plus full scale as the switch closes. The DC gain rows read the pins, with a 50 Ohm source outside each pin and the kit's diodevdd_2kv and diodevss_2kv at each pin, so the source's share stays out of them. Every macro bench drives pd, lp, g0 and g1 from vddd through 1 kOhm with 5 ns edges. The figures are from the `.ci/run` of 2026-12-26 (02:37 UTC) on a clean clone of commit 1502293, `signoff run signoff/arudriver.toml` on the extracted leaf cells with the macro's wire loads, and for the last rows `signoff run` of the cell's or the macro's own configuration in the same run. The acquisition rows are from `make acquisition` (doc/acquisition.csv, 2026-12-26 13:07 to 13:29 UTC on commit 1784546), which runs the rows' deck, now at reltol 1e-8, on the same extractions at every corner, gain and mode.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| pga_gain_error: DC gain error, every gain, source CM 0.5 and 1.5 V, each of 30 samples (ss_cold, sf_hot) | at most 0.1 % | not run | 0.064 % | sf_hot, gain 8 |
| lp_pga_gain_error: the same at lp = 1 | at most 0.1 % | not run | 0.070 % | sf_hot, gain 8 |
| pga_function: gain error at 10 kHz, 2 Vpp, nominal string, each gain | at most 0.1 % | 0.023 % | 0.034 % | sf_hot, gain 8 |
| pga_distortion: THD at 10 kHz, 2 Vpp, gains 1 and 8 | at most -70 dB | -121.2 dB | -113.6 dB | ss_cold, gain 8 |
| pga_output_noise: differential output noise, 1 Hz to 100 MHz, each gain | at most 0.5 mV rms | 0.348 mV | 0.398 mV | ff_hot, gain 8 |
| pga_phase_margin: each gain at -40, 27 and 85 C, 5 pF per side | at least 55 deg | 76.3 deg | 73.6 deg | ff_hot, gain 1, 85 C |
| pga_gain_margin: the same | at least 10 dB | 23.2 dB | 17.9 dB | sf_hot, gain 1, -40 C |
| acquisition_tracking_g1 (tt, ss_cold, sf_hot) | at most 0.5 us | 0.21 us | 0.25 us | ss_cold |
| acquisition_tracking_g8 | at most 1.2 us | 0.40 us | 0.58 us | sf_hot |
| acquisition_channel_g1 | at most 1.5 us | 0.86 us | 1.21 us | ss_cold |
| acquisition_channel_g8 | at most 3.6 us | 2.35 us | 2.99 us | ss_cold |
| lp_acquisition_tracking_g1 | at most 1.5 us | 0.61 us | 0.75 us | sf_hot |
| lp_acquisition_tracking_g8 | at most 4.5 us | 1.70 us | 2.17 us | sf_hot |
| lp_acquisition_channel_g1 | at most 5 us | 2.66 us | 3.94 us | ss_cold |
| lp_acquisition_channel_g8 | at most 11 us | 6.81 us | 8.75 us | ss_cold |
| pga_wakeup: pd released from its core-level pin at gain 1 to the output settled to 0.05 %, outputs held at 0 V until then | at most 10 us | 0.80 us | 0.99 us | sf_hot |
| lp_pga_wakeup: the same at lp = 1 | at most 10 us | 2.59 us | 2.94 us | ss_cold |
| pga_mode_change: lp toggled each way from its core-level pin, 1 V differential held at gain 1 | at most 10 us | 3.05 us | 3.64 us | ss_cold |
| pga_power_up: VDD first with vddd at 0 V for 100 us, and vddd first, gain 8 commanded; settled after the later ramp in the commanded state | at most 20 us | 0.92 us | 1.25 us | sf_hot, VDD first |
| pga_vddd_off_supply: supply current with VDD up and vddd at 0 V | at most 1000 nA | 3.0 nA | 6.0 nA | ff_hot |
| pga_vddd_off_peak: largest supply current from VDD's ramp until vddd rises | at most 107 uA | 7.2 uA | 9.1 uA | fs_cold |
| tap_ratio (signoff/aru_gain.toml): each tap's divider ratio against k/90 | at most 0.02 % | 0.00021 % | 0.00021 % | ss_cold |
| static_vddd_up (signoff/aru_ctrl.toml): aru_ctrl's static current from VDD and vddd, vddd up | at most 10 nA | 0.13 nA | 2.67 nA | ff_hot |
| static_vddd_zero: the same with vddd at 0 V | at most 10 nA | 0.027 nA | 0.53 nA | fs_cold |
| safe_state, supply_order, follow and follow_hardest (sf, -40 C, 3.6 V, vddd 1.08 V): outputs away from the expected code | none | 0 | 0 | every case |
| delay: core-level input at vddd/2 to output at VDD/2, 10 fF load | at most 50 ns | 19.1 ns | 25.6 ns | sf_hot |
| overshoot_gain1 (signoff/arudriver_pga.toml, flat macro): 200 mV output step | at most 5 % | 1.70 % | 2.98 % | ff_hot |
| overshoot_gain8 (the same) | at most 5 % | 0 % | 0.000005 % | sf_hot |

The model's own rows on the modes are in the Model section. The same record of `make acquisition` holds both cases at every gain, corner and mode, gains 2 and 4 included. At the worst corner a channel change takes 1.21, 1.30, 1.89 and 2.99 us in the normal mode at gains 1, 2, 4 and 8 and 3.94, 4.57, 5.91 and 8.75 us in lp, all at ss_cold, and the datasheet turns them into sample rates.

## Results

From the `.ci/run` of 2026-12-25 (11:33 to 12:03 UTC) on a clean clone of commit 73143f9, whose `make test` ended SIGNOFF PASS on every configuration. The electrical rows come from `signoff run signoff/arudriver.toml`, on the extracted layouts of the four leaf cells (aru_bias, aru_fold, aru_classab, aru_cmfb, capacitance only) with the top-level wire loads of spice/arudriver.spice; none comes from the schematic alone. The model rows compare the fitted model with those same extracted cells at each corner, or are read on the model. "Worst" is the worst of the five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot), and of -40, 27 and 85 C for the margins; tt is at 27 C. The rows after the noise row are the project's own. The low-power rows are in the Low-power mode section above.

| Row | Limit | tt | Worst | Where | From |
|---|---|---|---|---|---|
| DC differential gain | at least 70 dB | 109.1 dB | 107.2 dB | sf_hot | extracted leaf cells |
| Unity-gain bandwidth, 5 pF per side | at least 3 MHz | 5.32 MHz | 4.29 MHz | sf_hot | extracted leaf cells |
| Differential phase margin | at least 55 deg | 85.0 deg | 83.7 deg | ff_hot, 85 C | extracted leaf cells |
| Common-mode loop phase margin | at least 55 deg | 76.2 deg | 74.0 deg | ff_hot, -40 C | extracted leaf cells |
| 1 V step in unity feedback, settled to 0.05 % | at most 1.5 us | 0.41 us | 0.59 us | ss_cold | extracted leaf cells |
| Loop gain drop at the swing ends (0.35 V, VDD - 0.35 V), read at 10 Hz | at most 6 dB | 2.2 dB | 3.0 dB | ff_hot | extracted leaf cells |
| Gain error, gain -1, 10 kHz, 2 Vpp (typical row) | at most 0.1 % | 0.0023 % | | tt only | extracted leaf cells |
| Gain error, gain -1, 10 kHz, 2 Vpp (every corner) | at most 0.1 % | 0.0023 % | 0.0032 % | sf_hot | extracted leaf cells |
| Output common mode against vref | at most 10 mV | 0.10 mV | 1.56 mV | fs_cold | extracted leaf cells |
| Input offset sigma, 30 mismatch samples | at most 3 mV | 1.19 mV | 1.21 mV | sf_hot | extracted leaf cells |
| Power at 3.3 V, 27 C | at most 0.56 mW | 0.319 mW | | tt only | extracted leaf cells |
| Start-up (worst of four cases) | at most 20 us | 1.09 us | 1.78 us | ss_cold | extracted leaf cells |
| Wake-up from power-down (worst of two cases) | at most 10 us | 0.60 us | 0.79 us | sf_hot | extracted leaf cells |
| Model settling time against the transistors | at most 15 % | 3.5 % | 4.4 % | ff_hot | model against extracted leaf cells |
| THD, 10 kHz, 2 Vpp (stretch) | at most -80 dB | -145.3 dB | -136.0 dB | ss_cold | model |
| Input-referred noise at 100 kHz (stretch) | at most 40 nV/rtHz | 33.3 nV/rtHz | 39.0 nV/rtHz | sf_hot | extracted leaf cells |
| Gain margin | at least 10 dB | 15.9 dB | 14.5 dB | ff_hot, 85 C | extracted leaf cells |
| Class-AB quiescent current, one side | 0.6 to 1.6 times tt (14.5 to 38.8 uA) | 24.1 uA | 16.5 and 33.2 uA | ss_cold, ff_hot | extracted leaf cells |
| Supply current with pd high | at most 1000 nA | 0.52 nA | 4.04 nA | ff_hot | extracted leaf cells |
| Output CM error of each mismatch sample | at most 10 mV | 5.9 mV | 7.2 mV | sf_hot | extracted leaf cells |
| THD of the transistors, 10 kHz, 2 Vpp (stretch) | at most -80 dB | -126.9 dB | -118.9 dB | ss_cold | extracted leaf cells |
| Phase margin, 20 pF per side | at least 55 deg | 74.6 deg | 71.1 deg | fs_cold, 85 C | extracted leaf cells |
| Gain margin, 20 pF per side | at least 10 dB | 14.9 dB | 12.8 dB | ff_hot, 85 C | extracted leaf cells |
| Model phase margin against the transistors at 2, 10, 20 and 50 pF per side | at most 3 deg | 0.65 deg | 1.16 deg | 2 pF, fs_cold | model against extracted leaf cells |
| Model unity-gain frequency against the transistors at the same loads | at most 5 % | 1.68 % | 2.21 % | 50 pF, fs_cold | model against extracted leaf cells |
| Model input-referred noise against .noise at 1 kHz, 100 kHz and 1 MHz | at most 1 dB | 0.54 dB | 0.59 dB | 1 MHz, fs_cold | model against extracted leaf cells |
| Model CM phase margin against the transistors' | at most 5 deg | 1.9 deg | 3.6 deg | ff_hot | model against extracted leaf cells |

The start-up row takes the worst of four cases at each corner: a 10 us supply ramp from rest, a 10 ms ramp, both outputs held at VDD through the ramp and released 10 us after it, and the beta multiplier held at zero current and released likewise. The wake-up row takes the worst of two cases with a 1 V differential input in the gain -1 network: outputs held at 0 V, and outputs held at VDD, each released as pd falls with a 5 ns edge through 1 kOhm. Each case of either row must also end with the output common mode within 10 mV of vref, the supply current within 60 % of 107 uA and the expected differential output, otherwise it fails.

The model's own rows take the worst of the loads or frequencies at each corner, and the tt column gives the worst of them at tt. The model's THD lies between -154 and -136 dB, 17 to 25 dB below the transistors' (-130 to -119 dB) at each corner. The model carries the input pair's fitted shape and the output stage's cubic term, and neither accounts for the transistors' distortion, so the model's figure is optimistic. Design with the transistors' figure (doc/thd.csv).

The leaf cells pass their own configurations, each with DRC, LVS, extraction and its row at every corner on the extraction. The figures are from `signoff run signoff/CELL.toml` of each cell in the same `make test`, each of which ended SIGNOFF PASS. The range column gives the lowest and highest of the five corners.

| Cell | Row | Limit | tt | Range over the corners | Size |
|---|---|---|---|---|---|
| aru_fold | fold transconductance | at least 50 uS | 84.2 uS | 75.0 (sf_hot) to 95.9 uS (fs_cold) | 69.5 by 109.0 um |
| aru_classab | output quiescent current | 5 to 100 uA | 24.6 uA | 16.8 (ss_cold) to 33.8 uA (ff_hot) | 99.7 by 82.9 um |
| aru_cmfb | CM transconductance | at least 15 uS | 32.8 uS | 29.6 (sf_hot) to 36.5 uS (fs_cold) | 73.8 by 141.5 um |
| aru_bias | supply current after a ramp | 4 to 18 uA | 7.87 uA | 5.65 (ss_cold) to 10.52 uA (ff_hot) | 101.8 by 126.0 um |

The top cell, arudriver, is 331 by 285 um. The fold stands in the middle with the two output stages mirrored about it, the CMFB below the fold and the bias below the p side. Signals run on Metal3 and Metal4 in the two channels, with vdd and vss on TopMetal2, and every p and m wire pair has equal length. Its configuration, signoff/arudriver_top.toml, simulates the flat extraction, the wiring between the cells included. `signoff run signoff/arudriver_top.toml` in the same `make test` ended SIGNOFF PASS:

| Row | Limit | tt, 27 C | Worst | Where | From |
|---|---|---|---|---|---|
| Differential phase margin, flat extraction | at least 55 deg | 85.0 deg | 83.7 deg | ff_hot, 85 C | flat top |
| Gain margin, flat extraction | at least 10 dB | 15.9 dB | 14.5 dB | ff_hot, 85 C | flat top |
| Differential phase margin at lp = 1, flat extraction | at least 55 deg | 86.6 deg | 85.7 deg | ff_hot, 85 C | flat top |

The wire loads of spice/arudriver.spice are that extraction's capacitance on each net between the cells, less the leaf extractions' (`make wire-loads`), from 2.6 fF on each CM control half to 40 fF on vbp.

### Release runs

`signoff run --release` applies the release bars, under which nothing may be open, and compares the locked files with ../shared/lock where that exists. It was last run on commit 8d09562, with the low-power mode, and ended SIGNOFF PASS on all six configurations then (2026-12-25, 13:15 to 13:32 UTC). It was not run on the macro, because two rows of our own are open (signoff/pending). In the `.ci/run` of commit b304e2a:

| Configuration | `signoff run` (`.ci/run`, commit 66d5705) | `signoff run --release` (commit 8d09562) |
|---|---|---|
| signoff/aru_bias.toml | SIGNOFF PASS | SIGNOFF PASS |
| signoff/aru_classab.toml | SIGNOFF PASS | SIGNOFF PASS |
| signoff/aru_cmfb.toml | SIGNOFF PASS | SIGNOFF PASS |
| signoff/aru_fold.toml | SIGNOFF PASS | SIGNOFF PASS |
| signoff/aru_gain.toml | SIGNOFF PASS | not run |
| signoff/aru_ctrl.toml | SIGNOFF PASS | not run |
| signoff/arudriver_top.toml | SIGNOFF PASS | SIGNOFF PASS |
| signoff/arudriver_pga.toml | SIGNOFF PASS | not run |
| signoff/arudriver.toml | SIGNOFF OPEN (model_wakeup, macro_model_tracking and lp_macro_model_tracking pending) | SIGNOFF PASS |

The runs of the two amplifier configurations and of aru_ctrl's print transient-fallback notes (the Operating point section below). signoff reports them as notes, not as failures, and the operating_point row of signoff/pending keeps them open on the project's side.

### Planted faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, which is then drawn again with `make gds` (`make cells` for pair_well_on_vdd and detector_polarity, whose configurations read one leaf cell alone), and each must fail the row named. In the `.ci/run` of commit 66d5705 every one was caught, with the same figures as in that of commit 1502293:

| Fault | The slip | Caught by |
|---|---|---|
| small_miller_cap | Miller caps drawn 9 um square instead of 29 um | phase_margin, 25.6 deg at ff_hot and 85 C |
| large_snubber_cap | gate snubber caps drawn at the Miller caps' size | model_unity_gain_50p, 24.5 to 35.8 % over the corners |
| lp_switch_on_inverter | the lp switch's gate on the lp inverter's output | lp_supply_ratio, 3.12 to 3.24 over the corners |
| pair_well_on_vdd (signoff/aru_fold.toml) | the input pair's n-well tied to vdd instead of the tail | LVS of aru_fold |
| gain4_tap_off_by_one (signoff/aru_gain.toml) | the gain-4 tap drawn 19 units from the input instead of 18, on both strings, in the netlist and the drawing alike | tap_ratio, 5.56 % at every corner |
| detector_polarity (signoff/aru_ctrl.toml) | the force driver of aru_ctrl gated by the detector's node instead of the Schmitt inverter's output, so that the macro never leaves power-down while vddd is up | follow: no output edge was found at any corner, since the outputs never left the safe state |

### Sweeps and records

The same blocks were also run once at the crossings of the specification's ranges (ss at 3.0 V and -40 C, ff at 3.0 V and 85 C, ss transistors with bcs passives, ff transistors with wcs passives), on the extracted cells, together with the startup bench, in the normal mode, with vddd at 1.08 V. The control cell's block bench runs there too, and a fifth crossing holds the level shifters' hardest flip, sf at -40 C with 3.6 V and vddd at 1.08 V, for every block. All 25 cases met their rows (`make crossings`, doc/crossings.txt, 2026-12-26 03:08 to 03:12 UTC, on the content of commit 1502293); at the shifters' crossing aru_ctrl drew 0.56 nA with vddd up, and every output followed its input.

The long sweeps outside CI run on the extracted cells and are recorded under doc/ with the command that made them:

- `make margins` (doc/margins.csv): phase and gain margin in 5 C steps from -40 to 85 C at each of the five corners, 130 runs of the ac bench in the normal mode (12:15 to 12:17 UTC, commit 68f0526). The worst phase margin is 83.7 deg and the worst gain margin 14.5 dB, both at ff_hot and 85 C.
- `make offset300` (doc/offset300.csv): 300 mismatch samples of the offset bench at tt in the normal mode (12:17 to 12:22 UTC, commit 68f0526). The offset sigma is 1.26 mV and the worst output CM error 8.29 mV.
- `make rejection` (doc/rejection.csv, and doc/rejection_tt.csv for the plot): PSRR and CMRR at 10 kHz in the gain -1 network, 30 mismatch samples at each of the five corners in both modes, 600 runs on the extracted cells (12:09 to 12:15 UTC, commit 68f0526). The least PSRR is 82.5 dB (lp = 0, ff_hot) and 73.8 dB (lp = 1, ss_cold), the least CMRR 96.1 dB and 83.0 dB (both ss_cold). 14 runs at fs_cold reached their operating point through the transient fallback. The specification sets no limit on either, since it gives no supply ripple or common-mode disturbance at the converter.
- `make crossings` (doc/crossings.txt): the crossings above, 25 cases (2026-12-26 03:08 to 03:12 UTC, on the content of commit 1502293).
- `make acquisition` (doc/acquisition.csv): acquisition of arudriver_pga in both cases at gains 1, 2, 4 and 8, every corner and both modes, 80 runs on the extracted cells (2026-12-26 13:07 to 13:29 UTC on commit 1784546). Every run reached its operating point without the transient fallback. The figures are in the section on the macro and in the datasheet.
- `make model-check` (doc/model_check.txt): the model's settling against the transistors' at every corner on cases that the fit never uses, steps of 0.2, 0.5 and 1.6 V, 1 V steps with 2, 10 and 50 pF per side, and a 5 pF SAR sampling capacitor per side holding the opposite code switched onto the outputs through 200 Ohm, in the normal mode (13:35 to 13:44 UTC, commit 8d09562). 30 of the 35 cases agree within 15 %. The misses are the 1 V step at 50 pF at tt, ff_hot and sf_hot (23.0 to 24.2 %, the model slower) and the sampling capacitor at tt and ss_cold (18.2 and 17.0 %).
- `make thd` (doc/thd.csv): THD at 1, 10 and 100 kHz on the transistors and on the model at every corner, with a 5 ns step and the source's own THD as each run's floor, in the normal mode (13:44 to 14:27 UTC, commit 8d09562). On the transistors the worst is -140.3, -118.8 and -72.5 dB, all at ss_cold. The model agrees within 4.1 dB at 100 kHz and is 16 to 31 dB optimistic at 1 and 10 kHz. All 30 runs finished.

`make model-check` and `make thd` were made before the model read pd and lp, and were not run again with its modes; the normal-mode parameters that they use are fitted as before. `make crossings`, `make model-check` and `make thd` run in the normal mode only; the low-power mode's own rows are in the models configuration. They were run again on commit 8d09562, with the low-power mode built and lp held low.

### Operating point

A few runs of the open-loop AC benches still reach their operating point only through ngspice's transient fallback. In the `.ci/run` above these were ac at fs_cold (its own corner, the -40 C margin run and the -40 C run at 20 pF) and at sf_hot and 27 C (5 and 20 pF), noise at fs_cold, cmloop at sf_hot and 27 C and at ss_cold and -40 C with lp = 1, swing at tt and at fs_cold in both modes, the model bench's transistor loop-gain, CM-following, noise and input runs at fs_cold and its CM loop run at ss_cold with lp = 1, and in the top configuration ac at fs_cold and -40 C and at sf_hot and 27 C with lp = 1; in `make margins`, 11 of the 130 runs. The cause is the kit's rhigh model, and the pending row operating_point gives the evidence. Every transient bench starts from rest and solves no operating point. The macro's decks (pga_ac, pga_acquire, pga_noise, pga_step) carry `.option rshunt=1e12`, 1 TOhm from every node to ground. Without it their gmin stepping met a singular matrix at the strings' rppd nodes and fell back to a transient operating point; with it none fell back in the `.ci/run` of commit b304e2a, and the phase margin and the acquisition times, then read at reltol 1e-4, moved by under 0.01 %.

Everything not met or not built is listed in signoff/pending, which the tests print. The design review table is doc/design_review.rst, the failures met while building are in doc/failures.rst, the recorded attempts are in doc/attempts/, and the peak device voltages are in doc/stress.txt.

## Model

model/arudriver.va is a continuous-time Verilog-A model with the ports of arudriver, compiled by OpenVAF into an OSDI library that ngspice loads. It keeps the structure of the circuit, so each parameter is a figure of one block:

- the input pair's current, tanh-limited by the tail and shaped to the pair's own DC transfer, into the cascode source of each side, with the tail's charge that the pair passes into the fold at full steering;
- the cascode source node of each side with its conductance and capacitance, passing its current into the first-stage node, which carries its own capacitance and conductance and the two gate snubbers;
- the output stage as a transconductance from the first-stage node into the output, with its output conductance, smoothly limited to the largest source and sink currents and to the swing limits, so that the deck's own load sets the output pole;
- the Miller caps from each output into its cascode source, as built, so that the pole pair moves with the load as the transistors' does;
- the CM sense network of the schematic (200 kOhm and 0.43 pF a side, and the error pair's gate), and the CM loop as the error pair's current through the cmc mirror pole into both cascode sources;
- the capacitance of each input to vss and between the inputs;
- white and 1/f input-referred noise, which ngspice's .noise sees;
- pd, the input offset vos as a parameter, and the supply current at rest and in power-down;
- pd and lp read through a continuous-time bias state, which follows them with the delays and time constants of the bias block's own record, and every fitted parameter moves with it between its normal and its lp value, so one card holds both modes and wake-up and a mode change take time as on the transistors.

It has no cross, timer, transition, idtmod or absdelay.

The model bench (`signoff sim signoff/arudriver.toml model --corner C`, model/bench.py) runs at one corner on the extracted cells. It makes the transistor runs below, fits the model (model/fit.py), compiles it with OpenVAF into the run folder and compares it with the transistors on records that the fit does not use. It prints each comparison and the fitted parameters.

| Transistor run | Parameters fitted |
|---|---|
| loop gain of the ac bench at 5 and 35 pF per side | gm1, the cascode source's gmc and cs, the first stage's g1 and c1, the output node's co |
| output stage with copies of the fold branches, its output held by a loop, with and without a 20 kOhm load | gm2, go, stage_cubic |
| one output held at each swing end in unity feedback | isource, isink |
| DC transfer of the input pair through the fold | pair_shape |
| 2 V differential step in the settle bench's unity feedback | slew_rate, ctail |
| cmloop bench, its crossing and the phase there | cm_gm, cm_pole |
| .noise of the noise bench, 13 Hz to 5 MHz, away from the judged decades | noise_white, noise_corner |
| AC input current, driven differentially and in common | cin, cdiff |
| DC transfer of the whole amplifier in unity feedback | swing_low, swing_high, idd |
| each of the above again at lp = 1 | the _lp twin of every parameter above |
| the bias block alone, loaded with copies of the devices on its lines, through pd falling, both lp edges and a wake-up straight into lp (bench/bias_modes.sp) | wake_delay, wake_tau, surge_gain, surge_tau, surge_delay, lp_delay, lp_head_start, mode_fall_tau, mode_rise_tau, lp_ratio, cascode_delay, cascode_tau |

The Miller caps, the snubbers and the sense network take their schematic values.

| Comparison, model against transistors in the same run | Row |
|---|---|
| settling of the settle bench's 1 V step | model_agreement (the specification's), within 15 % |
| the same at lp = 1, on the same card | lp_model_agreement, within 15 % |
| wake-up of the wakeup bench in both modes | model_wakeup and lp_model_wakeup, within 15 % |
| lp toggled each way in the mode bench | model_mode_change_in and model_mode_change_out, within 15 % |
| phase margin and unity-gain frequency of the ac bench at 2, 10, 20 and 50 pF per side | model_phase_margin_*, within 3 deg, and model_unity_gain_*, within 5 % |
| input-referred noise at 1 kHz, 100 kHz and 1 MHz | model_noise_*, within 1 dB |
| CM phase margin, both read from the output CM following an AC vref (bench/cm_follow.sp) | model_cm_phase_margin, within 5 deg |
| THD in the function bench, on the model | distortion (the specification's stretch row) |
| tracking and channel change of the pga_acquire deck at gains 1 and 8 in both modes, on arudriver_pga and on its model below | macro_model_tracking, macro_model_channel_change and their lp_ twins, within 15 % |

Every comparison row is met at every corner (Results above) except the macro model's tracking rows (The macro's model, below) and model_wakeup at ss_cold and sf_hot, which stands in signoff/pending with its figure after three recorded attempts (doc/attempts/model_wakeup-1.rst to -3.rst). The model wakes 15.10 % late there and 15.04 % at sf_hot in the `.ci/run` of commit 1502293, because it lacks the output stage's own start: until the fold's cascodes open both output devices conduct and pull the outputs together, and the transistors then slew out of that state faster than the model does. Outside CI, `make model-check` compares settling on further steps, loads and a switched sampling capacitor, and `make thd` records the distortion of both. The model's THD is 16 to 31 dB optimistic at 1 and 10 kHz and within 4.1 dB at 100 kHz. It settles a 1 V step at 50 pF per side about 23 % slower than the transistors at three corners, and it settles the kick-back of a sampling capacitor switched through 200 Ohm up to 18 % differently. It has no mismatch, no supply rejection and no supply-ramp start-up: use the transistor netlist for those.

To use the model in a deck of your own, compile it once with `make model` (build/arudriver.osdi), load it with `pre_osdi build/arudriver.osdi` in the .control block, and instantiate it as `NDRV vinp vinm voutp voutm vref vdd vss pd lp NAME` with `.model NAME arudriver ...`. One card serves both modes, and pd and lp are read as levels against VDD / 2. Put the converter's own load on the outputs: the model's outputs are driven by currents, so that load sets the output pole. model/example.sp drives a 5 pF load and a 5 pF SAR sampling capacitor per side with the tt card and prints the track error and the kick-back (`make example`). For another corner, paste the parameter lines that the model bench prints for it.

### The macro's model

model/arudriver_pga_model.spice, written by model/arudriver_pga_model.py, is the model of arudriver_pga. It places the fitted card, which must be named arudriver_fit, inside the gain network of aru_gain as plain elements:

- each string as its 90 units of runit, with cunit split over the two ends of each unit as the kit's rppd places it;
- each tap gate as a conductance of 1 / rtap while its code is selected, and none otherwise;
- the two phase-lead caps of clead and the macro's wire loads of spice/arudriver_pga.spice.

Its ports are those of arudriver_pga with the core supply appended: `ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd`. pd, lp, g0 and g1 are core-level pins read against vddd / 2. While vddd is below vddd_on (0.6 V) the model holds the safe state (pd = 1, lp = 0, gain 1) whatever the pins say. The subcircuit's defaults for runit, cunit, clead and rtap are those of tt. The model bench measures them at each corner on the kit's devices in a short run of its own (one rppd unit and the selected tap gates at 1.5 V, and one lead cap at 1 MHz) and prints them beside the card.

The model bench runs the pga_acquire deck at gains 1 and 8 in both modes on arudriver_pga and on this model, both driven from core-level pins as the deck drives them, and nothing is fitted on those runs.

Each figure below is the model's error against the transistors, the worse of gains 1 and 8, from the model bench in `signoff sim signoff/arudriver.toml model --corner tt,ss_cold,ff_hot,fs_cold,sf_hot -j 1` on commit 1784546 (2026-12-26, 13:08 to 13:27 UTC).

| Corner | Tracking | Channel change | Tracking, lp | Channel change, lp |
|---|---|---|---|---|
| tt | 49.9 % | 4.1 % | 32.6 % | 6.3 % |
| ss_cold | 366.3 % | 2.9 % | 41.4 % | 5.5 % |
| sf_hot | 39.2 % | 2.7 % | 29.1 % | 5.8 % |
| ff_hot | 11.2 % | 5.3 % | 31.2 % | 7.5 % |
| fs_cold | 72.5 % | 5.1 % | 33.1 % | 6.8 % |

The channel change, which settles through the loop, is met at every corner (macro_model_channel_change and lp_macro_model_channel_change, within 15 %). Tracking is missed everywhere except at ff_hot in the normal mode. In tracking the output stages absorb the sampling capacitor's charge within about 20 ns, and the time is then set by the few millivolts that this leaves, which settle with the closed loop (0.17 to 0.58 us at gain 8 over the corners). The model leaves a residue of another size, and at gain 1 of the other sign: 100 ns after the switch closes at gain 8 it is -5.8 mV against -2.4 mV at tt, and -7.6 mV against -0.7 mV at ss_cold, where the transistors' error passes the band's edge by under 20 uV and stays inside the band after 0.17 us, and the model's after 0.81 us. Two things were tried by hand at tt, with the deck at its former reltol of 1e-4, and are not in the model: a class-AB law for the output stage (a transconductance that grows with the gate swing) moved tracking at gain 8 by under 0.07 us and made lp worse, and a network without the drawing's wire and gate capacitance put the channel change 10 % short at gain 1. Rate tracking from the transistors (pga_acquire, make acquisition).

To use it, load the card as `.model arudriver_fit arudriver ...`, `.include model/arudriver_pga_model.spice`, and instantiate `XDRV ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd arudriver_pga_model` with the corner's `runit=... cunit=... clead=... rtap=...`. model/example_pga.sp selects gain 8 from core-level pins and drives the same sampling network as model/example.sp. `make example` runs both examples.

## Views for integration

`make gds` writes the LEF abstract build/lef/arudriver.lef from the top cell's GDS (layout/lef.py), which is built and not committed. Its size is 331.04 by 284.72 um, each of the nine ports is a pin on the metal where the top cell labels it (vdd and vss on TopMetal2, the others on Metal4), and every other drawn metal is an obstruction, so the gaps over the amplifier on Metal5 and TopMetal1 stay open to a router. signoff's lef check judges it in `signoff run signoff/arudriver_top.toml`.

The macro's abstract, build/lef/arudriver_pga.lef, is written the same way from its GDS (462.4 by 558.0 um, twelve pins) and judged by the lef check of `signoff run signoff/arudriver_pga.toml`. Its pins are where the macro's cells bring the nets: ainp and ainm on aru_gain's own pads, pd, lp, g0, g1 and vddd on aru_ctrl's Metal1 risers, vref on the amplifier's Metal4 inside the outline, voutp and voutm on the TopMetal1 output plates, and vdd and vss on TopMetal2. None of them is moved to the outline, so the integrator's router reaches them from above.

xschem/arudriver_pga.sym places the macro the same way, with ainp, ainm, vref, pd, lp, g0 and g1 on the left, voutp and voutm on the right, vdd and vddd on top and vss below. Its netlist includes the five leaf cells and spice/arudriver.spice and carries the text of spice/arudriver_pga.spice. xschem/arudriver_pga_gain_eight.sch selects gain 8 from a 1.2 V core supply through 1 kOhm and drives 2 Vpp at 10 kHz into 5 pF per side, and tests/test_symbol.py requires a gain of 8 within 1 % from it as it does -1 from the amplifier's.

xschem/arudriver.sym places arudriver in an xschem schematic as an X instance of the subcircuit arudriver, with vinp, vinm, vref, pd and lp on the left, voutp and voutm on the right, vdd on top and vss below. To use it, start xschem with the kit's xschemrc and add the repository's xschem folder to the library path through XSCHEM_USER_LIBRARY_PATH, which that xschemrc reads. The netlist then carries the .include lines of the four leaf cells and the text of spice/arudriver.spice, read from the repository at netlist time, so it simulates without edits once the kit's models are loaded. The text is written in place of an .include line because xschem orders the instance's pins by the .subckt line that it finds there. ngspice loads the models through the kit's libs.tech/ngspice/.spiceinit, which must be in the folder where ngspice runs (xschem's simulations/ folder) with PDK=ihp-sg13g2 set. xschem/arudriver_gain_minus_one.sch is the function bench's gain -1 network at tt on the hand-written netlists (not the extractions), and it prints the gain from the source's differential voltage to the differential output over the third period. tests/test_symbol.py netlists it in batch mode, runs it in ngspice and requires a gain of -1 within 1 %. Run with `pytest -s`, it printed gain = -0.99997 and output_amplitude = 0.999977 (V) and took about 6 s.

```
export PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$PWD/xschem
mkdir -p simulations && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit simulations/
xschem --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc xschem/arudriver_gain_minus_one.sch
~/.cache/arudriver/venv/bin/python3 -m pytest -q tests/test_symbol.py
```

## Tools

The project needs these tools, which it does not install:

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- xschem 3.4.7, which netlists the symbol's test schematic with the kit's xschemrc.
- OpenVAF (OpenVAF-reloaded on this machine), which compiles the Verilog-A model into the OSDI library that ngspice loads.
- Python 3 with the venv module. `make setup` makes a virtual environment under `~/.cache/arudriver` and installs NumPy, pytest, KLayout's Python module (klayout 0.30.12, which draws the cells and checks our own layout rules), psutil (which the kit's PCell library asks for), SciPy 1.17.1 (which fits the model) and Matplotlib 3.11.2 (which draws the datasheet plots) into it from PyPI.

## Use

On a fresh machine, these two commands do all the set-up:

```
make function      # the function bench (gain -1, 10 kHz, 2 Vpp) at tt
make test          # cells drawn, pytest, own layout rules, signoff run on every configuration, signoff/pending
```

`.ci/run` installs the system packages, runs `make function` on its clean checkout as a newcomer would, and then runs `make test`. It fails when a configuration ends in SIGNOFF FAIL or SIGNOFF ERROR, or when a test or the rule script fails. It prints its time last. On a clean clone of commit 66d5705 with an empty HOME and nothing else running it passed in 2406 s (2026-12-26, 13:37 to 14:17 UTC), 606 s over the 30-minute aim, which the `.ci/run` of commit 1502293 had met in 1707 s before the acquisition deck went from reltol 1e-4 to 1e-8. That clone lay in a folder with no ../shared beside it, so signoff compared no lock there. The models configuration takes most of it: about 210 s to extract its cells and 1550 s for its rows (1760 s together as signoff prints it) and 562 s for its faults, against 1302 s for the rows and 345 s for the faults before. The model bench's transistor runs of the acquisition deck, four at each corner and four more at each corner under the snubber fault, took 250 to 410 s each there beside the other benches, and the twelve runs of the acquisition rows 53 to 90 s each.

| Target | What it does |
|---|---|
| `make tables` | rebuilds the gm/ID tables in sizing/tables/ from ngspice sweeps |
| `make cells` | draws every leaf cell into build/gds/ from layout/aru_*.py |
| `make gds` | the leaf cells, then the top cell (layout/arudriver.py), the macro (layout/arudriver_pga.py), the netlists that their LVS reads (layout/lvs_netlist.py) and both LEF abstracts (layout/lef.py) |
| `make wire-loads` | extracts the leaf cells, the top cell and the macro and rewrites the top-level wire loads of spice/arudriver.spice and spice/arudriver_pga.spice (layout/wire_loads.py) |
| `make rules` | our own check of LU.b and the wide-metal spacing rules on every drawn cell |
| `make plots` | the PNG of each drawn cell in doc/ |
| `make datasheet-plots` | runs ac, settle, wakeup, model and output_noise at every corner into build/datasheet, then draws the datasheet plots into doc/datasheet/ from that run and from doc/margins.csv, doc/offset300.csv, doc/rejection.csv and doc/rejection_tt.csv |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make blocks CORNER=tt` | the bias, the fold with the CMFB, and one class-AB side, each in a bench of its own |
| `make model` | compiles model/arudriver.va with OpenVAF into build/arudriver.osdi |
| `make example` | runs model/example.sp, the model driving a 5 pF SAR sampling capacitor per side |
| `make stress` | peak VGS, VDS and VGD of every device in the startup, settle and wakeup benches at lp = 0 and lp = 1 and in the mode bench, at ff_hot and fs_cold, written to doc/stress.txt |
| `make crossings` | each block's shortest bench at the crossings of the ranges (bench/crossings.toml), written to doc/crossings.txt |
| `make margins` | phase and gain margin in 5 C steps from -40 to 85 C at every corner, written to doc/margins.csv |
| `make acquisition` | acquisition of arudriver_pga on the sampling network at gains 1, 2, 4 and 8, both cases, both modes and every corner, written to doc/acquisition.csv |
| `make offset300` | 300 mismatch samples of the offset bench at tt, written to doc/offset300.csv |
| `make rejection` | PSRR and CMRR over 30 mismatch samples at every corner in both modes, written to doc/rejection.csv with the tt curves in doc/rejection_tt.csv; `SCHEMATIC=1` runs the schematics |
| `make thd` | THD at 1, 10 and 100 kHz in the function bench's gain -1 network, transistors and fitted model at every corner, each beside its source's own THD, written to doc/thd.csv |
| `make model-check` | settling of the transistors against the fitted model at every corner on steps, loads and a SAR sampling capacitor that the fit does not use, written to doc/model_check.txt |
| `make signoff` | `signoff run signoff/arudriver.toml` alone |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, the top arudriver.spice and the macro arudriver_pga.spice; aru_gain.spice is typed out by aru_gain.py beside it |
| xschem/ | the symbols of arudriver and arudriver_pga, with a gain -1 schematic for the first and a gain 8 schematic for the second |
| layout/ | one KLayout script a drawn cell, the top cell (arudriver.py), the macro (arudriver_pga.py), the pieces they share (cell.py), our own rule check (rules.py), the top cell's LVS netlist (lvs_netlist.py) and the wire-load extraction (wire_loads.py) |
| build/lef/ | the LEF abstracts of the top cell (arudriver.lef) and of the macro (arudriver_pga.lef), written by `make gds` from their GDS and port labels with layout/lef.py |
| model/ | the Verilog-A model (arudriver.va), its fit from transistor records (fit.py), the model bench (bench.py), the records of make thd and make model-check (records.py) and the user deck example.sp; the macro's model (arudriver_pga_model.spice, written by arudriver_pga_model.py) and its example (example_pga.sp) |
| bench/ | ngspice decks, one per row, and the decks that only the model bench runs (cm_follow.sp, input.sp), the output noise deck, the PSRR and CMRR decks that no row judges (psrr.sp, cmrr.sp), the measurement code for settling, start-up, wake-up, gain error and THD, the stress run, and the long sweeps with the configurations of the crossings and the records |
| sizing/ | gm/ID table generator and its tables (generated, committed with the generator) |
| signoff/ | the configurations (the whole amplifier, and one a drawn cell or top), the copies of the locked limits, the corners of the configurations that have no locked file (common/corners.toml) and the pending list |
| tests/ | pytest tests of the measurement code and of the symbol, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet (datasheet.rst) with its plots (doc/datasheet/) and their script plots.py, the design review table, failure notes and attempts, stress report, sweep records and cell pictures |
