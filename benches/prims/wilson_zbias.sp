wilson_zbias: |Z(VB)| of t_wilson_bias, quiescent and with the P1dB reversed base current forced into VB
* -----------------------------------------------------------------------------
* wilson_zbias.sp  impedance at VB at two load points
* -----------------------------------------------------------------------------
* 1 A ac into VB, 1 Hz to 20 GHz at 100 points per decade (design review DR-10). z_max_ohm is the worst
* of both load points from 1 Hz to 100 MHz; from 100 MHz to 20 GHz the peak, its frequency and the
* least real part. i_rev_a: the hand avalanche figure for pa_output at P1dB, 2.2 V, 125 degC.
.include "$ROOT/build/bench/wilson_bias.inc"

VCC vcc 0 {vdd}
* VCCO follows VCC through a 0 V source, so that one supply sweep (sg13pa.measure.two_pass) moves both
VCCO vcco vcc 0
IREF iref 0 {iref_a}
IAC 0 vb dc 0 ac 1
IREV 0 vb dc 0
* the output emitters through VEOUT (their current), the loop closed between CQ and CS by VJOIN (I_ref)
VEOUT eout 0 0
VJOIN cq cs 0
X1 vcc vcco iref vb eout cq cs 0 t_wilson_bias

.control
set num_threads=1
ac dec 100 1 20e9
let zm = mag(v(vb))
let rez = real(v(vb))
* the quiescent curve for the datasheet's plot (studies/wilson_zbias), in the run's folder
wrdata zbias_curve.txt v(vb)
* this sweep's points do not fall on 100 MHz (the last under it is 97.9 MHz), so the window's end is
* read by interpolation too: |Z| still rises there at hot corners, and the point read up to 2.3 % low
meas ac zq_points max zm from=1 to=100e6
meas ac z_1khz_ohm find zm at=1e3
meas ac z_100mhz_ohm find zm at=100e6
let zq = (zq_points gt z_100mhz_ohm) * zq_points + (zq_points le z_100mhz_ohm) * z_100mhz_ohm
meas ac z_peak_ohm max zm from=100e6 to=20e9
meas ac re_z_min_ohm min rez from=100e6 to=20e9
* the peak's frequency: where |Z| above 100 MHz reaches its largest value
let zhi = (real(frequency) ge 100e6) * zm
let zpk = vecmax(zhi)
let z_peak_ghz = vecmax((zhi ge zpk) * real(frequency)) / 1e9
alter irev dc = i_rev
ac dec 100 1 100e6
let zm2 = mag(v(vb))
meas ac zs max zm2 from=1 to=100e6
let zq = ac1.zq
let z_max_ohm = (zq gt zs) * zq + (zq le zs) * zs
echo "z_max_ohm = $&z_max_ohm"
echo "z_quiescent_max_ohm = $&zq"
echo "z_sinking_max_ohm = $&zs"
let z_1khz_ohm = ac1.z_1khz_ohm
echo "z_1khz_ohm = $&z_1khz_ohm"
let z_100mhz_ohm = ac1.z_100mhz_ohm
echo "z_100mhz_ohm = $&z_100mhz_ohm"
let z_peak_ohm = ac1.z_peak_ohm
echo "z_peak_ohm = $&z_peak_ohm"
let z_peak_ghz = ac1.z_peak_ghz
echo "z_peak_ghz = $&z_peak_ghz"
let re_z_min_ohm = ac1.re_z_min_ohm
echo "re_z_min_ohm = $&re_z_min_ohm"
.endc
.end
