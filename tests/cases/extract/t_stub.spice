* t_stub: a made-up schematic with one inductor2 stub
.subckt t_stub LA LB GND
XL1 LA LB GND inductor2 w=6u s=10u d=28u nr_r=1
.ends t_stub
