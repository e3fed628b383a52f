tm_stub: L, R and Q at 60 GHz of the stub test cells (TL_E, the feed stub, the shunt stub at RFOUT, the 2f0 trap's stub)
* -----------------------------------------------------------------------------
* tm_stub.sp  L, R and Q at 60 GHz of the stub test cells
* -----------------------------------------------------------------------------
* One port each: LA driven by a 1 V ac source (0 V dc), LB and GND on ground, as a shunt stub
* sits. Z = V(LA) / I; printed for each cell, e_ for t_tm_stub ([tl_e]), out_ for t_tm_stub_out
* ([tl_out]), sh_ for t_tm_stub_sh ([tl_sh]), trap_ for t_tm_stub_2f ([tl_2f]):
*   l_ph     Im(Z) / (2 pi f) at 60 GHz: the stub's L as the circuit sees it, with its trace
*            capacitance (the own extraction's explicit capacitors) in parallel
*   r_ohm    Re(Z) at 60 GHz
*   q_60ghz  Im(Z) / Re(Z) at 60 GHz
* The stub model (models/tm_stub.lib) has no process or temperature dependence: every corner and
* temperature reads the same, which the rows' reason says.

VE pe 0 dc 0 ac 1
X1 pe 0 0 t_tm_stub
VO po 0 dc 0 ac 1
X2 po 0 0 t_tm_stub_out
VS ps 0 dc 0 ac 1
X3 ps 0 0 t_tm_stub_sh
VT pt 0 dc 0 ac 1
X4 pt 0 0 t_tm_stub_2f

.control
set num_threads=1
ac lin 1 60e9 60e9
let ze = v(pe)/(-i(ve))
let zo = v(po)/(-i(vo))
let zs = v(ps)/(-i(vs))
let zt = v(pt)/(-i(vt))
let e_l_ph = 1e12*imag(ze)/(2*pi*60e9)
let e_r_ohm = real(ze)
let e_q_60ghz = imag(ze)/real(ze)
let out_l_ph = 1e12*imag(zo)/(2*pi*60e9)
let out_r_ohm = real(zo)
let out_q_60ghz = imag(zo)/real(zo)
let sh_l_ph = 1e12*imag(zs)/(2*pi*60e9)
let sh_r_ohm = real(zs)
let sh_q_60ghz = imag(zs)/real(zs)
let trap_l_ph = 1e12*imag(zt)/(2*pi*60e9)
let trap_r_ohm = real(zt)
let trap_q_60ghz = imag(zt)/real(zt)
echo "e_l_ph = $&e_l_ph"
echo "e_r_ohm = $&e_r_ohm"
echo "e_q_60ghz = $&e_q_60ghz"
echo "out_l_ph = $&out_l_ph"
echo "out_r_ohm = $&out_r_ohm"
echo "out_q_60ghz = $&out_q_60ghz"
echo "sh_l_ph = $&sh_l_ph"
echo "sh_r_ohm = $&sh_r_ohm"
echo "sh_q_60ghz = $&sh_q_60ghz"
echo "trap_l_ph = $&trap_l_ph"
echo "trap_r_ohm = $&trap_r_ohm"
echo "trap_q_60ghz = $&trap_q_60ghz"
.endc
.end
