arudriver_pga mode change at gain 1, lp toggled each way from its core-level pin, 1 V differential output

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLIES FROM REST AND REFERENCE
VDD vdd 0 pwl(0 0 2u {vdd})
VDDD vddd 0 {vddd}
VREF vref 0 1.5

* SOURCE, -1 V DIFFERENTIAL ABOUT 1.5 V, 50 OHM PER SIDE
BSP srcp 0 v = v(vdd) / {vdd} * 1.0
BSM srcm 0 v = v(vdd) / {vdd} * 2.0
RSP srcp ainp 50
RSM srcm ainm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN HELD LOW AND GAIN 1
VPD pdsrc 0 0
RPD pdsrc pd 1k
VG0 g0src 0 0
RG0 g0src g0 1k
VG1 g1src 0 0
RG1 g1src g1 1k

* LOW-POWER MODE, RISING AT 12 US AND FALLING AT 27 US WITH 5 NS EDGES, THROUGH 1 KOHM
* The first edge comes 10 us after the supply ramp.
VLP lpsrc 0 pwl(0 0 12u 0 12.005u {vddd} 27u {vddd} 27.005u 0)
RLP lpsrc lp 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga

* rshunt puts 1 TOhm from every node to ground, as in the macro's other decks.
.option rshunt=1e12
.control
set num_threads=1
save voutp voutm i(vdd)
tran 5n 42u 0 5n uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata pga_mode.txt ocm vd idd
.endc
.end
