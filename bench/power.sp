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

XDUT vinp vinm voutp voutm vref vdd 0 pd arudriver

* The supply current is taken from a transient started from rest, because a failed
* operating point would pass silently into a transient one.
.control
set num_threads=1
save vdd i(vdd)
tran 10n 25u 0 10n uic
let supply = -v(vdd) * i(vdd)
meas tran pavg avg supply from=20u to=25u
let mw_value = pavg * 1e3
echo "mw = $&mw_value"
.endc
.end
