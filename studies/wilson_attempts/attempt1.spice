* wilson_attempt1: the first bias core, PMOS-cascoded pull-up, Y dominant, 6 pF at VB
* -----------------------------------------------------------------------------
* attempt1.spice  first bias core, rebuilt from its recorded description
* -----------------------------------------------------------------------------
* Rebuilt from the one-line description that the wilson_bias datasheet kept (its deck was lost);
* the sizes are the current design's where the description says "the same". The sense and the
* comparison are the current core's without the NMOS cascodes cmp_c: M2 drains into the diode
* M_c at Z, and M_d's drain is Y itself. M_pu feeds VB through a PMOS cascode M_puc whose gate
* is Z, as M_ec's is. Nothing at VB but the sink M_dn and 12 cap_cmim units (5.9 pF: C_b and
* eight more). The cell takes t_wilson_bias's name and ports, so the wilson benches run on it
* unchanged; the Makefile puts it after build/netlist's t_mirror_cc, t_mirror_cc_n and
* t_npn_array_split in one file, which hold the subcircuits below.

.subckt t_wilson_bias VCC VCCO IREF VB E_OUT CQ CS GND
XBIAS VCC IREF VB CS GND attempt1_core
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
.ends t_wilson_bias

* ports as the current core's: VCC, G (the IREF pin), VB, C_REF (the sense node), GND
.subckt attempt1_core VCC G VB C_REF GND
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
* cmp_p as drawn: M1 (G), M2 (into Z), M_e (SEC), M_pu (into the cascode at PUC)
XCMPP G C_REF RPU Z SEC PUC R mirror_cc_cmp_p
* cmp_n as drawn: M_c (diode at Z), M_d (drain Y)
XCMPN Z Y GND mirror_cc_cmp_n
XMEC Y Z SEC SEC sg13_lv_pmos w=40u l=0.13u ng=4
XMPUC VB Z PUC PUC sg13_lv_pmos w=40u l=0.13u ng=4
XMDN VB Y GND GND sg13_lv_nmos w=40u l=0.13u ng=8
.ends attempt1_core
