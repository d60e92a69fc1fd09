* resistive divider for the ngspice runner tests
.param rtop=1k rbottom=3k
Vs in 0 1
R1 in out {rtop}
R2 out 0 {rbottom}
.end
