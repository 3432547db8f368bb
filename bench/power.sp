arudriver supply power at rest

.include spice/arudriver.spice

* SUPPLY FROM REST AND REFERENCE
VDD vdd 0 pwl(0 0 5u {vdd})
VREF vref 0 1.5

* GAIN -1 NETWORK AT REST
VSP srcp 0 1.5
VSM srcm 0 1.5
RSP srcp inp 50
RSM srcm inm 50
RIP inp vinm 49.95k
RIM inm vinp 49.95k
RFP voutp vinm 50k
RFM voutm vinp 50k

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

* The supply current is taken from a transient started from rest, because a failed
* operating point would pass silently into a transient one.
.control
set num_threads=1
save vdd i(vdd)
tran 10n 25u 0 10n uic
let supply = -v(vdd) * i(vdd)
let idd = -i(vdd)
meas tran pavg avg supply from=20u to=25u
meas tran iavg avg idd from=20u to=25u
let mw_value = pavg * 1e3
let ua_value = iavg * 1e6
echo "mw = $&mw_value"
echo "supply_ua = $&ua_value"
set normal_ua = $&ua_value

* THE SAME AT LP HIGH
* lp_ratio is the supply current at lp = 1 over that of the run above, so at lp = 0 it shows
* at each corner that lp engages.
alterparam lp = 1
reset
tran 10n 40u 0 10n uic
let idd = -i(vdd)
meas tran ilp avg idd from=35u to=40u
let ratio_value = ilp * 1e6 / $normal_ua
echo "lp_ratio = $&ratio_value"
.endc
.end
