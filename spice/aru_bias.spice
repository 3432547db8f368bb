.subckt aru_bias vdd vss vbp vcp vbn vcn pd

* BETA MULTIPLIER
* MP1 and the input pair share L and current density, so gm1 follows 1/R1.
XMP1 pg pg vdd vdd sg13_hv_pmos w=28.8u l=1u ng=2     ; width per uA of the input pair
XMP2 vbn pg rs rs sg13_hv_pmos w=115.2u l=1u ng=8     ; K = 4
XR1 vdd rs vss rppd w=0.5u l=78u
XMN1 pg vbn vss vss sg13_hv_nmos w=16u l=4u ng=2
XMN2 vbn vbn vss vss sg13_hv_nmos w=16u l=4u ng=2     ; sink density, 0.125 uA/um

* START-UP
* The pull-up is on at the full supply whenever pd is low, so its 80 um gate holds it near 0.5 uA.
XMSE se pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XMS3 su vss se vdd sg13_hv_pmos w=0.5u l=80u
XMS2 su vbn vss vss sg13_hv_nmos w=16u l=1u           ; holds su near VSS once vbn is up
XMS1 pg su vss vss sg13_hv_nmos w=1u l=1u

* SOURCE GATE
XMN5 vbp vbn vss vss sg13_hv_nmos w=16u l=4u ng=2     ; 2 uA
XMP5 vbp vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2     ; source density, 0.125 uA/um

* CASCODE GATES
XMN3 vcp vbn vss vss sg13_hv_nmos w=8u l=4u           ; 1 uA
XMP3 vcp vcp vdd vdd sg13_hv_pmos w=2.5u l=4u          ; cascode Vsg plus about 0.25 V
XMP4 vcn vbp vdd vdd sg13_hv_pmos w=8u l=2u           ; 1 uA
XMN4 vcn vcn vss vss sg13_hv_nmos w=0.6u l=4u          ; cascode Vgs plus about 0.25 V

* POWER-DOWN
* Every switch sees the full supply across its gate, so each has the rated length.
XMDP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XMDN pdb pd vss vss sg13_hv_nmos w=1u l=0.6u
XMQN vbn pd vss vss sg13_hv_nmos w=1u l=0.6u
XMQS su pd vss vss sg13_hv_nmos w=1u l=0.6u
XMQG pg pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XMQP vbp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XMQC vcp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XMQD vcn pd vss vss sg13_hv_nmos w=1u l=0.6u

.ends
