arudriver_pga acquisition on the converter's sampling network

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLY AND REFERENCE
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 1.5

* TIMING
* The switch closes at t1 on the opposite full-scale code (tracking), opens at t1 + wtrack while the
* caps return to vref and the input goes to minus full scale, and closes again at t2 as the input
* steps to plus full scale (channel change). The windows grow in lp, where the loop is slower.
.param t1 = 1u
.param wtrack = {3u + lp * 5u}
.param wchannel = {5u + lp * 9u}
.param topen = {t1 + wtrack}
.param t2 = {topen + wchannel}
.param tend = {t2 + wchannel}
.csparam t1 = {t1}
.csparam topen = {topen}
.csparam t2 = {t2}
.csparam tend = {tend}

* SOURCE, FULL SCALE AT THE OUTPUTS ABOUT 1.5 V
* 1 V differential at the outputs is 1 / gain at the pins.
.param half = {0.5 / gain}
VSP srcp 0 pwl(0 {1.5 + half} {topen} {1.5 + half} {topen + 5n} {1.5 - half} {t2} {1.5 - half} {t2 + 5n} {1.5 + half})
VSM srcm 0 pwl(0 {1.5 - half} {topen} {1.5 - half} {topen + 5n} {1.5 + half} {t2} {1.5 + half} {t2 + 5n} {1.5 - half})
RSP srcp ainp 50
RSM srcm ainm 50

* ROUTING LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* SAMPLING SWITCHES AND CAPACITORS
* CMOS switches of about 300 Ohm at mid-supply; rated lengths, since they see the full supply.
VSN sn 0 pwl(0 0 {t1} 0 {t1 + 5n} {vdd} {topen} {vdd} {topen + 5n} 0 {t2} 0 {t2 + 5n} {vdd})
VSB sb 0 pwl(0 {vdd} {t1} {vdd} {t1 + 5n} 0 {topen} 0 {topen + 5n} {vdd} {t2} {vdd} {t2 + 5n} 0)
RSN sn sng 1k
RSB sb sbg 1k
XSWPN voutp sng capp 0 sg13_hv_nmos w=14u l=0.6u
XSWPP voutp sbg capp vdd sg13_hv_pmos w=28u l=0.5u
XSWMN voutm sng capm 0 sg13_hv_nmos w=14u l=0.6u
XSWMP voutm sbg capm vdd sg13_hv_pmos w=28u l=0.5u
XCSP capp 0 cap_cmim w=57.7u l=57.7u
XCSM capm 0 cap_cmim w=57.7u l=57.7u

* CODE HELD ON THE CAPACITORS
* The converter's DAC holds the opposite full-scale code before t1 and vref before t2, through
* switches that open 20 ns before the sampling switch closes.
VCP codep 0 pwl(0 1.0 {topen} 1.0 {topen + 5n} 1.5)
VCM codem 0 pwl(0 2.0 {topen} 2.0 {topen + 5n} 1.5)
VHN hn 0 pwl(0 {vdd} {t1 - 20n} {vdd} {t1 - 15n} 0 {topen + 5n} 0 {topen + 10n} {vdd} {t2 - 20n} {vdd} {t2 - 15n} 0)
VHB hb 0 pwl(0 0 {t1 - 20n} 0 {t1 - 15n} {vdd} {topen + 5n} {vdd} {topen + 10n} 0 {t2 - 20n} 0 {t2 - 15n} {vdd})
RHN hn hng 1k
RHB hb hbg 1k
XHPN codep hng capp 0 sg13_hv_nmos w=14u l=0.6u
XHPP codep hbg capp vdd sg13_hv_pmos w=28u l=0.5u
XHMN codem hng capm 0 sg13_hv_nmos w=14u l=0.6u
XHMP codem hbg capm vdd sg13_hv_pmos w=28u l=0.5u

* POWER-DOWN HELD LOW
VPD pdsrc 0 0
RPD pdsrc pd 1k

* LOW-POWER MODE
.param lp = 0
ELP lpsrc 0 vddd 0 {lp}
RLP lpsrc lp 1k

* GAIN BITS
.param gain = 1
.param g0level = {(gain == 2 || gain == 8) ? 1 : 0}
.param g1level = {(gain >= 4) ? 1 : 0}
EG0 g0src 0 vddd 0 {g0level}
RG0 g0src g0 1k
EG1 g1src 0 vddd 0 {g1level}
RG1 g1src g1 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga

* rshunt puts 1 TOhm from every node to ground. Without it gmin stepping met a singular matrix at the
* strings' rppd nodes and fell back to a transient operating point for minutes.
* reltol 1e-8 because tracking is the last exit from the 0.98 mV band on a tail of a few microvolts,
* and at ss_cold and gain 8 the error's dip passes the band's edge by under 20 uV. From 1e-8 with
* 10 ns steps to 1e-9 with 5 ns, tracking moved by 0.4 % at most (tt, ss_cold and sf_hot, gains 1
* and 8, both modes).
.option method=gear reltol=1e-8 rshunt=1e12
.control
set num_threads=1
save capp capm
tran 10n $&tend 0 10n
let sampled = v(capp) - v(capm)

* TRACKING
* The settled value is the mean over the last 300 ns of the window; the time is the last
* crossing of the 0.5 LSB band around it.
let from = t1
let to = topen - 20n
let before = to - 300n
meas tran track_final avg sampled from=$&before to=$&to
let track_error = abs(sampled - track_final)
meas tran track_last when track_error=0.98m cross=last from=$&from to=$&to
let tracking = (track_last - from) * 1e6

* CHANNEL CHANGE
let from = t2
let to = tend - 20n
let before = to - 300n
meas tran channel_final avg sampled from=$&before to=$&to
let channel_error = abs(sampled - channel_final)
meas tran channel_last when channel_error=0.98m cross=last from=$&from to=$&to
let channel = (channel_last - from) * 1e6

wrdata acquire.txt sampled
echo "tracking_us = $&tracking"
echo "channel_us = $&channel"
echo "track_final_v = $&track_final"
echo "channel_final_v = $&channel_final"
.endc
.end
