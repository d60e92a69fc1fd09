* The cells of bench temp_sweep: a divider with a TC in its top resistor, 1.2222 V at 27 C and 3.3 V,
* and a start-up whose st sits at 0 V
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
RTOP VDD VREF 1.7k tc1=1e-3
RBOT VREF VSS 1k
xstart VDD VREF pb nb VSS bandgap_startup
.ends

.subckt bandgap_startup VDD VREF PB NB VSS
RST st VSS 1meg
.ends
