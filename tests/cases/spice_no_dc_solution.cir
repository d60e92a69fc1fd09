* behavioural load whose DC equation v/500 + v^2 + 1 = 0 has no real root, on a large capacitor
Vs in 0 0
R0 in x 1k
R1 x 0 1k
C1 x 0 1
B1 x 0 I = v(x)*v(x) + 1
.end
