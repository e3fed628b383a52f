* check: m=24 on an npn13G2 instance equals 24 instances (op, selft on)
.lib cornerHBT.lib hbt_typ
XQM c b em 0 npn13G2 Nx=1 m=24
XQ1 c b e1 0 npn13G2 Nx=1
VC c 0 2.0
VB b 0 0.9
RM em 0 {1.0/24}
R1 e1 0 1.0
.control
set num_threads=1
op
print i(vc) v(em) v(e1) v(xqm.t) v(xq1.t)
let ratio = @q.xqm.qnpn13g2[ic]/@q.xq1.qnpn13g2[ic]
print @q.xqm.qnpn13g2[ic] @q.xq1.qnpn13g2[ic]
.endc
.end
