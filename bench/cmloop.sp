arudriver common-mode loop gain

.include spice/arudriver.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VREF vref 0 1.5

* UNITY FEEDBACK
RSP voutm vinp 50
RSM voutp vinm 50

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* LOOP-GAIN PROBE
* Tian's probe on the CM control net: VPR in series from the CMFB output, IPR into it.
VPR cmc_out cmc_in dc 0 ac 1
IPR 0 cmc_out dc 0 ac 0

XDUT vinp vinm voutp voutm vref vdd 0 cmc_out cmc_in arudriver_cmsplit

* OPERATING POINT GUESSES
* As bench/operating_point.inc, with the core instanced directly.
.nodeset v(xdut.vbp)={vdd-0.76} v(xdut.vcp)={vdd-0.99} v(xdut.vbn)=0.65 v(xdut.vcn)=0.98
.nodeset v(xdut.xbias.pg)={vdd-0.68} v(xdut.xbias.rs)={vdd-0.08} v(xdut.xbias.su)=0.007
.nodeset v(xdut.gp_p)={vdd-0.74} v(xdut.gp_m)={vdd-0.74} v(xdut.gn_p)=0.77 v(xdut.gn_m)=0.77
.nodeset v(xdut.cp_p)={vdd-0.23} v(xdut.cp_m)={vdd-0.23} v(xdut.cn_p)=0.26 v(xdut.cn_m)=0.26
.nodeset v(cmc_out)=0.73 v(cmc_in)=0.73 v(xdut.xfold.tail)=2.17
.nodeset v(xdut.xcmfb.cd)=0.254 v(xdut.xcmfb.crd)=0.256 v(xdut.xcmfb.dr)=0.727 v(xdut.xcmfb.er)=2.17
.nodeset v(xdut.xcmfb.es)=2.17 v(xdut.xcmfb.etail)=2.22 v(xdut.xcmfb.sense)=1.5
.nodeset v(xdut.xoutp.pa)={vdd-0.74} v(xdut.xoutp.vfn)=1.66 v(xdut.xoutp.vfp)={vdd-1.47}
.nodeset v(xdut.xoutm.pa)={vdd-0.74} v(xdut.xoutm.vfn)=1.66 v(xdut.xoutm.vfp)={vdd-1.47}

.option method=gear reltol=1e-4
.control
set num_threads=1
save cmc_out i(vpr)
ac dec 40 1 1g
let v1 = v(cmc_out)
let i1 = i(vpr)
alter vpr acmag=0
alter ipr acmag=1
ac dec 40 1 1g
let v2 = v(cmc_out)
let i2 = i(vpr)
let loop = -1 / (1 - 1 / (2 * (ac1.i1 * v2 - ac1.v1 * i2) + ac1.v1 + i2))
let mag = db(loop)
let phase = 180 / pi * cph(loop)
meas ac gain_db find mag at=10
meas ac ucm find frequency when mag=0 fall=1
meas ac phase_ucm find phase when mag=0 fall=1
let pm = 180 + phase_ucm
let ucm_mhz_value = ucm / 1e6
echo "ucm_mhz = $&ucm_mhz_value"
echo "pm_deg = $&pm"
.endc
.end
