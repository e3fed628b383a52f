* kpex-style netlist of t_two with a line the reader does not know
.SUBCKT t_two A B GND
Cext_1 A B 1.5f
Lext_1 A B 1n
.ENDS t_two
