* Stand-in cells of bench trim: VREF at 1.35 V at every code, above the row's window, with
* every node inside the rails and the start-up off
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BCODE code VSS V = 0.1*(v(TRIM0,VSS) + 2*v(TRIM1,VSS) + 4*v(TRIM2,VSS) + 8*v(TRIM3,VSS) + 16*v(TRIM4,VSS))/max(v(VDD,VSS), 1)
BVREF VREF VSS V = 1.35 - 0.04*(v(code,VSS) - 1.6)
RPB VDD pb 1meg
RNB nb VSS 1meg
xstart VDD VREF pb nb VSS bandgap_startup
.ends

.subckt bandgap_startup VDD VREF PB NB VSS
RST st VSS 1meg
.ends
