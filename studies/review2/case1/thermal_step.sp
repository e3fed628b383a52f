* case 1: thermal time constant of one npn13G2 (kit VBIC, selft=1), collector-current step
* Base at 0 V, collector at 1.3 V (VCE about 2.2 V), emitter current stepped by an ideal sink.
.lib cornerHBT.lib hbt_typ
.param nx=8 ie_lo=5m ie_hi=20m
XQ c b e 0 npn13G2 Nx={nx}
VC c 0 1.3
VB b 0 0
IE e 0 pulse({ie_lo} {ie_hi} 1n 1p 1p 1 2)  $ pulls current out of the emitter
.control
set num_threads=1
foreach nx 8 1
  if $nx = 8
    alterparam ie_lo=5m
    alterparam ie_hi=20m
  else
    alterparam ie_lo=0.417m
    alterparam ie_hi=1.25m
  end
  alterparam nx=$nx
  reset
  op
  echo "nx = $nx"
  print v(xq.t) i(vc) v(e)
  tran 5p 101n 0 5p
  * temperature rise of the thermal node before and after the step, and at 50 periods of 60 GHz
  meas tran dt0 find v(xq.t) at=0.99n
  meas tran dt_050p find v(xq.t) at=1.833n
  meas tran dt_5ns find v(xq.t) at=6n
  meas tran dt_end find v(xq.t) at=101n
  let dt63 = dt0 + 0.632*(dt_end - dt0)
  meas tran t63 when v(xq.t)=dt63 rise=1
  let tau_ns = (t63 - 1n)*1e9
  let frac_050p = (dt_050p - dt0)/(dt_end - dt0)
  print tau_ns frac_050p
  set fname = thermal_step_nx{$nx}.dat
  wrdata $fname v(xq.t) i(vc) v(e)
end
.endc
.end
