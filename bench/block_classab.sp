arudriver one class-AB side, driven by the fold's currents

.include spice/aru_bias.spice
.include spice/aru_classab.spice

* SUPPLIES
* The side has its own supply source so that its current can be read apart from the bias.
VDD vdd 0 {vdd}
VDDAB vddab 0 {vdd}

* FOLD CURRENTS
* The PMOS cascode brings 5 uA into gp and the NMOS cascode takes 5 uA out of gn.
IGP vdd gp 5u
IGN gn 0 5u

* CASCODE SOURCES
* The Miller caps return here; at DC they carry no current.
VCP cp 0 {vdd - 0.23}
VCN cn 0 0.26

* OUTPUT HELD NEAR 1.5 V
* The fold's differential loop sets gp and gn together in the amplifier. Here GFB does it,
* feeding current into gn as the output rises above 1.5 V. At balance it carries almost none.
VMID mid 0 1.5
GFB 0 gn out mid 1m
CL out 0 5p

XBIAS vdd 0 vbp vcp vbn vcn aru_bias
XSIDE vddab 0 gp gn cp cn out vbp vbn aru_classab

.control
set num_threads=1
op
let side_value = -i(vddab) * 1e6
let quiescent_value = side_value - 5
let feedback_value = (v(out) - 1.5) * 1e3
let gp_value = v(vddab) - v(gp)
let gn_value = v(gn)
echo "side_supply_ua = $&side_value"
echo "output_quiescent_ua = $&quiescent_value"
echo "feedback_ua = $&feedback_value"
echo "vsg_output_v = $&gp_value"
echo "vgs_output_v = $&gn_value"
.endc
.end
