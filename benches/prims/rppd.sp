rppd: resistance of t_rppd (C_b's damping resistor) and the R_r / R_s ratio of t_rppd_ratio
* t_rppd: A is driven with the resistor's rms design current as DC (i_damp_a), B and the
* substrate GND at ground: r_ohm = V(A) / I. Then 1 A ac into A at 60 GHz: Z = V(A), printed as
* z60_mag_ohm = |Z| and z60_re_ohm = Re Z (the extraction's capacitance to substrate included).
* t_rppd_ratio: VCC at {vdd}; RS sinks sense_units x i_unit_a and RR i_unit_a, so every unit
* carries the core's balance current 2 IREF. ratio_error_pct = 100 (R_r / (sense_units R_s) - 1)
* = 100 ((VCC - V(RR)) / (VCC - V(RS)) - 1): the mismatch that moves the core's I_ref / IREF.
.include "$ROOT/build/bench/rppd.inc"

IA 0 a dc {i_damp_a} ac 1
X1 a 0 0 t_rppd
VCC vcc 0 {vdd}
IRS rs 0 {sense_units*i_unit_a}
IRR rr 0 {i_unit_a}
X2 vcc rs rr 0 t_rppd_ratio
* the test current as a vector for the control section (a .param is not one)
VID id_v 0 {i_damp_a}

.control
set num_threads=1
op
let r_ohm = v(a)/v(id_v)
let rs_drop_v = v(vcc) - v(rs)
let rr_drop_v = v(vcc) - v(rr)
let ratio_error_pct = 100*(rr_drop_v/rs_drop_v - 1)
echo "r_ohm = $&r_ohm"
echo "ratio_error_pct = $&ratio_error_pct"
echo "rs_drop_v = $&rs_drop_v"
echo "rr_drop_v = $&rr_drop_v"
ac lin 1 60e9 60e9
let z60_mag_ohm = mag(v(a))
let z60_re_ohm = real(v(a))
let z60_im_ohm = imag(v(a))
echo "z60_mag_ohm = $&z60_mag_ohm"
echo "z60_re_ohm = $&z60_re_ohm"
echo "z60_im_ohm = $&z60_im_ohm"
.endc
.end
