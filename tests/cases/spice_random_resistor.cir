* resistor drawn from a Gaussian at every reset
.param rrandom={agauss(1k, 100, 1)}
Vs in 0 1
R1 in 0 {rrandom}
.end
