.subckt block in out vdd
R1 in out 1k
R2 out vdd 1k
.ends
