# mirror_cc: common-centroid sg13_lv MOS set

Groups of sg13_lv nmos or pmos unit instances (the same w per finger, fingers and l in every
unit) with a common gate, each group with its own drain and source nets, ratioed 1 : N by unit
count, dummies at the row ends, in a pattern given like npn_array's. The generator computes each
group's centroid and refuses a pattern whose centroids lie more than `centroid_tol_pitch` apart.
It draws the bias core's comparison (cmp_p: M1, M2, M_e, M_pu), its NMOS mirror (cmp_n) and
cascodes (cmp_c), and, as one-unit sets, M_ec and M_dn.

Generator: `sg13pa.prims.mirror_cc`, `sg13pa.prims.mirror_cc_layout` (laygo2 templates over the
SG13_dev nmos / pmos PCells, a guard_ring p-tap ring for nmos, an n-tap ring with its NWell on the bulk net for
pmos), netlist `src/sg13pa/netlist/templates/mirror_cc.spice.j2`. The kit's PCell and model take
w as the total over the fingers; the design gives w per finger.

## Parameters

| parameter | legal range | t_mirror_cc (design [wilson.cmp_p]) | t_mirror_cc_n ([wilson.cmp_n]) |
|---|---|---|---|
| device | nmos or pmos | pmos | nmos |
| w_um (per finger) | the PCell's 0.15 to 10 um, on the 5 nm grid (10 nm under 0.3 um) | 10 | 8 |
| l_um | 0.13 to 10 um | 0.3 | 0.3 |
| ng | 1 to the PCell's maximum | 4 | 2 |
| pattern | rows of equal length, capitals = groups, `x` dummies at row ends | `xABCDx`, `xDCBAx` | `xABx`, `xBAx` |
| groups | name, drain net, source net; drain = gate: diode | A (G, R), B (ZC, C_REF), C (SEC, R), D (VB, RPU) | A (Z, GND), B (YD, GND) |
| gate, bulk | net names | G, R | Z, GND |
| ma_per_unit | strap sizing current, at most what the unit's Metal1 strips carry | 0.25 mA | 0.25 mA |
| common_centroid, centroid_tol_pitch | true / false; 0 to 0.5 pitch | true, 0.05 | true, 0.05 |

Every illegal parameter is refused with its legal range before anything is written
(tests/test_mirror_cc_params.py, one case just past each limit).

![t_mirror_cc](t_mirror_cc.png) ![t_mirror_cc_n](t_mirror_cc_n.png)

## Bench and rows

benches/prims/mirror_cc.sp on t_mirror_cc: A is the diode that IREF (0.455 mA) sinks from G;
sources sit 0.4 V under VCC as R and C_REF do in the core; B and C drains are held 0.25 V and D's
0.5 V under the sources, their least in the core at 1.8 V, -40 degC. It prints ratio_error_pct
(the largest |I_x / I_A - 1| of B, C, D with its sign), cmp_error_pct (I_B / I_C - 1, the
comparison's own pair) and each group's error.

| row | limit | why |
|---|---|---|
| mirror_cc_ratio_error | within +-5 % at every corner | M_e's current against M1's sets R_r's current: a 5 % error moves I_ref by 6/11 x 5 % = 2.7 % |
| mirror_cc_ratio_mismatch | sigma of cmp_error_pct <= 2 % over 30 samples | 2 % between M2 and M_e moves their VSG apart by 2 % / (gm/I = 8 /V) = 2.5 mV, 0.6 % of I_ref across the 0.4 V drop |

## Figures

From the same `signoff run signoff/prims.toml -j 8 -v` as the wilson_bias datasheet (extracted t_mirror_cc):

| row | limit | worst | where | range | state |
|---|---|---|---|---|---|
| mirror_cc_ratio_error | +-5 % | -11.46 % | slow -40 degC 1.8 V | -11.46 to -7.75 % | missed, pending |
| mirror_cc_ratio_mismatch | sigma <= 2 % | 0.52 % | typ, 30 samples | | met |

At typ, 27 degC, 2.0 V the groups read B -9.6 %, C -9.6 %, D -1.6 %: B and C, at 0.25 V
source-drain, lose their current to the channel-length modulation of l = 0.3 um against the diode
A; their own ratio (cmp_error_pct) is 0 %. In the core, that 9.6 % lowers R_r's current and so
I_ref by about 5 % at that corner; the wilson_bias_iq row carries it.
