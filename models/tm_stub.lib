* inductor2: TopMetal2 single-turn square loop, lumped L-R with a skin-effect ladder (nr_r = 1 only).
* -----------------------------------------------------------------------------
* tm_stub.lib  lumped L-R model of the TopMetal2 loop inductor2
* -----------------------------------------------------------------------------
* Include with `.include models/tm_stub.lib`. Schematic: XL1 LA LB GND inductor2 w=6u s=10u d=28u nr_r=1
* Geometry: inner square side d, trace width w, port gap s centred in one side; LA and LB the gap's ends.
* Formulas and their sources: the Python twin, sg13pa.hand.tm_stub (same names); tests/test_tm_stub_model.py
* holds this file to it in ngspice. No trace capacitance here: the extraction writes it as capacitors (DR-1).
* Kit numbers (the kit's ITF, typical, CONDUCTOR TopMetal2): RPSQ 0.011 ohm/sq, THICKNESS 3.0 um.
* Valid for the loop alone: leads beyond the gap's end faces, substrate loss and coupling are not modelled.

.subckt inductor2 LA LB SUB w=6u s=10u d=28u nr_r=1
.param rsh = 0.011
.param tm = 3.0u
.param f0 = 60e9
.param gmd = 0.2235
.param pi_ = 3.141592653589793
.param mu0 = {4e-7*pi_}
* Fitted to the filament solve (sg13pa.hand.tm_stub_check) at the design sizes w 6 s 4 d 28.2 and
* w 10 s 6 d 46.5 um, 60 GHz: the crowded current's centre line d + kap w, the crowding corner fcr.
.param kap = 0.68
.param fcr = 2.5e9
* centre-line side, each half of the gapped side, path length LA to LB
.param a = {d + w}
.param b = {(a - s)/2}
.param wt = {w + tm}
.param len = {4*a - s}
* Grover's parallel filaments: mutual = 1e-7 (g(l4-l1) - g(l3-l1) - g(l4-l2) + g(l3-l2)), g as below
.func gf(u, dd) {u*ln(u/dd + sqrt(u*u/(dd*dd) + 1)) - sqrt(u*u + dd*dd)}
* Rosa/Grover rectangular bar: self = 2e-7 l (ln(2 l / wt) + 1/2 + gmd wt / l)
.func lself(l) {2e-7*l*(ln(2*l/wt) + 0.5 + gmd*wt/l)}
* five segments on a centre line of side aa
.func mwe(aa) {1e-7*(gf(aa, aa) - gf(0, aa) - gf(0, aa) + gf(-aa, aa))}
.func mns(aa) {1e-7*(gf(-s/2 + aa/2, aa) - gf(0, aa) - gf(-s/2 - aa/2, aa) + gf(-aa, aa))}
.func mss(aa) {1e-7*(gf(aa, gmd*wt) - gf((aa + s)/2, gmd*wt) - gf((aa + s)/2, gmd*wt) + gf(s, gmd*wt))}
.func lloop(aa) {3*lself(aa) + 2*lself((aa - s)/2) - 2*mwe(aa) - 4*mns(aa) + 2*mss(aa)}
.param l_dc = {lloop(a)}
.param r_dc = {rsh*len/w}
* Wheeler's incremental-inductance rule on the self terms: R_hf = (2/pi) Rs (len/wt - 5 gmd)
.param rs0 = {sqrt(pi_*f0*mu0*rsh*tm)}
.param r_hf0 = {2/pi_*rs0*(len/wt - 5*gmd)}
.param r_t0 = {sqrt(r_dc*r_dc + r_hf0*r_hf0)}
* two skin branches, corners f0/2 and 2 f0: R(f0) and dlnR/dlnf at f0 equal those of sqrt(R_dc^2 + R_hf^2)
.param slope = {25*r_hf0*r_hf0/(16*r_t0)}
.param r1 = {(r_t0 - r_dc - slope/5)/0.6}
.param r2 = {slope - r1}
.param l1 = {r1/(pi_*f0)}
.param l2 = {r2/(4*pi_*f0)}
* crowding branch: above fcr the current leaves the outer part of the trace, L falls to that of
* the centre line d + kap w and R rises by r3
.param l3 = {l_dc - lloop(d + kap*w)}
.param r3 = {2*pi_*fcr*l3}
.param l0 = {l_dc - l1 - l2 - l3}
R0 LA n1 {r_dc}
L0 n1 n2 {l0}
R1 n2 n3 {r1}
L1 n2 n3 {l1}
R2 n3 n4 {r2}
L2 n3 n4 {l2}
R3 n4 LB {r3}
L3 n4 LB {l3}
* SUB: tied to LA by 1 Tohm (1 pA per volt, nothing at 60 GHz) so that a SUB net wired to nothing
* else still has a DC path. The value is infinite, and ngspice stops with this element's name, unless
* nr_r = 1 and the size is legal (w, s >= 2 um, TopMetal2's minimum width and space; s < d; every
* ladder element positive).
Rguard_nr_r1_legal_size SUB LA {1e12/((nr_r == 1)*(w >= 2u)*(s >= 2u)*(d > s)*(r1 > 0)*(r2 > 0)*(l3 > 0)*(l0 > 0))}
.ends inductor2
