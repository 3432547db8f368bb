arudriver one class-AB side, driven by the fold's currents

.include spice/aru_bias.spice
.include spice/aru_classab.spice

* SUPPLIES
* The side has its own supply source so that its current can be read apart from the bias.
VDD vdd 0 {vdd}
VDDAB vddab 0 {vdd}

* FOLD OUTPUT BRANCHES
* Copies of the fold's top source, sink and cascodes, so that the currents into gp and gn
* follow the bias over the corners as they do in the amplifier. The Miller caps return
* into the cascode sources. VTP and VSN read the two branch currents.
XTP tp vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4          ; 5 uA, as MTP
VTP tp cp 0
XCP gp vcp cp vdd sg13_hv_pmos w=20u l=0.5u ng=2
XSN sn vbn 0 0 sg13_hv_nmos w=40u l=4u ng=4              ; 5 uA, as the sink less the input device
VSN cn sn 0
XCN gn vcn cn 0 sg13_hv_nmos w=12u l=0.6u ng=2

* OUTPUT HELD NEAR 1.5 V
* The fold's differential loop sets gp and gn together in the amplifier. Here GFB does it,
* feeding current into gn as the output rises above 1.5 V. At balance it carries almost none.
VMID mid 0 1.5
GFB 0 gn out mid 1m
CL out 0 5p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XBIAS vdd 0 vbp vcp vbn vcn pd lp aru_bias
XSIDE vddab 0 gp gn cp cn out vbp vbn pd aru_classab

.control
set num_threads=1
op
* The stacks' sources are half the branch devices' width at the same lengths, so
* together they carry half of the two branch currents.
let side_value = -i(vddab) * 1e6
let branch_value = (i(vtp) + i(vsn)) * 1e6
let quiescent_value = side_value - branch_value / 2
let feedback_value = (v(out) - 1.5) * 1e3
let gp_value = v(vddab) - v(gp)
let gn_value = v(gn)
echo "side_supply_ua = $&side_value"
echo "output_quiescent_ua = $&quiescent_value"
echo "branch_ua = $&branch_value"
echo "feedback_ua = $&feedback_value"
echo "vsg_output_v = $&gp_value"
echo "vgs_output_v = $&gn_value"
.endc
.end
