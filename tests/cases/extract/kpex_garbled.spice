* kpex-style netlist of t_two cut short: a capacitor with no value, and no .ENDS
.SUBCKT t_two A B GND
Cext_1 A B
