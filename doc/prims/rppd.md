# rppd: resistors of equal rppd units, in series or parallel, with dummies

Equal units of the kit's SG13_dev rppd PCell (p+ poly, salicide-blocked), joined in series or in
parallel from net a to net b, every unit's body terminal on the substrate net, a shorted dummy
at each end. Two arrangements:

- **row** (`sg13pa.prims.rppd_row_layout`): units side by side, each net on a Metal2 strap above
  or below the row, port straps to Metal3 buses; the bias core's R_s, R_r, R_pu and R_d rows. The
  joints of a series chain share one strap level above and one below the row (the joints lie
  apart along it), so a chain of n units is no taller than one of three.
- **stack** (`sg13pa.prims.rppd_stack_layout`): units one above the other, neighbours sharing the
  strap between them, each strap Metal1 to Metal5 with via arrays filling it; a's straps run left
  into a's bus, b's right into b's. For a few ohms: a 1 ohm resistor needs some 200 um of total
  unit width, and a row's straps would run 250 um along it and add more than the resistor itself
  (about 1.7 ohm on Metal2 at the electromigration width, by hand).

Generator: `sg13pa.prims.rppd` (`params` validates, `rppd` draws one resistor, `row` draws
several in one row, `from_design` and `ratio_from_design` read the design). Netlist:
`src/sg13pa/netlist/templates/rppd.spice.j2` through `sg13pa.netlist.rppd`; test cells through
`sg13pa.netlist.testcells`. Hand analysis: `sg13pa.hand.rppd`.

## Parameters

| parameter | legal range | t_rppd (design [cb.damp]) | t_rppd_ratio ([wilson.runit]) |
|---|---|---|---|
| w_um | the PCell's 0.5 to 1000 um (rppd_minW, rppd_maxW, read from the kit), on the 5 nm grid, and at least the unit current over the kit's density (rppdG2_ipspec, 1.2 mA/um); left out: that width | 20 | 2 |
| l_um | the PCell's 0.5 to 1000 um (rppd_minL, rppd_maxL), on the 5 nm grid | 0.5 | 3.1 |
| units | 1 to 64 | 10 | R_s 6, R_r 1 |
| connection | series or parallel | parallel | parallel |
| arrangement | row or stack (a row of several resistors: row) | stack | row |
| a, b, sub | net names; b other than a; sub (the substrate) other than both | A, B, GND | VCC, RS / VCC, RR, GND |
| i_ma | over 0, at most 100 mA (twice pa_output's clamped mean current) | 20 (rms) | 5.45 (R_s), 0.91 (R_r) |
| [cb.damp] r_ohm | the drawn units' hand R (typ, 27 degC) within 3 % of it | 1.0 | |

A unit carries i_ma in series and i_ma / units in parallel. Each illegal parameter is refused
with its legal range before anything is drawn or written (tests/test_rppd_params.py: one case
just past each limit, the command line writing no GDS; the limits themselves accepted).

## Test cells

**t_rppd** (ports A, B, GND): pa_output's C_b damping resistor, the series R in the C_b branch
that damps what is left of the base inductance (architecture section 3.2). Planned at 1.0 ohm:
pa_output is not designed yet. Ten 20 x 0.5 um units in parallel as a stack, 10.0 ohm each by
hand; sized for 20 mA rms, a margin over the base's share of the clamped output current at P1dB
(45 mA over beta at 60 GHz, about 4 to 5). 66.0 x 49.9 um with its ring.

**t_rppd_ratio** (ports VCC, RS, RR, GND): the bias core's R_s (six units in parallel, VCC to RS)
and R_r (one unit, VCC to RR) of [wilson.runit], 2 x 3.1 um, in one row with a dummy at each end
on VCC, as in the core. In the core R_s (I_ref + IREF) = R_r 2 IREF, so I_ref / IREF =
2 R_r / R_s - 1 = 11, and a ratio error e moves I_ref by 12/11 e. 40.9 x 18.8 um.

GND is the substrate: both cells carry a 1 um p-tap ring (guard_ring) on GND around everything,
so that the units' body terminal has a net in layout, schematic and bench.

![t_rppd](t_rppd.png) ![t_rppd_ratio](t_rppd_ratio.png)

## Bench and rows

`benches/prims/rppd.sp` holds both cells. t_rppd: A is driven with 20 mA DC (its rms design
current), B and GND grounded; `r_ohm` = V(A) / I; then 1 A ac into A at 60 GHz: `z60_mag_ohm`,
`z60_re_ohm`, `z60_im_ohm`. t_rppd_ratio: VCC at vdd, RS sinks 6 x 0.909 mA and RR 0.909 mA
(every unit at the core's balance current 2 IREF); `ratio_error_pct` = 100 (R_r / (6 R_s) - 1),
with `rs_drop_v` and `rr_drop_v`. Parameters from build/bench/rppd.inc (written by `make` from
the design).

| row | figure | limit | where | why |
|---|---|---|---|---|
| rppd_resistance | rppd.r_ohm | 0.75 to 1.25 ohm | every corner, -40, 27, 125 degC | the damping only needs to lie in a range: 0.75 ohm holds the series loop of C_b (1.96 pF) and 10 pH of residual base inductance (sqrt(L / C) = 2.3 ohm, the probe's case) to Q <= 3; 1.25 ohm keeps the branch's resistance under C_b's own reactance at 60 GHz (1.35 ohm). pa_output's sp bench and t_wilson_bias's loop row are to be run at both ends (DR-17) |
| rppd_resistance_mismatch | sigma of rppd.ratio_error_pct, 30 samples, typ | <= 1 % | typ | 1 % moves IQ by 1.1 %; with the npn_array's 3.11 % (its mismatch row's figure in the sign-off run) and the comparison's 0.16 % (mirror_cc's 0.52 % x 0.3) IQ's sigma is 3.30 %, whose 2.5 sigma (8.3 %) stays inside the 9 % that wilson_bias_iq's +-6 % leaves in iq_quiescent's 8.5 to 11.5 mA |

## Hand analysis

`sg13pa.hand.rppd` reads the kit's ngspice model card at run time (resistors_mod.lib, the rppd
subcircuit and its r3_cmc model; cornerRES.lib for the corner's sheet resistance). At low bias
and without self-heating (the subcircuit's sw_et = 0) one unit is

    R_unit = rsh l / (w + dw_sub + xw) (1 + tc1 dT + tc2 dT^2) + 2 rzspec / w (1 + tc1rc dT)

| quantity | card | value | PCell technology file |
|---|---|---|---|
| rsh | cornerRES.lib rsh_rppd | 234 / 260 / 286 ohm/sq (bcs / typ / wcs) | rppdG2_rspec 260 (not rppd_rspec 250) |
| dw_sub | the subcircuit's weff = w + 0.006 um | 0.006 um | rppdG2_lwd (not rppd_lwd 0.02 um) |
| xw | r3_cmc width offset | 0.006 um | |
| rzspec | head resistance per end, times w | 35 ohm um | rppd_rzspec 35e-6 ohm m |
| tc1, tc2, tc1rc | body and head temperature coefficients, tnom 27 degC | 170e-6, 0.4e-6, -950e-6 /K | |

Series: units x R_unit; parallel: R_unit / units. [cb.damp]: 260 x 0.5 / 20.012 + 2 x 35 / 20 =
6.496 + 3.5 = 9.996 ohm per unit, 0.9996 ohm for ten (typ, 27 degC); 0.935 ohm at bcs and
1.065 ohm at wcs; the heads (35 % of it) fall 9 % from 27 to 125 degC while the body rises 2 %.
The rppd_unit study simulates one [cb.damp] unit through the kit's model library at res_typ,
res_wcs and res_bcs and at -40, 27 and 125 degC, and divides by this formula (`make -C
studies/rppd_unit`, commit 5fc2247, 2026-12-21). At 10 uA they agree within 1.6e-10 (relative),
the resolution of the printed figures; at 2 mA, one unit's share of the bench current, the model
reads up to 7.6e-7 higher (wcs, 125 degC), a bias dependence that the low-bias formula leaves out.

Mismatch: r3_cmc's local variation acts on the body only: smm_rsh / sqrt(l w) on rsh,
smm_w / sqrt(l) on w and smm_l / sqrt(w) on l (1.5 % um, 0.01 um, 0.01 um). For the 2 x 3.1 um
unit that is 0.70 % of the body, 0.645 % of the unit; R_r / (6 R_s) has sigma 0.645 % x
sqrt(1 + 1/6) = 0.70 %.

Not in the hand figure: the wiring. signoff's extraction of these cells holds capacitance only,
so the simulated figures do not see it either. For the stack of t_rppd a hand estimate from the
kit's sheet and via resistances (five metals in parallel, 0.018 ohm/sq; Via1 to Via4 9 ohm per
cut): the 20 um straps add about 1.6 %, the via arrays within them about 2 %, the two 20 um buses
fed from their tops about 2.7 %, some 6 % in all (0.06 ohm). The same kind of estimate for the
bias core's R_d (one 40 x 0.5 um unit in a row, reached by a 1 um Metal1 stub at the middle of
its 0.3 um tall, 40 um long Metal1 pad): each pad spreads the current through about 1.2 ohm, some
2.4 ohm on R_d's 5 ohm, and carries 0.5 mA along 0.3 um of Metal1 at the 1 mA sink current, over
the 1 mA/um density. The core's geometry is left as it is here; the stack, or full-width stubs,
would mend it.

Cross-check after sign-off (`sg13pa.hand.crosscheck_rppd`, pytest marker after_signoff): the
extracted t_rppd's rppd_resistance at typ, 27 degC within 10 % of the hand R; a missing or
garbled report fails (tests/cases/crosscheck_rppd).

## Figures

From `signoff run signoff/prims.toml -j 4 -v` on commit 63fd774 (extracted cells; 30 samples at typ
for the mismatch row):

| corner | t_rppd r_ohm, ohm (-40 / 27 / 125 degC) | Z at 60 GHz, 27 degC: Re / Im, ohm |
|---|---|---|
| typ | 1.0157 / 0.9996 / 0.9803 | 0.9950 / -0.0675 |
| slow (and fasthbt_slowpassive) | 1.0800 / 1.0646 / 1.0466 | 1.0590 / -0.0766 |
| fast (and slowhbt_fastpassive) | 0.9513 / 0.9347 / 0.9141 | 0.9309 / -0.0590 |

| row | limit | figure | where | state |
|---|---|---|---|---|
| rppd_resistance | 0.75 to 1.25 ohm | 0.914 to 1.080 ohm | fast 125 degC; slow -40 degC | met |
| rppd_resistance_mismatch | sigma <= 1 % | 0.651 % (hand 0.70 %) | typ, 30 samples | met |

The hand R at typ, 27 degC is 0.9996 ohm, the simulated figure to four digits (the extraction
holds no wiring resistance; the hand estimate of the stack's straps and vias, about 6 %, is in
neither). The -0.07 ohm at 60 GHz is the units' capacitance to the substrate in the model.
