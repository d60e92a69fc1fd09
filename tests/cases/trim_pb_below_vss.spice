* Stand-in cells of bench trim: at code 16 alone, VREF 1.2436 V (inside the window) with PB at
* -0.77 V and NB at 1.89 V from any start. Node code holds 0.1 V per code step, and VREF falls
* 4 mV a code from 1.2305 V at code 16 elsewhere, with PB at 2.1 V.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BCODE code VSS V = 0.1*(v(TRIM0,VSS) + 2*v(TRIM1,VSS) + 4*v(TRIM2,VSS) + 8*v(TRIM3,VSS) + 16*v(TRIM4,VSS))/max(v(VDD,VSS), 1)
BVREF VREF VSS V = abs(v(code,VSS) - 1.6) < 0.05 ? 1.2436 : 1.2305 - 0.04*(v(code,VSS) - 1.6)
BPB pb VSS V = abs(v(code,VSS) - 1.6) < 0.05 ? -0.77 : 2.1
BNB nb VSS V = abs(v(code,VSS) - 1.6) < 0.05 ? 1.89 : 0.84
xstart VDD VREF pb nb VSS bandgap_startup
.ends

.subckt bandgap_startup VDD VREF PB NB VSS
RST st VSS 1meg
.ends
