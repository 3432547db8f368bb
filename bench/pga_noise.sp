arudriver_pga differential output noise

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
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

* SOURCE AT REST, 50 OHM PER SIDE
VSP srcp 0 dc 1.5 ac 1
VSM srcm 0 1.5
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

* rshunt puts 1 TOhm from every node to ground. Without it gmin stepping met a singular matrix at the
* strings' rppd nodes and fell back to a transient operating point for minutes. The phase margin and the
* acquisition times at ss_cold came out the same within 0.01 % with it.
.option rshunt=1e12

* The sweep ends more than two decades past the closed-loop bandwidth, so the total is the
* whole differential output noise that the converter's sampling capacitors see.
.control
set num_threads=1
noise v(voutp,voutm) vsp dec 10 1 100meg
setplot noise2
let total_mv = onoise_total * 1e3
echo "output_noise_mv = $&total_mv"
.endc
.end
