# npn_array: npn13G2 unit instances at equal emitter current density

Groups of npn13G2 unit instances (the same Nx, le and we in every unit) on one grid, each group
with its own collector, base and emitter straps (groups on the same net share them). It makes
the current mirror of pa_output: reference and output units interleaved in one common-centroid
grid, ratioed by count, so that the kit's per-instance mismatch averages down and the reference
shares the output units' heat.

Generator: `sg13pa.prims.npn_array` (parameters, validation, netlist parameters) and
`sg13pa.prims.npn_array_layout`: units placed on a laygo2 placement grid as templates over the
SG13_dev npn13G2 PCell, base drops routed on a laygo2 Metal1/Metal2 grid whose vias are the kit's
via_stack PCell, straps and via stacks drawn as laygo2 rectangles sized by current, a p-tap ring from guard_ring.
Netlist: `src/sg13pa/netlist/templates/npn_array.spice.j2`. Sizes: design/pa_output.toml
`[unit]`, `[mirror]`, `[bias]`, read by netlist, layout, bench and hand analysis alike.

## Parameters

| parameter | legal range | t_npn_array |
|---|---|---|
| nx (emitters per unit, npn13G2 Nx) | 1 to 10 | 1 |
| le, we | 0.9 um, 0.07 um (the npn13G2 model's only emitter) | 0.9 um, 0.07 um |
| groups | 1 or more; at most two distinct nets of each kind (C, B, E) | ref (C_REF, B, E), out_a and out_b (both C_OUT, B, E) |
| pattern | rows of equal length; the i-th capital letter is group i, `x` a dummy; every group placed. The layout draws a dummy only at a row's ends | 6 rows x 8, below |
| strap_ma_per_emitter (per group) | above 0, at most 3.2 mA: the smaller of ICMAX (3.5 mA) and what the PCell's own emitter Via1 carries (8 cuts x 0.4 mA, the kit's tech LEF) | ref 0.5 mA, out_a and out_b 3.2 mA |
| e_bus_scale | 1 to 10 x the EM width of the emitter buses | 2 |
| common_centroid | true or false: when true, the group centroids must coincide | true |
| centroid_tol_pitch | 0 to 0.5 unit pitch: how far apart, in x and in y, two group centroids may lie | 0.05 |

The generator reads every key of design/pa_output.toml `[bias]`, `[unit]` and `[mirror]`, and
refuses a key it does not read (a unit count written beside the pattern, say): the unit counts
are the pattern's alone.

An illegal parameter stops the generator with a message naming the parameter and its legal
range; it exits 2 and writes no GDS (`python -m sg13pa.prims.npn_array PARAMS.toml OUT.gds`;
tests/test_npn_array_params.py, one case just past each limit).

Pattern of t_npn_array, bottom row first (A reference, B the output group out_a, C the output
group out_b, x dummy). The two output groups share the nets C_OUT, B and E_OUT, so the mirror's
output is their sum (24 units) and every test cell's ports and nets are those of a single output
group. They are kept apart because the emitter fault of pa_output removes one of them. Every row
holds two of each letter, and each letter is point-symmetric about the array's centre, so the
centroids of A, B and C all lie at column 3.5, row 2.5 (in unit pitches from the bottom-left
unit). The generator computes them and, as `common_centroid` is declared, refuses a pattern whose
centroids lie more than 0.05 pitch apart in x or y. The centroids of every test cell are printed
in the generated tables, [npn_array_figures.md](npn_array_figures.md) ("Group centroids").

    xABCBCAx
    xBACBACx
    xBCAACBx
    xBCAACBx
    xCABCABx
    xACBCBAx

## Ports

| port | layer | t_npn_array | t_npn_array_split |
|---|---|---|---|
| C_REF, C_OUT | TopMetal2 buses, left and right | reference and output collectors | same |
| B | Metal2 buses on both sides, joined over the top | all bases | same |
| E | TopMetal1 buses on both sides, joined over the top, port at the bar's centre | all emitters | (none) |
| E_REF, E_OUT | TopMetal1 buses, left and right | (none) | reference and output emitters apart, as in pa_output |
| GND | Metal1 on the p-tap ring (guard_ring) | substrate; dummies are shorted onto it | same |

## Sizing

| quantity | value | why |
|---|---|---|
| K_ref, K_out | 12, 24 units of Nx = 1 (out_a 12 and out_b 12), counted in the pattern | sigma(ratio) = 10 % x sqrt(1/12 + 1/24) = 3.54 %: 4 % less one standard error of a 30-sample sigma (13 %) |
| M = emitters_out / emitters_ref | 2 | I_ref = IQ / M = 5 mA, what the supply-current ratio affords (budget below) |
| density | 0.417 mA per emitter at IQ = 10 mA | fT 274 to 303 GHz at 0.4 to 0.5 mA per emitter (studies/npn13g2_ft, VCE 1.5 V, typ, 27 degC) |
| unit via stacks | the same for every unit: the PCell's own 8 emitter Via1 cuts, then Via2 to Via4 arrays of 4 x 3 cuts on the emitter pad, 2 x 2 TopVia1; collector 4 x 2 Via1, 3 x 3 Via2 to Via4, 2 x 2 TopVia1, one TopVia2 | sized for the largest group current (3.2 mA); equal stacks keep reference and output emitter resistance equal |
| straps and buses | by the kit's DC densities (tech LEF): emitter straps 2.1 um TopMetal1, collector straps 2.0 um TopMetal2, emitter buses 11.04 um (2 x EM, both sides), C_OUT bus 4.8 um | the output groups' straps carry 3.2 mA per emitter, the limit that the PCell's own emitter Via1 array sets (8 x 0.4 mA), under ICMAX |
| cell | 73.48 x 89.96 um (t_npn_array), 66.76 x 100.30 um (split) | `make`, build/layout/*.sizes.json |

Reference budget (hand, `python -m sg13pa.hand.summary`): with I_bias = I_ref (1 + 1/10) +
0.5 mA bleed, that is IREF turned around by a 1:10 sg13_lv PMOS mirror, M = 2 leaves a
supply-current ratio of 3.19 / 3.50 at an assumed P1dB collector current of 45 / 50 mA (the
plan's toy probe). With a 1:1 turnaround (I_bias = 3 I_ref + bleed) it would be 2.37 / 2.57:
the bias core must turn IREF around with gain (a rule for wilson_bias and pa_output).

## Figures

Run: `signoff run signoff/prims.toml -j 8` in `.ci/run` on a clean clone of commit 1dfa0e3 with an
empty HOME, 8 cores: SIGNOFF PASS in 14 s; on the extracted netlist (Magic, parasitics "c"); bench
benches/prims/npn_array.sp: reference diode-connected and fed I_ref = 5 mA, output collector held
at VBE (equal VCE), `ratio_error_pct = 100 (I_out / (M I_ref) - 1)`. The figure does not move
with vdd (1.8, 2.0, 2.2 V give the same value to six digits), so one column per temperature.

| row | limit | worst | where |
|---|---|---|---|
| npn_array_ratio_error | -2 to +2 % | -1.208 % | slow, 125 degC, 1.8 V |
| npn_array_ratio_mismatch (sigma of 30 fixed-seed samples, typ) | at most 4 % | 3.111 % | typ |

ratio_error_pct per corner (%):

| corner | -40 degC | 27 degC | 125 degC |
|---|---|---|---|
| typ | -0.212 | -0.400 | -0.681 |
| slow | -0.375 | -0.708 | -1.208 |
| fast | -0.115 | -0.215 | -0.366 |
| slowhbt_fastpassive | -0.375 | -0.708 | -1.208 |
| fasthbt_slowpassive | -0.115 | -0.215 | -0.366 |

The error is the base-current term, -(1 + M) / (beta + 1 + M): it grows where beta falls (hot,
slow HBT). The passives corners do not enter.

| test cell | DRC | LVS | extraction | area | wiring C |
|---|---|---|---|---|---|
| t_npn_array | clean | 48 devices, 5 ports match | pass | 6620 um2 | 276 fF |
| t_npn_array_split | clean | 48 devices, 6 ports match | pass | 6706 um2 | 305 fF |
| t_npn_array_nx3 (generator test: Nx = 3, one net of each kind) | clean | 10 devices, 4 ports match | pass | 1650 um2 | 73 fF |

Largest wiring capacitances of t_npn_array (Magic): B-GND 58 fF, E-GND 58 fF, C_OUT-E 41 fF,
C_OUT-GND 39 fF. The C_OUT-E term comes mostly from the collector straps crossing the emitter
buses; at 60 GHz it is 64 ohm of feedback reactance across a common-base stage, which pa_output's
sp bench must see on the extracted netlist (pa_output is not built yet).

## Hand analysis, held to simulation

`python -m sg13pa.hand.summary` (printed by `make`); cross-check `python -m sg13pa.hand.crosscheck
build/signoff/prims/report.json` after the sign-off run (`make crosscheck`).

| figure | hand | simulated (run above) | apart | limit |
|---|---|---|---|---|
| ratio error, typ 27 degC 2.0 V | -0.400 % (beta 747 from the kit's VBIC card, self-heated) | -0.400 % | 0.0 % | 30 % |
| ratio sigma, 30 samples | 3.536 % | 3.111 % | 13.6 % | 30 % |

What the simulated figures hold: sign-off extracts with Magic, whose netlist of these cells has
wiring capacitance (276 fF in t_npn_array) and no resistor, so the simulated ratio error is the
base-current term alone; no simulation here holds a strap drop.

The strap figures are hand figures from the drawn geometry: `build/layout/<cell>.straps.json`,
solved by `sg13pa.hand.straps` with the kit's typical sheet and via resistances, every unit at
the bench's 0.417 mA, the effective resistance V_tap / I_unit counting the shared straps. They are
generated, not typed: [npn_array_figures.md](npn_array_figures.md), written by `make`
(`python -m sg13pa.hand.npn_array_doc`) and compared with a fresh copy by every
`signoff run signoff/prims.toml` (its rebuilt check). It tabulates, per cell and net, R_eff per
unit, the spread within each group and the unit current spread it causes; the ratio error from
the emitter and base drops (zero in t_npn_array, whose centroids cancel the drops; about
-0.3 % in the split cell); the EM share of every net; and t_npn_array drawn at e_bus_scale 1
against the design's 2, which is why the emitter buses are twice the EM width.
`make` (the hand summary) fails when the ratio with the drops leaves +-2 % or a strap element
exceeds the LEF density.

## Layout

![t_npn_array](t_npn_array.png)

t_npn_array, rendered from build/gds/t_npn_array.gds by `make figures` (`sg13pa.tech.render`,
the kit's layer colours); generated, and checked against a fresh render by sign-off's `rebuilt`
check. t_npn_array_split: [t_npn_array_split.png](t_npn_array_split.png).

Per row: emitter straps (TopMetal1) over the units, collector straps (TopMetal2) in the channel
above, base straps (Metal1) in the channel below; buses at the sides; a p-tap ring (guard_ring) around all.

## Known weaknesses

- At the strap currents (3.2 mA per output emitter) the PCell's own emitter Via1 array, the
  collector Via1 array of a unit and the C_OUT bus sit at exactly 100 % of the kit's DC density:
  within it, with no margin. 3.2 mA per emitter is the generator's limit for that reason.
- The dummies (every terminal on GND) make ngspice print "temperature limiting function received
  NaN" and fall back to gmin stepping in every run; the figures are the same to seven digits
  without them (a scratch run of the bench).
- The 30-sample sigma depends on the netlist the samples are drawn on (3.26 % on the schematic,
  3.11 % extracted); at a true 3.54 % about one seed set in seven would read above 4 %.
- Within a group the unit currents differ from the strap drops (hand figures; 1.4 % in
  t_npn_array and 3.1 % in the split cell at the bench's density, generated tables); at clamped
  currents the hottest unit carries more than the mean per emitter that the ICMAX row of
  pa_output judges.
