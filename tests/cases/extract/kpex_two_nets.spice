* kpex-style netlist of a made-up cell t_two: one device line, two wiring capacitors, one to the substrate
.SUBCKT t_two A B GND sub!
X$1 A B GND GND npn13G2 le=9e-07 we=7e-08 Nx=1 m=1
Cext_1 A B 1.5f
Cext_2 A sub! 2.5f
.ENDS t_two
