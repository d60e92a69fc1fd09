* The cells of bench temp_sweep: a node with two stable states, near 1.2 V and below -0.9 V.
* From 15 to 20 C the upper state does not exist, so the sweep from 27 C falls to the lower
* one at 17.4 C and stays there. The nodeset puts the 27 C point on the upper state, and a point
* solved again from that solution finds the upper state at every other temperature.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BCORE VREF VSS I = 1e-3*(v(VREF,VSS)-1.2)*(v(VREF,VSS)+0.9)*(v(VREF,VSS)-0.15) + (temper > 15 && temper < 20 ? 1e-3 : 0)
RLOAD VDD VSS 100k
xstart VDD VREF pb nb VSS bandgap_startup
.ends

.subckt bandgap_startup VDD VREF PB NB VSS
RST st VSS 1meg
.ends
.nodeset v(vref)=1.2
