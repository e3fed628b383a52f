ls_p1db: one 60 GHz drive point from a 50 ohm source at the hand P_av for P1dB, ideal tuner at the load, 2f0 short
* -----------------------------------------------------------------------------
* ls_p1db.sp  the load line's clamped point at the hand P1dB drive
* -----------------------------------------------------------------------------
* Run by sg13pa.measure.two_pass, which includes the header and the test cell's netlist and starts
* the transient from its own operating point (at 2.2 V ngspice's stepping alone does not converge).
* The header (written by tests/test_hand_pa_output.py) holds the kit's corner sections, the stub
* model, .temp, vdd, iref_a, f0, the source's EMF amplitude vs_v and resistance rs_ohm, the window,
* the element lines of C_in, TL_E (XTLE from node tle), the ideal tuner (LFEED from feed, CBLK, RLD
* from node ld, the 2f0 trap LTRAP and CTRAP) and the .ic of every unit's thermal node. 50 periods
* at 64 points per period; figures over the last `window` periods. swing_v is the collectors'
* fundamental amplitude.
VCC vcc 0 {vdd}
* the collector feed follows VCC through a 0 V source, so that one supply sweep moves both
VFEED feed vcc 0
IREF iref 0 {iref_a}
VJOIN cq cs 0
VTLE eout tle 0
VRF src 0 dc 0 sin(0 {vs_v} {f0_hz})
RSRC src drv {rs_ohm}
VIIN drv rfin 0
X1 vcc vcco iref vb eout cq cs 0 t_wilson_bias

.control
set num_threads=1
let period = 1 / f0
let tstep = period / 64
let tstop = 50 * period
let t1 = tstop - window * period
tran $&tstep $&tstop
let tw = tstop - t1

* means
meas tran icc_mean avg i(vfeed) from=$&t1 to=$&tstop
meas tran itotal_mean avg i(vcc) from=$&t1 to=$&tstop
meas tran itle_mean avg i(vtle) from=$&t1 to=$&tstop
meas tran iin_peak max i(viin) from=$&t1 to=$&tstop
meas tran vb_mean avg v(vb) from=$&t1 to=$&tstop

* fundamentals at the load and the collectors
let wt = 2 * 3.141592653589793 * f0 * time
let lc = v(ld) * cos(wt)
let ls = v(ld) * sin(wt)
let cc = v(vcco) * cos(wt)
let cs = v(vcco) * sin(wt)
meas tran lc1 integ lc from=$&t1 to=$&tstop
meas tran ls1 integ ls from=$&t1 to=$&tstop
meas tran cc1 integ cc from=$&t1 to=$&tstop
meas tran cs1 integ cs from=$&t1 to=$&tstop
let pinst = v(rfin) * i(viin)
meas tran ein integ pinst from=$&t1 to=$&tstop

* peaks
let vcb = v(vcco) - v(vb)
let veb = v(eout) - v(vb)
meas tran vcb_peak max vcb from=$&t1 to=$&tstop
meas tran veb_peak max veb from=$&t1 to=$&tstop

let pout_w = ((2 * lc1 / tw)^2 + (2 * ls1 / tw)^2) / (2 * rload)
let swing_v = 2 * sqrt(cc1^2 + cs1^2) / tw
let pin_w = ein / tw
let icc_ma = -1000 * icc_mean
let icore_ma = -1000 * itotal_mean - icc_ma
let itle_ma = 1000 * itle_mean
let iin_peak_ma = 1000 * iin_peak
echo "icc_ma = $&icc_ma"
echo "icore_ma = $&icore_ma"
echo "itle_ma = $&itle_ma"
echo "iin_peak_ma = $&iin_peak_ma"
echo "pout_w = $&pout_w"
echo "pin_w = $&pin_w"
echo "swing_v = $&swing_v"
echo "vcb_peak_v = $&vcb_peak"
echo "veb_peak_v = $&veb_peak"
echo "vb_mean_v = $&vb_mean"
.endc
.end
