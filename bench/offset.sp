arudriver input offset in unity feedback

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* OUTPUTS TIED BACK TO THE INPUTS
RSP voutm vinp 50
RSM voutp vinm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

XDUT vinp vinm voutp voutm vref vdd 0 arudriver
.include bench/operating_point.inc

.control
set num_threads=1
save voutp voutm
tran 10n 20u 0 10n
let diff = v(voutp) - v(voutm)
let ocm = (v(voutp) + v(voutm)) / 2
meas tran vdiff avg diff from=15u to=20u
meas tran vocm avg ocm from=15u to=20u
let vos_value = vdiff * 1e3
let ocm_value = vocm * 1e3
echo "vos_mv = $&vos_value"
echo "ocm_mv = $&ocm_value"
.endc
.end
