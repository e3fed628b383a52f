pa_output_sp: S-parameters of pa_output, 50 ohm ports, 1 to 200 GHz
* -----------------------------------------------------------------------------
* sp.sp  small-signal gain and stability on the schematic
* -----------------------------------------------------------------------------
* 0.5 GHz steps; sp_figures.py reads sp_curve.txt for K and mu
.include "$ROOT/build/bench/wilson_bias.inc"

VCC vcc 0 {vdd}
VCCO vcco vcc 0
IREF iref 0 {iref_a}
V1 rfin 0 dc 0 ac 1 portnum 1 z0 50
V2 rfout 0 dc 0 ac 1 portnum 2 z0 50
X1 rfin rfout vcc vcco iref vb 0 pa_output

.control
set num_threads=1
sp lin 399 1e9 200e9
wrdata sp_curve.txt s_1_1 s_2_1 s_1_2 s_2_2
let gp = mag(s_2_1)^2 / (1 - mag(s_1_1)^2)
let gp_db = 10*log10(gp)
meas sp gp_60_db find gp_db at=60e9
let s11_db = 20*log10(mag(s_1_1))
let s22_db = 20*log10(mag(s_2_2))
meas sp s11_60_db find s11_db at=60e9
meas sp s22_60_db find s22_db at=60e9
echo "gp_ngspice_db = $&gp_60_db"
echo "s11_db = $&s11_60_db"
echo "s22_db = $&s22_60_db"
.endc
.end
