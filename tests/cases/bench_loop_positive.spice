* Stand-in cells of bench loop with the amplifier's gain negated, so that its feedback is positive
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xbias VDD pb nb VSS bandgap_bias
xstart VDD VREF pb nb x comp VSS bandgap_startup
xamp x y VREF comp pb VDD VSS bandgap_opamp
xres VREF x tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 en VSS bandgap_res_array
xtrim tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15 tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31 y TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS bandgap_trim
xpnp x en VSS bandgap_pnp_array
.ends

.subckt bandgap_bias VDD PB NB VSS
RPB VDD PB 1meg
RNB NB VSS 1meg
RMID PB NB 1meg
.ends

.subckt bandgap_startup VDD VREF PB NB X COMP VSS
RSENSE VREF VSS 1g
* the start-up is off: st sits at 0 V
RST st VSS 1meg
.ends

* poles at 1 / (2 pi 2 Mohm 795.77 pF) = 100 Hz and 1 / (2 pi 1 kohm 1.5915 nF) = 100 kHz, 100 ohm out
.subckt bandgap_opamp INP INN OUT COMP PB VDD VSS
G1 VSS first INP INN -1m
R1 first VSS 2meg
C1 first VSS 795.77p
E2 second_in VSS first VSS 1
R2 second_in second 1k
C2 second VSS 1.5915n
E3 drive VSS second VSS 1
ROUT drive OUT 100
RCOMP COMP VSS 1meg
.ends

.subckt bandgap_res_array T X TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 EN VSS
RTOP T TAP16 1k
RBOTTOM TAP16 VSS 1k
RX T X 1meg
RT0 TAP0 TAP16 1
RT1 TAP1 TAP16 1
RT2 TAP2 TAP16 1
RT3 TAP3 TAP16 1
RT4 TAP4 TAP16 1
RT5 TAP5 TAP16 1
RT6 TAP6 TAP16 1
RT7 TAP7 TAP16 1
RT8 TAP8 TAP16 1
RT9 TAP9 TAP16 1
RT10 TAP10 TAP16 1
RT11 TAP11 TAP16 1
RT12 TAP12 TAP16 1
RT13 TAP13 TAP16 1
RT14 TAP14 TAP16 1
RT15 TAP15 TAP16 1
RT17 TAP17 TAP16 1
RT18 TAP18 TAP16 1
RT19 TAP19 TAP16 1
RT20 TAP20 TAP16 1
RT21 TAP21 TAP16 1
RT22 TAP22 TAP16 1
RT23 TAP23 TAP16 1
RT24 TAP24 TAP16 1
RT25 TAP25 TAP16 1
RT26 TAP26 TAP16 1
RT27 TAP27 TAP16 1
RT28 TAP28 TAP16 1
RT29 TAP29 TAP16 1
RT30 TAP30 TAP16 1
RT31 TAP31 TAP16 1
.ends

.subckt bandgap_trim TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 TAP9 TAP10 TAP11 TAP12 TAP13 TAP14 TAP15 TAP16 TAP17 TAP18 TAP19 TAP20 TAP21 TAP22 TAP23 TAP24 TAP25 TAP26 TAP27 TAP28 TAP29 TAP30 TAP31 Y TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
RSWITCH Y TAP16 1k
.ends

.subckt bandgap_pnp_array E1 EN VSS
VE E1 VSS 0.6152
REN EN VSS 1k
.ends
