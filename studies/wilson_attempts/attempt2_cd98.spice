* wilson_attempt2_cd98: the second bias core with 16 C_d units (98 pF) and attempt 1's 6 pF at VB
* -----------------------------------------------------------------------------
* attempt2_cd98.spice  second bias core, C_d of 98 pF
* -----------------------------------------------------------------------------
* C_d units as the current core's (sg13_lv_nmos gates, 10 fingers of 10 x 5 um, 6.1 pF each). The
* cell takes t_wilson_bias's name and ports, so the wilson benches run on it unchanged; the
* Makefile joins it to attempt2_core.spice and build/netlist's t_npn_array_split.

.subckt t_wilson_bias VCC VCCO IREF VB E_OUT CQ CS GND
XBIAS VCC IREF VB CS VD GND attempt2_core
XARR CQ VCCO VB GND E_OUT GND npn_array_mirror
XCV0 VB GND cap_cmim w=18u l=18u m=1
XCV1 VB GND cap_cmim w=18u l=18u m=1
XCV2 VB GND cap_cmim w=18u l=18u m=1
XCV3 VB GND cap_cmim w=18u l=18u m=1
XCV4 VB GND cap_cmim w=18u l=18u m=1
XCV5 VB GND cap_cmim w=18u l=18u m=1
XCV6 VB GND cap_cmim w=18u l=18u m=1
XCV7 VB GND cap_cmim w=18u l=18u m=1
XCV8 VB GND cap_cmim w=18u l=18u m=1
XCV9 VB GND cap_cmim w=18u l=18u m=1
XCV10 VB GND cap_cmim w=18u l=18u m=1
XCV11 VB GND cap_cmim w=18u l=18u m=1
XMCD0 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD1 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD2 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD3 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD4 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD5 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD6 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD7 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD8 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD9 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD10 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD11 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD12 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD13 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD14 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
XMCD15 GND VD GND GND sg13_lv_nmos w=100u l=5u ng=10
.ends t_wilson_bias
