arudriver_pga wake-up from power-down at gain 1, pd released from its core-level pin, 1 V differential output

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

.param release = 10u

* SUPPLIES AND REFERENCE
* The run starts from rest with uic. vddd stands from the start and VDD ramps up in 2 us with pd high.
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

* POWER-DOWN AT THE CORE LEVEL, FALLING AT release WITH A 5 NS EDGE
VPD pdsrc 0 pwl(0 {vddd} {release} {vddd} {release + 5n} 0)
RPD pdsrc pd 1k

* OUTPUTS HELD AT 0 V UNTIL release
* The amplifier's own wakeup row takes both held cases; the control path adds the same delay to each.
VCTL ctl 0 pwl(0 1 {release} 1 {release + 10n} 0)
SOP voutp 0 ctl 0 hold
SOM voutm 0 ctl 0 hold
.model hold sw vt=0.5 vh=0.1 ron=1 roff=1e12

* LOW-POWER MODE AND GAIN 1
.param lp = 0
ELP lpsrc 0 vddd 0 {lp}
RLP lpsrc lp 1k
VG0 g0src 0 0
RG0 g0src g0 1k
VG1 g1src 0 0
RG1 g1src g1 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga

* rshunt puts 1 TOhm from every node to ground, as in the macro's other decks.
.option rshunt=1e12

* The record runs 15 us past release, and 25 us at lp = 1.
.tran 5n {25u + lp * 10u} 0 5n uic

.control
set num_threads=1
save voutp voutm vdd i(vdd)
run
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata pga_wakeup.txt ocm vd idd v(vdd)
.endc
.end
