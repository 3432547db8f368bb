arudriver output noise of the gain -1 network

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* SOURCE AT REST
VSP srcp 0 dc 1.5 ac 1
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
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver
.include bench/operating_point.inc

* The sweep reaches two decades past the closed-loop bandwidth, so the total is the
* whole differential output noise that a sampling capacitor sees, network resistors included.
.control
set num_threads=1
noise v(voutp,voutm) vsp dec 10 1 100meg
setplot noise2
let total_uv = onoise_total * 1e6
echo "output_noise_uv = $&total_uv"
.endc
.end
