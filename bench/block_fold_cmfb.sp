arudriver fold and CMFB with the output stages replaced by sources

.include spice/aru_bias.spice
.include spice/aru_fold.spice
.include spice/aru_cmfb.spice

.param ocm = 1.5
.param vd = 0

* SUPPLY, REFERENCE AND INPUTS
VDD vdd 0 {vdd}
VREF vref 0 1.5
VINP vinp 0 {1.5 + vd / 2}
VINM vinm 0 {1.5 - vd / 2}

* CLASS-AB GATES
* Each source holds a class-AB gate node at its operating point and takes the fold's current there.
VGPP gp_p 0 {vdd - 0.74}
VGPM gp_m 0 {vdd - 0.74}
VGNP gn_p 0 0.77
VGNM gn_m 0 0.77

* OUTPUTS, COMMON MODE ONLY
VOP voutp 0 {ocm}
VOM voutm 0 {ocm}

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XBIAS vdd 0 vbp vcp vbn vcn pd lp aru_bias
XFOLD vdd 0 vinp vinm gp_p gn_p gp_m gn_m cp_p cn_p cp_m cn_m cmc vbp vcp vbn vcn aru_fold
XCMFB vdd 0 voutp voutm vref cmc vbp vbn vcn pd aru_cmfb

.control
set num_threads=1
op
let top_value = i(vgpp) * 1e6
let bottom_value = -i(vgnp) * 1e6
let cmc_value = v(cmc)
let cn_value = v(cn_p)
echo "fold_top_ua = $&top_value"
echo "fold_bottom_ua = $&bottom_value"
echo "cmc_v = $&cmc_value"
echo "cn_v = $&cn_value"

* CM TRANSCONDUCTANCE
* A higher output CM must draw less current out of gn, so that gn rises and the output NMOS pulls the CM back down.
alterparam ocm = 1.55
reset
op
let up = i(vgnp)
alterparam ocm = 1.45
reset
op
let down = i(vgnp)
let gm_value = (op2.up - down) / 0.1 * 1e6
echo "cm_gm_us = $&gm_value"

* FOLD TRANSCONDUCTANCE
* A higher vinp starves cn_p, so the fold draws more current out of gn_p and less out of gn_m.
alterparam ocm = 1.5
alterparam vd = 0.01
reset
op
let up = i(vgnm) - i(vgnp)
alterparam vd = -0.01
reset
op
let down = i(vgnm) - i(vgnp)
let fold_value = (op4.up - down) / 0.02 * 1e6
echo "fold_gm_us = $&fold_value"
.endc
.end
