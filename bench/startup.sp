arudriver start-up from rest, from a slow ramp, from both outputs at VDD and from a stopped bias

.include spice/arudriver.spice

.param ramp = 10u
.param pull_outputs = 0
.param stop_bias = 0
.param release = 20u

* SUPPLY AND REFERENCE
VDD vdd 0 pwl(0 0 {ramp} {vdd})
VREF vref 0 1.5

* UNITY FEEDBACK, NO INPUT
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

* FORCED STATES, RELEASED AT release
* The states are held through the supply ramp and released 10 us after it, at steady VDD.
* Both outputs held at VDD, the latch that the CM loop must break.
* The beta multiplier held at zero current, with its NMOS gate low and its PMOS gate high.
VOUT hold_out 0 pwl(0 {pull_outputs} {release} {pull_outputs} {release + 10n} 0)
VBIAS hold_bias 0 pwl(0 {stop_bias} {release} {stop_bias} {release + 10n} 0)
SOP voutp vdd hold_out 0 hold
SOM voutm vdd hold_out 0 hold
SBN xdut.xcore.xbias.vbn 0 hold_bias 0 hold
SBP xdut.xcore.xbias.pg vdd hold_bias 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

.control
set num_threads=1
save voutp voutm vdd i(vdd)

* FROM REST, 10 US RAMP
* The fast cases take 10 ns steps: at 5 ns every start-up time came out within 0.3 % of these.
tran 10n 40u 0 10n uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata startup_ramp.txt ocm vd idd v(vdd)

* FROM REST, 10 MS RAMP
* The step is held to 1 us. With an earlier bias on the schematic, 1 us and 0.5 us lost the step near
* 0.86 V of the ramp at fs_cold, where the bias starts, and 0.25 us was used; today's cells ran at 1 us
* at every corner in both modes, extracted and at fs_cold and ss_cold on the schematic, with the same
* start-up times as at 0.25 us (signoff sim signoff/arudriver.toml startup --at lp=0,1).
alterparam ramp = 10m
reset
tran 1u 10.04m 0 1u uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata startup_slow.txt ocm vd idd v(vdd)

* BOTH OUTPUTS AT VDD
alterparam ramp = 10u
alterparam pull_outputs = 1
reset
tran 10n 50u 0 10n uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata startup_latch.txt ocm vd idd v(vdd)

* BIAS AT ZERO CURRENT
alterparam pull_outputs = 0
alterparam stop_bias = 1
reset
tran 10n 50u 0 10n uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata startup_bias.txt ocm vd idd v(vdd)
.endc
.end
