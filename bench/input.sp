arudriver input capacitance

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* UNITY FEEDBACK, BROKEN FOR AC BY SERIES SOURCES
VIP fbm voutp dc 0 ac 0.5
VIM fbp voutm dc 0 ac -0.5
RSP fbp vinp 50
RSM fbm vinm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver
.include bench/operating_point.inc

* The loop leaves only its error across the inputs, so the current through RSP over the
* voltage at vinp is the input's own admittance: cin + 2 cdiff when driven differentially,
* cin alone when both sources move together.
.option method=gear reltol=1e-4
.control
set num_threads=1
save fbp vinp vinm
ac dec 10 10k 1meg
let cdm = imag((v(fbp) - v(vinp)) / 50 / v(vinp)) / (2 * pi * real(frequency))
wrdata input_dm.txt cdm
alter vim acmag=0.5
ac dec 10 10k 1meg
let ccm = imag((v(fbp) - v(vinp)) / 50 / v(vinp)) / (2 * pi * real(frequency))
wrdata input_cm.txt ccm
.endc
.end
