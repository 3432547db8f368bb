arudriver_pga power-up in both supply orders, gain 8 commanded from the core-level pins

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLIES
* vdd_first = 1: VDD ramps in 10 us, vddd stays at 0 V for 100 us and then ramps in 10 us.
* vdd_first = 0: vddd ramps in 10 us, then VDD. The later ramp ends at 120 us or at 20 us.
.param vdd_first = 1
.param vdd_start = {vdd_first > 0.5 ? 0 : 10u}
.param vddd_start = {vdd_first > 0.5 ? 110u : 0}
VDD vdd 0 pwl(0 0 {vdd_start} 0 {vdd_start + 10u} {vdd})
VDDD vddd 0 pwl(0 0 {vddd_start} 0 {vddd_start + 10u} {vddd})
VREF vref 0 1.5

* SOURCE, 50 MV DIFFERENTIAL ABOUT 1.5 V, 50 OHM PER SIDE
* 0.4 V at the outputs at gain 8, against 0.05 V had the macro stayed at gain 1. Both sides follow
* VDD, so that no pin rises above an unpowered VDD.
BSP srcp 0 v = v(vdd) / {vdd} * 1.525
BSM srcm 0 v = v(vdd) / {vdd} * 1.475
RSP srcp ainp 50
RSM srcm ainm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* CONTROL PINS FROM THE CORE SUPPLY, THROUGH 1 KOHM
* pd and lp low, g1 g0 = 11
VPD pdsrc 0 0
RPD pdsrc pd 1k
VLP lpsrc 0 0
RLP lpsrc lp 1k
EG0 g0src 0 vddd 0 1
RG0 g0src g0 1k
EG1 g1src 0 vddd 0 1
RG1 g1src g1 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga

* rshunt puts 1 TOhm from every node to ground, as in the macro's other decks.
.option rshunt=1e12
.control
set num_threads=1
save voutp voutm i(vdd)

* VDD FIRST, 20 US AFTER VDDD'S RAMP
tran 50n 140u 0 50n uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata power_up_vdd_first.txt ocm vd idd

* VDDD FIRST, 20 US AFTER VDD'S RAMP
alterparam vdd_first = 0
reset
tran 50n 40u 0 50n uic
let ocm = (v(voutp) + v(voutm)) / 2
let vd = v(voutp) - v(voutm)
let idd = -i(vdd)
wrdata power_up_vddd_first.txt ocm vd idd
.endc
.end
