* The cells of bench temp_sweep: the top cell is cut off before its .ends
.subckt bandgap VDD VSS VREF TRIM0 TRIM1
+ TRIM2 TRIM3 TRIM4
RTOP VDD VREF 1.7k
RBOT VREF VSS 1k
