arudriver bias alone through a wake-up and both lp edges, read on copies of the devices that its lines drive

.include spice/arudriver.spice

.param lp_start = 0

* SUPPLY
* The run starts from rest with uic, and VDD ramps up in 2 us with pd high.
VDD vdd 0 pwl(0 0 2u {vdd})

* POWER-DOWN, FALLING AT 10 US WITH A 5 NS EDGE
VPD pdsrc 0 pwl(0 0 2u {vdd} 10u {vdd} 10.005u 0)
RPD pdsrc pd 1k

* LOW-POWER MODE
* With lp_start = 0, lp rises at 25 us and falls at 40 us. With lp_start = 1 it is high from
* the start, so the bias wakes into lp.
VLP lpsrc 0 pwl(0 0 2u {lp_start * vdd} 25u {lp_start * vdd} 25.005u {vdd} 40u {vdd} 40.005u {lp_start * vdd})
RLP lpsrc lp 1k

XBIAS vdd 0 vbp vcp vbn vcn pd lp aru_bias

* LOADS ON VBP
* Copies of the fold's tail and top sources, the class-AB feeds and the CMFB tail, so that the
* line carries the amplifier's gates. Their drains are held at half the supply, which follows the
* ramp so that no junction is forward biased, and VMP reads their sum.
XLT dp vbp vdd vdd sg13_hv_pmos w=80u l=2u ng=8
XLTP dp vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XLTM dp vbp vdd vdd sg13_hv_pmos w=40u l=2u ng=4
XLFP dp vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLFM dp vbp vdd vdd sg13_hv_pmos w=20u l=2u ng=2
XLET dp vbp vdd vdd sg13_hv_pmos w=114.4u l=2u ng=8
EMP held 0 vdd 0 0.5
VMP dp held 0

* LOADS ON VBN
* The fold's sinks and the class-AB feeds; VMN reads their sum.
XLSP dn vbn 0 0 sg13_hv_nmos w=24u l=4u ng=2
XLSM dn vbn 0 0 sg13_hv_nmos w=24u l=4u ng=2
XLPP dn vbn 0 0 sg13_hv_nmos w=20u l=4u ng=2
XLPM dn vbn 0 0 sg13_hv_nmos w=20u l=4u ng=2
VMNS held dn 0

* LOADS ON THE CASCODE GATES
* VDCN reads the NMOS cascode copies. vcn comes up last, once vbp has fallen, and the fold
* passes no current to the output stage until it does.
XLCP dcp vcp scp vdd sg13_hv_pmos w=20u l=0.5u ng=2
XLCM dcp vcp scp vdd sg13_hv_pmos w=20u l=0.5u ng=2
VSCP vdd scp 0.3
VDCP dcp held 0
XLNP dcn vcn scn 0 sg13_hv_nmos w=12u l=0.6u ng=2
XLNM dcn vcn scn 0 sg13_hv_nmos w=12u l=0.6u ng=2
XLDC dcn vcn scn 0 sg13_hv_nmos w=16.8u l=0.6u ng=2
XLRC dcn vcn scn 0 sg13_hv_nmos w=16.8u l=0.6u ng=2
VSCN scn 0 0.3
VDCN held dcn 0

* TOP-LEVEL WIRE LOADS OF THE BIAS LINES
Cw_vbn vbn 0 33.7f
Cw_vbp vbp 0 40.1f
Cw_vcn vcn 0 19.8f
Cw_vcp vcp 0 10.3f

.control
set num_threads=1
save vdd i(vmp) i(vmns) i(vdcn)

* POWER-DOWN RELEASED, THEN LP EACH WAY
tran 5n 55u 0 5n uic
let source = i(vmp)
let sink = i(vmns)
let cascode = i(vdcn)
wrdata bias_modes.txt source sink cascode

* POWER-DOWN RELEASED INTO LP
alterparam lp_start = 1
reset
tran 5n 25u 0 5n uic
let source = i(vmp)
let sink = i(vmns)
wrdata bias_lp_wake.txt source sink
.endc
.end
