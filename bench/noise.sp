arudriver input-referred noise, open loop

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* UNITY FEEDBACK, BROKEN FOR AC BY A SERIES SOURCE
* VIP sits in series with the input, so output noise over the gain from VIP is the
* noise referred to the input, as in open loop.
VIP fbm voutp dc 0 ac 1
VIM fbp voutm dc 0 ac 0
RSP fbp vinp 50
RSM fbm vinm 50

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

.control
set num_threads=1
noise v(voutp,voutm) vip lin 1 100k 100k
setplot noise1
let nv_value = inoise_spectrum * 1e9
echo "input_nv = $&nv_value"
.endc
.end
