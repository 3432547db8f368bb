arudriver loop gain at the swing ends

.include spice/arudriver.spice

.param side = 0
.param reach = {(vdd - 0.7) / 2}

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 {vdd / 2}

* UNITY FEEDBACK WITH AN OFFSET, BROKEN FOR AC BY THE SAME SOURCES
* voutp - voutm settles at twice side * reach, which puts one output at 0.35 V and the other at VDD - 0.35 V.
VIP fbm voutp dc {-side * reach} ac 0.5
VIM fbp voutm dc {side * reach} ac -0.5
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
save voutp voutm vinp vinm
ac dec 5 1 100
let loop = (v(voutp) - v(voutm)) / (v(vinp) - v(vinm))
meas ac gain_mid find vdb(loop) at=10
set mid = "$&gain_mid"

alterparam side = 1
reset
op
echo "voutp_high_v = $&v(voutp)"
echo "voutm_low_v = $&v(voutm)"
ac dec 5 1 100
let loop = (v(voutp) - v(voutm)) / (v(vinp) - v(vinm))
meas ac gain_high find vdb(loop) at=10
set high = "$&gain_high"

alterparam side = -1
reset
op
echo "voutp_low_v = $&v(voutp)"
echo "voutm_high_v = $&v(voutm)"
ac dec 5 1 100
let loop = (v(voutp) - v(voutm)) / (v(vinp) - v(vinm))
meas ac gain_low find vdb(loop) at=10
set low = "$&gain_low"

let drop = $mid - $high
if $mid - $low > drop
  let drop = $mid - $low
end
echo "gain_drop_db = $&drop"
.endc
.end
