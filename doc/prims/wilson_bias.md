# wilson_bias: the bias core that holds VB for pa_output

The circuit that sets pa_output's quiescent current and holds the bias node VB: the npn_array
reference group in a loop that drives VB, with the reference's VCE 0.4 V under VCCO at every
supply and temperature (design review DR-15), VB sinking on demand (DR-16), IREF taken in with a
gain of 11, and every sg13_lv terminal pair under 1.32 V at 2.2 V while IREF flows.

Generator: `sg13pa.prims.wilson_bias` (parameters, validation, the circuit's net table),
`sg13pa.prims.wilson_bias_layout` (t_wilson_bias), netlists `src/sg13pa/netlist/templates/wilson_bias.spice.j2`
and `sg13pa.netlist.wilson_bias.testcell`. Sizes: design/pa_output.toml `[wilson]`, `[wilson.*]`, `[cb]`.

## Circuit

```
VCC ─┬─ R_s (6 rppd units ‖) ── C_REF ─── reference group collectors (npn_array, 12 units)
     ├─ R_r (1 unit) ────────── R ──┬── M1 (cmp_p A, diode) ── G = IREF pin (the tile sinks IREF)
     │                              ├── M_e (cmp_p C) ── SEC ── M_ec (casc_p, gate Z) ── Y
     └─ R_pu (2 units in series) ── RPU ── M_pu (cmp_p D) ── VB          (standing source: IREF)
C_REF ── M2 (cmp_p B, gate G) ── ZC ── M_zc (cmp_c A, diode) ── Z ── M_c (cmp_n A, diode) ── GND
                                 Y ── M_yc (cmp_c B, gate ZC) ── YD ── M_d (cmp_n B, gate Z) ── GND
Y ── M_dn (sink, gate Y): VB to GND, on demand        VB ── R_d ── VD ── C_d (MOS, 24 x 500 um²) ── GND
```

- Balance: M2 and M_e carry equal currents (the NMOS cascode mirror cmp_n / cmp_c forces it
  at Y), so V(C_REF) = V(R): R_s (I_ref + IREF) = R_r 2 IREF, and with R_s = R_r / 6,
  I_ref = 11 IREF. Every rppd unit carries 2 IREF (0.91 mA at I_ref = 5 mA) and drops 0.4 V:
  R_s, R_r and R_pu match by construction and heat alike.
- The reference's collector sits at VCC - 0.4 V; the output's at VCCO = VCC. The hand IQ model
  (`sg13pa.hand.wilson_bias.iq_ma`: VBIC with self-heating per unit, Early effect, avalanche)
  gives IQ = 10.79 mA at typ, 27 degC, 2.0 V for I_ref = 5 mA, 7.9 % over M I_ref
  (`iq_ma(5, 12, 24, 2.0, 0.4, 27)` at commit b783862, 2026-12-21).
- Sign of the loop: VB up, I_ref up, C_REF down, I_M2 down, Y up, M_dn sinks more: VB down.
- Why no follower: an npn follower from VCC puts its base at VB + VBE, 1.8 V at -40 degC, no room
  under VCC = 1.8 V; an sg13_lv NMOS follower has its gate at VB + VGS, 1.5 to 1.7 V above its
  bulk on GND, over 1.32 V, and would need an isolated p-well. M_pu alone stands between VCC and
  VB: its VSD is VCC - 0.4 V - VB, at most 1.2 V at 2.2 V.
- Sink on demand: M_dn sinks what the loop asks, against M_pu's standing 0.45 mA. The bases'
  current reverses at cold P1dB. At hot P1dB (slow, 125 degC, 1.8 V) they draw more than the
  standing 0.45 mA, so the loop no longer holds VB there, and VB and the supply current fall
  for over 100 ns while the drive is held.
- Compensation: Y is the dominant node. VB carries C_b (pa_output's RF decoupling) and, through
  R_d = 5 ohm, C_d (147 pF of sg13_lv gate): near the loop's crossover VB looks resistive, which
  gives the phase margin; C_d is the price of holding |Z(VB)| under 1.5 ohm to 100 MHz
  (G(100 MHz) >= 0.67 S) with a lv-CMOS comparison whose crossover spans 2.5x over the corners
  (0.32 to 0.80 GHz at the 34 points with a margin, in the check run of section Figures). Its 5 um
  channels keep the ESR near 1.6 ohm by hand (the PSP model is quasi-static and does not show it).

## Sizes

| device | what | size |
|---|---|---|
| rppd unit (R_s = 6 ‖, R_r = 1, R_pu = 2 in series) | sense, replica, pull-up source | w 2 um, l 3.1 um, 0.91 mA (EM need 0.76 um at 1.2 mA/um) |
| cmp_p (mirror_cc, pmos, bulk R) | M1 A, M2 B, M_e C, M_pu D; 2 units each, pattern `xABCDx / xDCBAx` | 4 fingers x 10 um, l 0.3 um |
| cmp_n (mirror_cc, nmos) | M_c A (diode), M_d B; `xABx / xBAx` | 2 x 8 um, l 0.3 um |
| cmp_c (mirror_cc, nmos) | M_zc A (diode), M_yc B, the cascodes | 2 x 5 um, l 0.13 um |
| casc_p | M_ec, own NWell on SEC | 4 x 10 um, l 0.13 um |
| sink | M_dn | 8 x 5 um, l 0.13 um |
| R_d | rppd | w 40 um, l 0.5 um (5 ohm) |
| C_d | sg13_lv_nmos gate capacitors | 24 units of 10 x 10 um, l 5 um (12 000 um², 147 pF) |
| C_b (pa_output's, in t_wilson_bias) | cap_cmim units VB to GND | 4 x 18 x 18 um (2 pF) |

Bias-core current from VCC: I_ref + IREF in R_s, 2 IREF in R_r, IREF in R_pu: 6.82 mA at
I_ref = 5 mA (budget 7.5 mA, row `wilson_bias_core_current`).

## Test cell t_wilson_bias

Ports VCC, VCCO, IREF, VB, E_OUT, CQ, CS, GND. The loop is open inside the cell between CQ (the
reference group's collectors) and CS (the core's sense node): the benches join them with a 0 V
source, or with Tian's probe. E_OUT carries the output emitters, as pa_output's emitter line will;
the benches tie it to ground through a 0 V source and read the output base current from it.

![t_wilson_bias](t_wilson_bias.png)

The floor plan is the generator's first: blocks in a row beside the array, one routing channel
above, C_d to the right. 395 x 244 um (96 000 um²), far from compact; the C_d array alone is
128 x 143 um.

## Benches

| bench | what it prints |
|---|---|
| benches/prims/wilson_dc.sp | iq_ma, i_core_ma, iref_headroom_v, vb_v, i_ref_ma, ib_out_ua, lv_pair_max_v (every terminal pair of every sg13_lv device, build/bench/wilson_lv.inc), sink_ma (0 to 4 mA forced into VB: the first point where VB rose 2 mV or dVB/dI passed 1.5 ohm; 4 means the sweep's end) |
| benches/prims/wilson_zbias.sp | z_max_ohm (1 Hz to 100 MHz, quiescent and with 0.8 mA forced into VB, 100 points per decade), z_1khz_ohm, z_100mhz_ohm, and from 100 MHz to 20 GHz z_peak_ohm, z_peak_ghz, re_z_min_ohm |
| benches/prims/wilson_loop.sp | t_dc, ugf_mhz, pm_deg by Tian's two-run probe between CQ and CS |

The three run as signoff `command` benches through `sg13pa.measure.two_pass`, and t_wilson_bias is
signed off on the own extraction (`make extract`), whose stitch writes each MOS as one instance with
all its fingers. The runner first finds the operating point from scratch with every npn13G2 unit
marked off, by Newton and then ngspice's source stepping; only where that does not converge does a
supply sweep from 0 V (pass 1) stand in. The deck itself then runs from those node voltages as
.nodeset, with each unit whose start VBE lies under ngspice's tVcrit marked off, and each of its
operating points converges by Newton in 8 or 9 iterations. ngspice's VBIC starts a junction at
tVcrit, computed with the card's nominal IS and the run's thermal voltage (1.21 V at 125 degC
against 0.73 V at the operating point), and from there the self-heating units run away; a unit
held off starts from the node voltages instead. Self-heating stays on in every run. Each run's
folder holds start.log, with the iteration counts and how many operating points fell back to
ngspice's stepping: at -40 degC the sink sweep's second point does (continuation loses the
self-heating units there), and nowhere else in the sign-off. The load points change by `alter` of a
source. The study behind this is [studies/sim_cost](../../studies/sim_cost/README.md).

## Figures

From `.ci/run` on a clean clone of commit 2345392 held to two cores, 2026-12-21 (the own extracted
t_wilson_bias; 5 corners x {-40, 27, 125} degC x {1.8, 2.0, 2.2} V; 30 fixed-seed samples at typ).

| row | limit | worst | where | range | state |
|---|---|---|---|---|---|
| wilson_bias_impedance (z_max_ohm) | <= 1.5 ohm | 2.25 ohm | slowhbt_fastpassive 125 degC 1.8 V | 0.52 to 2.25 ohm; 9 of 45 over, all at 125 degC | missed, pending |
| wilson_bias_iq | 9.4 to 10.6 mA | 10.92 mA | fast 125 degC 2.2 V | 9.65 to 10.92 mA; 12 of 45 over | missed, pending |
| wilson_bias_iq_mismatch (30 samples) | 8.5 to 11.5 mA | 11.45 mA | typ, sample 8 | 9.37 to 11.45 mA | met |
| wilson_bias_headroom | >= 0.35 V | 0.758 V | slow -40 degC 1.8 V | 0.758 to 1.334 V | met |
| wilson_bias_lv_soa | <= 1.32 V | 1.251 V | slow -40 degC 2.2 V | 0.918 to 1.251 V | met |
| wilson_bias_sink_ma | >= 0.8 mA | 4 mA (the sweep's end: VB rose less than 2 mV) | every point | 4 mA | met |
| wilson_bias_core_current | <= 7.5 mA | 6.97 mA | fast 125 degC 2.2 V | 6.28 to 6.97 mA | met |
| wilson_bias_loop_pm | >= 45 deg | 38.8 deg where measured | slow -40 degC 2.2 V | 38.8 to 47.4 deg at 34 points; 11 points gave no margin | not measured at 11 points, pending |

zbias prints, from 100 MHz to 20 GHz, a peak of 7.1 to 10.1 ohm at 0.35 to 1.26 GHz (the loop's
crossover against R_d) and a least Re Z of 0.02 to 1.53 ohm, above 0 at every point.

A check run of `signoff sim signoff/prims.toml wilson_zbias wilson_loop -j 2` on the own extraction
(`make extract` first) at commit b783862, 2026-12-21, gave the same impedance and margin figures:
2.25 ohm worst with 9 of 45 points over, all at 125 degC; 38.8 to 47.4 deg at 34 points; T(0) < 0 at
the same 11 points; the same peak and Re Z ranges. The loop's crossover in that run spans 0.32 to
0.80 GHz where a margin is measured.

The mismatch row's 30 samples are other draws than those of the Magic netlist (the kit draws each
instance's mismatch in the netlist's order): 300 samples give the same sigma on both netlists,
0.385 and 0.387 mA, and in each one sample of 300 lies over 11.5 mA (11.70 and 11.75 mA). The own
extraction carries about half of Magic's wiring capacitance (1245 against 2448 fF), which lowers
|Z| at 100 MHz by 0.9 to 2.9 % and raises the margin by 0.7 to 1.0 % against Magic's netlist at
the five points of the study. These figures are the sim_cost study's (section 3, with its runs).

The loop probe: at 11 points Tian's DC return ratio comes out negative, and those points print no
margin. They are 2.2 V at typ, fast and fasthbt_slowpassive at each of the three temperatures (9
points) and 2.0 V at fast and fasthbt_slowpassive at 125 degC (2 points). The likely cause is the
array itself: its base node has a negative DC conductance, because the output units' reversed
(avalanche) base current grows with VB. The wilson_avalanche study biases the array alone, VB
forced at the 10 mA point and the reference collectors 0.4 V under VCCO (`make -C
studies/wilson_avalanche`, commit c5009ab, 2026-12-21). With the fast corner's HBT section
(hbt_bcs) dI_B/dVB reads -0.79 mS at 2.0 V and -2.47 mS at 2.2 V at 27 degC, -0.70 and -2.08 mS
at -40 degC, and -1.35 and -3.93 mS at 125 degC. Each of the 11 points lies where the array reads
-1.35 mS or less, and every point where it reads -0.8 mS or above keeps T(0) > 0. The slow and
slowhbt_fastpassive corners (hbt_wcs) keep T(0) > 0 at 2.2 V down to -1.61 mS, so the rest of VB's
conductance, which was not probed, differs between the MOS corners. Where the array's negative
conductance outweighs the rest at VB, the open loop has a right-half-plane pole and T(0) < 0.
The dc and zbias benches run at those points (in the check run above, |Z| up to 1.70 ohm at fast,
125 degC, 2.0 V, and Re Z above 0 from 100 MHz to 20 GHz), but neither shows that the closed loop
is stable. The margin at the first crossing of |T| = 1 is not the stability measure there; a
Nyquist count against the open-loop RHP pole is, and no bench or study makes it. This is the
avalanche of design review DR-2 seen from the loop: VB must be held by the loop, it cannot rest on
the bases.

## Simulation cost

Each bench run's ngspice time, the mean and the largest over the five points of the study
(typ 27 degC 2.0 V; slow 125 degC 1.8 V; fast -40 degC 2.2 V; fast 125 degC 2.2 V;
slowhbt_fastpassive 125 degC 1.8 V), re-run one deck at a time on one core from the sign-off runs of
commit ade99fb (before) and 2345392 (after), beside the plan's per-run targets:

| bench | before: pass 1 + pass 2 | after: start + measuring run | target |
|---|---|---|---|
| dc | 4.1 + 17.3 s (largest 42.2 s) | 0.8 + 1.8 s (largest 7.2 s) | 5 s |
| zbias | 4.6 + 12.5 s (largest 26.6 s) | 0.6 + 0.7 s (largest 1.5 s) | 6 s |
| loop | 3.7 + 13.8 s (largest 45.7 s) | 0.7 + 0.6 s (largest 1.5 s) | 8 s |

The dc bench misses its target at -40 degC, where the sink sweep falls back to gmin stepping
(6.4 s of its 7.2 s at fast, -40 degC, 2.2 V). The runner's Python adds about 0.2 s a run. A
start from scratch takes 197 to 826 iterations over the sign-off's 165 runs, and each operating
point of the measuring run 8 or 9; the old pass 2 took 510 to 870 iterations for zbias's two
operating points at 27 and 125 degC, both by gmin stepping.
The whole `signoff run signoff/prims.toml` on two cores is in the README.

## Three recorded attempts at the impedance and the margin

The wilson_attempts study runs the three attempts through the sign-off benches wilson_zbias and
wilson_loop (Tian's probe between CQ and CS) at seven corner points, on schematics of the kit's
devices with ideal sources for the supplies, IREF and the probes only (`make -C
studies/wilson_attempts -j 2`, commit b783862, 2026-12-21). The decks of attempts 1 and 2 were
lost, so both are rebuilt from the descriptions below, with the sizes that the study lists.
Attempt 3 is the design's schematic, run by the study's driver and by `signoff sim
signoff/prims.toml wilson_zbias` (and `wilson_loop`) `--schematic` with equal figures. The points
are fs/-40/2.2, ff/-40/2.2, ss/125/1.8, ff/125/1.8, tt/27/1.8, ss/-40/1.8 and sf/125/1.8 (MOS
process, degC, V), each with the other kit sections of the sign-off corner of that process.

The worst figures of each attempt over the seven points are given below.

| attempt | circuit | least margin | worst \|Z\| to 100 MHz |
|---|---|---|---|
| 1 | the same sense and comparison, PMOS cascoded pull-up and NMOS sink, Y dominant, 6 pF at VB | -43.9 deg at tt/27/1.8: unstable at each of the four points with a margin; no operating point found at ss/-40/1.8 | 2.54 ohm, of an unstable loop |
| 2 | as 1 with R_d + 49 to 98 pF C_d and smaller comparison devices | 34.9 deg with 49 pF (three points), 53.3 deg with 98 pF (four points), both at tt/27/1.8; no operating point found at ss/-40/1.8, nor with 49 pF for one of the two benches at fs/-40/2.2 and at ss/125/1.8 (the runner's start: the other bench ran there) | 2.88 ohm at ff/125/1.8 with either |
| 3 | this design: NMOS cascode mirror (cmp_c) raises M2's drain, M_pu without cascode, R_d 5 ohm + 147 pF | 43.9 deg at ss/-40/1.8 (five points, schematic) | 1.83 ohm at sf/125/1.8 (schematic) |

At fs/-40/2.2 and ff/-40/2.2 every attempt has T(0) < 0, so none has a margin there. The earlier
version of this table came from scratch probes whose decks were lost: -75 deg and 1.1 ohm for
attempt 1, 5 to 38 deg and 1.2 to 2.1 ohm for attempt 2, and 39 deg and 1.73 ohm for attempt 3.
Every figure differs from the new ones, and attempts 1 and 2 are rebuilt circuits, not the old
decks.

Analysis: |Z(100 MHz)| <= 1.5 ohm needs a loop transconductance of 0.67 S at 100 MHz, and a phase
margin needs VB resistive at the crossover. The attempts show the two pulling apart. Attempt 2 with
98 pF and its half-width comparison holds 53 to 64 deg with its crossover at 0.46 to 0.73 GHz, but
its T(0) is 0.38 to 0.54 times attempt 3's at the same points, and its |Z| at 100 MHz reaches 2.47
to 2.85 ohm at 125 degC. Attempt 3's full-width comparison and cascodes bring that to 1.58 to
1.83 ohm at 48.4 to 54.1 deg, still over the row at those three points (its least margin, 43.9 deg,
is at ss/-40/1.8). By hand, holding
both over the corners' 2.5x spread of crossover takes C_d of order 9 x (C_b + the bases'
capacitance) or more and a crossover near 1 GHz with internal poles above 3 GHz, which the lv PMOS
comparison does not reach. At 125 degC the loop's transconductance and bandwidth fall (the
reference's gm with temperature, the PMOS mobility, M_yc near its knee). On the own extraction |Z|
is 1.26 ohm at 1 kHz at typ, 125 degC, 1.8 V and rises to 1.94 ohm at 100 MHz, the row's end; the
quiescent load point, not the sinking one, sets the worst figure (at the sinking point the worst
is 0.70 ohm). These three figures are from the check run of section Figures.

![|Z(VB)| of t_wilson_bias at typ](plots/wilson_zbias.png)

The plot: `make -C studies/wilson_zbias` (a `signoff sim` of wilson_zbias at typ on the extracted
netlist, then studies/wilson_zbias/plot.py), run on 2026-12-21 at commit 9aae327 (the own extraction).

## Not done

- No hand Z(VB) or loop-crossover figure: the hand part of the bias core is the IQ model and the
  sink figure. The 30 % cross-check of Z at 1 kHz that the plan asks for does not exist.
- C_b's ESL (design review DR-17) is not in the benches, as the kit's cap_cmim carries none. From
  the drawn plates the partial-inductance code gives 0.09 to 0.55 pH and a self-resonance of 153
  to 372 GHz (`sg13pa.hand.cmim_esl`, printed by `make` into build/hand_summary.txt; run at commit
  98ac351, 2026-12-21), far above the loop benches' 20 GHz.
- The floor plan is not compacted; C_d's distributed channel resistance is a hand estimate.

## Fault wilson_open_prims

`tests/faults/wilson_open_prims.patch` (its first lines say it is a deliberate test bug) opens
M_pu, the device that sources VB, in the shared source: cmp_p group D's drain goes to VB_OPEN in
design/pa_output.toml and in the core's net table, so that netlist and layout change together
(LVS still matches in the patched copy). IREF's path through M1 and every bench source keep a DC
path. The fault's build makes the own extraction again, so the signed-off netlist opens too. In
the fault run of `.ci/run` at commit 2345392, z_max_ohm read 9.7e4 to 1.2e9 ohm at all 45 points
(the sinking load point's operating point by ngspice's gmin stepping, being far from the node set).
Sign-off does not count it as caught: wilson_bias_impedance already fails without the fault
(2.25 ohm at 125 degC, 1.8 V), so the fault stays in `signoff/pending` until the row passes.
