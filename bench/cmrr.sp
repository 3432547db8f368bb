arudriver common-mode rejection in the gain -1 network

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* COMMON-MODE SOURCE
* Both sources carry the same AC signal about 1.5 V.
VSP srcp 0 dc 1.5 ac 1
VSM srcm 0 dc 1.5 ac 1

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

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver
.include bench/operating_point.inc

* CMRR is the common-mode source over the differential output that it causes. The network's
* resistors match, so the conversion is the amplifier's own, and at 10 kHz, where the network's
* gain is 1 in magnitude, this equals the ratio of differential to common-mode gain. Without
* mismatch the schematic's two sides match, so only mismatch samples (make rejection) give a
* meaningful figure.
.option method=gear reltol=1e-4
.control
set num_threads=1
save srcp voutp voutm
ac dec 20 100 10meg
let cmrr = db(v(srcp) / (v(voutp) - v(voutm)))
wrdata cmrr.txt cmrr
meas ac cmrr_10k find cmrr at=10k
echo "cmrr_10k_db = $&cmrr_10k"
.endc
.end
