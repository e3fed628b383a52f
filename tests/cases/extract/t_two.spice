* t_two: a made-up schematic, two levels: X1 holds one npn13G2 and one shorted dummy; t_mos: one MOS
.subckt two_core A B GND
XQ1 A B n1 GND npn13G2 Nx=1 le=0.9u we=0.07u
XD1 GND GND GND GND npn13G2 Nx=1 le=0.9u we=0.07u
.ends two_core
.subckt t_two A B GND
X1 A B GND two_core
.ends t_two
* t_mos: one sg13_lv_nmos of two fingers
.subckt t_mos D G S B
XM1 D G S B sg13_lv_nmos w=10u l=0.13u ng=2
.ends t_mos
