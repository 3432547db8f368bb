arudriver model driving a SAR sampling capacitor

* Compile the model once, then run this deck from the project root:
*   make model                    (openvaf model/arudriver.va -o build/arudriver.osdi)
*   ngspice -b model/example.sp
* pre_osdi in the .control block loads the compiled model before the netlist is read.
* The model card holds the fit at tt from the model bench of make test on 2026-12-25, commit
* 69e9faa. For another corner, paste the parameter lines that
* the model bench prints for it (signoff sim signoff/arudriver.toml model --corner NAME).

.param vdd=3.3
.model driver arudriver gm1=8.32143e-05 slew_rate=3.36277e+06 pair_shape=1.1778 cin=1.70967e-14
+ cdiff=8.17964e-14 gmc=0.000747336 cs=4.54532e-12 g1=1.79679e-08 c1=3.64887e-13 rsnub=20000
+ csnub=3e-13 cc=2.523e-12 ctail=1.54744e-13 gm2=0.000791568 go=5.80289e-06 co=5.24111e-13
+ isource=0.00635002 isink=0.00489541 stage_cubic=2.66622e-12 swing_low=0.00138648
+ swing_high=0.00128023 rsense=200000 csense=4.335e-13 cgate=1.445e-13 cm_gm=3.43049e-05
+ cm_pole=1.47918e+07 noise_white=2.93822e-08 noise_corner=20890.6 idd=9.76918e-05 vos=0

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
