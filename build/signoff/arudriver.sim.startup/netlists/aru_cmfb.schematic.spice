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
