wilson_loop: loop gain of t_wilson_bias by Tian's two-run probe between CQ and CS
* -----------------------------------------------------------------------------
* wilson_loop.sp  bias loop's margin by Tian's probe
* -----------------------------------------------------------------------------
* The loop opens inside the cell between CQ (the reference group's collectors, the return) and CS
* (the core's sense node, the forward input). Run 1 drives VI (ac 1 V, series), run 2 drives II
* (ac 1 A into CS). With Tv = -v(cq)/v(cs) from run 1 and Ti = i(VI)/i_cs from run 2, where
* i_cs = 1 - i(VI) flows into the core, the return ratio is T = (Tv Ti - 1)/(Tv + Ti + 2)
* (Middlebrook's double injection, as Tian et al. 2001 write it for a single loop).
* pm_deg = 180 + phase(T) at the first fall of |T| through 1; ugf_mhz is that frequency.
.include "$ROOT/build/bench/wilson_bias.inc"

VCC vcc 0 {vdd}
* VCCO follows VCC through a 0 V source, so that one supply sweep (sg13pa.measure.two_pass) moves both
VCCO vcco vcc 0
IREF iref 0 {iref_a}
VEOUT eout 0 0
VI cs cq dc 0 ac 1
II 0 cs dc 0 ac 0
X1 vcc vcco iref vb eout cq cs 0 t_wilson_bias

.control
set num_threads=1
ac dec 50 1e3 20e9
alter vi ac = 0
alter ii ac = 1
ac dec 50 1e3 20e9
let tv = -ac1.v(cq)/ac1.v(cs)
let ia = ac2.i(vi)
let ti = ia/(1 - ia)
let t = (tv*ti - 1)/(tv + ti + 2)
let tm = mag(t)
let tp = 180*ph(t)/pi
let f = real(frequency)
let t_dc = real(t[0])
echo "t_dc = $&t_dc"
* the first point where |T| falls through 1, by vector operations (an interpreted loop over the
* sweep cost a second a run); a loop whose T(0) is not positive is not negative feedback and gets
* no margin (the row then fails, unmeasured)
let n = length(tm)
let fall = (tm[0,n-2] ge 1) * (tm[1,n-1] lt 1)
let k = vecmin(fall * (vector(n-1) + 1) + (1 - fall) * n)
if (t_dc gt 0) and (k lt n)
  let ugf_mhz = f[k] / 1e6
  let pm_deg = (tp[k] le 0) * (180 + tp[k]) + (tp[k] gt 0) * (tp[k] - 180)
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_deg"
end
.endc
.end
