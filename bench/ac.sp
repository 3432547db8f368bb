arudriver open-loop AC

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* UNITY FEEDBACK, BROKEN FOR AC BY SERIES SOURCES
* The loop is closed at DC, so the operating point is the settle bench's. The gain is
* the ratio of the differential output to the differential input that the sources leave.
* An inductor in their place would leave the inputs near 0 V whenever ngspice falls
* back to its transient operating point.
VIP fbm voutp dc 0 ac 0.5
VIM fbp voutm dc 0 ac -0.5
RSP fbp vinp 50
RSM fbm vinm 50

* LOAD
.param cload=5p
CLP voutp 0 {cload}
CLM voutm 0 {cload}

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver
.include bench/operating_point.inc

.option method=gear reltol=1e-4
.control
set num_threads=1
save voutp voutm vinp vinm
ac dec 40 1 1g
let loop = (v(voutp) - v(voutm)) / (v(vinp) - v(vinm))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
wrdata loop_gain.txt mag phase
meas ac gain_db find mag at=10
meas ac ugb find frequency when mag=0 fall=1
meas ac phase_ugb find phase when mag=0 fall=1
let pm = 180 + phase_ugb

* GAIN MARGIN
* Read at the first -180 degree crossing above the unity-gain frequency, where the
* pole pair of the cascode sources shows.
meas ac f180 find frequency when phase=-180 cross=1
meas ac mag180 find mag at=f180
let gm = -mag180
let ugb_mhz_value = ugb / 1e6
echo "ugb_mhz = $&ugb_mhz_value"
echo "pm_deg = $&pm"
echo "gm_db = $&gm"
.endc
.end
