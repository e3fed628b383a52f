npn_array bench: output-to-reference current ratio of t_npn_array at equal VCE and emitter density
* The reference group is diode-connected and fed I_ref; the output group's collector is held at
* V(B) by ECOL, so both groups sit at VCE = VBE: Early effect and self-heating cancel, and only
* base currents are left in the ratio. Sign-off's extracted netlist (Magic) holds wiring
* capacitance but no wiring resistance, so strap drops do not enter this figure either; the
* npn_array datasheet's hand strap analysis estimates them.
* i_ref (A) and m_ratio (emitters_out / emitters_ref) come from design/pa_output.toml through
* the include that `python -m sg13pa.build` writes; a missing include is an error, not a default.
.include "$ROOT/build/bench/npn_array.inc"

* Signoff feeds {vdd}; the ratio does not depend on it, but IREF hangs from it as in the tile.
VDD vdd 0 {vdd}
IREF vdd c_ref dc {i_ref}
* C_REF to B: the diode connection; i(VDIO) is the base current of all units
VDIO c_ref b 0
X1 c_ref c_out b 0 0 t_npn_array
ECOL c_hold 0 b 0 1
VOUT c_hold c_out 0
BERR err 0 V = 100*(I(VOUT)/({m_ratio}*{i_ref}) - 1)

.control
set num_threads=1
op
let ratio_error_pct = v(err)
* mean beta of the active units, (I_C,ref + I_C,out) / I_B, with I_ref = -i(VDD); computed here,
* as a B source dividing by a branch current overflows while op iterates at 125 degC
let beta = (-i(vdd) - i(vdio) + i(vout))/i(vdio)
let vbe_v = v(b)
let i_out_ma = 1000*i(vout)
echo "ratio_error_pct = $&ratio_error_pct"
echo "beta = $&beta"
echo "vbe_v = $&vbe_v"
echo "i_out_ma = $&i_out_ma"
.endc
.end
