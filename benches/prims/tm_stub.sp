tm_stub: L, R and Q at 60 GHz of t_tm_stub (TL_E) and t_tm_stub_out (the output shunt stub)
* One port each: LA (node pe, po) driven by a 1 V ac source (0 V dc), LB and GND on ground, as a
* shunt stub sits. Z = V(LA) / I; printed for each cell, e_ for t_tm_stub, out_ for t_tm_stub_out:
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

.control
set num_threads=1
ac lin 1 60e9 60e9
let ze = v(pe)/(-i(ve))
let zo = v(po)/(-i(vo))
let e_l_ph = 1e12*imag(ze)/(2*pi*60e9)
let e_r_ohm = real(ze)
let e_q_60ghz = imag(ze)/real(ze)
let out_l_ph = 1e12*imag(zo)/(2*pi*60e9)
let out_r_ohm = real(zo)
let out_q_60ghz = imag(zo)/real(zo)
echo "e_l_ph = $&e_l_ph"
echo "e_r_ohm = $&e_r_ohm"
echo "e_q_60ghz = $&e_q_60ghz"
echo "out_l_ph = $&out_l_ph"
echo "out_r_ohm = $&out_r_ohm"
echo "out_q_60ghz = $&out_q_60ghz"
.endc
.end
