# cmim_array: cap_cmim units with shared plates

Equal cap_cmim units (the kit's SG13_dev cmim PCell) in parallel, in a near-square grid: the
bottom plates (Metal5) are one plane under the whole array, 1 um wider than the units' rims on
every side; the top plates (TopMetal1, as the PCell draws them) are joined by bridges half a plate
wide and, along the bottom row, by a feed strip. It draws every capacitor of pa_output: the base
decoupling C_b (also inside t_wilson_bias), the emitter input coupling C_in and the three of the
output network. The VCCO decoupling [cdec] gives the collector feed stub its RF ground at VCCO.
The series C_s [cout], from the collectors to RFOUT, steps 50 ohm down to the collector load with
the shunt stub [tl_sh] at RFOUT. The trap's C [c2f], in series with the trap stub [tl_2f], holds
the collectors at a low impedance at 2f0.

Generator: `sg13pa.prims.cmim_array` (`params` validates, `cmim_array` returns the laygo2 design,
the layout record and the netlist parameters; `python -m sg13pa.prims.cmim_array PARAMS.toml
OUT.gds`), layout `sg13pa.prims.cmim_array_layout`, netlist
`src/sg13pa/netlist/templates/cmim_array.spice.j2` (one `cap_cmim` line per unit, top plate
first). Sizes: design/pa_output.toml [cb], [cin], [cdec], [cout] and [c2f]; the output network's
three come from `sg13pa.hand.pa_output_network` for the load 20 + j10 ohm.

## 1. Parameters

The legal ranges and the four test cells' sizes are given in the table below.

| parameter | legal range (read from the kit at run time) | t_cmim_array ([cb], [cdec]) | t_cmim_array_cin ([cin]) | t_cmim_array_cout ([cout]) | t_cmim_array_c2f ([c2f]) |
|---|---|---|---|---|---|
| w_um, l_um (unit sides) | cmim_minLW to cmim_maxLW, 1.14 to 1000 um, on the 5 nm grid | 18 x 18 | 12.8 x 12.8 | 11.635 x 11.635 | 5.615 x 5.615 |
| unit C | at most cmim_maxC, 8 pF (a square unit up to 72.975 um) | 0.489 pF | 0.248 pF | 0.2049 pF | 0.0482 pF |
| units | 1 to 64 (an 8 x 8 grid at most), or derived from c_pf | 4 | 2 (derived) | 1 | 1 |
| c_pf (target) | met by a whole number of 1 to 64 units within 5 %; exactly one of units and c_pf | | 0.5 pF | | |
| top, bottom | net names, not equal | VB, GND | RFIN, E | RFOUT, C | T, GND |

[cdec] has [cb]'s sizes, so t_cmim_array stands for both (its pins are named VB and GND; in
pa_output the array lies between VCCO and GND). The output network's tests fail if [cdec]
leaves [cb]'s sizes, because the cell would then no longer stand for it.

Each illegal parameter is refused with its legal range before anything is drawn or written
(tests/test_cmim_array.py: each side 5 nm under 1.14 um and over 1000 um, off the grid, a square
unit 5 nm past 8 pF, 0 and 65 units, a float or boolean count, both or neither of units and c_pf,
a target 0.2 fF past either end of the 5 % band of 2 units, a target of 65 units, bad and equal
nets, an unknown key; the limits themselves accepted).

## 2. Layout

![t_cmim_array](t_cmim_array.png) ![t_cmim_array_cin](t_cmim_array_cin.png)
![t_cmim_array_cout](t_cmim_array_cout.png) ![t_cmim_array_c2f](t_cmim_array_c2f.png)

C_b's loop inductance decides pa_output's stability (the architecture's base-inductance
constraint), so the current's loop is drawn short and wide: both pins lie on the array's south
edge. The bottom-plate pin is the plane's whole south margin (Metal5, the plane's full width),
not a tab; the top-plate pin is the TopMetal1 feed strip, 2 um high, along the bottom row's lower
edge and across the gaps between its plates. The plate layers are the PCell's (TopMetal1 over
MIM over Metal5); nothing here moved them.

The layout record (`build/layout/<cell>.plates.json`, also returned by `cmim_array`) gives every
MIM box, top plate, the plane, the bridges (with the units they join), the feed and the pins, as
[x0, y0, x1, y1] in um with their layers: the input of the partial-inductance calculation of the
ESL.

In t_wilson_bias the same generator draws C_b with the plane's pins stripped; the feed strip is
the only shape it added there (one TopMetal1 box between the two lower plates).

## 3. Bench and rows

benches/prims/cmim_array.sp drives each cell's top plate with a 1 V ac source, bottom plate on
ground, and prints for C_b (cb_), C_in (cin_), C_s (cout_) and C_2f (c2f_): c_pf = Im(Y) / (2 pi f)
at 1 GHz; esr_mohm = Re(Z), x_ohm = -Im(Z) and q_60ghz = -Im(Z) / Re(Z) at 60 GHz; srf_found, 1 if
Im(Z) turns inductive from 0.5 to 200 GHz (0.5 GHz steps), with srf_ghz only then. The kit's
cap_cmim model has no inductance and the extraction adds none, so srf_found = 0 says only that the
simulated netlist holds no resonance: no row judges it, and no srf_ghz is printed for it. The rows
are given in the table below.

| row | figure | limit | why |
|---|---|---|---|
| cmim_array_capacitance | cmim_array.cb_c_pf (t_cmim_array) | 1.77 to 2.17 pF, every corner | the span over which wilson_bias_loop_pm holds the bias loop (DR-17): t_wilson_bias carries this array, and its corners put C_b at 0.9x (cap_bcs, -40 degC) and 1.1x (cap_wcs, 125 degC) of the area term, 1.761 and 2.151 pF by hand, plus the 18 fF of plate wiring across the ports in Magic's extraction, rounded outward to 10 fF |
| cmim_array_capacitance_cin | cmim_array.cin_c_pf (t_cmim_array_cin) | 0.45 to 0.56 pF, every corner | provisional, as pa_output is not designed yet: the planned 0.5 pF (5.3 ohm at 60 GHz) at the kit's cap corners (0.446 to 0.545 pF by hand) plus 7 fF of extracted wiring, rounded outward; it catches a lost unit or a wrong size, not a loss of match |
| cmim_array_capacitance_cout | cmim_array.cout_c_pf (t_cmim_array_cout) | 0.1635 to 0.2565 pF, every corner | the span of C_s over which the output network keeps Z(f0) at the collectors within 2.24 ohm of 20 + j10 ohm and \|Z(2f0)\| under 5.27 ohm, C_s alone moved, at each cap corner: 0.1635 pF (cap_bcs) to 0.2565 pF (cap_wcs), rounded inward to 0.1 fF |
| cmim_array_capacitance_c2f | cmim_array.c2f_c_pf (t_cmim_array_c2f) | 0.0393 to 0.0550 pF, every corner | the same for the trap's C: 39.3 fF (cap_bcs) to 55.0 fF (cap_wcs) |

The output network's windows leave out the plate wiring that Magic extracts across the ports
(3.1 fF for C_s, 1.3 fF for C_2f in the run of section 4), which the readings hold. C_2f's reading at
slow, 125 degC lies 0.74 fF under its row's upper end.

C_b's and C_in's windows were first written with 1 % of the design value for wiring; Magic's
extraction then showed 18 fF across C_b's ports (top plate to plane outside the MIM 12.9 fF, top
plate to the substrate 5.3 fF) and 7 fF across C_in's (4.3 and 2.7 fF), so both were set from the
extracted figure. The upper end of C_b's window lies 1 fF over its value at the slow corner (2.1689
pF, `signoff sim signoff/prims.toml cmim_array --corner slow` on the extracted cell): any shape
that the array adds across its ports moves the row, and with it the span the loop's margin must be
held over.

## 4. Figures

`signoff sim signoff/prims.toml cmim_array --corner C` for each of the five corners, on the
extracted cells (Magic), commit 63fd774 with the rows' temperatures (-40, 27, 125 degC); the
whole sign-off run of the issue's stop command repeats them.

| corner | C_b, pF (-40 / 27 / 125 degC) | C_in, pF | C_b ESR, mohm / X, ohm / Q at 60 GHz (27 degC) | C_in ESR / X / Q | SRF found below 200 GHz |
|---|---|---|---|---|---|
| typ | 1.9732 / 1.9737 / 1.9744 | 0.50245 / 0.50256 / 0.50274 | 13.50 / 1.344 / 99.6 | 26.75 / 5.278 / 197.4 | no (the model has no L) |
| slow | 2.1676 / 2.1681 / 2.1689 | 0.55159 / 0.55171 / 0.55192 | 13.52 / 1.224 / 90.5 | 26.81 / 4.808 / 179.3 | no |
| fast | 1.7789 / 1.7793 / 1.7799 | 0.45330 / 0.45341 / 0.45357 | 13.47 / 1.491 / 110.7 | 26.66 / 5.850 / 219.4 | no |
| slowhbt_fastpassive | as fast | as fast | as fast | as fast | no |
| fasthbt_slowpassive | as slow | as slow | as slow | as slow | no |

The rows' worst figures in those runs are given in the table below.

| row | limit | worst | where | state |
|---|---|---|---|---|
| cmim_array_capacitance | 1.77 to 2.17 pF | 2.16887 pF (1.1 fF under the limit) and 1.77886 pF | slow / fasthbt_slowpassive 125 degC; fast / slowhbt_fastpassive -40 degC | met |
| cmim_array_capacitance_cin | 0.45 to 0.56 pF | 0.55192 pF and 0.45330 pF | slow 125 degC; fast -40 degC | met |

C_s and C_2f at the load of 20 + j10 ohm were read in the whole-library run
`signoff run signoff/prims.toml -j 2 --only drc,lvs,pex,spec,rebuilt` at commit e1aee1d (2026-12-21 16:41 to 16:45 UTC, 233 s, the whole library), on Magic's extraction of their test cells. The same run read C_b and C_in as the tables above give them, to
the digits shown. Its C_s and C_2f figures are given in the following table.

| corner | C_s, pF (-40 / 27 / 125 degC) | C_2f, pF | C_s ESR, mohm / X, ohm / Q at 60 GHz (27 degC) | C_2f ESR / X / Q | SRF found below 200 GHz |
|---|---|---|---|---|---|
| typ | 0.20800 / 0.20805 / 0.20813 | 0.049503 / 0.049514 / 0.049532 | 53.36 / 12.75 / 238.9 | 52.10 / 53.57 / 1028.3 | no (the model has no L) |
| slow | 0.22831 / 0.22836 / 0.22844 | 0.054231 / 0.054243 / 0.054263 | 53.50 / 11.62 / 217.1 | 52.35 / 48.90 / 934.1 | no |
| fast | 0.18770 / 0.18775 / 0.18781 | 0.044775 / 0.044785 / 0.044801 | 53.18 / 14.13 / 265.7 | 51.80 / 59.23 / 1143.5 | no |
| slowhbt_fastpassive | as fast | as fast | as fast | as fast | no |
| fasthbt_slowpassive | as slow | as slow | as slow | as slow | no |

Their rows in that run are given in the table below.

| row | limit | worst | where | state |
|---|---|---|---|---|
| cmim_array_capacitance_cout | 0.1635 to 0.2565 pF | 0.22844 pF and 0.18770 pF | slow / fasthbt_slowpassive 125 degC; fast / slowhbt_fastpassive -40 degC | met |
| cmim_array_capacitance_c2f | 0.0393 to 0.0550 pF | 0.054263 pF and 0.044775 pF | slow / fasthbt_slowpassive 125 degC; fast / slowhbt_fastpassive -40 degC | met |

The ESR of C_s and C_2f reads under the model's 55 mohm because the extracted wiring capacitance
lies across the unit, which scales the series R by about (C / (C + C_wiring))^2.

Q at 60 GHz is the model's R1 alone (13.5 mohm for C_b's four units in parallel): the plates,
Vmim cuts and feeds have resistance that neither the model nor Magic's extraction holds, so the
real Q is lower; no figure here bounds it.

## 5. ESL and self-resonance (hand, from the drawn plates)

`sg13pa.hand.cmim_esl` takes the plates record and sums the partial inductances
(`sg13pa.hand.inductance`, mutual terms included) of the top conductor and its Metal5 return
beneath, cut into 2 um segments, each carrying the current still to pass into the plates north
of it (both pins are on the south edge). The top electrode's current is taken either in the
TopMetal1 cover (upper figure) or in the MIM plate just over Metal5 (lower); uniform current in
each bar, no skin effect, nothing beyond the pins (`make hand`, commit 63fd774; the rows of C_s
and C_2f from `python -m sg13pa.hand.summary` in `make all` on the design tables of commit ba870d7, 2026-12-21 16:37 UTC). The table
below gives the figures.

| cell | C (hand, typ) | ESL | self-resonance |
|---|---|---|---|
| t_cmim_array (C_b) | 1.956 pF | 0.09 to 0.55 pH | 372 to 153 GHz |
| t_cmim_array_cin (C_in) | 0.496 pF | 0.03 to 0.18 pH | 1231 to 540 GHz |
| t_cmim_array_cout (C_s) | 0.205 pF | 0.06 to 0.32 pH | 1385 to 621 GHz |
| t_cmim_array_c2f (C_2f) | 0.048 pF | 0.04 to 0.14 pH | 3729 to 1915 GHz |

Beside the loop budget: 10 pH between the output bases and C_b's ground took mu from 1.09 to
0.49 in a probe (architecture, section 3.2). The plates themselves take well under a tenth of
that; what is left of the budget belongs to the base straps, the feed to C_b and its ground
return in pa_output's layout, which this cell does not hold. The code is held to Rosa's formula
for one bar and to the filament formula for two parallel bars (a factor of 2 fails both;
tests/test_inductance.py), and the tapered current to a third of the even current's energy on a
long plate (tests/test_cmim_esl.py). In the output network each array's ESL is under 1 % of what
it is in series with (C_s: its own reactance at f0; C_2f: the trap stub's L; [cdec]: the feed
stub's L), so the network's hand evaluation leaves it out.

## 6. Hand analysis

`sg13pa.hand.cmim` reads the kit's capacitor model at run time: cap_cmim is R1 = 55 mohm in
series with cmim_core, CJ = cap_carea (1.5 fF/um2 at typ; 0.9x cap_bcs, 1.1x cap_wcs) and
CJSW = 0.04 fF/um, TC1 = 3.6e-6 /K, TC2 = 2e-9 /K2 about 27 degC:

    C = N (CJ w l + 2 CJSW (w + l)) (1 + TC1 dT + TC2 dT^2),   R = R1 / N,   Q = 1 / (2 pi f C R)

The PCell technology file's cmim_caspec (1.5 fF/um2) and cmim_cpspec (0.04 fF/um) agree with the
model (checked at run time, `pcell_agrees`); the PCell's own C label adds cmim_lwd (0.01 um) to w
and l, which the model does not, so the model's form is used. The hand figures are given in the
table below.

| cell | C typ | C cap_bcs / cap_wcs | R | X at 60 GHz | Q at 60 GHz |
|---|---|---|---|---|---|
| t_cmim_array (C_b) | 1.9555 pF | 1.7611 / 2.1499 pF | 13.75 mohm | 1.356 ohm | 98.7 |
| t_cmim_array_cin (C_in) | 0.4956 pF | 0.4465 / 0.5448 pF | 27.5 mohm | 5.352 ohm | 194.6 |
| t_cmim_array_cout (C_s) | 0.2049 pF | 0.1846 / 0.2252 pF | 55.0 mohm | 12.944 ohm | 235.4 |
| t_cmim_array_c2f (C_2f) | 0.0482 pF | 0.0435 / 0.0529 pF | 55.0 mohm | 55.043 ohm | 1000.8 |

(`python -m sg13pa.hand.summary`; the rows of C_s and C_2f on the design tables of commit ba870d7.) R and Q hold only
the model's R1: no plate, via or feed resistance and no inductance. `sg13pa.hand.crosscheck_cmim`
holds the hand C to each of the four rows' extracted figure at typ, 27 degC, within 10 % (pytest
marker after_signoff, reading build/signoff/prims/report.json); a missing or garbled report fails
it.