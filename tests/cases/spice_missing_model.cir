* diode whose model is never defined
Vs in 0 1
R1 in a 1k
D1 a 0 nosuchdiode
.end
