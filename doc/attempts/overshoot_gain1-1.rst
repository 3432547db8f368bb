Overshoot at gain 1, attempt 1
==============================

Row: overshoot_gain1 of arudriver_pga, overshoot of a 200 mV differential output step at gain 1 with 5 pF per side, at most 5 %.

Starting point
   5.2 % at ss_cold to 11.7 % at ff_hot on the flat macro (``signoff run signoff/arudriver_pga.toml``). The phase margin at gain 1 was 59.9 deg at tt on aru_gain's extraction (``signoff sim signoff/arudriver.toml pga_ac --corner tt --at gain=1``).

Cause
   Each string carries about 2.6 pF of its own capacitance in the extraction, spread along it. Rf with its share of that capacitance delays the feedback, which costs the most phase at gain 1, where the loop crosses highest (Design failures, Overshoot of the drawn macro at gain 1).

Change
   A cap_cmim of 10.8 by 43.2 um (about 700 fF) on each side of aru_gain, top plate on the summing node and bottom plate on the string's output end: XCFP from vinp to voutm and XCFM from vinm to voutp. The two caps stand side by side right of the strings, under the tap gates. Each bottom plate is reached by a straight Metal3 wire from its string's end, and each top plate by a Metal2 track to its summing node's riser. aru_gain grew by 4.3 um in width, and the macro's wire loads were taken again from its flat extraction (``make wire-loads``).

Result
   Overshoot at gain 1 on the flat macro: 2.98 % at ff_hot, 2.81 % at fs_cold, 1.70 % at tt, 0.95 % at sf_hot, 0.87 % at ss_cold. At gain 8 it is 0 at every corner (``signoff run signoff/arudriver_pga.toml``). The phase margin at gain 1 is 76.4 deg at tt and 73.6 deg at ff_hot, 85 C, the worst of the five corners at -40, 27 and 85 C (``signoff sim signoff/arudriver.toml pga_ac --corner ff_hot,fs_cold,sf_hot --at gain=1``, and the same bench at tt and ss_cold). The change is kept, and the row is no longer pending.
