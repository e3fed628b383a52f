knee: one npn13G2 unit in common base, emitter current held, VCB swept into forward bias
* -----------------------------------------------------------------------------
* knee.sp  the output unit's knee by a DC sweep
* -----------------------------------------------------------------------------
* header.inc (written by tests/test_hand_pa_output.py) holds the kit's HBT corner, .temp and
* ie_a, nx, le, we and loss. The base sits at 1.2 V so that the collector stays above the
* substrate (GND) at the knee: with the base at 0 V the collector-substrate junction opens and
* carries the current the knee is looking for.
.include header.inc
VB b 0 1.2
VC c b 0
IE e 0 {ie_a}
XQ c b e 0 npn13G2 Nx={nx} le={le} we={we}

.control
set num_threads=1
dc VC 1.0 -1.2 -0.005
let ic = -i(vc)
let vce = v(c) - v(e)
let vbe = v(b) - v(e)
meas dc ic0 find ic at=0
let target = (1 - loss) * ic0
meas dc vcb_knee when ic=$&target
meas dc vce_knee find vce when ic=$&target
meas dc vbe0 find vbe at=0
echo "ic0_a = $&ic0"
echo "vcb_knee_v = $&vcb_knee"
echo "vce_knee_v = $&vce_knee"
echo "vbe0_v = $&vbe0"
.endc
.end
