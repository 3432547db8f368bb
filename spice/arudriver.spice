.subckt arudriver vinp vinm voutp voutm vref vdd vss

XBIAS vdd vss vbp vcp vbn vcn aru_bias
XFOLD vdd vss vinp vinm gp_p gn_p gp_m gn_m cp_p cn_p cp_m cn_m cmc vbp vcp vbn vcn aru_fold
XOUTP vdd vss gp_p gn_p cp_p cn_p voutp vbp vbn aru_classab
XOUTM vdd vss gp_m gn_m cp_m cn_m voutm vbp vbn aru_classab
XCMFB vdd vss voutp voutm vref cmc vbp vbn vcn aru_cmfb

* WIRE LOAD ESTIMATE
Cw1 cmc vss 40f
Cw2 voutp vss 20f
Cw3 voutm vss 20f
.ends
