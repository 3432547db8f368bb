.subckt arudriver_pga ainp ainm voutp voutm vdd vss
XCORE ainp ainm voutp voutm vdd vss voutp voutm arudriver_pga_split
.ends

.subckt arudriver_pga_split ainp ainm voutp voutm vdd vss endp endm
XAMP vinp vinm voutp voutm vdd vss arudriver
XGAIN ainp ainm endp endm vinp vinm vdd vss aru_gain

* TOP-LEVEL WIRE LOADS
.ends
