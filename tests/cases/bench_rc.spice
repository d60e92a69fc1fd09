* The cells of bench startup: VREF follows min(VDD, 1.2 V) through 1 Mohm, so with the
* bench's 2 pF it settles with a time constant of 2 us. The supply current is 10 uA/V of VREF.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BDRIVE drive VSS V = min(max(v(VDD,VSS), 0), 1.2)
RSERIES drive VREF 1meg
GLOAD VDD VSS VREF VSS 10u
RPB VDD pb 1meg
RNB nb VSS 1meg
RX x VSS 1meg
RY y VSS 1meg
REN en VSS 1meg
.ends
