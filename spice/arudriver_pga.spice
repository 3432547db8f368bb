.subckt arudriver_pga ainp ainm voutp voutm vref vdd vss pd lp g0 g1
XCORE ainp ainm voutp voutm vref vdd vss pd lp g0 g1 voutp voutm arudriver_pga_split
.ends

* The strings' output ends are brought out as their own pins, so that the ac bench can put its
* loop-gain probe between them and the amplifier outputs. arudriver_pga joins them.
.subckt arudriver_pga_split ainp ainm voutp voutm vref vdd vss pd lp g0 g1 endp endm
XAMP vinp vinm voutp voutm vref vdd vss pd lp arudriver
XGAIN ainp ainm endp endm vinp vinm vdd vss g0 g1 aru_gain
.ends
