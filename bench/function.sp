arudriver gain -1 at 10 kHz

.include spice/arudriver.spice

* SUPPLY FROM REST AND REFERENCE
VDD vdd 0 pwl(0 0 5u {vdd})
VREF vref 0 1.5

* SOURCE, 2 VPP DIFFERENTIAL ABOUT 1.5 V
VSP srcp 0 sin(1.5 0.5 10k)
VSM srcm 0 sin(1.5 -0.5 10k)

* GAIN -1 NETWORK
* 50 Ohm source plus 49.95 kOhm input resistor equals the 50 kOhm feedback resistor.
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

.control
set num_threads=1
save srcp srcm voutp voutm
tran 50n 600u 0 50n uic
wrdata function.txt v(srcp)-v(srcm) v(voutp)-v(voutm) (v(voutp)+v(voutm))/2
.endc
.end
