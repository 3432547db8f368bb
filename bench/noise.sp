arudriver input-referred noise, open loop

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* DC FEEDBACK, OPEN ABOVE A MILLIHERTZ
LFP voutp fbm 1e9
LFM voutm fbp 1e9
RSP fbp vinp 50
RSM fbm vinm 50
CIP fbp drvp 1
CIM fbm drvm 1
VDP drvp 0 dc 0 ac 1
VDM drvm 0 dc 0 ac 0

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

XDUT vinp vinm voutp voutm vref vdd 0 arudriver

* Noise is referred to VDP alone, so the gain is taken from VDP alone too.
.control
set num_threads=1
noise v(voutp,voutm) vdp lin 1 100k 100k
setplot noise1
let nv_value = inoise_spectrum * 1e9
echo "input_nv = $&nv_value"
.endc
.end
