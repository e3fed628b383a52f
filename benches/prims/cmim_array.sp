cmim_array: C, series R, Q and self-resonance of the cmim_array test cells (C_b, C_in, C_s, the 2f0 trap's C)
* -----------------------------------------------------------------------------
* cmim_array.sp  C, ESR, Q and self-resonance of the cmim_array test cells
* -----------------------------------------------------------------------------
* Each cell's top plate is driven by a 1 V ac source (0 V dc), its bottom plate is on ground;
* Y = -I(source) / V(top), Z = 1 / Y. Printed for each cell, cb_ for t_cmim_array ([cb], also
* [cdec]), cin_ for t_cmim_array_cin ([cin]), cout_ for t_cmim_array_cout ([cout]), c2f_ for
* t_cmim_array_c2f ([c2f]):
*   c_pf        Im(Y) / (2 pi f) at 1 GHz
*   esr_mohm    Re(Z) at 60 GHz
*   x_ohm       -Im(Z) at 60 GHz
*   q_60ghz     -Im(Z) / Re(Z) at 60 GHz
*   srf_found   1 if Im(Z) turns positive (inductive) anywhere from 0.5 to 200 GHz (0.5 GHz steps), else 0
*   srf_ghz     the first such frequency, printed only when srf_found = 1
* The kit's cap_cmim model has no inductance and the extraction adds none, so srf_found = 0 here
* says only that this netlist holds no resonance below 200 GHz, not that the array has none: that
* waits for the ESL of the drawn plates. No row judges srf_found, and no srf_ghz is printed then.

VB tb 0 dc 0 ac 1
X1 tb 0 t_cmim_array
VI ti 0 dc 0 ac 1
X2 ti 0 t_cmim_array_cin
VO tc 0 dc 0 ac 1
X3 tc 0 t_cmim_array_cout
VF tf 0 dc 0 ac 1
X4 tf 0 t_cmim_array_c2f

.control
set num_threads=1
ac lin 1 1e9 1e9
let cb_c_pf = 1e12*imag(-i(vb)/v(tb))/(2*pi*1e9)
let cin_c_pf = 1e12*imag(-i(vi)/v(ti))/(2*pi*1e9)
let cout_c_pf = 1e12*imag(-i(vo)/v(tc))/(2*pi*1e9)
let c2f_c_pf = 1e12*imag(-i(vf)/v(tf))/(2*pi*1e9)
echo "cb_c_pf = $&cb_c_pf"
echo "cin_c_pf = $&cin_c_pf"
echo "cout_c_pf = $&cout_c_pf"
echo "c2f_c_pf = $&c2f_c_pf"

ac lin 1 60e9 60e9
let zb = v(tb)/(-i(vb))
let zi = v(ti)/(-i(vi))
let zo = v(tc)/(-i(vo))
let zf = v(tf)/(-i(vf))
let cb_esr_mohm = 1e3*real(zb)
let cin_esr_mohm = 1e3*real(zi)
let cout_esr_mohm = 1e3*real(zo)
let c2f_esr_mohm = 1e3*real(zf)
let cb_x_ohm = -imag(zb)
let cin_x_ohm = -imag(zi)
let cout_x_ohm = -imag(zo)
let c2f_x_ohm = -imag(zf)
let cb_q_60ghz = -imag(zb)/real(zb)
let cin_q_60ghz = -imag(zi)/real(zi)
let cout_q_60ghz = -imag(zo)/real(zo)
let c2f_q_60ghz = -imag(zf)/real(zf)
echo "cb_esr_mohm = $&cb_esr_mohm"
echo "cb_x_ohm = $&cb_x_ohm"
echo "cb_q_60ghz = $&cb_q_60ghz"
echo "cin_esr_mohm = $&cin_esr_mohm"
echo "cin_x_ohm = $&cin_x_ohm"
echo "cin_q_60ghz = $&cin_q_60ghz"
echo "cout_esr_mohm = $&cout_esr_mohm"
echo "cout_x_ohm = $&cout_x_ohm"
echo "cout_q_60ghz = $&cout_q_60ghz"
echo "c2f_esr_mohm = $&c2f_esr_mohm"
echo "c2f_x_ohm = $&c2f_x_ohm"
echo "c2f_q_60ghz = $&c2f_q_60ghz"

* self-resonance: the first point where Im(Z) is no longer negative; no loop, the search is a vector
ac lin 400 0.5e9 200e9
let fr = real(frequency)
let indb = imag(v(tb)/(-i(vb))) ge 0
let indi = imag(v(ti)/(-i(vi))) ge 0
let indo = imag(v(tc)/(-i(vo))) ge 0
let indf = imag(v(tf)/(-i(vf))) ge 0
let cb_srf_found = vecmax(indb)
let cin_srf_found = vecmax(indi)
let cout_srf_found = vecmax(indo)
let c2f_srf_found = vecmax(indf)
let cb_srf_ghz = vecmin(fr*indb + 1e15*(1 - indb))/1e9
let cin_srf_ghz = vecmin(fr*indi + 1e15*(1 - indi))/1e9
let cout_srf_ghz = vecmin(fr*indo + 1e15*(1 - indo))/1e9
let c2f_srf_ghz = vecmin(fr*indf + 1e15*(1 - indf))/1e9
echo "cb_srf_found = $&cb_srf_found"
if cb_srf_found gt 0
  echo "cb_srf_ghz = $&cb_srf_ghz"
else
  echo "t_cmim_array: no self-resonance below 200 GHz in this netlist (no inductance in it), srf undecided"
end
echo "cin_srf_found = $&cin_srf_found"
if cin_srf_found gt 0
  echo "cin_srf_ghz = $&cin_srf_ghz"
else
  echo "t_cmim_array_cin: no self-resonance below 200 GHz in this netlist (no inductance in it), srf undecided"
end
echo "cout_srf_found = $&cout_srf_found"
if cout_srf_found gt 0
  echo "cout_srf_ghz = $&cout_srf_ghz"
else
  echo "t_cmim_array_cout: no self-resonance below 200 GHz in this netlist (no inductance in it), srf undecided"
end
echo "c2f_srf_found = $&c2f_srf_found"
if c2f_srf_found gt 0
  echo "c2f_srf_ghz = $&c2f_srf_ghz"
else
  echo "t_cmim_array_c2f: no self-resonance below 200 GHz in this netlist (no inductance in it), srf undecided"
end
.endc
.end
