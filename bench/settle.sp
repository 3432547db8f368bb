arudriver unity-feedback settling

.include spice/arudriver.spice

* SUPPLY FROM REST AND REFERENCE
VDD vdd 0 pwl(0 0 5u {vdd})
VREF vref 0 1.5

* UNITY FEEDBACK THROUGH FLOATING STEP SOURCES
* vinp = voutm + VSTP and vinm = voutp + VSTM, so the loop drives voutp - voutm to VSTP - VSTM.
VSTP vstp voutm pwl(0 -0.25 12u -0.25 12.005u 0.25 17u 0.25 17.005u -0.25)
VSTM vstm voutp pwl(0 0.25 12u 0.25 12.005u -0.25 17u -0.25 17.005u 0.25)
RSP vstp vinp 50
RSM vstm vinm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd arudriver

.control
set num_threads=1
save voutp voutm
tran 2n 22u 0 2n uic
wrdata settle.txt v(voutp)-v(voutm)
.endc
.end
