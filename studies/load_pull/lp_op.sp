lp_op: operating point of the load-pull stage, thermal nodes against rth x dissipation
* -----------------------------------------------------------------------------
* lp_op.sp  quiescent thermal nodes and unit dissipation
* -----------------------------------------------------------------------------
* The operating point balances every thermal node by itself; its nodes and rth x [p] are the
* check on the transient's balanced starts (lp.py quiescent).
.include header.inc
.include cell.inc
.include tuner.inc
.param amp=0
.include lp_stage.inc

.control
set num_threads=1
op
let t_out_k = v(x1.xarr.xq2.t)
let t_ref_k = v(x1.xarr.xq1.t)
let p_out_w = @q.x1.xarr.xq2.qnpn13g2[p]
let p_ref_w = @q.x1.xarr.xq1.qnpn13g2[p]
let ic_ma = 1000*i(vsc)
echo "t_out_k = $&t_out_k"
echo "t_ref_k = $&t_ref_k"
echo "p_out_w = $&p_out_w"
echo "p_ref_w = $&p_ref_w"
echo "ic_ma = $&ic_ma"
.endc
.end
