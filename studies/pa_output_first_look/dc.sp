pa_output_dc: operating point of pa_output, RFIN and RFOUT on 50 ohm
* -----------------------------------------------------------------------------
* dc.sp  quiescent point of the stage on its schematic
* -----------------------------------------------------------------------------
.include "$ROOT/build/bench/wilson_bias.inc"

VCC vcc 0 {vdd}
* VCCO follows VCC through a 0 V source: one supply sweep moves both
VCCO vcco vcc 0
IREF iref 0 {iref_a}
RSRC rfin 0 50
RLOAD rfout 0 50
X1 rfin rfout vcc vcco iref vb 0 pa_output

.control
set num_threads=1
op
let iq_ma = -1000*i(vcco)
let i_vcc_ma = -1000*i(vcc) - iq_ma
let i_total_ma = -1000*i(vcc)
let iref_headroom_v = v(iref)
let vb_v = v(vb)
let ve_v = v(x1.e)
let vc_v = v(x1.c)
echo "iq_ma = $&iq_ma"
echo "i_vcc_ma = $&i_vcc_ma"
echo "i_total_ma = $&i_total_ma"
echo "iref_headroom_v = $&iref_headroom_v"
echo "vb_v = $&vb_v"
echo "ve_v = $&ve_v"
echo "vc_v = $&vc_v"
.endc
.end
