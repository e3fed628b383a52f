* case 1: can the ls deck's loop (alterparam, reset, tran) set the thermal node's start through .ic?
.lib cornerHBT.lib hbt_typ
.param t_start=0
XQ c b e 0 npn13G2 Nx=1
VC c 0 2.0
VB b 0 0.88
RE e 0 1
.ic v(xq.t)={t_start}
.control
set num_threads=1
foreach ts 0 25 50
  alterparam t_start=$ts
  reset
  tran 1p 20p 0 1p
  meas tran t_at_0 find v(xq.t) at=0
  meas tran t_at_20p find v(xq.t) at=20p
end
.endc
.end
