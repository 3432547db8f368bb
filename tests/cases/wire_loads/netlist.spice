.subckt arudriver in out vdd vss
XCORE in out vdd vss mid mid arudriver_cmsplit
.ends

.subckt arudriver_cmsplit in out vdd vss half_out half_in
XA vdd vss in node half_out aru_a
XB vdd vss node out half_in aru_b

* TOP-LEVEL WIRE LOADS
Cw_node node vss 1f
.ends
