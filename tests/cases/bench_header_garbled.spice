* tt vdd=3.3: the supply is a word
.option seed=1
.temp 27
.param vdd=three
