* divider with a fixed seed, which the runner refuses
.option seed=3
Vs in 0 1
R1 in out 1k
R2 out 0 3k
.end
