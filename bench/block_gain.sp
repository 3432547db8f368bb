aru_gain tap ratios, every gain code in turn

.include spice/aru_gain.spice

* SUPPLY
VDD vdd 0 {vdd}

* STRING ENDS
* Each string spans 1.5 V, the p string rising from its pin and the m string falling.
VAP ainp_source 0 0.5
RAP ainp_source ainp 50
VOM voutm_source 0 2.0
ROM voutm_source voutm 50
VAM ainm_source 0 2.0
RAM ainm_source ainm 50
VOP voutp_source 0 0.5
ROP voutp_source voutp 50

* AMPLIFIER INPUTS
* The input pair's gates, about 0.2 pF each.
CINP vinp 0 0.2p
CINM vinm 0 0.2p

* GAIN CODE
* g1 g0 steps through 00, 01, 10 and 11 (gains 1, 2, 4 and 8), 2 us each.
VG0 g0_source 0 pwl(0 0 2u 0 2.005u {vdd} 4u {vdd} 4.005u 0 6u 0 6.005u {vdd})
RG0 g0_source g0 1k
VG1 g1_source 0 pwl(0 0 4u 0 4.005u {vdd})
RG1 g1_source g1 1k

XGAIN ainp ainm voutp voutm vinp vinm vdd 0 g0 g1 aru_gain

.control
set num_threads=1
save ainp ainm voutp voutm vinp vinm
tran 10n 8u

* STRING ENDS, HELD
meas tran ainp_v avg v(ainp) from=7.5u to=8u
meas tran ainm_v avg v(ainm) from=7.5u to=8u
meas tran voutp_v avg v(voutp) from=7.5u to=8u
meas tran voutm_v avg v(voutm) from=7.5u to=8u

* TAP OF EACH CODE, OVER THE LAST 0.5 US OF ITS CODE
meas tran p45_v avg v(vinp) from=1.5u to=2u
meas tran m45_v avg v(vinm) from=1.5u to=2u
meas tran p30_v avg v(vinp) from=3.5u to=4u
meas tran m30_v avg v(vinm) from=3.5u to=4u
meas tran p18_v avg v(vinp) from=5.5u to=6u
meas tran m18_v avg v(vinm) from=5.5u to=6u
meas tran p10_v avg v(vinp) from=7.5u to=8u
meas tran m10_v avg v(vinm) from=7.5u to=8u

* ERROR AGAINST K/N
* Each ratio is taken from the pin, k units of N = 90.
let p_span = ainp_v - voutm_v
let m_span = ainm_v - voutp_v
let gain1_p = abs((ainp_v - p45_v) / p_span * 90 / 45 - 1) * 100
let gain1_m = abs((ainm_v - m45_v) / m_span * 90 / 45 - 1) * 100
let gain2_p = abs((ainp_v - p30_v) / p_span * 90 / 30 - 1) * 100
let gain2_m = abs((ainm_v - m30_v) / m_span * 90 / 30 - 1) * 100
let gain4_p = abs((ainp_v - p18_v) / p_span * 90 / 18 - 1) * 100
let gain4_m = abs((ainm_v - m18_v) / m_span * 90 / 18 - 1) * 100
let gain8_p = abs((ainp_v - p10_v) / p_span * 90 / 10 - 1) * 100
let gain8_m = abs((ainm_v - m10_v) / m_span * 90 / 10 - 1) * 100
compose errors values $&gain1_p $&gain1_m $&gain2_p $&gain2_m $&gain4_p $&gain4_m $&gain8_p $&gain8_m
let worst = vecmax(errors)
echo "gain1_p_error_pct = $&gain1_p"
echo "gain1_m_error_pct = $&gain1_m"
echo "gain2_p_error_pct = $&gain2_p"
echo "gain2_m_error_pct = $&gain2_m"
echo "gain4_p_error_pct = $&gain4_p"
echo "gain4_m_error_pct = $&gain4_m"
echo "gain8_p_error_pct = $&gain8_p"
echo "gain8_m_error_pct = $&gain8_m"
echo "tap_error_pct = $&worst"
.endc
.end
