wilson_dc: operating point of t_wilson_bias with the output collectors at VCCO = VCC
* -----------------------------------------------------------------------------
* wilson_dc.sp  operating point, lv pairs and sink capacity
* -----------------------------------------------------------------------------
* iq_ma: the output groups' collector current I(VCCO); i_core_ma: the bias core's I(VCC), IREF's
* path included; iref_headroom_v: the voltage across the ideal IREF sink; lv_pair_max_v: the
* largest terminal-pair voltage of any sg13_lv device (wilson_lv.inc); sink_ma: the largest
* current forced into VB before VB rises by 2 mV; i_ref_ma: the reference group's collector
* current; ib_out_ua: the output groups' base current (negative: reversed, into VB).
* iref_a and the lv pairs come from design/pa_output.toml through the includes that
* `python -m sg13pa.build` writes; a missing include is an error, not a default.
.include "$ROOT/build/bench/wilson_bias.inc"

VCC vcc 0 {vdd}
* VCCO follows VCC through a 0 V source, so that one supply sweep (sg13pa.measure.two_pass) moves both
VCCO vcco vcc 0
IREF iref 0 {iref_a}
* the sink test source: DC only, swept by the dc analysis below
IFORCE 0 vb dc 0
* the output emitters through VEOUT (their current), the loop closed between CQ and CS by VJOIN (I_ref)
VEOUT eout 0 0
VJOIN cq cs 0
X1 vcc vcco iref vb eout cq cs 0 t_wilson_bias

.control
set num_threads=1
op
let iq_ma = -1000*i(vcco)
let i_core_ma = -1000*i(vcc) - iq_ma
let iref_headroom_v = v(iref)
let vb_v = v(vb)
let i_ref_ma = -1000*i(vjoin)
let ib_out_ua = 1e6*i(veout) - 1000*iq_ma
echo "iq_ma = $&iq_ma"
echo "i_core_ma = $&i_core_ma"
echo "iref_headroom_v = $&iref_headroom_v"
echo "vb_v = $&vb_v"
echo "i_ref_ma = $&i_ref_ma"
echo "ib_out_ua = $&ib_out_ua"
.endc
.include "$ROOT/build/bench/wilson_lv.inc"
.control
* sink capacity: VB's rise against a current forced into it, 0 to 4 mA in 50 uA steps: the last
* point before VB has risen 2 mV or the slope dVB/dI passes 1.5 ohm, 4 mA where neither happens.
* At -40 degC continuation loses the self-heating units at the sweep's second point, whatever the
* step, and ngspice's gmin stepping picks that point up.
dc IFORCE 0 4m 50u
let dvb = v(vb) - v(vb)[0]
let n = length(dvb)
let over = ((dvb[1,n-1] gt 2e-3) + ((dvb[1,n-1] - dvb[0,n-2]) / 50e-6 gt 1.5)) gt 0
let k = vecmin(over * (vector(n-1) + 1) + (1 - over) * n)
let sink_ma = (k lt n) * (k - 1) * 0.05 + (k ge n) * 4
echo "sink_ma = $&sink_ma"
.endc
.end
