arudriver_pga small step

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 1.5

* SOURCE, MINUS TO PLUS 100 MV AT THE OUTPUTS ABOUT 1.5 V
* A small step, so that the loop stays linear and ringing is not hidden by slewing.
.param half = {0.05 / gain}
.param tstep = 1u
.param tend = {tstep + 6u + lp * 9u}
.csparam tstep = {tstep}
.csparam tend = {tend}
VSP srcp 0 pwl(0 {1.5 - half} {tstep} {1.5 - half} {tstep + 5n} {1.5 + half})
VSM srcm 0 pwl(0 {1.5 + half} {tstep} {1.5 + half} {tstep + 5n} {1.5 - half})
RSP srcp ainp 50
RSM srcm ainm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
.param lp = 0
ELP lpsrc 0 vddd 0 {lp}
RLP lpsrc lp 1k

* GAIN BITS
.param gain = 1
.param g0level = {(gain == 2 || gain == 8) ? 1 : 0}
.param g1level = {(gain >= 4) ? 1 : 0}
EG0 g0src 0 vddd 0 {g0level}
RG0 g0src g0 1k
EG1 g1src 0 vddd 0 {g1level}
RG1 g1src g1 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga

* rshunt puts 1 TOhm from every node to ground. Without it gmin stepping met a singular matrix at the
* strings' rppd nodes and fell back to a transient operating point for minutes. The phase margin and the
* acquisition times at ss_cold came out the same within 0.01 % with it.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save voutp voutm
tran 10n $&tend 0 10n
let vdiff = v(voutp) - v(voutm)

* Overshoot as a share of the step, the settled value being the mean over the last 300 ns.
let before = tstep - 300n
let last = tend - 300n
meas tran start avg vdiff from=$&before to=$&tstep
meas tran final avg vdiff from=$&last to=$&tend
meas tran peak max vdiff from=$&tstep to=$&tend
let overshoot = (peak - final) / (final - start) * 100
let step = final - start
wrdata step.txt vdiff
echo "overshoot_pct = $&overshoot"
echo "step_v = $&step"
.endc
.end
