* divider whose lower resistor has two values, of which ngspice keeps the last without a word
Vs in 0 1
R1 in out 1k
R2 out 0 3k 1k
.end
