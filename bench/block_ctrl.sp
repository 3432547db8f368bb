aru_ctrl level shifters and core supply detector, both supply orders

.include spice/aru_ctrl.spice

* VDD FIRST
* VDD ramps with vddd at 0 V and rests for 100 us, then vddd ramps and each input toggles once each way.
* At 140 us every input falls, the code whose core-level inverters leak most.
* The inputs are 0/1 patterns scaled by vddd, so that they fall with the core supply.
VDDA vdda 0 pwl(0 0 10u {vdd})
VDDDA vddda 0 pwl(0 0 110u 0 120u {vddd})
VPDA pd_pattern_a 0 pwl(0 0 126u 0 126.005u 1 130u 1 130.005u 0)
VLPA lp_pattern_a 0 pwl(0 1 127u 1 127.005u 0 131u 0 131.005u 1 140u 1 140.005u 0)
VG0A g0_pattern_a 0 pwl(0 1 128u 1 128.005u 0 132u 0 132.005u 1 140u 1 140.005u 0)
VG1A g1_pattern_a 0 pwl(0 1 129u 1 129.005u 0 133u 0 133.005u 1 140u 1 140.005u 0)
BPDA pdc_source_a 0 v = v(pd_pattern_a) * v(vddda)
BLPA lpc_source_a 0 v = v(lp_pattern_a) * v(vddda)
BG0A g0c_source_a 0 v = v(g0_pattern_a) * v(vddda)
BG1A g1c_source_a 0 v = v(g1_pattern_a) * v(vddda)
RPDA pdc_source_a pdc_a 1k
RLPA lpc_source_a lpc_a 1k
RG0A g0c_source_a g0c_a 1k
RG1A g1c_source_a g1c_a 1k
XA pdc_a lpc_a g0c_a g1c_a pd_a lp_a g0_a g1_a vddda vdda 0 aru_ctrl

* VDDD FIRST
* vddd ramps with VDD at 0 V, then VDD ramps. The code is pd = 0, lp = g0 = g1 = 1, away from the safe state.
VDDB vddb 0 pwl(0 0 20u 0 30u {vdd})
VDDDB vdddb 0 pwl(0 0 10u {vddd})
RPDB 0 pdc_b 1k
RLPB vdddb lpc_b 1k
RG0B vdddb g0c_b 1k
RG1B vdddb g1c_b 1k
XB pdc_b lpc_b g0c_b g1c_b pd_b lp_b g0_b g1_b vdddb vddb 0 aru_ctrl

* VDDD ABSENT
* The operating point alone settles the leakage contest at sense, which a transient of this length cannot.
* At -40 C both leakages lie far below the simulator's own conductances, and the extracted cell reaches its
* operating point only through ngspice's transient fallback, which repeats the VDD-first case.
VDDC vddc 0 {vdd}
VDDDC vdddc 0 0
RPDC vdddc pdc_c 1k
RLPC vdddc lpc_c 1k
RG0C vdddc g0c_c 1k
RG1C vdddc g1c_c 1k
XC pdc_c lpc_c g0c_c g1c_c pd_c lp_c g0_c g1_c vdddc vddc 0 aru_ctrl

* GATE LOADS
CPDA pd_a 0 10f
CLPA lp_a 0 10f
CG0A g0_a 0 10f
CG1A g1_a 0 10f
CPDB pd_b 0 10f
CLPB lp_b 0 10f
CG0B g0_b 0 10f
CG1B g1_b 0 10f

.control
set num_threads=1

* CONTEST AT VDDD = 0
op
let high_c = v(vddc) / 2
let contest_errors = (v(pd_c) lt high_c) + (v(lp_c) gt high_c) + (v(g0_c) gt high_c) + (v(g1_c) gt high_c) + (v(xc.force) lt high_c)
let sense_c = v(xc.sense) / v(vddc)
echo "sense_vddd0_ratio = $&sense_c"
set contest_count = "$&contest_errors"

save pd_a lp_a g0_a g1_a pd_b lp_b g0_b g1_b pdc_a lpc_a g0c_a g1c_a vdda vddda vddb vdddb i(vdda) i(vddda) i(vddb) i(vdddb)
tran 20n 150u

* SUPPLIES AT REST
meas tran vdd_end avg v(vdda) from=140u to=150u
meas tran vddd_end avg v(vddda) from=140u to=150u
let high = vdd_end / 2
let core_half = vddd_end / 2

* STATIC CURRENT, VDDD AT 0 V
meas tran idd_off avg i(vdda) from=90u to=110u
meas tran iddd_off avg i(vddda) from=90u to=110u
let static_vddd0 = (abs(idd_off) + abs(iddd_off)) * 1e9

* SAFE STATE, VDDD AT 0 V
meas tran pd_safe find v(pd_a) at=105u
meas tran lp_safe find v(lp_a) at=105u
meas tran g0_safe find v(g0_a) at=105u
meas tran g1_safe find v(g1_a) at=105u
let safe_errors = $contest_count + (pd_safe lt high) + (lp_safe gt high) + (g0_safe gt high) + (g1_safe gt high)

* SUPPLY ORDERS
* The code against the safe state in both, once every supply is up.
meas tran pd_up_a find v(pd_a) at=125u
meas tran lp_up_a find v(lp_a) at=125u
meas tran g0_up_a find v(g0_a) at=125u
meas tran g1_up_a find v(g1_a) at=125u
meas tran pd_up_b find v(pd_b) at=40u
meas tran lp_up_b find v(lp_b) at=40u
meas tran g0_up_b find v(g0_b) at=40u
meas tran g1_up_b find v(g1_b) at=40u
let order_errors = (pd_up_a gt high) + (lp_up_a lt high) + (g0_up_a lt high) + (g1_up_a lt high)
let order_errors = order_errors + (pd_up_b gt high) + (lp_up_b lt high) + (g0_up_b lt high) + (g1_up_b lt high)

* SUPPLY CURRENT WHILE THE SECOND SUPPLY RAMPS
meas tran surge_vdd_first min i(vdda) from=110u to=125u
meas tran surge_vddd_first min i(vddb) from=20u to=40u
let surge_vdd_first_ua = -surge_vdd_first * 1e6
let surge_vddd_first_ua = -surge_vddd_first * 1e6

* OUTPUTS AFTER EACH EDGE
* Each output read 0.5 us after every edge.
compose reads values 126.5u 127.5u 128.5u 129.5u 130.5u 131.5u 132.5u 133.5u 140.5u
compose expect_pd values 1 1 1 1 0 0 0 0 0
compose expect_lp values 1 0 0 0 0 1 1 1 0
compose expect_g0 values 1 1 0 0 0 0 1 1 0
compose expect_g1 values 1 1 1 0 0 0 0 1 0
let follow_errors = 0
let edge = 0
while edge lt 9
  let when = reads[$&edge]
  meas tran pd_now find v(pd_a) at=$&when
  meas tran lp_now find v(lp_a) at=$&when
  meas tran g0_now find v(g0_a) at=$&when
  meas tran g1_now find v(g1_a) at=$&when
  let follow_errors = follow_errors + ((pd_now gt high) ne expect_pd[$&edge]) + ((lp_now gt high) ne expect_lp[$&edge])
  let follow_errors = follow_errors + ((g0_now gt high) ne expect_g0[$&edge]) + ((g1_now gt high) ne expect_g1[$&edge])
  let edge = edge + 1
end

* PROPAGATION DELAY
meas tran pd_rise trig v(pdc_a) val=$&core_half rise=1 td=125u targ v(pd_a) val=$&high rise=1 td=125u
meas tran lp_fall trig v(lpc_a) val=$&core_half fall=1 td=125u targ v(lp_a) val=$&high fall=1 td=125u
meas tran g0_fall trig v(g0c_a) val=$&core_half fall=1 td=125u targ v(g0_a) val=$&high fall=1 td=125u
meas tran g1_fall trig v(g1c_a) val=$&core_half fall=1 td=125u targ v(g1_a) val=$&high fall=1 td=125u
meas tran pd_fall trig v(pdc_a) val=$&core_half fall=1 td=125u targ v(pd_a) val=$&high fall=1 td=125u
meas tran lp_rise trig v(lpc_a) val=$&core_half rise=1 td=125u targ v(lp_a) val=$&high rise=1 td=125u
meas tran g0_rise trig v(g0c_a) val=$&core_half rise=1 td=125u targ v(g0_a) val=$&high rise=1 td=125u
meas tran g1_rise trig v(g1c_a) val=$&core_half rise=1 td=125u targ v(g1_a) val=$&high rise=1 td=125u
compose delays values $&pd_rise $&pd_fall $&lp_rise $&lp_fall $&g0_rise $&g0_fall $&g1_rise $&g1_fall
let delay_ns = vecmax(delays) * 1e9

* STATIC CURRENT, VDDD UP
* Worse of the code pd = 0, lp = g0 = g1 = 1 and the code with every input low.
meas tran idd_code avg i(vdda) from=135u to=140u
meas tran iddd_code avg i(vddda) from=135u to=140u
meas tran idd_low avg i(vdda) from=145u to=150u
meas tran iddd_low avg i(vddda) from=145u to=150u
let idd_code_na = abs(idd_code) * 1e9
let iddd_code_na = abs(iddd_code) * 1e9
let idd_low_na = abs(idd_low) * 1e9
let iddd_low_na = abs(iddd_low) * 1e9
let static_code = idd_code_na + iddd_code_na
let static_low = idd_low_na + iddd_low_na
compose static_codes values $&static_code $&static_low
let static_vddd_up = vecmax(static_codes)

echo "static_vddd_up_na = $&static_vddd_up"
echo "static_vdd_code_na = $&idd_code_na"
echo "static_vddd_code_na = $&iddd_code_na"
echo "static_vdd_low_na = $&idd_low_na"
echo "static_vddd_low_na = $&iddd_low_na"
echo "static_vddd0_na = $&static_vddd0"
echo "safe_errors = $&safe_errors"
echo "order_errors = $&order_errors"
echo "follow_errors = $&follow_errors"
echo "delay_ns = $&delay_ns"
echo "surge_vdd_first_ua = $&surge_vdd_first_ua"
echo "surge_vddd_first_ua = $&surge_vddd_first_ua"
.endc
.end
