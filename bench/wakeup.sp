arudriver wake-up from power-down with a 1 V differential input in the gain -1 network

.include spice/arudriver.spice

.param hold_high = 0
.param release = 10u

* SUPPLY AND REFERENCE
* The run starts from rest with uic, and VDD ramps up in 2 us with pd high.
VDD vdd 0 pwl(0 0 2u {vdd})
VREF vref 0 1.5

* SOURCE, 1 V DIFFERENTIAL ABOUT 1.5 V
VSP srcp 0 2.0
VSM srcm 0 1.0

* GAIN -1 NETWORK
RSP srcp inp 50
RSM srcm inm 50
RIP inp vinm 49.95k
RIM inm vinp 49.95k
RFP voutp vinm 50k
RFM voutm vinp 50k

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN, FALLING AT release WITH A 5 NS EDGE
VPD pdsrc 0 pwl(0 0 2u {vdd} {release} {vdd} {release + 5n} 0)
RPD pdsrc pd 1k

* OUTPUTS HELD UNTIL release
* At 0 V, or at VDD from a source of their own, so that the held current is not counted
* in the amplifier's supply.
VHOLD hold 0 pwl(0 0 2u {hold_high * vdd})
VCTL ctl 0 pwl(0 1 {release} 1 {release + 10n} 0)
SOP voutp hold ctl 0 hold
SOM voutm hold ctl 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver

* The record runs 15 us past release, and 25 us at lp = 1.
.tran 5n {25u + lp * 10u} 0 5n uic

.control
set num_threads=1
save voutp voutm vdd i(vdd)

* OUTPUTS HELD AT 0 V
run
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata wakeup_low.txt ocm vd idd v(vdd)

* OUTPUTS HELD AT VDD
alterparam hold_high = 1
reset
run
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata wakeup_high.txt ocm vd idd v(vdd)
.endc
.end
