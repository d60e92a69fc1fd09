* The cells of bench temp_sweep: a node with two stable states, near 1.2 V and below -0.9 V.
* From 15 to 20 C the upper state does not exist, so the sweep from 27 C falls to the lower
* one at 17.4 C and stays there. A fresh operating point starts at the nodeset and finds the
* upper state at every other temperature.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BCORE VREF VSS I = 1e-3*(v(VREF,VSS)-1.2)*(v(VREF,VSS)+0.9)*(v(VREF,VSS)-0.15) + (temper > 15 && temper < 20 ? 1e-3 : 0)
RLOAD VDD VSS 100k
.ends
.nodeset v(vref)=1.2
