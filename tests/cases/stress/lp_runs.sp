stress deck case with a top-level tran of lp run twice and a tran of its own

.include spice/arudriver.spice

.param hold = 1u
.param lp = 0
.param stop = {20u + lp * 10u}

VDD vdd 0 pwl(0 0 {hold} {vdd})
ELP lpsrc 0 vdd 0 {lp}
RLP lpsrc lp 1k
XDUT vinp vinm voutp voutm vref vdd 0 pd lp arudriver

.tran 5n {stop + hold} 0 5n uic

.control
set num_threads=1
save voutp voutm

* FIRST RUN
run
wrdata first.txt v(voutp)

* LONGER HOLD
* The hold grows to 5 us, from the reset on.
alterparam hold = 5u
reset
run

* OWN TRAN
tran 5n 12u 0 5n uic
.endc
.end
