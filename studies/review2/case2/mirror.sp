* case 2b: mirror, 12 reference units (diode-connected, fed 5 mA) : 24 output units, npn13G2 Nx=1
* 0.417 mA per emitter; output collector at VCCO = 2.0 V. Wiring resistance in the output
* emitters' path only: re_common (one resistor for the group) or re_unit (one per emitter).
.lib cornerHBT.lib hbt_typ
.param re_common=1u re_unit=1u vcco=2.0
.subckt unit_re c b e re=1u
XQ c b ei 0 npn13G2 Nx=1
RE ei e {re}
.ends
VCC vcc 0 2.0
IREF vcc vb 5m
XR vb vb 0 0 npn13G2 Nx=1 m=12
XO co vb eo unit_re re={re_unit} m=24
REC eo 0 {re_common}
VCCO co 0 {vcco}
.control
set num_threads=1
* name, re_common (ohm), re_unit (ohm per emitter), vcco (V); bounded: 7 runs
op
print v(vb) v(xr.t) v(xo.xq.t)
let iq0 = -i(vcco)*1e3
print iq0
alterparam re_common=0.5
reset
op
let iq_c05 = -i(vcco)*1e3
let vdrop_mv = v(eo)*1e3
print iq_c05 vdrop_mv
alterparam re_common=1u
alterparam re_unit=12
reset
op
let iq_u12 = -i(vcco)*1e3
print iq_u12
alterparam re_unit=1u
alterparam re_common=0.1
reset
op
let iq_c01 = -i(vcco)*1e3
print iq_c01
alterparam re_common=0.25
reset
op
let iq_c025 = -i(vcco)*1e3
print iq_c025
alterparam re_common=1u
alterparam vcco=0.85
reset
op
let iq0_vce085 = -i(vcco)*1e3
print iq0_vce085 v(xr.t) v(xo.xq.t)
alterparam re_common=0.5
reset
op
let iq_c05_vce085 = -i(vcco)*1e3
print iq_c05_vce085
.endc
.end
