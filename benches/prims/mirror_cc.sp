mirror_cc: current ratios of t_mirror_cc (the bias core's PMOS set) at the core's compliance
* A (M1) is the diode that IREF sinks from G; B (M2), C (M_e) and D (M_pu) mirror it. Sources sit
* sense_drop_v under VCC, as R and C_REF do in the core; the drains are held at the least
* source-drain voltage the core gives each group at 1.8 V, -40 degC (wilson_dc, slow corner):
* 0.25 V for B and C (ZC and SEC), 0.5 V for D (VB). ratio_error_pct is the largest |I_x / I_A - 1|
* of B, C and D, with its sign; cmp_error_pct is I_B / I_C - 1, the comparison's own pair.
.include "$ROOT/build/bench/wilson_bias.inc"

VR r 0 {vdd - sense_drop_v}
IG g 0 {iref_a}
* IREF as a vector for the control section (a .param is not one)
VIA ia_v 0 {iref_a}
VZC zc 0 {vdd - sense_drop_v - 0.25}
VSEC sec 0 {vdd - sense_drop_v - 0.25}
VVB vb 0 {vdd - sense_drop_v - 0.5}
X1 g r r zc sec vb r t_mirror_cc

.control
set num_threads=1
op
let ia = v(ia_v)
let rb = 100*(i(vzc)/ia - 1)
let rc = 100*(i(vsec)/ia - 1)
let rd = 100*(i(vvb)/ia - 1)
let ratio_error_pct = rb
if abs(rc) gt abs(ratio_error_pct)
  let ratio_error_pct = rc
end
if abs(rd) gt abs(ratio_error_pct)
  let ratio_error_pct = rd
end
let cmp_error_pct = 100*(i(vzc)/i(vsec) - 1)
echo "ratio_error_pct = $&ratio_error_pct"
echo "cmp_error_pct = $&cmp_error_pct"
echo "b_error_pct = $&rb"
echo "c_error_pct = $&rc"
echo "d_error_pct = $&rd"
.endc
.end
