* aru_b, extracted by Magic
.subckt aru_b vdd vss a y c
X0 y a vss vss sg13_hv_nmos w=1u l=1u
C0 a vss 4e-15
C1 c vss
+ 1e-15
.ends
