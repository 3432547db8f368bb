arudriver bias alone, from a supply ramp

.include spice/aru_bias.spice

* SUPPLY
VDD vdd 0 pwl(0 0 10u {vdd})

* LOADS
* Each bias line drives the gates it meets in the amplifier; 1 pF stands in for them.
CBP vbp 0 1p
CCP vcp 0 1p
CBN vbn 0 1p
CCN vcn 0 1p

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
* lp is a parameter: lp times VDD through 1 kOhm, so that it follows the supply ramp.
.param lp = 0
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k

XBIAS vdd 0 vbp vcp vbn vcn pd lp aru_bias

.control
set num_threads=1
save vdd vbp vcp vbn vcn i(vdd) xbias.su xbias.rl xbias.rs
tran 10n 40u 0 10n
meas tran idd avg i(vdd) from=35u to=40u
meas tran vbn_end avg v(vbn) from=35u to=40u
meas tran vbp_end avg v(vbp) from=35u to=40u
meas tran vcn_end avg v(vcn) from=35u to=40u
meas tran vcp_end avg v(vcp) from=35u to=40u
meas tran su_end avg v(xbias.su) from=35u to=40u
meas tran vdd_end avg v(vdd) from=35u to=40u
meas tran rl_end avg v(xbias.rl) from=35u to=40u
meas tran rs_end avg v(xbias.rs) from=35u to=40u
let idd_value = -idd * 1e6
let vsg_value = vdd_end - vbp_end
let vsgc_value = vdd_end - vcp_end
echo "supply_ua = $&idd_value"
echo "vbn_v = $&vbn_end"
echo "vcn_v = $&vcn_end"
echo "vsg_source_v = $&vsg_value"
echo "vsg_cascode_v = $&vsgc_value"
echo "startup_node_v = $&su_end"

* LOW-POWER SWITCH
* In the normal mode R1 and the closed switch carry the same current, so the ratio of their voltages
* is the switch's on-resistance over R1 (with RL beside the switch, a little less).
let switch_value = (vdd_end - rl_end) / (rl_end - rs_end) * 100
echo "switch_pct = $&switch_value"
.endc
.end
