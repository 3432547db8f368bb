.subckt arudriver vinp vinm voutp voutm vref vdd vss pd lp
XCORE vinp vinm voutp voutm vref vdd vss cmc cmc pd lp arudriver_cmsplit
.ends

* The CM control net is brought out in two halves, driven and driving, so that the
* cmloop bench can put its loop-gain probe between them. arudriver joins them.
.subckt arudriver_cmsplit vinp vinm voutp voutm vref vdd vss cmc_out cmc_in pd lp

XBIAS vdd vss vbp vcp vbn vcn pd lp aru_bias
XFOLD vdd vss vinp vinm gp_p gn_p gp_m gn_m cp_p cn_p cp_m cn_m cmc_in vbp vcp vbn vcn aru_fold
XOUTP vdd vss gp_p gn_p cp_p cn_p voutp vbp vbn pd aru_classab
XOUTM vdd vss gp_m gn_m cp_m cn_m voutm vbp vbn pd aru_classab
XCMFB vdd vss voutp voutm vref cmc_out vbp vbn vcn pd aru_cmfb

* TOP-LEVEL WIRE LOADS
* Written by layout/wire_loads.py from the flat extraction of arudriver, less those of the cells placed in it.
Cw_cmc_in cmc_in vss 2.6f
Cw_cmc_out cmc_out vss 2.6f
Cw_cn_m cn_m vss 11.2f
Cw_cn_p cn_p vss 11.4f
Cw_cp_m cp_m vss 5.8f
Cw_cp_p cp_p vss 5.9f
Cw_gn_m gn_m vss 4.7f
Cw_gn_p gn_p vss 4.9f
Cw_gp_m gp_m vss 2.9f
Cw_gp_p gp_p vss 2.8f
Cw_lp lp vss 11.5f
Cw_pd pd vss 36.4f
Cw_vbn vbn vss 33.7f
Cw_vbp vbp vss 40.1f
Cw_vcn vcn vss 19.8f
Cw_vcp vcp vss 10.3f
Cw_vinm vinm vss 3.3f
Cw_vinp vinp vss 3.4f
Cw_voutm voutm vss 13.2f
Cw_voutp voutp vss 13.3f
Cw_vref vref vss 7.4f
.ends
