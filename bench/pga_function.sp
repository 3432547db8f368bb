arudriver_pga gain at 10 kHz

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLY FROM REST AND REFERENCE
VDD vdd 0 pwl(0 0 2u {vdd})
VDDD vddd 0 {vddd}
VREF vref 0 1.5

* GAIN BITS
.param gain = 1
.param g0level = {(gain == 2 || gain == 8) ? 1 : 0}
.param g1level = {(gain >= 4) ? 1 : 0}
EG0 g0src 0 vddd 0 {g0level}
RG0 g0src g0 1k
EG1 g1src 0 vddd 0 {g1level}
RG1 g1src g1 1k

* SOURCE, 2 VPP DIFFERENTIAL AT THE OUTPUT ABOUT 1.5 V, 50 OHM PER SIDE
* Both sides follow the supply ramp, so that no pin leaves 0 V to VDD at start-up.
BSP srcp 0 v = v(vdd) / {vdd} * (1.5 + 0.5 / {gain} * sin(2 * pi * 10k * time))
BSM srcm 0 v = v(vdd) / {vdd} * (1.5 - 0.5 / {gain} * sin(2 * pi * 10k * time))
RSP srcp ainp 50
RSM srcm ainm 50

* PAD DIODES
* The kit's diode library, which the corner's header loads, holds them.
XDPP vdd ainp 0 diodevdd_2kv
XDPN vdd ainp 0 diodevss_2kv
XDMP vdd ainm 0 diodevdd_2kv
XDMN vdd ainm 0 diodevss_2kv

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
.param lp = 0
ELP lpsrc 0 vddd 0 {lp}
RLP lpsrc lp 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga

* The post reads the last two periods, and the first 50 us cover start-up and settling.
.control
set num_threads=1
save ainp ainm voutp voutm
tran 50n 250u 0 50n uic
wrdata pga_function.txt v(ainp)-v(ainm) v(voutp)-v(voutm) (v(voutp)+v(voutm))/2
.endc
.end
