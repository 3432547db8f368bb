.subckt pair a b vss
XMH a b vss vss sg13_hv_nmos w=1u l=0.6u
XML a b vss vss sg13_lv_nmos w=2u l=0.13u ng=2
.ends
