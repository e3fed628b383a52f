* case 1: rth and cth of npn13G2 as ngspice holds them, Nx = 1, 2, 4, 8, 10
.lib cornerHBT.lib hbt_typ
XQ1 c b e1 0 npn13G2 Nx=1
XQ2 c b e2 0 npn13G2 Nx=2
XQ4 c b e4 0 npn13G2 Nx=4
XQ8 c b e8 0 npn13G2 Nx=8
XQ10 c b e10 0 npn13G2 Nx=10
VC c 0 1.3
VB b 0 0
IE1 e1 0 0.4m
IE2 e2 0 0.8m
IE4 e4 0 1.6m
IE8 e8 0 3.2m
IE10 e10 0 4m
.control
set num_threads=1
op
showmod q.xq1.qnpn13g2 q.xq2.qnpn13g2 q.xq4.qnpn13g2 q.xq8.qnpn13g2 q.xq10.qnpn13g2 : rth cth
.endc
.end
