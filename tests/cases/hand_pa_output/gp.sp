gp: operating power gain at f0 of t_wilson_bias's device set in common base with C_in, TL_E and an ideal load
* -----------------------------------------------------------------------------
* gp.sp  small-signal G_P at f0 against the hand two-port
* -----------------------------------------------------------------------------
* header.inc (written by tests/test_hand_pa_output.py from design/pa_output.toml) holds the kit's
* corner sections, the test cell and stub model includes, .temp, vdd, iref_a and f0, and
* network.inc the element lines of C_in (XCIN), TL_E (XTLE) and the load (RLD and LLD or CLD from
* node ld to ground). The collectors are fed through an ideal choke; the load hangs on them
* through an ideal DC block. G_P = P_load / P_in with P_in delivered into RFIN.
.include header.inc
VCC vcc 0 {vdd}
VFEED feed 0 {vdd}
LCHOKE feed vcco 1u
CBLK vcco ld 1n
IREF iref 0 {iref_a}
VJOIN cq cs 0
RSRC src rfin 50
VRF src 0 dc 0 ac 1
X1 vcc vcco iref vb eout cq cs 0 t_wilson_bias
.include network.inc

.control
set num_threads=1
op
let iq_a = -i(vfeed)
let vb_v = v(vb)
echo "iq_a = $&iq_a"
echo "vb_v = $&vb_v"
ac lin 1 $&f0 $&f0
let iin = (v(src) - v(rfin)) / 50
let pin = real(v(rfin) * conj(iin)) / 2
let pld = real(v(ld) * conj(i(vld))) / 2
let gp_db = 10 * log10(pld / pin)
let zin = v(rfin) / iin
let zin_re = real(zin)
let zin_im = imag(zin)
echo "gp_db = $&gp_db"
echo "zin_re_ohm = $&zin_re"
echo "zin_im_ohm = $&zin_im"
.endc
.end
