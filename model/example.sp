arudriver model driving a SAR sampling capacitor

* Compile the model once, then run this deck from the project root:
*   make model                    (openvaf model/arudriver.va -o build/arudriver.osdi)
*   ngspice -b model/example.sp
* pre_osdi in the .control block loads the compiled model before the netlist is read.
* The model card holds both modes of the fit at tt, from the model bench (signoff sim
* signoff/arudriver.toml model --corner tt) on commit cedebdd. For another corner, paste the
* parameter lines that the model bench prints for it (signoff sim ... model --corner NAME).
* lp switches the card's bias between its two modes as the transistors do, in about 3 us.

.param vdd=3.3
.model driver arudriver gm1=8.29769e-05 slew_rate=3.34865e+06 pair_shape=1.17737 cin=1.70966e-14
+ cdiff=8.17457e-14 gmc=0.000888463 cs=5.90786e-12 g1=1.79421e-08 c1=3.64298e-13 rsnub=20000
+ csnub=3e-13 cc=2.523e-12 ctail=1.54746e-13 gm2=0.000790095 go=5.78854e-06 co=4.63884e-13
+ isource=0.00635038 isink=0.00489541 stage_cubic=2.65161e-12 swing_low=0.00138648
+ swing_high=0.0012802 rsense=200000 csense=4.335e-13 cgate=1.445e-13 cm_gm=3.42084e-05
+ cm_pole=1.47299e+07 noise_white=2.94353e-08 noise_corner=20820.6 idd=9.73096e-05
+ gm1_lp=2.86282e-05 slew_rate_lp=934327 pair_shape_lp=1.07112 cin_lp=1.7071e-14
+ cdiff_lp=6.82335e-14 gmc_lp=0.000266992 cs_lp=4.81511e-12 g1_lp=1.46813e-08 c1_lp=4.727e-13
+ ctail_lp=1.62609e-13 gm2_lp=0.000434974 go_lp=2.61921e-06 co_lp=2.94861e-13 isource_lp=0.00642293
+ isink_lp=0.0048957 stage_cubic_lp=8.76115e-13 swing_low_lp=0.0013865 swing_high_lp=0.00127398
+ cm_gm_lp=1.62523e-05 cm_pole_lp=6.6665e+06 noise_white_lp=5.36575e-08 noise_corner_lp=7573.64
+ idd_lp=3.04529e-05 wake_delay=2.80644e-07 wake_tau=7.20684e-09 surge_gain=4.90121
+ surge_tau=8.83615e-08 lp_delay=2.42599e-06 lp_head_start=0.192639 mode_fall_tau=1.7515e-07
+ mode_rise_tau=2.84752e-07 lp_ratio=0.280846 vos=0

* SUPPLY, REFERENCE, POWER-DOWN AND MODE
VDD vdd 0 {vdd}
VREF vref 0 1.5
VPD pd 0 0
VLP lp 0 0

* INPUT, 2 VPP DIFFERENTIAL AT 10 KHZ
VSP srcp 0 sin(1.5 0.5 10k)
VSM srcm 0 sin(1.5 -0.5 10k)

* GAIN -1 NETWORK
RIP srcp vinm 10k
RIM srcm vinp 10k
RFP voutp vinm 10k
RFM voutm vinp 10k

NDRV vinp vinm voutp voutm vref vdd 0 pd lp driver

* ROUTING AND INPUT LOAD OF THE CONVERTER
* The model's output is driven by a current, so these caps set its output pole as they
* would on the transistors.
CLP voutp 0 5p
CLM voutm 0 5p

* SAMPLING CAPACITORS
* Each capacitor is reset to vref during hold and tracks the output for 500 ns of every 1 us,
* so every sample starts with the full charge kick-back onto the outputs.
VTRK track 0 pulse(0 3.3 0 1n 1n 498n 1u)
VRST reset 0 pulse(0 3.3 500n 1n 1n 498n 1u)
STP voutp samplep track 0 switch
STM voutm samplem track 0 switch
SRP samplep vref reset 0 switch
SRM samplem vref reset 0 switch
CSP samplep 0 5p
CSM samplem 0 5p
.model switch sw vt=1.65 vh=0.1 ron=200 roff=1e12

.control
pre_osdi build/arudriver.osdi
set num_threads=1
tran 1n 25u 0 1n

* TRACK ERROR
* The track phase that ends at 24.5 us lies at the input's peak, where the input barely
* moves, so the error left is the settling after the kick.
let held = v(samplep) - v(samplem)
let ideal = v(srcm) - v(srcp)
meas tran sampled find held at=24.499u
meas tran expected find ideal at=24.499u
let error_mv = (sampled - expected) * 1000
echo "track_error_mv = $&error_mv"

* KICK-BACK
* Peak-to-peak excursion of the driven outputs in the first 200 ns after the switch closes.
let driven = v(voutp) - v(voutm)
meas tran lowest min driven from=24u to=24.2u
meas tran highest max driven from=24u to=24.2u
let kick_mv = (highest - lowest) * 1000
echo "kick_mv = $&kick_mv"
.endc
.end
