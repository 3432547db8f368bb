.subckt arudriver_pga ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd
XCORE ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd voutp voutm arudriver_pga_split
.ends

* The strings' output ends are brought out as their own pins, so that the ac bench can put its
* loop-gain probe between them and the amplifier outputs. arudriver_pga joins them.
.subckt arudriver_pga_split ainp ainm voutp voutm vref vdd vss pd lp g0 g1 vddd endp endm
XCTRL pd lp g0 g1 pd_hv lp_hv g0_hv g1_hv vddd vdd vss aru_ctrl
XAMP vinp vinm voutp voutm vref vdd vss pd_hv lp_hv arudriver
XGAIN ainp ainm endp endm vinp vinm vdd vss g0_hv g1_hv aru_gain

* TOP-LEVEL WIRE LOADS
* Written by layout/wire_loads.py from the flat extraction of arudriver_pga, less those of the cells placed in it.
Cw_ainm ainm vss 0.0f
Cw_ainp ainp vss 0.0f
Cw_endm endm vss 41.3f
Cw_endp endp vss 44.2f
Cw_g0 g0 vss 0.0f
Cw_g0_hv g0_hv vss 14.0f
Cw_g1 g1 vss 0.0f
Cw_g1_hv g1_hv vss 11.8f
Cw_lp lp vss 0.0f
Cw_lp_hv lp_hv vss 30.9f
Cw_pd pd vss 0.1f
Cw_pd_hv pd_hv vss 30.1f
Cw_vddd vddd vss 0.7f
Cw_vinm vinm vss 33.6f
Cw_vinp vinp vss 34.6f
Cw_voutm voutm vss 41.3f
Cw_voutp voutp vss 44.2f
Cw_vref vref vss 0.0f
.ends
