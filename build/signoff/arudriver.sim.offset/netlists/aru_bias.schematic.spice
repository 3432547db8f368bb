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
