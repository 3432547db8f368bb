arudriver supply rejection in the gain -1 network

.include spice/arudriver.spice

* SUPPLY WITH RIPPLE AND REFERENCE
VDD vdd 0 dc {vdd} ac 1
VREF vref 0 1.5

* SOURCE AT REST
VSP srcp 0 1.5
VSM srcm 0 1.5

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
* In lp = 1 the pin therefore carries the ripple too, as a pin tied to the supply would.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver
.include bench/operating_point.inc

* PSRR is the supply ripple over the differential output ripple that it causes, the plain
* ratio at the output that the converter samples. The closed-loop gain is 1 in magnitude
* at 10 kHz, so there it is also the figure referred to the network's input. Without
* mismatch the schematic's two sides match, so only mismatch samples (make rejection)
* give a meaningful figure.
.option method=gear reltol=1e-4
.control
set num_threads=1
save vdd voutp voutm
ac dec 20 100 10meg
let psrr = db(v(vdd) / (v(voutp) - v(voutm)))
wrdata psrr.txt psrr
meas ac psrr_10k find psrr at=10k
echo "psrr_10k_db = $&psrr_10k"
.endc
.end
