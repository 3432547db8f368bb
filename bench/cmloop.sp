arudriver common-mode loop gain

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* UNITY FEEDBACK
RSP voutm vinp 50
RSM voutp vinm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp. It stays
* outside the wrapper, where a .param of the same name would hide the one that signoff restates.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

* LOOP-GAIN PROBE
* Tian's probe on the CM control net: VPR in series from the CMFB output, IPR into it.
* The wrapper keeps the instance names of arudriver, so bench/operating_point.inc applies.
.subckt probed_arudriver vinp vinm voutp voutm vref vdd vss pd lp
XCORE vinp vinm voutp voutm vref vdd vss cmc cmc_in pd lp arudriver_cmsplit
VPR cmc cmc_in dc 0 ac 1
IPR 0 cmc dc 0 ac 0
.ends

XDUT vinp vinm voutp voutm vref vdd 0 pd lp probed_arudriver
.include bench/operating_point.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
save xdut.cmc i(v.xdut.vpr)
ac dec 40 1 1g
let v1 = v(xdut.cmc)
let i1 = i(v.xdut.vpr)
alter v.xdut.vpr acmag=0
alter i.xdut.ipr acmag=1
ac dec 40 1 1g
let v2 = v(xdut.cmc)
let i2 = i(v.xdut.vpr)
let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find mag at=10
meas ac ucm find frequency when mag=0 fall=1
meas ac phase_ucm find phase when mag=0 fall=1
let pm = 180 + phase_ucm
let ucm_mhz_value = ucm / 1e6
echo "ucm_mhz = $&ucm_mhz_value"
echo "pm_deg = $&pm"
.endc
.end
