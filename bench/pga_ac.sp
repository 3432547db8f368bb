arudriver_pga loop gain at one gain

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLY, REFERENCE AND SOURCE AT 1.5 V
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 1.5
VSRC src 0 1.5
RSP src ainp 50
RSM src ainm 50

* LOOP BROKEN BETWEEN THE AMPLIFIER OUTPUTS AND THE STRING ENDS
* The sources keep the loop closed at DC. The string ending at endp is the one that joins voutp.
VBP endp voutp dc 0 ac 0.5
VBM endm voutm dc 0 ac -0.5

* LOAD
.param cload=5p
CLP voutp 0 {cload}
CLM voutm 0 {cload}

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
.param lp = 0
ELP lpsrc 0 vddd 0 {lp}
RLP lpsrc lp 1k

* GAIN BITS
.param gain = 1
.param g0level = {(gain == 2 || gain == 8) ? 1 : 0}
.param g1level = {(gain >= 4) ? 1 : 0}
EG0 g0src 0 vddd 0 {g0level}
RG0 g0src g0 1k
EG1 g1src 0 vddd 0 {g1level}
RG1 g1src g1 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd endp endm arudriver_pga_split

* rshunt puts 1 TOhm from every node to ground. Without it gmin stepping met a singular matrix at the
* strings' rppd nodes and fell back to a transient operating point for minutes. The phase margin and the
* acquisition times at ss_cold came out the same within 0.01 % with it.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save voutp voutm endp endm
ac dec 40 1 1g
let loop = -(v(voutp) - v(voutm)) / (v(endp) - v(endm))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
wrdata loop_gain.txt mag phase
meas ac gain_db find mag at=10
meas ac ugb find frequency when mag=0 fall=1
meas ac phase_ugb find phase when mag=0 fall=1
let pm = 180 + phase_ugb

* GAIN MARGIN
* The least attenuation wherever the phase lies beyond -180 degrees, or at 1 GHz where it never
* gets there: with the phase-lead capacitors the phase of the higher gains stays above -180 degrees to
* the top of the sweep, and a crossing measure would find nothing.
let beyond = phase le -180
let top = mag[length(mag) - 1]
let candidates = beyond * mag + (1 - beyond) * top
let gm = -vecmax(candidates)
let ugb_mhz_value = ugb / 1e6
echo "ugb_mhz = $&ugb_mhz_value"
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
.endc
.end
