arudriver mode change: lp toggled each way with a 1 V differential output held in the gain -1 network

.include spice/arudriver.spice

* SUPPLY FROM REST AND REFERENCE
VDD vdd 0 pwl(0 0 5u {vdd})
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

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE, RISING AT 25 US AND FALLING AT 40 US WITH 5 NS EDGES, THROUGH 1 KOHM
* The first edge comes after a start-up of up to 20 us from the supply ramp.
VLP lpsrc 0 pwl(0 0 25u 0 25.005u {vdd} 40u {vdd} 40.005u 0)
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver

.control
set num_threads=1
save voutp voutm vdd i(vdd)
tran 5n 55u 0 5n uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata mode.txt ocm vd idd
.endc
.end
