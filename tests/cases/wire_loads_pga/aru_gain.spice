* aru_gain, extracted by Magic
.subckt aru_gain ainp ainm voutp voutm vinp vinm vdd vss
X0 vinp ainp vss vss rppd w=1u l=1u
C0 ainp vss 7e-15
C1 ainm vss 7e-15
C2 voutp vss 1e-15
C3 voutm vss 1e-15
C4 vinp vss 0.5e-15
C5 vinm vss 0.5e-15
.ends
