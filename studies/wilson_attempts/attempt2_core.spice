* wilson_attempt2_core: the second bias core's sense, comparison and output, smaller devices
* -----------------------------------------------------------------------------
* attempt2_core.spice  second bias core without its C_d
* -----------------------------------------------------------------------------
* Rebuilt from the wilson_bias datasheet's one-line description of the second attempt ("as 1 with
* R_d + 49 to 98 pF C_d and smaller comparison devices"; its deck was lost). Attempt 1's circuit
* with the comparison set at half width: cmp_p (M1, M2, M_e, M_pu) 2 x 4 fingers of 5 um, cmp_n
* (M_c, M_d) 2 x 2 fingers of 4 um, lengths as drawn today, no dummies. The cascodes M_ec and
* M_puc and the sink M_dn keep attempt 1's sizes. R_d is the current core's (40 x 0.5 um, 5 ohm);
* its VD node goes out to the C_d bank, which attempt2_cd49.spice or attempt2_cd98.spice adds.

* ports: VCC, G (the IREF pin), VB, C_REF (the sense node), VD (C_d's plate), GND
.subckt attempt2_core VCC G VB C_REF VD GND
* sense, replica and pull-up rppd units (2 x 3.1 um)
XRS0 VCC C_REF GND rppd w=2u l=3.1u m=1 b=0
XRS1 VCC C_REF GND rppd w=2u l=3.1u m=1 b=0
XRS2 VCC C_REF GND rppd w=2u l=3.1u m=1 b=0
XRS3 VCC C_REF GND rppd w=2u l=3.1u m=1 b=0
XRS4 VCC C_REF GND rppd w=2u l=3.1u m=1 b=0
XRS5 VCC C_REF GND rppd w=2u l=3.1u m=1 b=0
XRR VCC R GND rppd w=2u l=3.1u m=1 b=0
XRPU0 VCC RPM GND rppd w=2u l=3.1u m=1 b=0
XRPU1 RPM RPU GND rppd w=2u l=3.1u m=1 b=0
* comparison set, half width
XM1A G G R R sg13_lv_pmos w=20u l=0.3u ng=4
XM1B G G R R sg13_lv_pmos w=20u l=0.3u ng=4
XM2A Z G C_REF R sg13_lv_pmos w=20u l=0.3u ng=4
XM2B Z G C_REF R sg13_lv_pmos w=20u l=0.3u ng=4
XMEA SEC G R R sg13_lv_pmos w=20u l=0.3u ng=4
XMEB SEC G R R sg13_lv_pmos w=20u l=0.3u ng=4
XMPUA PUC G RPU R sg13_lv_pmos w=20u l=0.3u ng=4
XMPUB PUC G RPU R sg13_lv_pmos w=20u l=0.3u ng=4
XMCA Z Z GND GND sg13_lv_nmos w=8u l=0.3u ng=2
XMCB Z Z GND GND sg13_lv_nmos w=8u l=0.3u ng=2
XMDA Y Z GND GND sg13_lv_nmos w=8u l=0.3u ng=2
XMDB Y Z GND GND sg13_lv_nmos w=8u l=0.3u ng=2
* cascodes, sink and R_d
XMEC Y Z SEC SEC sg13_lv_pmos w=40u l=0.13u ng=4
XMPUC VB Z PUC PUC sg13_lv_pmos w=40u l=0.13u ng=4
XMDN VB Y GND GND sg13_lv_nmos w=40u l=0.13u ng=8
XRD VB VD GND rppd w=40u l=0.5u m=1 b=0
.ends attempt2_core
