* The cells of bench temp_sweep: the top cell places a sub-cell that no file defines
.subckt bandgap VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
xcore VDD VREF VSS bandgap_core
.ends
