.subckt aru_bias vdd vss vbp vcp vbn vcn pd lp

* BETA MULTIPLIER
* MP1 and the input pair share L and current density, so gm1 follows 1/R1.
* In lp the switch opens and RL joins R1. MP1 runs in moderate inversion, so the current does not
* fall as one over the resistance: R1 + RL = 3.17 R1 gives 0.31 of the supply current (schematic, tt).
* RL is cut into R1's segments (0.5 um by 13 um) and drawn interleaved with them.
XMP1 pg pg vdd vdd sg13_hv_pmos w=28.8u l=1u ng=2     ; width per uA of the input pair
XMP2 vbn pg rs rs sg13_hv_pmos w=115.2u l=1u ng=8     ; K = 4
XR1 rl rs vss rppd w=0.5u l=78u
XRL vdd rl vss rppd w=0.5u l=169u                     ; thirteen of R1's segments
XMSW rl lpg vdd vdd sg13_hv_pmos w=40u l=0.5u ng=4    ; on-resistance 0.4 % of R1 in the normal mode; rated length
XMN1 pg vbn vss vss sg13_hv_nmos w=16u l=4u ng=2
XMN2 vbn vbn vss vss sg13_hv_nmos w=16u l=4u ng=2     ; sink density, 0.125 uA/um

* START-UP
* The pull-up is on at the full supply whenever pd is low, so its 80 um gate holds it near 0.5 uA.
* MS2 is gated by vcn, not vbn: at the lp bias vbn left it too weak to hold su down at the cold
* corners, and MS1 then fed the beta multiplier. vcn stands 0.25 V above a Vgs and rises only once
* the bias runs, so su stays high until then.
XMSE se pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XMS3 su vss se vdd sg13_hv_pmos w=0.5u l=80u
XMS2 su vcn vss vss sg13_hv_nmos w=16u l=1u           ; holds su near VSS once vcn is up
XMS1 pg su vss vss sg13_hv_nmos w=1u l=1u

* SOURCE GATE
XMN5 vbp vbn vss vss sg13_hv_nmos w=16u l=4u ng=2     ; 2 uA
XMP5 vbp vbp vdd vdd sg13_hv_pmos w=16u l=2u ng=2     ; source density, 0.125 uA/um

* CASCODE GATES
* In lp MN4 and the fold's NMOS cascodes run in weak inversion, where vcn's margin over a cascode Vgs
* shrinks to a few n Ut and the fold's sinks reach the edge of triode at 3.0 V. MN4L then joins MN4 in
* series, a 6 um device in all, which raises vcn and the sinks' Vds in lp alone; MN4S shorts it while
* lp is low, so that the normal mode keeps the 4 um device and its headroom at ff_hot.
XMN3 vcp vbn vss vss sg13_hv_nmos w=8u l=4u           ; 1 uA
XMP3 vcp vcp vdd vdd sg13_hv_pmos w=2.5u l=4u          ; cascode Vsg plus about 0.25 V
XMP4 vcn vbp vdd vdd sg13_hv_pmos w=8u l=2u           ; 1 uA
XMN4 vcn vcn vn4 vss sg13_hv_nmos w=0.6u l=4u         ; cascode Vgs plus about 0.25 V
XMN4L vn4 vcn vss vss sg13_hv_nmos w=0.6u l=2u        ; 2 um more in series while lp is high
XMN4S vn4 lpb vss vss sg13_hv_nmos w=1u l=0.6u        ; shorts MN4L while lp is low; rated length

* LOW-POWER SWITCH
* The switch's gate lpg is held low, R1 alone, while lp is low and in power-down. With lp high, MLC
* charges lpg from a copy of the bias current once vbp is down, so the bias starts and wakes on R1
* at the normal current and moves to R1 + RL about 1.5 us later; a slow vbp would otherwise hold
* wake-up in lp for several microseconds. Every gate here can see the full supply: rated lengths.
XMLP lpb lp vdd vdd sg13_hv_pmos w=1u l=0.5u          ; lp inverter
XMLN lpb lp vss vss sg13_hv_nmos w=1u l=0.6u
XMLA lpg lpb vss vss sg13_hv_nmos w=1u l=0.6u         ; R1 alone while lp is low
XMLB lpg pd vss vss sg13_hv_nmos w=1u l=0.6u          ; and in power-down, so that wake-up starts on R1
XMLD lx lpb vdd vdd sg13_hv_pmos w=1u l=0.5u          ; no charging current while lp is low
XMLC lpg vbp lx vdd sg13_hv_pmos w=2u l=2u            ; 0.25 uA at the normal bias
XCL lpg vss cap_cmim w=8u l=8u                        ; 96 fF beside the switch's gate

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
