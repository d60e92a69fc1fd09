* Stand-in cells of bench trim: PB has two stable states, 2.1 V and -0.77 V, with an unstable
* one at 0.5 V between them, and a solve from scratch finds the lower one. At every code but 16
* a pull-up removes the lower state. VREF reads 1.2305 V with PB high and 1.2436 V with PB low.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BCODE code VSS V = 0.1*(v(TRIM0,VSS) + 2*v(TRIM1,VSS) + 4*v(TRIM2,VSS) + 8*v(TRIM3,VSS) + 16*v(TRIM4,VSS))/max(v(VDD,VSS), 1)
BPB pb VSS I = 1e-3*(v(pb,VSS) + 0.77)*(v(pb,VSS) - 0.5)*(v(pb,VSS) - 2.1) - (abs(v(code,VSS) - 1.6) < 0.05 ? 0 : 2e-3)
BVREF VREF VSS V = 1.2305 - 0.04*(v(code,VSS) - 1.6) + 0.0131/(1 + exp(20*v(pb,VSS)))
RNB nb VSS 1meg
xstart VDD VREF pb nb VSS bandgap_startup
.ends

.subckt bandgap_startup VDD VREF PB NB VSS
RST st VSS 1meg
.ends
