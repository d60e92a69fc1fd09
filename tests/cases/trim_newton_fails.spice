* Stand-in cells of bench trim: at code 16 node knot has one DC solution, 2.166 V, which a solve
* from 0 V never reaches. Its current grows as exp(v) below 1 V, so Newton walks off to negative
* voltages, and gmin stepping follows the root of exp(v) + gmin v down as well. At every other
* code the knot sits at 2.2 V, from where Newton finds 2.166 V at code 16. Below 3 V of supply
* the code is not read, so source stepping does not help either.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BCODE code VSS V = 0.1*(v(TRIM0,VSS) + 2*v(TRIM1,VSS) + 4*v(TRIM2,VSS) + 8*v(TRIM3,VSS) + 16*v(TRIM4,VSS))/max(v(VDD,VSS), 1)
BKNOT knot VSS I = 1e-3*(v(VDD,VSS) > 3 && v(code,VSS) < 3.15 && abs(v(code,VSS) - 1.6) > 0.05 ? v(knot,VSS) - 2.2 : (v(knot,VSS) < 1 ? exp(v(knot,VSS)) : exp(1) - 2*(v(knot,VSS) - 1)*(v(knot,VSS) - 1)))
CKNOT knot VSS 1p
BVREF VREF VSS V = 1.2305 - 0.04*(v(code,VSS) - 1.6)
RPB VDD pb 1meg
RNB nb VSS 1meg
xstart VDD VREF pb nb VSS bandgap_startup
.ends

.subckt bandgap_startup VDD VREF PB NB VSS
RST st VSS 1meg
.ends
