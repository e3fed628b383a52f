ls: one 60 GHz drive point of t_wilson_bias's device set with an ideal tuner at the load and a 2f0 short
* -----------------------------------------------------------------------------
* ls.sp  clamped mean, power and SOA peaks at one drive
* -----------------------------------------------------------------------------
* header.inc (written by tests/test_hand_pa_output.py) holds the kit's corner sections, the test
* cell and stub model includes, .temp, vdd, iref_a, f0, the drive iin_a and the window; network.inc
* the element lines of C_in, TL_E (XTLE from node tle), the ideal tuner (LFEED from feed, CBLK,
* RLD from node ld, the 2f0 trap LTRAP and CTRAP) and the .ic of every unit's thermal node.
* The drive is an ideal sine current into RFIN; RBIG gives RFIN a DC path. 50 periods at 64
* points per period; figures over the last `window` periods.
.include header.inc
VCC vcc 0 {vdd}
VFEED feed 0 {vdd}
IREF iref 0 {iref_a}
VJOIN cq cs 0
VTLE eout tle 0
RBIG rfin 0 1meg
IRF 0 drv dc 0 sin(0 {iin_a} {f0_hz})
VIIN drv rfin 0
X1 vcc vcco iref vb eout cq cs 0 t_wilson_bias
.include network.inc

.control
set num_threads=1
let period = 1 / f0
let tstep = period / 64
let tstop = 50 * period
let t1 = tstop - window * period
tran $&tstep $&tstop
let tw = tstop - t1
meas tran icc_mean avg i(vfeed) from=$&t1 to=$&tstop
meas tran icore_mean avg i(vcc) from=$&t1 to=$&tstop
meas tran itle_mean avg i(vtle) from=$&t1 to=$&tstop
meas tran iin_peak max i(viin) from=$&t1 to=$&tstop
let wt = 2 * 3.141592653589793 * f0 * time
let vc1 = v(ld) * cos(wt)
let vs1 = v(ld) * sin(wt)
meas tran ac1 integ vc1 from=$&t1 to=$&tstop
meas tran as1 integ vs1 from=$&t1 to=$&tstop
let pinst = v(rfin) * i(viin)
meas tran ein integ pinst from=$&t1 to=$&tstop
let vcb = v(vcco) - v(vb)
let veb = v(eout) - v(vb)
meas tran vcb_peak max vcb from=$&t1 to=$&tstop
meas tran veb_peak max veb from=$&t1 to=$&tstop
meas tran vb_mean avg v(vb) from=$&t1 to=$&tstop
let a1 = 2 * ac1 / tw
let b1 = 2 * as1 / tw
let pout_w = (a1^2 + b1^2) / (2 * rload)
let pin_w = ein / tw
let icc_ma = -1000 * icc_mean
let icore_ma = -1000 * icore_mean
let itle_ma = 1000 * itle_mean
let iin_peak_ma = 1000 * iin_peak
echo "icc_ma = $&icc_ma"
echo "icore_ma = $&icore_ma"
echo "itle_ma = $&itle_ma"
echo "iin_peak_ma = $&iin_peak_ma"
echo "pout_w = $&pout_w"
echo "pin_w = $&pin_w"
echo "vcb_peak_v = $&vcb_peak"
echo "veb_peak_v = $&veb_peak"
echo "vb_mean_v = $&vb_mean"
.endc
.end
