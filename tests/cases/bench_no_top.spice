* The cells of bench temp_sweep: only a sub-cell, no top cell
.subckt bandgap_bias VDD PB NB VSS
RB PB NB 1k
.ends
