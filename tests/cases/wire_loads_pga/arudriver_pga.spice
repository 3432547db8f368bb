* arudriver_pga, extracted by Magic
.subckt arudriver_pga ainp ainm voutp voutm vdd vss
X0 voutp xcore_vinp vss vss sg13_hv_nmos w=1u l=1u
X1 xcore_vinp ainp vss vss rppd w=1u l=1u
C0 ainp vss 7e-15
C1 ainm vss 7e-15
C2 voutp vss 10e-15
C3 voutm vss 10e-15
C4 xcore_vinp vss 5.5e-15
C5 xcore_vinm vss 5.7e-15
C6 xcore_vinp voutm 0.2e-15
.ends
