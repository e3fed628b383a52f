pa_output_op: operating point of pa_output's schematic netlist, no drive
* -----------------------------------------------------------------------------
* pa_output_op.sp  quiescent point of the output stage's schematic
* -----------------------------------------------------------------------------
* iq_ma: I(VCCO), the output groups' collector current; i_core_ma: the bias core's I(VCC);
* vb_v: the bias node; ve_mv: the output emitters' DC level, TL_E's drop; iref_headroom_v: the
* voltage across the ideal IREF sink. Run through sg13pa.measure.two_pass with the rendered
* netlist and a header of the kit's corner sections (tests/test_pa_output_netlist.py).
* iref_a comes from design/pa_output.toml through the include that `python -m sg13pa.build` writes.
.include "$ROOT/build/bench/wilson_bias.inc"
.include "$ROOT/models/tm_stub.lib"

VCC vcc 0 {vdd}
* VCCO follows VCC through a 0 V source, so that the runner's supply sweep moves both
VCCO vcco vcc 0
IREF iref 0 {iref_a}
* 50 ohm on both RF ports, no drive
RIN rfin 0 50
ROUT rfout 0 50
X1 rfin rfout vcc vcco iref vb 0 pa_output

.control
set num_threads=1
op
let iq_ma = -1000*i(vcco)
let i_core_ma = -1000*i(vcc) - iq_ma
let vb_v = v(vb)
let ve_mv = 1000*v(x1.e)
let iref_headroom_v = v(iref)
echo "iq_ma = $&iq_ma"
echo "i_core_ma = $&i_core_ma"
echo "vb_v = $&vb_v"
echo "ve_mv = $&ve_mv"
echo "iref_headroom_v = $&iref_headroom_v"
.endc
.end
