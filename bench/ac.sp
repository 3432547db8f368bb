arudriver open-loop AC

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* DC FEEDBACK, OPEN ABOVE A MILLIHERTZ
* Each output returns to the opposite input through 1 GH, and the AC drive comes in through 1 F.
LFP voutp fbm 1e9
LFM voutm fbp 1e9
RSP fbp vinp 50
RSM fbm vinm 50
CIP fbp drvp 1
CIM fbm drvm 1
VDP drvp 0 dc 0 ac 0.5
VDM drvm 0 dc 0 ac -0.5

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

XDUT vinp vinm voutp voutm vref vdd 0 arudriver

.option method=gear reltol=1e-4
.control
set num_threads=1
save voutp voutm vinp vinm
ac dec 40 1 1g
let loop = (v(voutp) - v(voutm)) / (v(vinp) - v(vinm))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find mag at=10
meas ac ugb find frequency when mag=0 fall=1
meas ac phase_ugb find phase when mag=0 fall=1
let pm = 180 + phase_ugb
let ugb_mhz_value = ugb / 1e6
echo "ugb_mhz = $&ugb_mhz_value"
echo "pm_deg = $&pm"
.endc
.end
