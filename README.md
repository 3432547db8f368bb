# arudriver

arudriver is a fully differential class-AB folded-cascode amplifier on IHP SG13G2. It drives the 10-bit SAR converter of a low-power microcontroller from a 3.0 to 3.6 V supply over -40 to 85 C, built from sg13_hv MOS only. A PMOS input pair folds into an NMOS cascode, and each side ends in a translinear class-AB output stage with cap_cmim Miller compensation into the cascode sources. Common-mode feedback senses the outputs on rhigh resistors bypassed by cap_cmim and drives 7 of the 10 uA of each fold sink through an rppd-degenerated error pair. A constant-gm beta multiplier of about 2 uA on rppd biases everything, so the differential phase margin is held by ratios rather than by current.

All four leaf cells are drawn, each by a short KLayout script from the kit's PCells, and pass DRC and LVS in configurations of their own. The models configuration simulates every bench on their extractions. The power-down pin is in place. The top cell places the four drawings with straight wires and passes DRC, LVS and its phase-margin row flat, and its wire loads in spice/arudriver.spice come from that extraction. The Verilog-A model and the datasheet are not built yet.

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
| pd | in | power-down, active high, a static level from 0 V to VDD; in power-down every branch is off and the outputs float |

pd is a static level, so the IP has no logic: there is no RTL, no OpenROAD flow and no logic fault.

## Results

From `signoff run signoff/arudriver.toml` of 2026-12-25 on this tree, which ended SIGNOFF OPEN (only model_agreement open). Every figure comes from the extracted layouts of the four leaf cells (aru_bias, aru_fold, aru_classab, aru_cmfb, capacitance only) with the top-level wire loads of spice/arudriver.spice, none from the schematic alone or from a model. "Worst" is the worst of the five corners (tt, ss_cold, ff_hot, fs_cold, sf_hot), and of -40, 27 and 85 C for the margins. The last four rows are the project's own.

| Row | Limit | tt | Worst | Where |
|---|---|---|---|---|
| DC differential gain | at least 70 dB | 109.1 dB | 107.3 dB | sf_hot |
| Unity-gain bandwidth, 5 pF per side | at least 3 MHz | 5.34 MHz | 4.31 MHz | sf_hot |
| Differential phase margin | at least 55 deg | 85.2 deg | 83.9 deg | ff_hot, 85 C |
| Common-mode loop phase margin | at least 55 deg | 75.9 deg | 73.7 deg | ff_hot, -40 C |
| 1 V step in unity feedback, settled to 0.05 % | at most 1.5 us | 0.41 us | 0.59 us | ss_cold |
| Loop gain drop at the swing ends (0.35 V, VDD - 0.35 V) | at most 6 dB | 2.2 dB | 3.0 dB | ff_hot |
| Gain error, gain -1, 10 kHz, 2 Vpp (typical row) | at most 0.1 % | 0.0023 % | | tt only |
| Gain error, gain -1, 10 kHz, 2 Vpp (every corner) | at most 0.1 % | 0.0023 % | 0.0032 % | sf_hot |
| Output common mode against vref | at most 10 mV | 0.09 mV | 1.55 mV | fs_cold |
| Input offset sigma, 30 mismatch samples | at most 3 mV | 1.50 mV | 1.52 mV | sf_hot |
| Power at 3.3 V, 27 C | at most 0.56 mW | 0.320 mW | | tt only |
| Start-up (worst of four cases) | at most 20 us | 1.32 us | 1.76 us | ss_cold |
| Wake-up from power-down (worst of two cases) | at most 10 us | 1.82 us | 2.30 us | ss_cold |
| Model settling against transistors | at most 15 % | not built | | |
| THD, 10 kHz, 2 Vpp, on the model (stretch) | below -80 dB | not built | | |
| Input-referred noise at 100 kHz (stretch) | at most 40 nV/rtHz | 33.3 nV/rtHz | 38.9 nV/rtHz | sf_hot |
| Gain margin | at least 10 dB | 16.1 dB | 14.8 dB | ff_hot, 85 C |
| Class-AB quiescent current, one side | 0.6 to 1.6 times tt | 24.2 uA | 16.6 uA | ss_cold |
| Supply current with pd high | at most 1000 nA | 0.48 nA | 3.98 nA | ff_hot |
| Output CM error of each mismatch sample | at most 10 mV | 6.8 mV | 8.0 mV | fs_cold |

The start-up row takes the worst of four cases at each corner: a 10 us supply ramp from rest, a 10 ms ramp, both outputs held at VDD through the ramp and released 10 us after it, and the beta multiplier held at zero current and released likewise. The wake-up row takes the worst of two cases with a 1 V differential input in the gain -1 network: outputs held at 0 V, and outputs held at VDD, each released as pd falls with a 5 ns edge through 1 kOhm. Each case of either row must also end with the output common mode within 10 mV of vref, the supply current within 60 % of 107 uA and the expected differential output, otherwise it fails.

The leaf cells pass their own configurations, each with DRC, LVS, extraction and its row at every corner on the extraction. The figures are from `signoff run signoff/CELL.toml` of each cell, of 2026-12-25 on this tree, each of which ended SIGNOFF PASS. The range column gives the lowest and highest of the five corners.

| Cell | Row | Limit | tt | Range over the corners | Size |
|---|---|---|---|---|---|
| aru_fold | fold transconductance | at least 50 uS | 84.5 uS | 75.3 (sf_hot) to 96.2 uS (fs_cold) | 69.5 by 109.0 um |
| aru_classab | output quiescent current | 5 to 100 uA | 24.7 uA | 16.9 (ss_cold) to 33.9 uA (ff_hot) | 99.7 by 82.9 um |
| aru_cmfb | CM transconductance | at least 15 uS | 32.8 uS | 29.7 (sf_hot) to 36.6 uS (fs_cold) | 73.8 by 141.5 um |
| aru_bias | supply current after a ramp | 4 to 18 uA | 7.90 uA | 5.67 (ss_cold) to 10.56 uA (ff_hot) | 96.8 by 83.5 um |

The top cell, arudriver, is 329 by 285 um. The fold stands in the middle with the two output stages mirrored about it, the CMFB below the fold and the bias below the p side. Signals run on Metal3 and Metal4 in the two channels, with vdd and vss on TopMetal2, and every p and m wire pair has equal length. Its configuration, signoff/arudriver_top.toml, simulates the flat extraction, the wiring between the cells included. `signoff run signoff/arudriver_top.toml` of 2026-12-25 on this tree ended SIGNOFF PASS:

| Row | Limit | tt, 27 C | Worst | Where |
|---|---|---|---|---|
| Differential phase margin, flat extraction | at least 55 deg | 85.0 deg | 83.7 deg | ff_hot, 85 C |
| Gain margin, flat extraction | at least 10 dB | 15.9 dB | 14.5 dB | ff_hot, 85 C |

The wire loads of spice/arudriver.spice are that extraction's capacitance on each net between the cells, less the leaf extractions' (`make wire-loads`), from 2.6 fF on each CM control half to 41 fF on vbp. The first table was run with the earlier estimates (20 fF on each CM control half and on each output). With the extracted loads, `signoff sim signoff/arudriver.toml ac` reads a worst phase margin over the three temperatures of 84.5 deg at tt (84.6 before) and 83.7 deg at ff_hot (83.9 before), and a worst gain margin of 15.7 dB at tt (16.0 before) and 14.5 dB at ff_hot (14.8 before).

The same blocks were also run once at the crossings of the specification's ranges (ss at 3.0 V and -40 C, ff at 3.0 V and 85 C, ss transistors with bcs passives, ff transistors with wcs passives), on the extracted cells, together with the startup bench. All 16 cases met their rows (`make crossings`, doc/crossings.txt).

The long sweeps outside CI run on the extracted cells and are recorded under doc/ with the command that made them:

- `make margins` (doc/margins.csv): phase and gain margin in 5 C steps from -40 to 85 C at each of the five corners, 130 runs of the ac bench. The worst phase margin is 83.9 deg and the worst gain margin 14.8 dB, both at ff_hot and 85 C.
- `make offset300` (doc/offset300.csv): 300 mismatch samples of the offset bench at tt. The offset sigma is 1.31 mV and the worst output CM error 8.95 mV.
- `make crossings` (doc/crossings.txt): the crossings above, 16 cases, none failed.

Five runs of the open-loop AC benches in the sign-off run (ac and noise at fs_cold, ac at fs_cold and -40 C, cmloop at fs_cold and -40 C, swing at tt), and 8 of the 130 runs of `make margins`, still reach their operating point through ngspice's transient fallback. The cause is the kit's rhigh model, and the pending row operating_point gives the evidence. Every transient bench starts from rest and solves no operating point.

Everything not met or not built yet is listed in signoff/pending, which the tests print. The design review table is doc/design_review.rst, the failures met while building are in doc/failures.rst, and the peak device voltages are in doc/stress.txt.

## Tools

The project needs these tools, which it does not install:

- `signoff`, the sign-off command of this machine. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.
- ngspice 45 with OSDI, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
- Python 3 with the venv module. `make setup` makes a virtual environment under `~/.cache/arudriver` and installs NumPy, pytest, KLayout's Python module (klayout 0.30.12, which draws the cells and checks our own layout rules), psutil (which the kit's PCell library asks for) and Matplotlib 3.11.2 (which draws the datasheet plots) into it from PyPI.

## Use

On a fresh machine, these two commands do all the set-up:

```
make function      # the function bench (gain -1, 10 kHz, 2 Vpp) at tt
make test          # cells drawn, pytest, own layout rules, signoff run on every configuration, signoff/pending
```

`.ci/run` installs the system packages and then runs `make test`. It fails when a configuration ends in SIGNOFF FAIL or SIGNOFF ERROR, or when a test fails.

| Target | What it does |
|---|---|
| `make tables` | rebuilds the gm/ID tables in sizing/tables/ from ngspice sweeps |
| `make gds` | draws every leaf cell into build/gds/ from layout/aru_*.py, then the top cell (layout/arudriver.py) and the netlist that its LVS reads (layout/lvs_netlist.py) |
| `make wire-loads` | extracts the leaf cells and the top cell and rewrites the top-level wire loads of spice/arudriver.spice (layout/wire_loads.py) |
| `make rules` | our own check of LU.b and the wide-metal spacing rules on every drawn cell |
| `make plots` | the PNG of each drawn cell in doc/ |
| `make datasheet-plots` | runs ac, settle and wakeup at every corner into build/datasheet, then draws the datasheet plots into doc/datasheet/ from that run and from doc/margins.csv and doc/offset300.csv |
| `make sim BENCH=ac CORNER=ss_cold` | one bench at one corner |
| `make blocks CORNER=tt` | the bias, the fold with the CMFB, and one class-AB side, each in a bench of its own |
| `make stress` | peak VGS, VDS and VGD of every device in the startup, settle and wakeup benches at ff_hot and fs_cold, written to doc/stress.txt |
| `make crossings` | each block's shortest bench at the crossings of the ranges (bench/crossings.toml), written to doc/crossings.txt |
| `make margins` | phase and gain margin in 5 C steps from -40 to 85 C at every corner, written to doc/margins.csv |
| `make offset300` | 300 mismatch samples of the offset bench at tt, written to doc/offset300.csv |
| `make signoff` | `signoff run signoff/arudriver.toml` alone |

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a file, and the top arudriver.spice |
| layout/ | one KLayout script a drawn cell, the top cell (arudriver.py), the pieces they share (cell.py), our own rule check (rules.py), the top cell's LVS netlist (lvs_netlist.py) and the wire-load extraction (wire_loads.py) |
| bench/ | ngspice decks, one per row, the measurement code for settling, start-up, wake-up and gain error, the stress run, and the long sweeps with their crossings configuration |
| sizing/ | gm/ID table generator and its tables (generated, committed with the generator) |
| signoff/ | the configurations (the whole amplifier, and one a drawn cell), the copies of the locked limits and the pending list |
| tests/ | pytest tests of the measurement code, their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | design review table, failure notes and attempts, stress report, sweep records, cell pictures, and the datasheet plots (doc/datasheet/) with their script plots.py |
