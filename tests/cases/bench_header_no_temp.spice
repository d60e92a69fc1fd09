* tt vdd=3.3: no .temp line
.option seed=1
.param vdd=3.3
