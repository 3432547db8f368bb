* Node guesses for the operating point of an arudriver instanced as XDUT, from a tt run.
* Without them the self-biased loops need source stepping and, at cold corners, a transient fallback.
* Nodes that hang from VDD are given relative to it.
.nodeset v(xdut.xcore.vbp)={vdd-0.76} v(xdut.xcore.vcp)={vdd-0.99} v(xdut.xcore.vbn)=0.65 v(xdut.xcore.vcn)=0.98
.nodeset v(xdut.xcore.xbias.pg)={vdd-0.68} v(xdut.xcore.xbias.rs)={vdd-0.08} v(xdut.xcore.xbias.su)=0.007
.nodeset v(xdut.xcore.gp_p)={vdd-0.74} v(xdut.xcore.gp_m)={vdd-0.74} v(xdut.xcore.gn_p)=0.77 v(xdut.xcore.gn_m)=0.77
.nodeset v(xdut.xcore.cp_p)={vdd-0.23} v(xdut.xcore.cp_m)={vdd-0.23} v(xdut.xcore.cn_p)=0.26 v(xdut.xcore.cn_m)=0.26
.nodeset v(xdut.cmc)=0.73 v(xdut.xcore.xfold.tail)=2.17
.nodeset v(xdut.xcore.xcmfb.cd)=0.254 v(xdut.xcore.xcmfb.crd)=0.256 v(xdut.xcore.xcmfb.dr)=0.727 v(xdut.xcore.xcmfb.er)=2.17
.nodeset v(xdut.xcore.xcmfb.es)=2.17 v(xdut.xcore.xcmfb.etail)=2.22 v(xdut.xcore.xcmfb.sense)=1.5
.nodeset v(xdut.xcore.xoutp.pa)={vdd-0.74} v(xdut.xcore.xoutp.vfn)=1.66 v(xdut.xcore.xoutp.vfp)={vdd-1.47}
.nodeset v(xdut.xcore.xoutm.pa)={vdd-0.74} v(xdut.xcore.xoutm.vfn)=1.66 v(xdut.xcore.xoutm.vfp)={vdd-1.47}
