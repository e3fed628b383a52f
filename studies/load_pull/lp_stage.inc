* -----------------------------------------------------------------------------
* lp_stage.inc  the stage around t_wilson_bias: supplies, input, device set
* -----------------------------------------------------------------------------
* supplies and reference
VCC vcc 0 {vdd}
IREF iref 0 {iref_a}
VJOIN cq cs 0

* input: 50 ohm source at f0, C_in (design [cin], 2 cap_cmim units), TL_E (design [tl_e])
VRF src 0 dc 0 sin(0 {amp} 60e9)
RSRC src rfin 50
VSI rfin rfin_c 0
XCIN0 rfin_c eout cap_cmim w=12.8u l=12.8u m=1
XCIN1 rfin_c eout cap_cmim w=12.8u l=12.8u m=1
VSE eout eout_l 0
XTLE eout_l 0 0 inductor2 w=6u s=4u d=28.2u nr_r=1

* the device set, collectors through VSC to the tuner node c
VSC c cc 0
X1 vcc cc iref vb eout cq cs 0 t_wilson_bias
