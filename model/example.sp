arudriver model driving a SAR sampling capacitor

* Compile the model once, then run this deck from the project root:
*   make model                    (openvaf model/arudriver.va -o build/arudriver.osdi)
*   ngspice -b model/example.sp
* pre_osdi in the .control block loads the compiled model before the netlist is read.
* The model card holds the fit at tt. For another corner, paste the parameter lines that
* the model bench prints for it (signoff sim signoff/arudriver.toml model --corner NAME).

.param vdd=3.3
.model driver arudriver gain_db=110.6 ugb=5.28e6 slew_rate=3.4e6 pole_freq=45.4e6 pole_q=1.41
+ jump=0.023 jump_tau=11.6e-9 stage_cubic=2.7e-12 swing_low=1.4e-3 swing_high=1.3e-3
+ cm_ugb=1.32e6 idd=97.7e-6 vos=0

* SUPPLY, REFERENCE AND POWER-DOWN
VDD vdd 0 {vdd}
VREF vref 0 1.5
VPD pd 0 0

* INPUT, 2 VPP DIFFERENTIAL AT 10 KHZ
VSP srcp 0 sin(1.5 0.5 10k)
VSM srcm 0 sin(1.5 -0.5 10k)

* GAIN -1 NETWORK
RIP srcp vinm 10k
RIM srcm vinp 10k
RFP voutp vinm 10k
RFM voutm vinp 10k

NDRV vinp vinm voutp voutm vref vdd 0 pd driver

* SAMPLING CAPACITORS
* Each capacitor is reset to vref during hold and tracks the output for 500 ns of every 1 us,
* so every sample starts with the full charge kick.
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
.endc
.end
