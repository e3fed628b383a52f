# Second review: probes and the figures they printed

Every simulated figure below is in a `*.out` file of this folder, printed by `make -C studies/review2`,
which re-runs every probe from an empty run folder: `case1/`, `case2/`, then `plots.py`. Every
ngspice run is one thread (`set num_threads=1`, `OMP_NUM_THREADS=1`), in the run folder
`${TMPDIR:-/tmp}/sg13pa-studies/review2/<case>/` outside the repository (`run.mk`), beside a
copy of the kit's `.spiceinit` from `$PDK_ROOT`, with `PDK=ihp-sg13g2`. Models: `.lib
cornerHBT.lib hbt_typ`. All at typ, 27 degC. There are no random sources, and every loop has a
fixed count. The whole `make` took 1 min 37 s of CPU (1 min 32 s wall) on this machine.

These are toy decks with ideal surroundings, not pa_output (it has no circuit, layout or bench
yet). They show trends and sizes, not the stage's figures.

## Case 1: the ls run ends before the thermal nodes move

### Kit model (read from `sg13g2_hbt_mod.lib`, `.subckt npn13G2`)

- `selft=1` by default; `rth = '1*selft*3.26E+03*(4/Nx)**0.9'`,
  `cth = '1.60E-12*(Nx*0.25)**0.95'`; thermal node `t` (rise in K, `Rt t 0 1e9`), reachable
  as `v(<instance>.t)`. The instance's dissipation is `@q.<instance>.qnpn13g2[p]`.
- `case1/showmod.sp` → `case1/tau_table.out`. In its VBIC setup, ngspice raises any cth
  below 1 pF to 1 pF (`showmod` prints 1e-12 for Nx = 1 and 2):

| Nx | kit rth | kit cth | kit tau | ngspice cth | ngspice tau | / 0.833 ns |
|---|---|---|---|---|---|---|
| 1 | 11352 K/W | 0.429 pF | 4.87 ns | 1.000 pF | 11.35 ns | 13.6 |
| 2 | 6083 K/W | 0.828 pF | 5.04 ns | 1.000 pF | 6.08 ns | 7.3 |
| 4 | 3260 K/W | 1.600 pF | 5.22 ns | 1.600 pF | 5.22 ns | 6.3 |
| 8 | 1747 K/W | 3.091 pF | 5.40 ns | 3.091 pF | 5.40 ns | 6.5 |
| 10 | 1429 K/W | 3.821 pF | 5.46 ns | 3.821 pF | 5.46 ns | 6.6 |

### Current step on one device (`case1/thermal_step.sp` → `thermal_step.out`, `thermal_step.png`)

The base is at 0 V and the collector at 1.3 V (VCE about 2.2 V). The emitter current is
stepped at 1 ns and the run lasts 101 ns.

| device | step | dT before | dT at +0.833 ns | dT at +100 ns | tau (63 %) | share of the step done at 50 periods |
|---|---|---|---|---|---|---|
| Nx = 8 | 5 → 20 mA | 18.79 K | 27.33 K | 77.04 K | 5.26 ns | 14.7 % |
| Nx = 1 | 0.417 → 1.25 mA | 10.13 K | 11.62 K | 30.94 K | 11.22 ns | 7.2 % |

The review's tau of about 100 ns is wrong. The model's own tau is 5.3 ns for Nx = 8 and
11.2 ns for the Nx = 1 unit the project uses. Both are 6 to 14 times the 0.83 ns settle, so the
conclusion still holds.

### Toy stage at 60 GHz (`case1/ls_toy.sp.in`, `ls_thermal.py`, `ls_figures.py`)

The toy has 24 × Nx = 1 output units (m = 24) and a 12-unit diode-connected reference fed 5 mA.
C_b is 2 pF, TL_E 60 pH, C_in and C_out 2 pF, the feed 0.5 nH, and the load 30 ohm. VCC =
VCCO = 2.0 V. Each point is one tran of 58 periods, with the figures taken over the last 8
periods (100 samples per period).

- **cold**: the ls bench as planned, starting from the quiescent operating point.
- **balanced**: the same run with `.ic v(xq.t)`, `v(xr.t)` set to rth × the mean dissipation
  of the previous run. It is repeated until that agrees with the start within 0.5 K (at most
  8 runs).
- **long**: 80 ns (4800 periods) from the quiescent operating point. This is the reference.

`ls_figures.out` (section 2 definitions):

| figure | cold | balanced | cold − balanced |
|---|---|---|---|
| G_P at the lowest drive (−10 dBm) | 6.10 dB | 6.10 dB | 0.00 dB |
| P1dB | 17.14 dBm | 17.62 dBm | −0.48 dB |
| icc_ratio_p1db | 4.00 | 4.42 | −0.42 (−10 %) |
| Tj at P1dB | 40.2 degC | 72.0 degC | −31.8 K |
| ic peak per emitter at P1dB | 4.81 mA | 5.11 mA | −6 % |
| Tj at the sweep's largest Pout (22 dBm) | 43.7 degC | 116.0 degC | −72.3 K |

`ls_thermal_long.out` against the balanced start (`ls_thermal_sweep.out`):

| Pav | run | G_P | I(VCCO) | dT_out |
|---|---|---|---|---|
| 8 dBm | cold / balanced / long | 5.43 / 5.69 / 5.71 dB | 23.75 / 24.34 / 24.39 mA | 11.7 / 19.8 / 20.5 K |
| 18 dBm | cold / balanced / long | 4.48 / 4.74 / 4.74 dB | 73.04 / 74.93 / 74.94 mA | 13.8 / 49.3 / 49.4 K |

The '50-period settled' probe: between period 49 and period 50, Pout changed by no more than
0.002 % and I(VCCO) by no more than 0.007 % at every drive point. At those points the thermal
node stood 0.1 K (−10 dBm) to 70.9 K (22 dBm) below rth × P. A 0.5 % settle test passes
while the node is far from balance: it cannot see the thermal node.

Cost (CPU of the ngspice runs, this machine, `cpu` in the `.out` files): one cold point took
0.4 to 0.6 s. One balanced point took 0.8 to 1.8 s: the cold run plus 1 to 2 further runs. The
long run took 23 to 30 s.

Sign of the error: cold runs read the current ratio, ic per emitter and Tj low (optimistic for
the ICMAX and Tj rows, pessimistic for the ratio row). They also read G_P under drive up to
0.32 dB low (0.26 to 0.32 dB from 8 dBm up). Because the error has no fixed sign, it is not margin.

Helpers: `ic_alterparam_check.sp` shows that `.ic v(xq.t)={t_start}` follows `alterparam` +
`reset`: the node starts at 0 / 25 / 50 K as set. `vbic_power_check.sp` shows that
`@q.xq.qnpn13g2[p]` matches terminal v × i (op 2.604908 mW both; tran mean 2.625292 against
2.625002 mW).

**Verdict: holds** (the review's tau is wrong, but the conclusion stands).

## Case 2: the own extracted netlist has no wiring R or L

### (a) Base inductance and stability (`case2/cb_stage_sp.sp.in`, `stability.py` → `stability.out`, `k_mu_vs_lb.png`)

The toy has 24 × npn13G2 Nx = 1 (m = 24; `mfactor_check.sp`: m = 24 gives 24.0 × one unit's
ic at the same temperature). It runs at about 10 mA and VCCO 2.0 V. The collector is fed
through 1 uH with 10 pF DC blocks. ngspice `sp` runs from 1 to 200 GHz in 0.5 GHz steps with
50 ohm ports. K and mu are computed by `k_mu` in `stability.py`, and K is also computed with
scikit-rf 2.2.0 (the two agree to 1e-9).

| variant | L_b | k_min | mu_min | K or mu < 1 | max \|S11\| |
|---|---|---|---|---|---|
| D: ideal emitter sink, bases to ideal ground through L_b, 200 ohm collector shunt | 0 pH | 2.928 | 1.091 | none | 0.86 |
| | 10 pH | −0.609 | 0.493 | 38.0 to 200 GHz | 0.92 |
| | 20 pH | −0.814 | 0.017 | 26.5 to 200 GHz | 1.00 |
| | 40 pH | −0.928 | −0.518 | 18.5 to 155 GHz | 1.13 |
| C: as D without the shunt | 0 / 10 / 20 / 40 pH | 0.668 / −0.678 / −0.831 / −0.910 | 0.977 / 0.517 / 0.124 / −0.277 | from 7.0 / 5.5 / 4.5 / 3.5 GHz | 0.85 / 0.91 / 0.97 / 1.08 |
| A: TL_E 60 pH, ideal VB (0.83233 V for 10.000 mA) | 0 / 10 / 20 / 40 pH | 0.730 / −0.675 / −0.829 / −0.908 | 0.981 / 0.516 / 0.123 / −0.278 | | |
| B: TL_E 60 pH, L_b in series with C_b 2 pF, VB from a 12-unit reference fed 5 mA (IQ 11.641 mA) | 0 / 10 / 20 / 40 pH | 0.770 / −0.647 / −0.814 / −0.899 | 0.968 / 0.512 / 0.110 / −0.283 | | |

`stabilised_search.out`: a stronger collector shunt makes the stage more stable at 0 pH, yet
it does not protect against 20 pH. From 400 ohm to 25 ohm, mu_min at 0 pH rises from 1.073 to
1.223, while mu_min at 20 pH falls from 0.074 to −1.246.

The toy without stabilisation is already below 1 at 0 pH (K 0.67 at 22 GHz), so pa_output will
need stabilisation of its own. The point is that a stage stable on a netlist with zero L
(variant D) loses it with 10 pH.

### (b) Unshared emitter resistance and IQ (`case2/mirror.sp` → `mirror.out`, `mirror_pct.out`)

The mirror is 12 reference units (diode-connected, fed 5 mA) to 24 output units, npn13G2
Nx = 1, at 0.417 mA per emitter. Resistance sits only in the output emitters' path.

| output VCE | R | IQ | change |
|---|---|---|---|
| 2.0 V | 0 | 11.64 mA | |
| 2.0 V | 0.1 ohm common | 11.28 mA | −3.1 % |
| 2.0 V | 0.25 ohm common | 10.79 mA | −7.3 % |
| 2.0 V | 0.5 ohm common (5.03 mV drop) | 10.08 mA | −13.4 % |
| 2.0 V | 12 ohm in each of 24 emitters | 10.08 mA | −13.4 % |
| 0.85 V | 0 | 9.97 mA | |
| 0.85 V | 0.5 ohm common | 8.88 mA | −11.0 % |

The case holds, somewhat overstated: 0.5 ohm takes 10 mA to 8.9 mA, not to 8.5 mA. The tm_stub
model's R for TL_E is already in the netlist once that model exists. The straps and via stacks
are not. Signoff's own extraction gives no fallback: `signoff help drawn`, last trap, says of
Magic's npn13G2 extraction "Its wires get no resistance". No tool in the flow gives
inductance.

### (c) VB strap resistance (hand, `case2/vb_strap_hand.py` → `vb_strap_hand.out`; not simulated)

Values are from the kit's Magic extraction rules, typ: Metal2 to Metal5 88 mohm/sq, TopMetal1
18 mohm/sq, Via1 to Via4 9.0 ohm per cut, TopVia1 2.2 ohm per cut.

| strap | R | of the 2 ohm row |
|---|---|---|
| Metal3 100 um × 2 um | 4.40 ohm | 220 % |
| Metal3 50 um × 4 um | 1.10 ohm | 55 % |
| TopMetal1 100 um × 5 um | 0.36 ohm | 18 % |
| Via stack Metal1 to TopMetal1, 4 cuts per level | 9.55 ohm | 478 % |
| Via stack Metal1 to TopMetal1, 16 cuts per level | 2.39 ohm | 119 % |

The kit's typ ITF (`libs.tech/parasitics/itf/sg13g2_typ.itf`, which the project's
`hand/kit.py` reads) has the same values. A plausible VB strap is the same size as the whole
2 ohm row. Whether zbias sees it depends on where VB is labelled.

**Verdict: holds** ((a) strongly; (b) at −11 to −13 % instead of −15 %; (c) by hand numbers).

## Not run

- No pa_output circuit, layout or bench exists. Every figure above comes from toy decks at
  typ, 27 degC and one supply. No other corner, temperature or mismatch sample was run.
- Slow bias-core nodes (case 1's second claim): no bias core (Wilson) exists. In the toy, VB
  comes from a diode-connected reference with 2 pF, which is fast. This claim was not probed.
- Whether signoff's LVS match accepts added R and L elements in an own extracted netlist: not
  run (no drawn cell exists to try it on).
- Wiring resistance of this cell from any extractor other than Magic: not run (none is
  installed here).
- The inductance of any drawn strap: not extracted. The 10 to 40 pH values are assumed.
- VB strap resistance in zbias: hand numbers only, not simulated.
- A warm start from the previous drive point (fewer runs per balanced point): not run.
