* The cells of bench temp_sweep: VSS and VDD swapped on the top cell
.subckt bandgap VSS VDD VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4
RTOP VDD VREF 1.7k
RBOT VREF VSS 1k
.ends
