* divider whose lower resistor has no value, which ngspice drops with a warning
Vs in 0 1
R1 in out 1k
R2 out 0
.end
