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
* Each ratio is a DC figure, so a DC sweep of the code (0 to 3) gives every gain its own operating point:
* g1 g0 = 00, 01, 10 and 11, gains 1, 2, 4 and 8.
VCODE code 0 0
BG0 g0_source 0 v = {vdd} * ((v(code) > 0.5 && v(code) < 1.5) || v(code) > 2.5 ? 1 : 0)
RG0 g0_source g0 1k
BG1 g1_source 0 v = {vdd} * (v(code) > 1.5 ? 1 : 0)
RG1 g1_source g1 1k

XGAIN ainp ainm voutp voutm vinp vinm vdd 0 g0 g1 aru_gain

* The ratios are read to about 1e-6, so the solution is held to that. rshunt is left out: 1 TOhm from every
* string node moved them by 1e-5.
.option reltol=1e-6

.control
set num_threads=1
dc VCODE 0 3 1

* STRING ENDS, AT GAIN 1
let ainp_v = v(ainp)[0]
let ainm_v = v(ainm)[0]
let voutp_v = v(voutp)[0]
let voutm_v = v(voutm)[0]

* TAP OF EACH CODE
let p45_v = v(vinp)[0]
let m45_v = v(vinm)[0]
let p30_v = v(vinp)[1]
let m30_v = v(vinm)[1]
let p18_v = v(vinp)[2]
let m18_v = v(vinm)[2]
let p10_v = v(vinp)[3]
let m10_v = v(vinm)[3]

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
