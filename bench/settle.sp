arudriver unity-feedback settling

.include spice/arudriver.spice

* SUPPLY FROM REST AND REFERENCE
VDD vdd 0 pwl(0 0 2u {vdd})
VREF vref 0 1.5

* UNITY FEEDBACK THROUGH FLOATING STEP SOURCES
* vinp = voutm + VSTP and vinm = voutp + VSTM, so the loop drives voutp - voutm to VSTP - VSTM.
* The first edge comes 3 us after the supply ramp, at lp = 1 10 us after it; with the edges 3 us
* later, and at lp = 1 8 us later, every corner's settling time came out the same within 0.005 %.
* The record ends 5 us after the second edge, at lp = 1 10 us; the post takes the same times
* (--edges, --window, --lp-edges, --lp-window).
.param edge1 = {5u + lp * 7u}
.param edge2 = {10u + lp * 12u}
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

.tran 2n {15u + lp * 17u} 0 2n uic

.control
set num_threads=1
save voutp voutm
run
wrdata settle.txt v(voutp)-v(voutm)
.endc
.end
