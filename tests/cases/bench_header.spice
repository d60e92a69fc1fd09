* tt vdd=3.3: a header as signoff writes it, without the kit's models
.option seed=1
.temp 27
.param vdd=3.3
