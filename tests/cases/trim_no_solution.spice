* Stand-in cells of bench trim: at code 16 node knot has no DC solution, since its current
* v/500 + v^2 + 1 has no real root (as in spice_no_dc_solution.cir). At every other code the
* knot sits at 2.2 V. Below 3 V of supply the code is not read, so source stepping finds no root either.
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
BCODE code VSS V = 0.1*(v(TRIM0,VSS) + 2*v(TRIM1,VSS) + 4*v(TRIM2,VSS) + 8*v(TRIM3,VSS) + 16*v(TRIM4,VSS))/max(v(VDD,VSS), 1)
BKNOT knot VSS I = v(VDD,VSS) > 3 && v(code,VSS) < 3.15 && abs(v(code,VSS) - 1.6) > 0.05 ? 1e-3*(v(knot,VSS) - 2.2) : v(knot,VSS)/500 + v(knot,VSS)*v(knot,VSS) + 1
CKNOT knot VSS 1p
BVREF VREF VSS V = 1.2305 - 0.04*(v(code,VSS) - 1.6)
RPB VDD pb 1meg
RNB nb VSS 1meg
xstart VDD VREF pb nb VSS bandgap_startup
.ends

.subckt bandgap_startup VDD VREF PB NB VSS
RST st VSS 1meg
.ends
