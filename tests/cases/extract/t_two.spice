* t_two: a made-up schematic, two levels: X1 holds one npn13G2 and one shorted dummy
.subckt two_core A B GND
XQ1 A B n1 GND npn13G2 Nx=1 le=0.9u we=0.07u
XD1 GND GND GND GND npn13G2 Nx=1 le=0.9u we=0.07u
.ends two_core
.subckt t_two A B GND
X1 A B GND two_core
.ends t_two
