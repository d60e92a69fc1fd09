* current source into a capacitor, so the node has no DC path
Vs in 0 1
R1 in 0 1k
I1 0 float 1u
C1 float 0 1p
.end
