arudriver output common mode following vref

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 dc 1.5 ac 1

* UNITY FEEDBACK
RSP voutm vinp 50
RSM voutp vinm 50

* LOAD
.param cload=5p
CLP voutp 0 {cload}
CLM voutm 0 {cload}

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

* The CM loop is read from outside, so that a model without the inner net can be judged
* the same way: with follow = ocm / vref, the loop gain is follow / (1 - follow).
.option method=gear reltol=1e-4
.control
set num_threads=1
save voutp voutm
ac dec 40 1 1g
let follow = (v(voutp) + v(voutm)) / 2
let loop = follow / (1 - follow)
let mag = db(loop)
let phase = 180 / pi * cph(loop)
wrdata cm_follow.txt mag phase
meas ac ucm find frequency when mag=0 fall=1
meas ac phase_ucm find phase when mag=0 fall=1
let pm = 180 + phase_ucm
echo "pm_deg = $&pm"
.endc
.end
