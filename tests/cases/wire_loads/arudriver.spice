* arudriver, extracted by Magic
.subckt arudriver in out vdd vss
X0 xcore_node in vss vss sg13_hv_nmos w=1u l=1u
X1 out xcore_node vss vss sg13_hv_nmos w=1u l=1u
C0 xcore_node vss 3e-15
C1 in xcore_node 1e-15
C2 xcore_node vss 4e-15
C3 xcore_node vss 10e-15
C4 mid vss 2e-15
C5 mid vss 1e-15
C6 mid vss 6e-15
C7 out vss 0.5e-15
.ends
