# tm_stub: TopMetal2 single-turn loop with its own L-R model

TL_E and the output network's shunt stub are TopMetal2 lines bent into a square single-turn loop
(architecture, section 7): trace width w, port gap s in the middle of one side, inner side d;
ports LA and LB at the gap; the IND marker (27/0) with the text `inductor2`; IND pins (27/2) with
LA/LB labels across the marker edge; a PWell block under it. The kit's KLayout LVS deck extracts
it as inductor2 w, s, d, nr_r = 1, so LVS checks the stub's size. The kit has no simulation model
for it and Magic cannot extract it: the project writes the model (models/tm_stub.lib) and its own
extracted netlist (`sg13pa.extract`, architecture section 8).

Generator: `sg13pa.prims.tm_stub` (klayout.db), test cells `sg13pa.prims.tm_stub_layout`, netlist
`src/sg13pa/netlist/templates/tm_stub.spice.j2` (the simulation form `XL1 LA LB GND inductor2 w s d
nr_r=1`, which signoff's LVS takes, and the kit deck's own form `L1 LA LB GND inductor ...` for the
size sweep). Sizes: design/pa_output.toml [tl_e], [tl_out].

## Parameters

| parameter | legal range | t_tm_stub ([tl_e]) | t_tm_stub_out ([tl_out]) |
|---|---|---|---|
| w_um | 2.0 um (TM2.a, the PCell's minimum) to 30 um (wider needs slits, Slt.c), 5 nm grid | 6 | 10 |
| s_um | 2.1 um (the PCell's minimum) to under d, 10 nm step: the deck reads the narrowest space as s, and s >= d reads back d = 0 | 4 | 6 |
| d_um | 15.48 um (the PCell's minimum) to 62.5 um - w (mean perimeter 4 (d + w) <= 250 um, a tenth of the wavelength at 60 GHz, so that a lumped model holds), 10 nm step | 26 | 44 |

Each illegal size is refused with its range before anything is drawn (tests/test_tm_stub.py, one
case just past each limit).

The test cells hold the stub alone inside a 1 um p-tap ring on GND (guard_ring), 10 um clear of
it: the kit's LVS gives the stub's substrate terminal through the PWell around the block, and the
ring ties it to GND. Ports LA LB GND; short TopMetal2 leads carry LA and LB out of the marker.

![t_tm_stub](t_tm_stub.png)

## LVS size sweep

`make -C studies/tm_stub_lvs` draws seven sizes (the smallest allowed, the two design sizes, one
off the 10 nm step, the largest d, s and w) and runs the kit's own KLayout LVS: every extracted w,
s, d equals the drawn one and every netlist matches (studies/tm_stub_lvs/README.md, table and
runs). signoff's LVS checks the size too: with the schematic's d changed by 1 um it failed, naming
both values.

## Model

`models/tm_stub.lib`, `.subckt inductor2 LA LB SUB w s d nr_r`, all in SPICE parameter expressions
of w, s, d; TopMetal2's sheet resistance (0.011 ohm/sq) and thickness (3.0 um) from the kit's ITF
(typical), held to the kit by a test:

- L_dc: five centre-line segments (side a = d + w; the gapped side as two halves of (a - s) / 2):
  Rosa/Grover's self inductance of a rectangular bar, Grover's mutual inductance of parallel
  filaments between opposite sides, perpendicular segments 0.
- R_dc = R_sh (4 a - s) / w; R_hf by Wheeler's incremental-inductance rule on the self terms,
  R_hf = (2/pi) R_s (len / (w + t) - 5 x 0.2235) with R_s = sqrt(pi f mu0 R_sh t); the target
  R(f) = sqrt(R_dc^2 + R_hf^2).
- Ladder: R_dc + j w L0 in series with R1 || L1 (corner 30 GHz) and R2 || L2 (corner 120 GHz), solved
  so that R and d ln R / d ln f equal the target's at 60 GHz and L(0) = L_dc; R is within 8 % of the
  target from 30 to 120 GHz (12 to 24 % under at 10 GHz): a 60 GHz model.
- No trace capacitance (DR-1): the own extraction writes it as capacitors from
  `sg13pa.hand.tm_stub.trace_cap_ff` (Magic's TopMetal2 area and perimeter coefficients), half at
  LA and half at LB.
- nr_r = 1 only: a guard resistor's value becomes infinite for any other nr_r or an illegal size,
  and ngspice stops naming it. It ties SUB to LA by 1 Tohm otherwise.

The Python twin `sg13pa.hand.tm_stub` uses the same formulas; tests/test_tm_stub_model.py runs the
SPICE model in ngspice at 60 and 6 GHz for two sizes and holds L and R to the twin within 1 % (a
factor of 2 fails).

## Figures at 60 GHz (hand, `python -m sg13pa.hand.tm_stub W S D` and `python -m sg13pa.hand.tm_stub_check W S D`)

| stub | w / s / d, um | model L, pH | model R, ohm | model Q | second calculation L / R / Q | model against it | L_dc, pH | R_dc, ohm | trace C, fF |
|---|---|---|---|---|---|---|---|---|---|
| TL_E (t_tm_stub) | 6 / 4 / 26 | 47.36 | 0.748 | 23.9 | 43.07 pH / 0.825 ohm / 19.7 | L +10.0 %, R -9.4 % | 49.69 | 0.227 | 10.51 |
| output shunt (t_tm_stub_out) | 10 / 6 / 44 | 87.45 | 0.877 | 37.6 | 79.11 pH / 0.998 ohm / 29.9 | L +10.5 %, R -12.1 % | 90.38 | 0.231 | 20.51 |

The sizes were chosen so that the inductance the circuit sees at 60 GHz, the model with its own
trace capacitance, is the planned value: 50 pH for TL_E and 100 pH for the output stub (design
[tl_e], [tl_out]; pa_output is not designed yet). The output stub's 20.5 fF of trace lifts its
87.5 pH to about 101 pH at 60 GHz.

The second calculation (`sg13pa.hand.tm_stub_check`) is independent of the model: the drawn loop
as four sides of 12 x 8 filaments each (the gapped side in two halves), mitred corners, partial
inductances from `sg13pa.hand.inductance`, and the current sharing at 60 GHz solved from the
filaments' impedance matrix Z = R + j w M. It agrees within the 15 % the architecture sets
(tests/test_tm_stub_check.py, which also holds it to Rosa's and Wheeler's formulas for a straight
bar, a factor of 2 failing). It reads L about 9.5 % lower and R about 10 % higher than the model,
so the model's Q is about 20 % higher: the filaments let the current crowd to the inner edge's
shorter path at the corners, which the centre-line model does not. The model was not tuned to the
check.

Neither calculation holds the leads beyond the gap's end faces, substrate loss or temperature.

## Own extraction

Magic cannot extract inductor2, so both cells are signed off on the project's own extracted
netlist (`make extract`, `python -m sg13pa.extract CELL`, build/extract/<cell>.spice; architecture
section 8): the kit's KLayout LVS gives the devices (the inductor2 with w, s, d) and the
cross-reference, kpex --2.5D the wiring capacitance (kpex maps no inductor, so its SPICE writer
stops; the extraction then reads kpex's CSV netlist, and only for that one error), and the stub's
trace capacitance is written as two explicit capacitors, half at LA and half at LB, from
`sg13pa.hand.tm_stub.trace_cap_ff` (DR-1). Every net and device carries the schematic's flattened
name (DR-8). t_tm_stub's netlist holds X1_XL1 (inductor2 w=6u s=4u d=26u nr_r=1), 5.26 fF at each
port from the trace, 0.71 fF from each lead and 19.8 fF of the ring to the substrate.

Probe for pa_output's wiring R (architecture section 8, pending row
`block:pa_output:extracted_wiring_rl`): `kpex --2.5D --mode RC` (klayout-pex 0.6.12) does not
write wiring resistance up to the npn13G2 terminals of t_npn_array. It stops with exit 1 because
its SG13G2 tech info has no layer for the emitter window (EmWind, 33/0); on t_cmim_array it ran
with 0 resistors, and on t_rppd it had not written its SPICE netlist after 13.6 min
(studies/kpex_rc/README.md, runs of 2026-12-21). The strap resistance of npn cells stays with the
hand analysis.

## Bench and rows

benches/prims/tm_stub.sp drives LA of each cell with a 1 V ac source, LB and GND on ground (a
shunt stub), and prints L = Im Z / 2 pi f, R = Re Z and Q = Im Z / Re Z at 60 GHz on the own
extracted netlists. The model has no process or temperature term, so the rows run at 27 degC
and every corner reads the same (each row's reason says so).

| row | limit | figure | state |
|---|---|---|---|
| tm_stub_inductance (t_tm_stub) | 45 to 55 pH | 49.37 pH | met |
| tm_stub_q_60ghz (t_tm_stub) | >= 15 | 22.90 | met |
| tm_stub_inductance_out (t_tm_stub_out) | 90 to 110 pH | 101.86 pH | met |
| tm_stub_q_60ghz_out (t_tm_stub_out) | >= 15 | 32.26 | met |

Figures from `signoff run` with `--only lvs,pex,spec` of a scratch configuration that held the two
stub cells, their bench and these four rows as signoff/prims.toml has them (2026-12-21 05:23 UTC,
the sizes above): lvs 1 device and 3 ports match in each; pex 31.5 fF and 50.4 fF of wiring,
accepted as at least half of Magic's capacitance. The whole sign-off run of the stop command
repeats them. The Q rows' limit is met by the model's Q, which the second calculation reads about
20 % lower (19.7 and 29.9): still over 15.
