* aru_fold
.subckt aru_fold vdd vss vinp vinm gp_p gn_p gp_m gn_m cp_p cn_p cp_m cn_m cmc vbp vcp vbn vcn
XMT tail vbp vdd vdd sg13_hv_pmos w=80u l=2u ng=8
XMIP cn_p vinp tail tail sg13_hv_pmos w=48u l=1u ng=4
XMIM cn_m vinm tail tail sg13_hv_pmos w=48u l=1u ng=4
XMTP cp_p vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XMTM cp_m vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XMCP gp_p vcp cp_p vdd sg13_hv_pmos w=20u l=0.5u ng=2
XMCM gp_m vcp cp_m vdd sg13_hv_pmos w=20u l=0.5u ng=2
XMNCP gn_p vcn cn_p vss sg13_hv_nmos w=10u l=0.5u ng=2
XMNCM gn_m vcn cn_m vss sg13_hv_nmos w=10u l=0.5u ng=2
XMSP cn_p vbn vss vss sg13_hv_nmos w=24u l=4u ng=2
XMSM cn_m vbn vss vss sg13_hv_nmos w=24u l=4u ng=2
XMIJP cn_p cmc vss vss sg13_hv_nmos w=24u l=4u ng=2
XMIJM cn_m cmc vss vss sg13_hv_nmos w=24u l=4u ng=2
Cw1 cn_p vss 10f
Cw2 cn_m vss 10f
Cw3 cp_p vss 10f
Cw4 cp_m vss 10f
Cw5 tail vss 10f
Cw6 cmc vss 20f
.ends aru_fold
