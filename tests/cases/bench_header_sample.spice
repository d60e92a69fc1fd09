* tt sample 1: a mismatch sample's header as signoff writes it for SKY130, with only the switch of the kit's mismatch section
.param MC_MM_SWITCH=1
.option seed=1
.temp 27
.param vdd=3.3
