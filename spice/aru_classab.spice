.subckt aru_classab vdd vss gp gn cp cn out vbp vbn pd

* OUTPUT DEVICES
* Rated lengths, because both can see the full supply across the gate.
XMPO out gp vdd vdd sg13_hv_pmos w=36u l=0.5u ng=8        ; 25 uA at gm/ID 11, eight MPD units
XMNO out gn vss vss sg13_hv_nmos w=11.2u l=0.6u ng=8      ; 25 uA at gm/ID 11, eight MND units

* FLOATING CLASS-AB PAIR
XMFP gn vfp gp gp sg13_hv_pmos w=4.5u l=0.5u              ; 2.5 uA, as MPD2
XMFN gp vfn gn vss sg13_hv_nmos w=1.4u l=0.6u             ; 2.5 uA, as MND2

* PMOS TRANSLINEAR STACK
XMPD1 pa pa vdd vdd sg13_hv_pmos w=4.5u l=0.5u            ; one MPO finger
XMPD2 vfp vfp pa pa sg13_hv_pmos w=4.5u l=0.5u
XMPS vfp vbn vss vss sg13_hv_nmos w=20u l=4u ng=2         ; 2.5 uA

* NMOS TRANSLINEAR STACK
XMND1 na na vss vss sg13_hv_nmos w=1.4u l=0.6u            ; one MNO finger
XMND2 vfn vfn na vss sg13_hv_nmos w=1.4u l=0.6u
XMNS vfn vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2         ; 2.5 uA

* MILLER COMPENSATION
* Both caps return into the cascode sources, so no feedforward zero; 2.5 pF in total.
XCCP out cp cap_cmim w=29u l=29u
XCCN out cn cap_cmim w=29u l=29u

* GATE SNUBBERS
* Each damps the pole pair that the Miller caps make with the cascode sources near 65 MHz.
* They stay fixed in lp, where the pair moves down with gm while their zero stays, and the
* phase margin at lp = 1 is still above 86 deg.
XRGP gp sgp vss rhigh w=1u l=29u                          ; 40 kOhm
XCGP sgp vdd cap_cmim w=10u l=10u                         ; 150 fF
XRGN gn sgn vss rhigh w=1u l=29u
XCGN sgn vss cap_cmim w=10u l=10u

* POWER-DOWN
* The floating pair's gates are switched off with the output gates, since gp at VDD and
* gn at VSS would otherwise leave it conducting between them.
XMDP pdb pd vdd vdd sg13_hv_pmos w=1u l=0.5u
XMDN pdb pd vss vss sg13_hv_nmos w=1u l=0.6u
XMQP gp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XMQN gn pd vss vss sg13_hv_nmos w=1u l=0.6u
XMQFP vfp pdb vdd vdd sg13_hv_pmos w=1u l=0.5u
XMQFN vfn pd vss vss sg13_hv_nmos w=1u l=0.6u

.ends
