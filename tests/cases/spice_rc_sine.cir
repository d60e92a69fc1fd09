* RC low-pass driven by a 1 kHz sine, for long transients
Vs in 0 sin(0 1 1k)
R1 in out 1k
C1 out 0 1u
.end
