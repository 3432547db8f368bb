arudriver_pga DC gain at every gain and two source common modes

.include spice/arudriver.spice
.include spice/arudriver_pga.spice

* SUPPLY FROM REST AND REFERENCE
* The run starts from rest with uic, so every sample comes up through its own wake-up,
* which the first hold's lead also covers.
VDD vdd 0 pwl(0 0 2u {vdd})
VDDD vddd 0 {vddd}
VREF vref 0 1.5

* HELD LEVELS
* Sixteen holds: the output level flips every hold, g0 every two, g1 every four and the
* source CM after eight, so each gain is held at +0.5 V and -0.5 V differential output at
* 0.5 V and then at 1.5 V source CM. The loop settles slowest at gain 8 and in lp: at ss_cold
* the output came within 10 uV in 6 us and 13 us, before the last quarter of a hold that is read.
.param hold = {lp > 0.5 ? 24u : 10u}
.param lead = {lp > 0.5 ? 20u : 10u}
.param edge = 5n
.csparam hold = {hold}
.csparam lead = {lead}
VSIGN sign 0 pulse(1 -1 {lead + hold} {edge} {edge} {hold - edge} {2 * hold})
VG0 g0src 0 pulse(0 {vddd} {lead + 2 * hold} {edge} {edge} {2 * hold - edge} {4 * hold})
VG1 g1src 0 pulse(0 {vddd} {lead + 4 * hold} {edge} {edge} {4 * hold - edge} {8 * hold})
VCM cm 0 pwl(0 0.5 {lead + 8 * hold} 0.5 {lead + 8 * hold + edge} 1.5)
RG0 g0src g0 1k
RG1 g1src g1 1k

* SOURCE, 50 OHM PER SIDE
* The gain (1 + g0) (1 + 3 g1) sets the differential source to half of full scale at the output.
* Both sides follow the supply ramp, so that no pin leaves 0 V to VDD at start-up.
BSP srcp 0 v = v(vdd) / {vdd} * (v(cm) + 0.25 * v(sign) / ((1 + v(g0src) / {vddd}) * (1 + 3 * v(g1src) / {vddd})))
BSM srcm 0 v = v(vdd) / {vdd} * (v(cm) - 0.25 * v(sign) / ((1 + v(g0src) / {vddd}) * (1 + 3 * v(g1src) / {vddd})))
RSP srcp ainp 50
RSM srcm ainm 50

* PAD DIODES
* The kit's diode library, which the corner's header loads, holds them.
XDPP vdd ainp 0 diodevdd_2kv
XDPN vdd ainp 0 diodevss_2kv
XDMP vdd ainm 0 diodevdd_2kv
XDMN vdd ainm 0 diodevss_2kv

* LOAD
CLP voutp 0 5p
CLM voutm 0 5p

* POWER-DOWN RELEASED AFTER THE SUPPLY RAMP
* The bias wakes at full supply. With it starting on the ramp near 0.8 V, two mismatch samples lost their step
* (timestep too small at a pad diode) under the loose step control below; start-up on a ramp has rows of its own.
VPD pdsrc 0 pwl(0 {vddd} 3u {vddd} 3.005u 0)
RPD pdsrc pd 1k

* LOW-POWER MODE
.param lp = 0
ELP lpsrc 0 vddd 0 {lp}
RLP lpsrc lp 1k

XDUT ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga

.control
set num_threads=1
save ainp ainm voutp voutm

* Only the held levels are read, and each is a DC solution, so the step control may be loose:
* trtol = 30 halves the run, and the figures move by about 1e-5 of the gain.
* rshunt puts 1 TOhm from every node to ground, as in the other macro decks.
option trtol=30 rshunt=1e12
let stop = lead + 16 * hold
tran 1u $&stop 0 1u uic

let vout = v(voutp) - v(voutm)
let vin = v(ainp) - v(ainm)
wrdata pga_gain.txt vout vin

* LEVELS OVER THE LAST QUARTER OF EACH HOLD
let outlevel = vector(16)
let inlevel = vector(16)
let index = 0
while index < 16
  let tfrom = lead + (index + 0.75) * hold
  let tto = lead + (index + 1) * hold
  meas tran held_out avg vout from=$&tfrom to=$&tto
  meas tran held_in avg vin from=$&tfrom to=$&tto
  let outlevel[index] = held_out
  let inlevel[index] = held_in
  let index = index + 1
end

* GAIN ERRORS
* Slopes between the two levels of each gain, so that the offset cancels, against (90 - k) / k.
compose taps values 45 30 18 10
let ideal = (90 - taps) / taps
let error = vector(4) * 0
let cmindex = 0
while cmindex < 2
  let gainindex = 0
  while gainindex < 4
    let first = 8 * cmindex + 2 * gainindex
    let slope = (outlevel[first] - outlevel[first + 1]) / (inlevel[first] - inlevel[first + 1])
    let deviation = abs(slope / ideal[gainindex] - 1) * 100
    if deviation > error[gainindex]
      let error[gainindex] = deviation
    end
    let gainindex = gainindex + 1
  end
  let cmindex = cmindex + 1
end
let gain1 = error[0]
let gain2 = error[1]
let gain4 = error[2]
let gain8 = error[3]
let worst = vecmax(error)
echo "gain1_error_pct = $&gain1"
echo "gain2_error_pct = $&gain2"
echo "gain4_error_pct = $&gain4"
echo "gain8_error_pct = $&gain8"
echo "gain_error_pct = $&worst"

* PIN RANGE AFTER START-UP
meas tran ainp_low min v(ainp) from=$&lead to=$&stop
meas tran ainm_low min v(ainm) from=$&lead to=$&stop
meas tran ainp_high max v(ainp) from=$&lead to=$&stop
meas tran ainm_high max v(ainm) from=$&lead to=$&stop
let pin_low = (ainp_low + ainm_low - abs(ainp_low - ainm_low)) / 2
let pin_high = (ainp_high + ainm_high + abs(ainp_high - ainm_high)) / 2
echo "pin_low_v = $&pin_low"
echo "pin_high_v = $&pin_high"
.endc
.end
