# arudriver

arudriver is a fully differential class-AB folded-cascode amplifier on IHP SG13G2. It drives the 10-bit SAR converter of a low-power microcontroller from a 3.0 to 3.6 V supply over -40 to 85 C, built from sg13_hv MOS only. A PMOS input pair folds into an NMOS cascode, and each side ends in a translinear class-AB output stage with cap_cmim Miller compensation into the cascode sources. Common-mode feedback senses the outputs on rhigh resistors bypassed by cap_cmim and drives 7 of the 10 uA of each fold sink through an rppd-degenerated error pair. A constant-gm beta multiplier of about 2 uA on rppd biases everything, so the differential phase margin is held by ratios rather than by current.

This is the first cut at transistor level. It is simulated from hand-written SPICE with the kit's junction areas and estimated wire loads. Nothing is drawn yet, and there is no power-down pin and no Verilog-A model yet.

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
   |      | start-up               |                                 |  |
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

## Results

From `signoff run signoff/arudriver.toml`, which ended SIGNOFF OPEN. Every figure comes from the schematic, none from an extracted layout or from the model. "Worst" is the worst of the five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot), and of -40, 27 and 85 C for the phase margins.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| DC differential gain | at least 70 dB | 107.2 dB | 105.8 dB | sf_hot |
| Unity-gain bandwidth, 5 pF per side | at least 3 MHz | 5.22 MHz | 4.21 MHz | sf_hot |
| Differential phase margin | at least 55 deg | 89.1 deg | 88.6 deg | ff_hot, 85 C |
| Common-mode loop phase margin | at least 55 deg | 78.6 deg | 76.5 deg | ff_hot, -40 C |
| 1 V step in unity feedback, settled to 0.05 % | at most 1.5 us | 0.39 us | 0.56 us | ss_cold |
| Loop gain drop at the swing ends (0.35 V, VDD - 0.35 V) | at most 6 dB | 2.5 dB | 4.0 dB | ff_hot |
| Gain error, gain -1, 10 kHz, 2 Vpp (typical row) | at most 0.1 % | 0.0030 % | | tt only |
| Gain error, gain -1, 10 kHz, 2 Vpp (every corner) | at most 0.1 % | 0.0030 % | 0.0040 % | ss_cold |
| Output common mode against vref | at most 10 mV | 4.9 mV | 5.8 mV | fs_cold |
| Input offset sigma, 30 mismatch samples | at most 3 mV | 1.54 mV | 1.61 mV | ff_hot |
| Power at 3.3 V, 27 C | at most 0.56 mW | 0.352 mW | | tt only |
| Start-up (worst of four cases) | at most 20 us | 1.20 us | 1.85 us | ss_cold |
| Wake-up from power-down | at most 10 us | not built | | |
| Model settling against transistors | at most 15 % | not built | | |
| THD, 10 kHz, 2 Vpp, on the model (stretch) | below -80 dB | not built | | |
| Input-referred noise at 100 kHz (stretch) | at most 40 nV/rtHz | 35.3 nV/rtHz | 41.1 nV/rtHz | sf_hot, missed |

The noise row is a stretch row, so its miss at sf_hot is printed and gates nothing. The start-up row takes the worst of four cases at each corner: a 10 us supply ramp from rest, a 10 ms ramp, both outputs held at VDD and released at steady VDD, and the beta multiplier held at zero current and released. Each case must also end with the output common mode within 10 mV of vref, the supply current within 60 % of 107 uA and the outputs balanced, otherwise the case fails.

Everything not met or not built yet is listed in signoff/pending, which the tests print. The design review table is doc/design_review.rst, and the failures met while building are in doc/failures.rst.

## Tools

The project needs these tools, which it does not install:

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with the venv module. `make setup` makes a virtual environment under `~/.cache/arudriver` and installs NumPy and pytest into it from PyPI.

## Use

On a fresh machine, these two commands do all the set-up:

```
make function      # the function bench (gain -1, 10 kHz, 2 Vpp) at tt
make test          # pytest of the measurement code, signoff run on every configuration, signoff/pending
```

`.ci/run` installs the system packages and then runs `make test`. It fails when a configuration ends in SIGNOFF FAIL or SIGNOFF ERROR, or when a test fails.

| Target | What it does |
|---|---|
| `make tables` | rebuilds the gm/ID tables in sizing/tables/ from ngspice sweeps |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make blocks CORNER=tt` | the bias, the fold with the CMFB, and one class-AB side, each in a bench of its own |
| `make stress` | peak VGS, VDS and VGD of every device in the startup and settle benches at ff_hot and fs_cold, written to doc/stress.txt |
| `make signoff` | `signoff run signoff/arudriver.toml` alone |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, and the top arudriver.spice |
| bench/ | ngspice decks, one per row, the measurement code for settling, start-up and gain error, and the stress run |
| sizing/ | gm/ID table generator and its tables (generated, committed with the generator) |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, and the planted faults in tests/faults/ |
| doc/ | design review table, failure notes, stress report |
