.subckt arudriver vinp vinm voutp voutm vref vdd vss pd
XCORE vinp vinm voutp voutm vref vdd vss cmc cmc pd arudriver_cmsplit
.ends

* The CM control net is brought out in two halves, driven and driving, so that the
* cmloop bench can put its loop-gain probe between them. arudriver joins them.
.subckt arudriver_cmsplit vinp vinm voutp voutm vref vdd vss cmc_out cmc_in pd

XBIAS vdd vss vbp vcp vbn vcn pd aru_bias
XFOLD vdd vss vinp vinm gp_p gn_p gp_m gn_m cp_p cn_p cp_m cn_m cmc_in vbp vcp vbn vcn aru_fold
XOUTP vdd vss gp_p gn_p cp_p cn_p voutp vbp vbn pd aru_classab
XOUTM vdd vss gp_m gn_m cp_m cn_m voutm vbp vbn pd aru_classab
XCMFB vdd vss voutp voutm vref cmc_out vbp vbn vcn pd aru_cmfb

* WIRE LOAD ESTIMATE
Cw1 cmc_out vss 20f
Cw2 cmc_in vss 20f
Cw3 voutp vss 20f
Cw4 voutm vss 20f
.ends
