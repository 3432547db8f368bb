arudriver input offset in unity feedback

.include spice/arudriver.spice

* SUPPLY FROM REST AND REFERENCE
* The run starts from rest with uic, so no operating point is solved and every mismatch
* sample comes up through its own start-up.
VDD vdd 0 pwl(0 0 5u {vdd})
VREF vref 0 1.5

* OUTPUTS TIED BACK TO THE INPUTS
RSP voutm vinp 50
RSM voutp vinm 50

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

.control
set num_threads=1
save voutp voutm
* The figures are DC levels averaged over the last 5 us, so a 50 ns step serves: over 30 samples at
* sf_hot they matched those of a 10 ns step within 1 nV, in half the time.
tran 50n 25u 0 50n uic
let diff = v(voutp) - v(voutm)
let ocm = (v(voutp) + v(voutm)) / 2
meas tran vdiff avg diff from=20u to=25u
meas tran vocm avg ocm from=20u to=25u
let vos_value = vdiff * 1e3
let ocm_value = vocm * 1e3
let ocm_error_value = abs(vocm - 1.5) * 1e3
echo "vos_mv = $&vos_value"
echo "ocm_mv = $&ocm_value"
echo "ocm_error_mv = $&ocm_error_value"
.endc
.end
