# wilson_attempts: three bias cores, margin and |Z(VB)| at seven points

The wilson_bias datasheet records three attempts at the bias core's impedance and loop margin. The
decks of the first two were lost, so they are rebuilt here as schematics of the kit's devices
(sg13_lv_nmos and sg13_lv_pmos, npn13G2, rppd, cap_cmim) from the one line that the datasheet kept
for each. The third is the current design's schematic (build/netlist/t_wilson_bias.spice). No
ideal element sits inside any core; the benches supply ideal sources for VCC, VCCO, IREF and the
probes only.

## 1. The attempts

Each rebuilt attempt takes t_wilson_bias's name and ports (VCC, VCCO, IREF, VB, E_OUT, CQ, CS,
GND) and holds the same npn_array (build/netlist's npn_array_mirror), so the project's benches run
on it unchanged. Where the description says "the same", the current sizes are used. The sizes
that the descriptions leave open were chosen here and are listed below.

| attempt | recorded description | as rebuilt |
|---|---|---|
| 1 (attempt1.spice) | the same sense and comparison, PMOS cascoded pull-up and NMOS sink, Y dominant, 6 pF at VB | R_s, R_r, R_pu and cmp_p, cmp_n, M_ec, M_dn as drawn today; no cmp_c, so M2 drains into the diode M_c at Z and M_d's drain is Y; M_pu feeds VB through a PMOS cascode M_puc (4 x 10 um, l 0.13 um, own NWell) with its gate at Z, as M_ec's; Y is the only high-impedance node, with no capacitor added; 12 cap_cmim units of 18 x 18 um at VB (5.9 pF, C_b and eight more) |
| 2 (attempt2_core.spice with attempt2_cd49.spice or attempt2_cd98.spice) | as 1 with R_d + 49 to 98 pF C_d and smaller comparison devices | attempt 1 with cmp_p at half width (2 x 4 fingers of 5 um, l 0.3 um, no dummies) and cmp_n at half width (2 x 2 fingers of 4 um, l 0.3 um); R_d as today (rppd 40 x 0.5 um, 5 ohm) into C_d of 8 or 16 of today's units (49 or 98 pF); the 5.9 pF at VB kept |
| 3 (the design) | NMOS cascode mirror (cmp_c) raises M2's drain, M_pu without cascode, R_d 5 ohm + 147 pF | build/netlist/t_wilson_bias.spice as `make` writes it |

The seven points are those of the datasheet's table. Each names the MOS process; the resistor,
capacitor and HBT sections are those of the sign-off corner with that process
(signoff/prims.limits.toml): tt is typ, ff fast, ss slow, sf slowhbt_fastpassive and fs
fasthbt_slowpassive.

| point | sign-off corner | cornerMOSlv, RES, CAP, HBT | temp, degC | VCC = VCCO, V |
|---|---|---|---|---|
| fs/-40/2.2 | fasthbt_slowpassive | mos_fs, res_wcs, cap_wcs, hbt_bcs | -40 | 2.2 |
| ff/-40/2.2 | fast | mos_ff, res_bcs, cap_bcs, hbt_bcs | -40 | 2.2 |
| ss/125/1.8 | slow | mos_ss, res_wcs, cap_wcs, hbt_wcs | 125 | 1.8 |
| ff/125/1.8 | fast | mos_ff, res_bcs, cap_bcs, hbt_bcs | 125 | 1.8 |
| tt/27/1.8 | typ | mos_tt, res_typ, cap_typ, hbt_typ | 27 | 1.8 |
| ss/-40/1.8 | slow | mos_ss, res_wcs, cap_wcs, hbt_wcs | -40 | 1.8 |
| sf/125/1.8 | slowhbt_fastpassive | mos_sf, res_bcs, cap_bcs, hbt_wcs | 125 | 1.8 |

## 2. Measurement and running it

Every attempt is measured by the sign-off benches themselves: wilson_zbias (|Z(VB)| from 1 Hz to
100 MHz at 100 points per decade, quiescent and with 0.8 mA forced into VB, the worst of both as
z_max_ohm) and wilson_loop (the margin by Tian's two-run probe between CQ and CS, not a loop break
with a large L and C). The loop bench prints a margin only where T(0) > 0. Both run through the
project's runner `sg13pa.measure.two_pass`, as signoff runs them; ../run_point.sh writes its header
(the kit's corner sections, `.temp`, `.param vdd`) and a .spiceinit loading the kit's OSDI models.
Attempt 3 also runs through `signoff sim signoff/prims.toml wilson_zbias` (and `wilson_loop`)
`--schematic --corner X --at temp=T --at vdd=V` at each point, and `summary.py` fails the study
unless the driver's figures equal signoff's within 1e-6 (relative).

    make                                   # at the project root first (build/netlist, the .venv)
    make -C studies/wilson_attempts -j 2   # 70 runs in build/study_wilson_attempts, then summary.py
    make -C studies/wilson_attempts probes # attempt 1's loop at four points beside ss/-40/1.8

The tables go to `figures.md` (a generated file, committed with its generator). The run took
171 s on two cores (335 s of CPU). Where the runner finds no operating point for attempt 1 or 2
(its start from scratch and its pass 1 both fail), the point is printed as such and counts in the
tables; for attempt 3 it fails the study, as does any other error. The summary is tested in
tests/test_study_wilson_attempts.py.

## 3. Figures

From `make -C studies/wilson_attempts -j 2` on commit b783862, 2026-12-21, ngspice-45. Attempt 3
by the driver and by `signoff sim --schematic` were equal in every figure.

The worst of each attempt over the seven points is given below. A margin is the least over the
points where T(0) > 0; |Z| is z_max_ohm.

| attempt | least margin, deg | points without a margin | worst \|Z(VB)\| to 100 MHz, ohm |
|---|---|---|---|
| 1 | -43.9 at tt/27/1.8 (unstable at all four points measured) | 2 with T(0) < 0; 1 without an operating point | 2.54 at sf/125/1.8 (of an unstable loop) |
| 2, C_d 49 pF | 34.9 at tt/27/1.8 | 2 with T(0) < 0; 2 without an operating point | 2.88 at ff/125/1.8 |
| 2, C_d 98 pF | 53.3 at tt/27/1.8 | 2 with T(0) < 0; 1 without an operating point | 2.88 at ff/125/1.8 |
| 3 (schematic) | 43.9 at ss/-40/1.8 | 2 with T(0) < 0 | 1.83 at sf/125/1.8 |

Each point's T(0), crossing, margin, |Z| at both load points, the peak above 100 MHz and the least
Re Z are in `figures.md`.

The datasheet's earlier table gave -75 deg and 1.1 ohm for attempt 1, 5 to 38 deg and 1.2 to
2.1 ohm for attempt 2, and 39 deg and 1.73 ohm for attempt 3 on its schematic. The new figures
differ in every row. For attempts 1 and 2 the circuits are rebuilt from their descriptions, not
the lost decks, so a difference there says nothing about the old runs. For attempt 3 the old
figure came from a scratch probe that was not kept; the design or the benches may have changed
since.

## 4. Findings

- At fs/-40/2.2 and ff/-40/2.2 every attempt has T(0) < 0 (-2074 to -7541), so no margin is
  measured there. All four share the npn_array, whose base node has a negative DC conductance at
  2.2 V (the wilson_avalanche study); the loop bench's first-crossing margin cannot judge those
  points, and this study makes no Nyquist count either.
- Attempt 1 crosses at 1.45 to 1.82 GHz with -38 to -44 deg: unstable wherever a margin is
  measured. Its |Z| and its negative Re Z (down to -30.7 ohm) are the AC solution about an
  unstable operating point and describe no working circuit.
- Attempt 2 crosses at 0.46 to 0.80 GHz, below attempt 1. With 98 pF of C_d it holds 53 to 64
  deg, more than attempt 3, but its |Z| reaches 2.47 to 2.88 ohm at the three 125 degC points.
  Its half-width comparison gives a lower T(0) than attempt 3 at the same points (288 to 1090
  against 582 to 2835), and its |Z| at 100 MHz is higher at each 125 degC point (2.47 to 2.85
  against 1.58 to 1.83 ohm).
- Attempt 3 holds 43.9 to 54.1 deg at the five points with T(0) > 0 and |Z| 0.41 to 1.83 ohm;
  |Z| misses the 1.5 ohm row at the three 125 degC points (1.58 to 1.83 ohm).
- No operating point was found for attempts 1 and 2 at ss/-40/1.8 by either bench. For attempt 1
  the runner also failed at ss/-40/2.0 and ss/-40/2.2, and ran at ss/27/1.8 (-43.8 deg) and
  tt/-40/1.8 (-48.4 deg) (`make -C studies/wilson_attempts probes -j 2`, the loop bench only,
  commit d394ee5, 2026-12-21). The cause was not found. For attempt 2 with 49 pF the runner
  failed on zbias at fs/-40/2.2 and on loop at ss/125/1.8, while the other bench ran at each of
  those points. The two decks are the same circuit at DC, so those two failures lie in the
  runner's start, not in the circuit.
