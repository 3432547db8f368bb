* arudriver, extracted by Magic
.subckt arudriver vinp vinm voutp voutm vdd vss
X0 voutp vinp vss vss sg13_hv_nmos w=1u l=1u
C0 vinp vss 2e-15
C1 vinm vss 2e-15
C2 voutp vss 5e-15
C3 voutm vss 5e-15
.ends
