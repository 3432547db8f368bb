arudriver unity-feedback settling

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* UNITY FEEDBACK THROUGH FLOATING STEP SOURCES
* vinp = voutm + VSTP and vinm = voutp + VSTM, so the loop drives voutp - voutm to VSTP - VSTM.
* The run starts from its operating point, and the edges come at 2 and 7 us, at lp = 1 at 2 and
* 12 us, with a record that ends 5 and 10 us after the second; the post takes the same times
* (--edges, --window, --lp-edges, --lp-window).
.param edge1 = 2u
.param edge2 = {7u + lp * 5u}
VSTP vstp voutm pwl(0 -0.25 {edge1} -0.25 {edge1 + 5n} 0.25 {edge2} 0.25 {edge2 + 5n} -0.25)
VSTM vstm voutp pwl(0 0.25 {edge1} 0.25 {edge1 + 5n} -0.25 {edge2} -0.25 {edge2 + 5n} 0.25)
RSP vstp vinp 50
RSM vstm vinm 50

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

.tran 2n {12u + lp * 10u} 0 2n

.control
set num_threads=1
save voutp voutm
run
wrdata settle.txt v(voutp)-v(voutm)
.endc
.end
