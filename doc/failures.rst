Design failures
===============

Each entry is a failure that we met while building the first cut, with its cause and the fix that is now in the sources. The runs that first showed the four circuit failures were made at tt on earlier sizings and are not kept. The figures after each fix name their run.

Circuits
--------

Start-up device left on
   The start-up pull-up delivered 1.15 uA, which MS2 could not pull below the turn-on of MS1, so MS1 stayed on and kept injecting current into the beta multiplier after start-up.
   We lengthened the pull-up MS3 to 80 um, which holds it near 0.5 uA, and widened MS2 to 16 um so that it holds su within a few millivolts of VSS once vbn is up (6.6 mV at tt, ``make blocks``).

CM injection in triode
   The NMOS cascode source cn sat at 0.19 V at tt, which left the injection devices and the fixed sinks at the edge of triode.
   We narrowed MN4 in the bias to 0.6 um, so vcn sits a cascode Vgs plus about 0.25 V above VSS and cn rises to 0.26 V at tt (``make blocks``).

Output common-mode error of 14.7 mV
   The function bench read 14.7 mV of output CM error at tt.
   The cmc mirror diode stood at its own Vgs while the injection devices that it drives stood at cn, so the two had different Vds and the copies did not match.
   We put both mirror diodes of aru_cmfb under copies of the fold cascodes, biased from vcn, so their drains stand where the sinks' do. The error fell to 4.9 mV at tt (``signoff run signoff/arudriver.toml``).

PMOS cascode gate too low
   vcp sat too far below VDD, which left the top sources with little Vds.
   We widened the diode MP3 to 2.5 um, which puts vcp a cascode Vsg plus about 0.25 V below VDD.

Benches and measurements
------------------------

Settling step of 2 V
   The settle bench first stepped each floating source by 1 V. The two sources act in opposite senses, so the differential step was 2 V, twice the specification's.
   Each source now steps by 0.5 V (from -0.25 V to 0.25 V and back).

Negative numbers in wrdata names
   In the startup deck, a ``wrdata`` line that wrote ``-i(vdd)`` after another vector was read by ngspice as a subtraction between the two, and the current column was wrong.
   The deck now builds each vector with ``let`` first and writes the named vector.

Latch and stopped-bias cases not at steady VDD
   The first sample of the startup bench's latch and stopped-bias records showed VDD at 0 V, not at the supply.
   The deck set the starting supply with ``alterparam vstart = $&vdd``. After the first run ``vdd`` there is the node's voltage vector, not the parameter, so both cases ramped VDD from 0 in 1 ns. The 100 Ohm hold switches also let the output stage pull the held outputs down to 2.82 V.
   The supply now starts at ``steady * vdd``, with steady set to 1 for these cases, and the hold switches have 1 Ohm. Both outputs start at 3.295 V at tt (``signoff sim signoff/arudriver.toml startup --corner tt``, which also showed the 2.82 V).

Class-AB block bench with its output held by a source
   The first block_classab bench held the output at 1.5 V with a voltage source and fed gp and gn from 5 uA current sources. It read an output Vsg of 3.29 V and gn at -8 mV (``signoff sim signoff/arudriver.toml block_classab --corner tt``).
   In the amplifier the differential loop moves gp and gn together. With the output held, nothing did, so both nodes ran to the rails.
   The output now floats on its 5 pF, and a transconductance of 1 mS feeds current into gn as the output rises above 1.5 V. At balance it carries 39 pA.

Stress run without the node guesses
   ``python3 bench/stress.py`` stopped at ff_hot because ngspice could not find bench/operating_point.inc.
   The stress run writes its decks outside the repository, so a relative ``.include`` no longer resolved.
   It now rewrites every relative include of a deck to the repository's path.

Start-up final values taken over the supply ramp
   The startup bench failed at fs_cold in the 10 ms ramp case with 'still outside the band' (``signoff run signoff/arudriver.toml``).
   The measurement took its final values over the last 5 % of the whole record, which for the slow ramp lay mostly on the ramp, where the supply current still rises with VDD.
   The final values now come from the end of the record after the start instant. A test with a long ramp before the start covers it.

Operating point by transient fallback
   In ``signoff run signoff/arudriver.toml``, one offset sample at fs_cold stopped with 'timestep too small', and at most corners below 27 C the benches reached their operating point only after gmin and source stepping had failed.
   In the ac, noise and swing benches the DC feedback ran through 1 GH inductors. ngspice's transient fallback carries no current in them, so it left the inputs near 0 V while the outputs sat at 1.5 V, and the figures at those corners were taken at the wrong input common mode.
   We replaced the inductors with series sources that break the loop for AC only, so every bench now has resistive feedback at DC and the fallback ends on a true DC solution. The benches also include node guesses (bench/operating_point.inc), given relative to VDD for the nodes that hang from it. The startup bench includes none, because it starts from rest on purpose.
   At ss_cold, and in a few cmloop and offset runs at sf_hot and fs_cold, Newton's method still fails from these guesses, and the fallback is used. Its end point matched, to 0.1 mV on the bias and tail nodes that we compared, the end of a 40 us supply-ramp transient of the same settle deck (hand run at ss_cold). The startup bench reaches the same state from a ramp at every corner.
