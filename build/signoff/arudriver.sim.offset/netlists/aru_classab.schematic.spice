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
