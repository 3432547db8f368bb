.subckt block in out vdd
+ lp
R1 in out 1k
R2 out vdd 1k
R3 lp vdd 1k
.ends
