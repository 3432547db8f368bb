* aru_a, extracted by Magic
.subckt aru_a vdd vss a y c
X0 y a vss vss sg13_hv_nmos w=1u l=1u
C0 y vss 3f
C1 a y 1e-15
C2 c vss 2e-15
.ends
