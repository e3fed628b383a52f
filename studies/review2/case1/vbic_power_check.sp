* case 1: the VBIC instance's power output @q...[p] against terminal v x i, op and tran (for the ls balance rule)
.lib cornerHBT.lib hbt_typ
XQ cd bd 0 0 npn13G2 Nx=1
VC c 0 2.0
VIC c cd 0
VB b 0 dc 0.88 sin(0.88 0.02 60G)
VIB b bd 0
.control
set num_threads=1
save v(xq.t) @q.xq.qnpn13g2[p] i(vic) i(vib) v(cd) v(bd)
op
print @q.xq.qnpn13g2[p] v(xq.t)
let p_term = v(cd)*i(vic) + v(bd)*i(vib)
print p_term
tran 0.1667p 1.6667n 0 0.1667p
meas tran p_model avg @q.xq.qnpn13g2[p] from=0.8333n to=1.6667n
let p_t = v(cd)*i(vic) + v(bd)*i(vib)
meas tran p_term_avg avg p_t from=0.8333n to=1.6667n
let rth_x_p = 11352*p_model
print rth_x_p
.endc
.end
