Design failures
===============

Each entry is a failure that we met while building, with its cause and the fix that is now in the sources. The runs that first showed the four circuit failures of the first cut were made at tt on earlier sizings and are not kept. The figures after each fix name their run.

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

Gain margin lowered by a nulling resistor
   A resistor in series with each Miller cap, meant to damp the pole pair near 65 MHz, lowered the gain margin at ff_hot, -40 C from 9.6 dB to 9.4 dB at 1 kOhm and to 3.4 dB at 10 kOhm (ac bench by hand).
   Its zero lifts the loop gain above f_u, where the pair sits. We damp the pair at the output gates instead, with a series RC to each rail, which gives 14.8 dB or more on the extracted cells (``signoff run signoff/arudriver.toml``).

Output CM error of single dies
   After the beta multiplier's PMOS were widened with the input pair, the bias fell by 8 % and one offset sample at fs_cold read 10.6 mV of output CM error (``signoff run signoff/arudriver.toml``, row output_common_mode_samples).
   A shift of 1 mV in the Vth of one device moved the output CM by 2.4 mV for the cmc mirror diode and 1.0 mV for each device of the error pair (offset bench at tt, one device at a time, hand runs), because the CM transconductance is only 30 uS.
   We made the error pair four times larger (48 um by 1 um) and its degeneration 5 kOhm, and widened the bypass caps to 0.43 pF. The worst sample fell to 8.0 mV. A larger mirror diode alone, 48 um by 8 um, made the error worse (26 mV), because it no longer matched the 4 um injection devices.

Fold cascode gate over its rating in power-down
   ``make stress`` showed 3.46 V across the gate of the fold's NMOS cascode at L = 0.5 um, in the wakeup case with both outputs held at VDD at fs_cold.
   With every device off, cn follows the held output through the Miller cap while vcn is pulled to VSS. The cascodes and their copies in the CMFB are now at the rated 0.6 um.

Start-up pull-up took over the low-power bias
   With RL of 120 um or more in series with R1, su rose to 0.60 V at ss_cold and fs_cold, so MS1 fed the beta multiplier and the bias current stopped falling with the resistance (hand sweep of the added rppd on the bias cell alone, schematic, five corners). MS2's gate was on vbn, which at the low-power current left it too weak to sink the 0.5 uA pull-up at the cold corners.
   MS2's gate is now on vcn, which stands 0.25 V above a Vgs and rises only once the bias runs. su stays within 3 mV of VSS at every corner and both modes in the same sweep.

Gain error of arudriver_pga in lp at 3.0 V
   The row lp_pga_gain_error read 0.105 % in sample 5 at sf_hot and 0.091 % in the same sample at ss_cold, against 0.063 % and 0.061 % for the worst sample in the normal mode (``signoff sim signoff/arudriver.toml pga_gain --samples 30``). Both corners run at 3.0 V, and ff_hot and fs_cold at 3.6 V stay at 0.067 % and 0.065 %.
   Mismatch gives that sample -0.060 % at gain 8 in both modes. In lp the amplifier's gain between the two held levels, read from its own input pins, falls to 84.6 dB at gain 8 with the summing node at 1.5 V (source CM 1.5 V) and 94.3 dB at 0.6 V, where the ac bench finds 95.5 dB of loop gain at rest, so 101.5 dB open loop, at sf_hot in lp. That adds -0.045 % at gain 8 and 1.5 V source CM. A hand run of the same sample with reltol = 1e-6 gave the same figures to four digits.
   The cause is the fold's NMOS half. MN4 sets vcn a cascode Vgs plus a margin, and at the lp current MN4 and the cascodes run in weak inversion, where the margin shrinks: cn stood at 0.145 V at sf_hot and 0.103 V at ss_cold in lp, and the fixed sinks and the CM injection devices sat at the edge of triode (gm/gds of 45 and 21 at sf_hot). At 1.5 V source CM the strings draw no standing current, so the NMOS output device takes part of the signal and gn moves by 28 mV between the levels, against 9 mV at 0.5 V source CM, where the PMOS output device carries the strings' current (hand deck of the two held levels with ``op`` on the schematic, every MOS listed).
   Lengthening MN4 from 4 um to 6 um, with no change of current, raised cn to 0.195 V at sf_hot in lp and the amplifier's gain between the levels from 87.7 dB to 96.9 dB on the schematic, and the lp row read 0.065 % at worst (sf_hot) on the configured netlists, but output_common_mode_samples rose from 7.23 mV to 9.06 mV (Gain error of arudriver_pga in lp, attempt 1).
   MN4 now gains 2 um in series only while lp is high (MN4L, shorted by MN4S while lp is low), so the normal mode keeps its vcn. The share that lp adds to each sample's gain error fell from 0.052 % at most to 0.010 % at sf_hot, and the row read 0.062 % at worst (ss_cold) on the configured netlists (Gain error of arudriver_pga in lp, attempt 2).

A mismatch sample lost at a pad diode
   Once the bias gained MN4L and MN4S, sample 2 of pga_gain at ss_cold in lp stopped 1.39 us into the supply ramp with 'timestep too small' at the pad diode on ainp (``signoff sim signoff/arudriver.toml pga_gain --corner ss_cold --samples 30 --at lp=1``). The same run ended with trtol = 7, with a 0.5 us step or with rshunt = 1e12, at the same figure within 0.0003 %, so it was the step control, not the circuit. The deck then took rshunt = 1e12, and with aru_ctrl in the macro sample 4 at ss_cold stopped the same way 0.52 us into the ramp (.ci/run of commit 85e7cf4). In both the bias was starting on the ramp, near 0.8 V, under the loose step control (trtol = 30) that the held levels allow.
   pd is now held high through the supply ramp and released at 3 us, so the bias wakes at full supply. All 60 runs at ss_cold in both modes ended (``signoff sim signoff/arudriver.toml pga_gain --corner ss_cold --samples 30 --at lp=0,1``), and so did all 120 of the .ci/run of commit 1502293. Start-up on a ramp is judged by the start-up and power-up rows.

Overshoot of the drawn macro at gain 1
   The flat arudriver_pga overshot a 200 mV output step at gain 1 by 5.2 % (ss_cold) to 11.7 % (ff_hot), against 5 % (``signoff run signoff/arudriver_pga.toml``, row overshoot_gain1). At gain 8 it did not overshoot. At tt the schematic gave 1.8 %, the leaf extractions without the macro's wiring 7.6 % (``signoff sim signoff/arudriver.toml pga_step --corner tt --at gain=1``), and the same with aru_gain's schematic in place of its extraction 1.6 %. The top-level wiring adds 0.6 % (8.1 % flat at tt).
   The cause is the strings' own capacitance, about 2.6 pF a string in aru_gain's extraction against the 1.7 pF of the budget, which delays the feedback through Rf. The phase margin at gain 1 was 59.9 deg at tt (``signoff sim signoff/arudriver.toml pga_ac --corner tt --at gain=1``), and 5 % needs roughly 65 deg. No change to the macro's wiring reaches it.
   aru_gain now carries a phase-lead cap on each side, a cap_cmim of about 700 fF (10.8 by 43.2 um) from the string's output end to the summing node on the same side. At high frequency it feeds the output straight to the summing node, past the delay of the string. It only bridges Rf, so the DC gain is still the strings' ratio. The pair stands beside the tap gates. With it the flat macro overshoots at gain 1 by 2.98 % at ff_hot, 2.81 % at fs_cold, 1.70 % at tt, 0.95 % at sf_hot and 0.87 % at ss_cold, and at gain 8 not at all (``signoff run signoff/arudriver_pga.toml``). The phase margin at gain 1 rose to 76.4 deg at tt and 73.6 deg at its worst, ff_hot at 85 C (``signoff sim signoff/arudriver.toml pga_ac --corner ff_hot,fs_cold,sf_hot --at gain=1``, and the same bench at tt and ss_cold).

Core-level inverters that leaked more when longer
   With lv NMOS of 0.5 by 0.5 um in aru_ctrl's core-level inverters, the cell drew 8.6 nA from vddd at ff_hot with one input low and about 29 nA with all low, against 10 nA (block bench of signoff/aru_ctrl.toml). The halo implants make a longer lv NMOS leak more, about 4 nA at that length whatever the width.
   The lv NMOS are now 0.3 by 0.13 um (0.53 nA off) and the lv PMOS 0.3 by 1 um (0.08 nA). The worst static current is 2.67 nA at ff_hot (``signoff run -j 2 signoff/aru_ctrl.toml``).

Detector node left halfway up
   On the extracted cell aru_ctrl drew 0.6 to 12 uA with vddd at 0 V. The 54 fF cap lifted the detector's node only to 0.7 of VDD against 33 fF of wiring, 10 fF of it to the Schmitt inverter's output, so the Schmitt inverter conducted.
   The cap is now 600 fF, and the node's track runs beside vdd, away from that output.

Supply spike as vddd rose
   With VDD up first, aru_ctrl drew 330 uA while vddd ramped. Above about 0.7 V of vddd the input pull-downs override the force line, the latch nodes sit between the rails, and the output inverters and the force driver conduct.
   The force line now also gates the outputs and switches off the latch PMOS that it fights, and the Schmitt inverter, the force driver and the output gates have long channels. The spike is 94 to 191 uA for about a microsecond (block bench, every corner), and no row holds it.

Shifter slowed by longer latch devices
   Latch PMOS of 4 um, tried against the spike, put the delay at 43 ns at sf_hot, because the latch nodes carry 23 to 63 fF of wiring. They are back at 2 um, 25.6 ns.

Benches and measurements
------------------------

Start-up from a slow ramp on the schematic
   Once the top-level wire loads were taken from the top extraction, ``make stress`` stopped with 'timestep too small' at node voutm in the 10 ms ramp case at fs_cold, 2.39 ms into the ramp (VDD near 0.86 V, where the bias starts). The same deck ran with the earlier estimates, and with any one group of the new loads left out, so the failure was the solver's and not the circuit's.
   The time step of that case is now held to 0.25 us. At 1 us and at 0.5 us it failed, at 0.25 us and 0.1 us it ran (hand runs of the stress deck). The startup bench at fs_cold on the extracted cells takes 3.3 min with it.

Class-AB bench fed by ideal currents
   The class-AB block bench read a quiescent current of 10.2 uA at ss_cold and 51.5 uA at ff_hot against 27 uA at tt (``signoff sim signoff/arudriver.toml block_classab``).
   Its two 5 uA sources into gp and gn were ideal, so the floating pair's current stayed fixed while the stacks followed the bias, and the translinear loop squared the bias ratio.
   The bench now feeds gp and gn from copies of the fold's top source, sink and cascodes, biased from aru_bias.

Supply step in the start-up and wake-up benches
   With uic and the supply already at VDD at time zero, every node saw the supply step at once, and the stress run read up to 3.58 V across gates that never see it in use (``make stress``, first version of the wakeup bench).
   Both benches now ramp the supply from 0 V (10 us for start-up, 2 us for wake-up) and release the held states 10 us and 8 us after the ramp.

Parallel runs of one bench
   Two ``signoff sim`` runs of one bench at once stop with 'another run is using build/signoff/arudriver.sim.ac'. Each parallel run needs its own ``--out`` folder.

Drawn cell simulated from the schematic
   A change to spice/aru_fold.spice made no difference to the noise bench, because the models configuration simulates the fold's extraction once it is drawn. Design changes are tried with ``--schematic`` or after ``make gds``.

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

Output CM error read as volts
   The function bench printed the output CM error at tt as 0.0909, in mV, and signoff took the figure for one missing its unit's prefix, so output_common_mode stood as not measured and ``make function`` exited 1 on a clean clone.
   The function bench lists ocm_error_mv in its as_printed.

Operating point by transient fallback
   In ``signoff run signoff/arudriver.toml``, one offset sample at fs_cold stopped with 'timestep too small', and at most corners below 27 C the benches reached their operating point only after gmin and source stepping had failed.
   In the ac, noise and swing benches the DC feedback ran through 1 GH inductors. ngspice's transient fallback carries no current in them, so it left the inputs near 0 V while the outputs sat at 1.5 V, and the figures at those corners were taken at the wrong input common mode.
   We replaced the inductors with series sources that break the loop for AC only, so every bench now has resistive feedback at DC and the fallback ends on a true DC solution. The benches also include node guesses (bench/operating_point.inc), given relative to VDD for the nodes that hang from it. The startup bench includes none, because it starts from rest on purpose.
   At ss_cold, and in a few cmloop and offset runs at sf_hot and fs_cold, Newton's method still fails from these guesses, and the fallback is used. Its end point matched, to 0.1 mV on the bias and tail nodes that we compared, the end of a 40 us supply-ramp transient of the same settle deck (hand run at ss_cold). The startup bench reaches the same state from a ramp at every corner.

lp hidden inside the cmloop wrapper
   The lp rows of the CM loop read exactly the normal figures, 76.15 deg at tt and 74.03 deg at ff_hot and -40 C (``make test`` of 2026-12-25, commit 56ee75d). The lp block had gone into the deck's probed_arudriver wrapper, where its ``.param lp = 0`` hid the value that signoff restates after the deck, so every lp run of the bench ran at lp = 0, and so did the model bench's CM fit in lp.
   lp is now a port of the wrapper and its source stands outside it. At lp = 1 the CM loop crosses at 0.98 MHz with 75.8 deg at tt, against 1.96 MHz and 76.2 deg at lp = 0 (``signoff sim signoff/arudriver.toml cmloop --corner tt,ff_hot --at lp=0,1``).

Parameter read inside .control
   The settle deck's stop time was first computed in its .control block from ``$&lp``, and every run failed with "&lp: no such variable", because a .param is not a vector there before the first analysis (``signoff sim signoff/arudriver.toml settle --corner tt,ss_cold --schematic --at lp=0,1``).
   The settle and wakeup decks now have a top-level ``.tran`` whose stop time is a braced expression of lp, and run it with ``run`` in the control block.

A figure across reset
   The power deck's lp_ratio divided the second run's current by a vector of the first run, and ngspice reported the expression invalid, because ``reset`` and the next ``tran`` start a new plot in which the first run's vectors are not found.
   The normal-mode current is now kept in a control variable with ``set``.

A parameter read inside .control
   The first pga_gain deck stopped with 'TSTOP is invalid'. Its control block read the hold time as ``$&hold``, which names a vector, and no vector hold existed, so the stop time was empty.
   The deck now hands its parameters to the control block with ``.csparam``.

Macro decks stuck in a transient operating point
   With aru_gain simulated from its extraction, pga_ac took one to four minutes a run, and 5 of its 48 runs at ss_cold reached their operating point only through ngspice's transient fallback, after gmin stepping met a singular matrix at a string node (``make test`` of 2026-12-25, 20:13 UTC). Node guesses for the amplifier inside the macro did not help (``signoff sim signoff/arudriver.toml pga_ac --corner ss_cold``, still the fallback).
   The macro's decks now carry ``.option rshunt=1e12``. The same ss_cold run reached its operating point without the fallback and ran in 13 s, with the same phase margin within 0.001 deg, and the acquisition run at ss_cold gave the same times, in 56 s for both modes.

Gain margin of a loop whose phase never reaches -180 degrees
   With the phase-lead caps in place, pga_ac at gains 2, 4 and 8 (ff_hot, 85 C) stopped with "measure f180 out of interval", because the loop's phase stays above -180 degrees up to 1 GHz, and the gain margin that the rows read was never printed.
   pga_ac now takes the gain margin as the least attenuation wherever the phase lies beyond -180 degrees, or at 1 GHz where it never gets there, so every run prints a figure and a loop that does cross is judged at least as strictly as before.

Acquisition record refused by its own sweep
   The first ``make acquisition`` stopped with "signoff sim ... exited with 1", because signoff sim judges each acquisition row at every gain and mode that the sweep asks for, and the gain-1 rows then miss at gain 8. The sweep now accepts exit 1 from signoff sim and relies on every run folder holding both figures, which it checks.

Comparison runs without the control cell
   The model bench stopped at its first acquisition run with 'unknown subckt' for aru_ctrl, once the macro had its control cell: a command bench simulates only the cells that its cell list names. aru_ctrl is now in that list.

Operators in a control block
   In aru_ctrl's block bench, ``<`` and ``>`` inside ``let`` and ``while`` lines of the .control block were read as shell redirections. The bench uses ``lt`` and ``gt``.

A vector gone after the next analysis
   The macro model's network run printed no unit resistance, because a vector made after ``op`` no longer exists once ``ac`` has run. The run echoes the operating-point figures before the ``ac``.

Settle deck from its operating point
   To shorten the settle deck, it was first started from its operating point instead of from rest. At fs_cold and ss_cold in the normal mode the operating point came only from ngspice's transient fallback, and with rshunt = 1e12 fs_cold still fell back while the lp settling times moved by 1 % (``signoff sim signoff/arudriver.toml settle --at lp=0,1``). That would have undone the review fix that every transient bench starts from rest.
   The deck still starts from rest, with a 2 us ramp and its edges 3 us and 10 us after it, and every settling time came out the same within 0.005 % with the edges later.

Shunts in the tap-ratio bench
   With rshunt = 1e12 in aru_gain's DC bench, every tap ratio moved from 0.00021 % to 0.0013 % at ss_cold, fs_cold and tt, the same at reltol 1e-4 and 1e-6 (``signoff sim signoff/aru_gain.toml block_gain``), because 1 TOhm from every string node draws a share of the string current. The bench leaves rshunt out and holds reltol at 1e-6.

Tracking read at a loose tolerance
   The acquisition deck ran at reltol 1e-4, and its comment said that a 10 ns step gave the same times as 2 ns within 1 %. That held at 1e-4, but tracking is the last exit from the 0.98 mV band on a tail a few microvolts deep, which 1e-4 does not resolve. At tt and gain 8 tracking read 0.352 us at 1e-4, 0.390 us at 1e-5, 0.399 us at 1e-6, 0.401 us at 1e-7 and 0.402 us at 1e-8, and a step of 5 ns, or of 2 or 1 ns, in place of 10 ns moved it by under 0.1 % at 1e-5, 1e-6 and 1e-7. At ss_cold and gain 8 the error's dip after the sampling cap's charge passes the band's edge by under 20 uV, and tracking read 0.093, 0.064, 0.172 and 0.175 us at 1e-4, 1e-6, 1e-7 and 1e-8. These were hand runs of the deck in the folders of ``signoff sim signoff/arudriver.toml pga_acquire --at gain=1,8`` at tt, ss_cold and sf_hot, with the option line edited. The channel change moved by under 0.1 % throughout.
   The deck now runs at reltol 1e-8. Going from there to 1e-9 with the step halved to 5 ns moved tracking by 0.37 % at ss_cold and gain 8 and by 0.03 % at most in the other eleven cases of those corners, gains and modes. Against ``make acquisition`` at 1e-4, the same record at 1e-8 (doc/acquisition.csv, commit 1784546) reads tracking up to 13 % longer, 47 and 54 % longer at gain 8 at ss_cold and fs_cold, and 2.3 % shorter at gain 1 at sf_hot, while the channel change moved by 0.53 % at most. The acquisition rows, ``make acquisition`` and the model bench's macro comparison all read the deck as it now is.

Model
-----

Output with a fixed pole pair
   The first model drove each output as a voltage behind 10 Ohm through a fitted pole pair, so the deck's load formed no pole. With the tt fit it gave 84.9, 84.6 and 84.1 deg of phase margin at 5, 20 and 50 pF per side, where the extracted transistors give 85.0, 74.6 and 57.2 deg.
   The model now drives its outputs with the output stage's transconductance, and the Miller caps return into a cascode-source node as in the circuit. Fitted at 5 and 35 pF, it lies within 1.2 deg and 2.3 % of the transistors at 2, 10, 20 and 50 pF at every corner (``signoff sim signoff/arudriver.toml model``, all five corners).

Model noise 6 dB low
   The first noisy model read 14.9 nV/rtHz at 1 MHz where the transistors read 31.6, at every frequency exactly half (model bench, tt).
   Each side's noise current had been scaled for half the signal current, but the two sides' noise is uncorrelated, so the differential input sees it with gm1 over the square root of two a side. The model bench now agrees within 0.6 dB at 1 kHz, 100 kHz and 1 MHz.

Output stage held by an ideal drive current
   To read gm2 and go, the output stage was driven by an ideal current into its gate node with the output held by a source. The output then carried 4.7 mA, because the gate node's impedance of about 1 GOhm turns a picoampere of mismatch in the drive into volts.
   The stage is now held by the stiff loop of its DC transfer, and gm2 comes from the move of the gate node when a 20 kOhm load is added, go from its move with the output.

Gain-margin measures at a light load
   In the snubber-cap fault's copy at sf_hot, the model's phase at 2 pF stayed above -180 degrees up to 1 GHz, so the ac deck's gain-margin measures found nothing and voided the model bench (``signoff sim signoff/arudriver.toml model --corner sf_hot`` on the patched copy).
   The load comparison only needs the phase margin and the unity-gain frequency, so it runs the ac deck without its gain-margin lines, on the transistors and on the model alike.

Cut-off step fitted at another step size
   Once slewing was fitted on a 2 V step, the model settled the 1 V step 6 to 8 % slower than the transistors at every corner. Its step at full steering was a fixed 61 mV a side, while the transistors' grows with the input step (23 mV a side at 1 V).
   The step comes from the tail: with one input device off, the tail follows the other gate by half the input step and its charge goes into the fold. The model now carries that charge, sized from the 2 V step, and settles the 1 V step within 3.5 % at tt (model bench, tt).

Pair curvature did not explain the distortion
   The transistors' THD at 10 kHz is 12 to 14 dB higher than the model's. The pair's DC transfer through the fold, fitted to the model's shaped tanh, came out close to a tanh (shape 1.09 near rest, 1.18 over the whole steering range), and the model's THD did not rise. The pair is not what sets the transistors' distortion, so the model's THD stays optimistic. It is recorded beside the transistors' (``make thd``, doc/thd.csv) and no row rests on it.

Loop fit at ff_hot in lp
   The model bench stopped at ff_hot with lp = 1, "loop phase already -125.2 deg at 1 Hz" (``signoff run signoff/arudriver.toml``, row lp_model_agreement). The transistors' loop gain there was 125 to 130 dB, against 101 dB at tt in lp, and its phase was -180 deg below 0.1 Hz, so the first-stage conductance was slightly negative and its pole lay near 0.3 Hz. Every closed-loop row at ff_hot in lp was met. On the design as it now stands the pole lies higher (datasheet, Low-power mode). We have not traced which device makes the conductance negative.
   The fit's loop records now start at 1 mHz, a record whose phase starts near -180 deg gives g1 a negative sign, and the phase margin is read between -360 and 0 deg at the crossing. The model's g1 accepts either sign.

Model bias at a hard limit
   Once the model carried a bias state, its operating point came out NaN in the unity-feedback deck of tests/test_model.py. The state starts from 0 in the first iteration, where min and max of two equal values and the square root in the output stage's source current have no derivative.
   The limits are now smooth, with a floor of a thousandth of ibias under the square root and the mode share held above 0 by a soft maximum.

Capacitance that moves with the mode
   With each fitted capacitance written as its value between the modes times ddt of its voltage, OpenVAF made implicit equations of the derivatives, and the wakeup and mode decks stopped with 'timestep too small' at the pd and lp edges (model alone on the decks, tt card).
   Each is now the derivative of its charge. The output capacitance co takes its charge against vref, where the output rests, so that its change with the mode adds only a small current.

Model waking without the start-up surge
   With the bias delay fitted to the bias record and nothing else, the model woke in 0.87 us where the transistors wake in 0.60 us (``signoff sim signoff/arudriver.toml model --corner tt``, model_wakeup 43.9 %). The bias copies of the bias record surge to 5.9 times their rest current for about 0.1 us after the start-up, and the transistors slew and settle on that surge.
   The model now carries the surge, fitted as an exponential of the record's peak and area. It raises the tail and CMFB tail currents and the pair's gm1, by the power law that links gm1 to the bias in the two modes' fits. Scaling gm2 too stalled the solver. At tt the model now wakes in 0.50 us, 17 % early (same command), because the transistors' output waits about 0.05 us longer than the bias copies and then settles through a CM overshoot to 2.3 V that the model does not make.

Model waking before its cascodes
   With the surge, the model still woke 0.08 to 0.14 us early, 22.0 % at fs_cold (``signoff sim signoff/arudriver.toml model``, each corner). A transistor run of the wakeup deck at tt with the bias lines saved showed vcn, the NMOS cascode gate, reaching 1 V only 0.36 us after pd fell, because MP4 feeds it from vbp, which falls slowly. Until then the fold passes nothing to the class-AB gates, and the outputs stay put. The bias record's vcn copies open 0.07 us after its bias copies.
   bench/bias_modes.sp now records the vcn copies, and the model opens its cascodes and starts its surge when that record shows them. The model now wakes late at the slow corners, 15.3 % at ss_cold and 14.9 % at sf_hot on commit 7baa792, and the row stays pending (Model wake-up, attempts 1 to 3).

Node voltage in a product in the compiled model
   Gating the fold's current into the first stage as -gmc_now * V(cascode) * V(cp) moved the model's 2 pF phase margin at tt from 86.39 to 86.53 deg, and an AC run showed xm no longer equal to -xp, although the cascode state is exactly 1 at rest and carries no AC (``signoff sim signoff/arudriver.toml model --corner tt``). The same product with V(awake), or with the state first read into a variable, gave 86.39 deg.
   The model reads the state into a variable first, as it already did for the bias.

Slow lp switch in the model
   The model's lp wake-up and mode change came out 15 % and 10 % slow at tt, with the supply current falling over 1.5 us where the transistors' falls in 0.3 us (model alone on the wakeup and mode decks, tt card). The switch followed the gate node through a logistic 0.05 wide, and the gate charges from the bias that the switch lowers, so it took a microsecond to cross.
   The switch is now 0.005 wide, as abrupt as the fit assumes. The lp wake-up came to 7.9 % and the edge into lp to 4.4 % (``signoff sim signoff/arudriver.toml model --corner tt``).

Macro model latched at ff_hot in lp
   The macro model's channel change at ff_hot in lp ran to the end of its window, 13.8 us (model bench, ff_hot). The fit gave the first stage a conductance of -1.27e-8 S in lp, and a negative conductance gives the card a second DC solution with the outputs near -0.5 V, which the deck's operating point found.
   The fit now keeps g1's magnitude, whose sign matters only below that pole, in place of the sign that a loop phase starting near -180 deg gave it (Loop fit at ff_hot in lp, above). The rows at ff_hot in lp stayed met.

Macro network without the drawing's capacitance
   With only the kit's 19 fF a unit on the strings and nothing at the summing nodes, the macro model's channel change at gain 1 was 10 % short at tt (0.771 against 0.855 us). The extraction adds about 7 fF a unit, 36 fF at each summing node, and the gates 16 fF. The model bench now adds them from aru_gain's extraction and a run of the gates.

Summing node left floating by the tap gates
   With each off tap gate an open circuit, the macro model's example warned of a singular matrix at a summing node during the operating-point search. Each off gate now passes 1 pS.

Macro model's tracking
   The macro model's tracking time misses the transistors' by far more than 15 % at most corners while its channel change agrees within 7.5 % (model bench, each corner). At gain 8 and tt, 100 ns after the switch closes, the model leaves -5.8 mV where the transistors leave -2.5 mV, and -7.5 mV against +0.2 mV at ss_cold. A class-AB law for the output stage, tried by hand at tt, moved tracking at gain 8 from 0.60 to 0.54 us and made lp worse, and neither the cascode-source capacitance nor the network's capacitances moved it enough. No fix is in the sources, and the two tracking rows stand in signoff/pending. These figures were read at the acquisition deck's former reltol of 1e-4 (Tracking read at a loose tolerance, above).

Layout
------

The cells were drawn from the smallest case that passed, one device of each kind through signoff's drc and lvs, and each failure below was met on the way.

pSD spacing between separate PMOS PCells
   Two pmosHV PCells 0.6 um apart failed pSD.b (0.31 um), because the PCell's pSD reaches 0.18 um past its Activ. Activ to Activ is now 0.7 um in every row.

Tie rings from four bars
   Rings built from four ntap1 or ptap1 bars failed Cnt.b and M1.b at their corners, because the PCell centres its contacts and stops its Metal1 0.05 um past them. The side bars are now n times 0.34 um plus 0.12 um long, with our own Metal1 over the whole ring.

Gate contact alone
   A GatPoly to Metal1 via stack alone failed the Metal1 area rule (0.09 um2). Each gate contact now has a Metal1 stub.

Series MOS segments
   MS3 of the bias, 80 um long, drawn as two 40 um halves, failed LVS with two devices against one. LVS merges series resistors but not series MOS, so MS3 is one device.

Resistor contact near a tie ring
   A resistor head 0.5 um from a ptap ring failed CntB.e, Rhi.d, Gat.d and M1.b at once. Resistor implants now keep 1 um from the ring's Activ.

Short along a resistor segment
   A stray Metal1 wire along one rppd segment made LVS report L = 65 um against 78 um. The wire was removed, and LVS now matches 78 um in six segments.

Pin with no device
   aru_cmfb's vbn port has no device on it. A one-point track for its label failed the Metal2 area rule (0.144 um2), so the pin's track now has some length.

Stale GDS
   signoff judges whatever GDS is in build/gds. A GDS left from a faulted copy made the main LVS fail until ``make gds`` ran again, so ``make test`` draws every cell first.


TopVia2 space between two supply stacks
   The first top cell failed TV2.b (1.06 um) on its vdd strap, because the fold's vdd stack and the p output stage's stood 1.4 um apart (``signoff run signoff/arudriver_top.toml --only drc,lvs``).
   The output stages now feed vdd from their middle tap, 6.3 um from the fold's, and the top cell passes drc.

Top cell broken by a larger leaf cell
   The snubber-cap fault draws a taller aru_classab, and its build stopped in layout/arudriver.py, which found no free stretch on the gn_p column for the detour that equalises the p and m lengths (the column was 2.9 um long). The fault then counted as a failed build, not a catch (``signoff run signoff/arudriver.toml``, faults).
   A column too short for a detour now gets a dead-end stub of the same length below its lower tap, which the script's spacing check still holds to the other wires. The top cell as drawn is unchanged.

Two drawings at once
   With two circuit faults, signoff built both copies at once, and one ``make gds`` stopped in the kit's PCell library with a missing NoFillerStack_code.py (``signoff run signoff/arudriver.toml``, faults). The library writes each preprocessed module into the temporary folder under a fixed name and deletes it once loaded, so the two drawings raced for the same files.
   layout/cell.py now gives every drawing a temporary folder of its own. Two ``make gds`` in two copies at once both finished.


Bias tap beside a fold run
   Once the bias gained its low-power parts, ``make gds`` stopped in layout/arudriver.py with 'vbp and vbn come closer than 0.21 um on layer 30'. The taller bias had moved the top tap of its vbp riser to 0.08 um from the Metal3 run of the fold's vbn tap, and the two runs overlap between the vbn and vbp columns.
   The top cell now takes vbp from a lower tap of its riser in the bias, clear of every fold run, and passes drc and lvs (``signoff run signoff/arudriver_top.toml``).

Via1 arrays of more than three rows
   The first drawing of aru_gain failed V1.b1 at 480 places (``signoff run signoff/aru_gain.toml --only drc,lvs``). The landings of the pins and outputs carried seven rows of Via1 at the 0.22 um space, and an array of more than three rows and columns needs 0.29 um in one direction.
   Every via array of the strings now keeps 0.29 um between its columns, and the cell passes drc.

Tap gates' n-wells face to face
   With a well of its own for each channel's NMOS and PMOS gates, the PMOS wells of two neighbouring channels stood less than 0.62 um apart and failed NW.b and NBL.b (``signoff run signoff/aru_gain.toml --only drc,lvs``). Two wells of 15 um do not fit in the 29 um between two channels' tap tracks.
   The gates of two neighbouring channels now share one well, NMOS and PMOS in turn from one space between channels to the next, and the cell passes drc.

Output plates of the macro wider than 30 um
   The first drawing of arudriver_pga failed Slt.c.TM1 at two places and M2.f at two places (``signoff run signoff/arudriver_pga.toml --only drc,lvs,lef``). Each output's TopMetal1 plate was 36.5 um wide over the gap and 48.8 um tall along the strings, and TopMetal1 wider than 30 um needs slits. The Metal2 carried on below each string end was 15.5 um wide and stood 0.24 um above the decoder's first Metal2 track, where a line wider than 5 um over a run of more than 10 um needs 0.6 um.
   The plates are now 28.5 um and 28 um wide, and the Metal2 stops 0.6 um above the track. The links rose from 0.348 to 0.378 Ohm, and the macro passes drc.

A leaf's layout fault stopped at the macro
   With arudriver_pga drawn, the fault pair_well_on_vdd of aru_fold's configuration was no longer caught: its build, ``make gds``, stopped in layout/arudriver_pga.py with "voutp on layer 50 meets a drawn cell's metal", and signoff counts a failed build as no catch (``make test`` of 2026-12-25, 20:13 UTC). The faulty fold moved one of arudriver's Metal4 detours into the place of the macro's output pad, and the macro script refuses any top wire on another net's metal.
   A leaf cell's own configuration needs only its own drawing, so ``make cells`` now draws the leaf cells alone and that fault's build uses it. The macro's check stays as it is.

Thin-oxide strips counted twice
   aru_ctrl's first drawing failed LVS with pdcb shorted to vddd. The kit's lv pmos PCell draws every Metal1 strip twice, and layout/cell.py paired strips with nets one to one. It now reads each strip position once, and keeps ThickGateOx clear of the thin-oxide devices.

Control cell on the output plates
   Placed right of aru_gain just above the amplifier, aru_ctrl's sense cap put its TopMetal1 on the voutm output plate, which covers x up to 72 um and y up to 68.9 um (layout/arudriver_pga.py stopped at its check of top-level shapes against the cells). aru_ctrl now stands above the plates.

Lone via stacks under the minimum area
   The stacks that take aru_ctrl's vdd and vss up to TopMetal2 and TopMetal1 left Metal3 and Metal4 pads under 0.144 um2 (M3.d and M4.d of ``signoff run signoff/arudriver_pga.toml``). Each now has 0.5 um square pads on Metal3 to Metal5.
