* The cells of bench ac
* aru_bias
.subckt aru_bias vdd vss vbp vcp vbn vcn
XMP1 pg pg vdd vdd sg13_hv_pmos w=19.2u l=1u ng=2
XMP2 vbn pg rs rs sg13_hv_pmos w=76.8u l=1u ng=8
XR1 vdd rs vss rppd w=0.5u l=78u
XMN1 pg vbn vss vss sg13_hv_nmos w=16u l=4u ng=2
XMN2 vbn vbn vss vss sg13_hv_nmos w=16u l=4u ng=2
XMS3 su vss vdd vdd sg13_hv_pmos w=0.5u l=80u
XMS2 su vbn vss vss sg13_hv_nmos w=16u l=1u
XMS1 pg su vss vss sg13_hv_nmos w=1u l=1u
XMN5 vbp vbn vss vss sg13_hv_nmos w=16u l=4u ng=2
XMP5 vbp vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2
XMN3 vcp vbn vss vss sg13_hv_nmos w=8u l=4u
XMP3 vcp vcp vdd vdd sg13_hv_pmos w=2.5u l=4u
XMP4 vcn vbp vdd vdd sg13_hv_pmos w=8u l=2u
XMN4 vcn vcn vss vss sg13_hv_nmos w=0.6u l=4u
Cw1 pg vss 20f
Cw2 vbn vss 30f
Cw3 vbp vss 30f
.ends aru_bias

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

* aru_classab
.subckt aru_classab vdd vss gp gn cp cn out vbp vbn
XMPO out gp vdd vdd sg13_hv_pmos w=36u l=0.5u ng=4
XMNO out gn vss vss sg13_hv_nmos w=11u l=0.6u ng=2
XMFP gn vfp gp gp sg13_hv_pmos w=3.6u l=0.5u
XMFN gp vfn gn vss sg13_hv_nmos w=1.1u l=0.6u
XMPD1 pa pa vdd vdd sg13_hv_pmos w=3.6u l=0.5u
XMPD2 vfp vfp pa pa sg13_hv_pmos w=3.6u l=0.5u
XMPS vfp vbn vss vss sg13_hv_nmos w=20u l=4u ng=2
XMND1 na na vss vss sg13_hv_nmos w=1.1u l=0.6u
XMND2 vfn vfn na vss sg13_hv_nmos w=1.1u l=0.6u
XMNS vfn vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XCCP out cp cap_cmim w=29u l=29u
XCCN out cn cap_cmim w=29u l=29u
Cw1 gp vss 10f
Cw2 gn vss 10f
Cw3 out vss 30f
.ends aru_classab

* aru_cmfb
.subckt aru_cmfb vdd vss voutp voutm vref cmc vbp vbn vcn
XRSP voutp sense vss rhigh w=1u l=141u
XRSM voutm sense vss rhigh w=1u l=141u
XCBP voutp sense cap_cmim w=14u l=14u
XCBM voutm sense cap_cmim w=14u l=14u
XMET etail vbp vdd vdd sg13_hv_pmos w=112u l=2u ng=8
XRDS etail es vss rppd w=1u l=27u
XRDR etail er vss rppd w=1u l=27u
XMES cmc sense es es sg13_hv_pmos w=24u l=0.5u ng=2
XMER dr vref er er sg13_hv_pmos w=24u l=0.5u ng=2
XMCDC cmc vcn cd vss sg13_hv_nmos w=14u l=0.5u ng=2
XMCD cd cmc vss vss sg13_hv_nmos w=24u l=4u ng=2
XMCRC dr vcn crd vss sg13_hv_nmos w=14u l=0.5u ng=2
XMCR crd dr vss vss sg13_hv_nmos w=24u l=4u ng=2
Cw1 sense vss 15f
Cw2 cmc vss 30f
.ends aru_cmfb
