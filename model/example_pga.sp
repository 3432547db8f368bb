arudriver_pga model at gain 8 driving a SAR sampling capacitor

* Compile the amplifier's model once, then run this deck from the project root:
*   make model                    (openvaf model/arudriver.va -o build/arudriver.osdi)
*   ngspice -b model/example_pga.sp
* model/arudriver_pga_model.spice places the card arudriver_fit inside the gain network, whose values at tt
* are its defaults. The card is the tt fit of the model bench (signoff sim signoff/arudriver.toml model
* --corner tt) on commit b3bdedb. For another corner, paste the card's parameter lines and runit, cunit,
* clead and rtap, as the bench prints them for that corner, onto the .model line and the instance.
* pd, lp, g0 and g1 are core-level pins, read against vddd / 2.

.param vdd=3.3 vddd=1.2 gain=8
.model arudriver_fit arudriver gm1=8.29552e-05 slew_rate=3.349e+06 pair_shape=1.1774 cin=1.70967e-14
+ cdiff=8.17463e-14 gmc=0.000742883 cs=4.52417e-12 g1=1.76116e-08 c1=3.65335e-13 rsnub=20000 csnub=3e-13
+ cc=2.523e-12 ctail=1.54789e-13 gm2=0.000790096 go=5.78854e-06 co=5.2401e-13 isource=0.00635056
+ isink=0.00489541 stage_cubic=2.62581e-12 swing_low=0.00138647 swing_high=0.00128019 rsense=200000
+ csense=4.335e-13 cgate=1.445e-13 cm_gm=3.42023e-05 cm_pole=1.47728e+07 noise_white=2.9433e-08
+ noise_corner=20826.6 idd=9.73097e-05 gm1_lp=2.88665e-05 slew_rate_lp=942004 pair_shape_lp=1.07407
+ cin_lp=1.7072e-14 cdiff_lp=6.82495e-14 gmc_lp=0.000259135 cs_lp=4.63204e-12 g1_lp=6.29073e-09
+ c1_lp=4.72287e-13 ctail_lp=1.65696e-13 gm2_lp=0.000434989 go_lp=2.61929e-06 co_lp=2.90554e-13
+ isource_lp=0.00642681 isink_lp=0.0048957 stage_cubic_lp=4.34213e-13 swing_low_lp=0.00138639
+ swing_high_lp=0.00127362 cm_gm_lp=1.61793e-05 cm_pole_lp=6.89444e+06 noise_white_lp=5.3263e-08
+ noise_corner_lp=7674.62 idd_lp=3.04533e-05 wake_delay=2.8533e-07 wake_tau=7.1966e-09 surge_gain=4.8993
+ surge_tau=8.84358e-08 lp_delay=2.41988e-06 lp_head_start=0.190947 mode_fall_tau=1.74913e-07
+ mode_rise_tau=2.84819e-07 lp_ratio=0.280846 surge_delay=3.28137e-07 cascode_delay=3.54337e-07
+ cascode_tau=2.96134e-09

.include model/arudriver_pga_model.spice

* SUPPLIES AND REFERENCE
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREF vref 0 1.5

* CONTROL AT THE CORE SUPPLY, GAIN 8
VPD pd 0 0
VLP lp 0 0
VG1 g1 0 {vddd}
VG0 g0 0 {vddd}

* INPUT, 2 VPP DIFFERENTIAL AT THE OUTPUTS AND 10 KHZ
VSP ainp 0 sin(1.5 {0.5 / gain} 10k)
VSM ainm 0 sin(1.5 {-0.5 / gain} 10k)

XDRV ainp ainm voutp voutm vref vdd 0 pd lp g0 g1 vddd arudriver_pga_model

* ROUTING AND INPUT LOAD OF THE CONVERTER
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
* The track phase that ends at 24.5 us lies at the input's peak, so the error left is the settling after
* the kick and the gain error of the string's ratio, 80 / 10.
let held = v(samplep) - v(samplem)
let ideal = 8 * (v(ainp) - v(ainm))
meas tran sampled find held at=24.499u
meas tran expected find ideal at=24.499u
let error_mv = (sampled - expected) * 1000
echo "track_error_mv = $&error_mv"

* KICK-BACK
let driven = v(voutp) - v(voutm)
meas tran lowest min driven from=24u to=24.2u
meas tran highest max driven from=24u to=24.2u
let kick_mv = (highest - lowest) * 1000
echo "kick_mv = $&kick_mv"
.endc
.end
