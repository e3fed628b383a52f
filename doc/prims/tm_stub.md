# tm_stub: TopMetal2 single-turn loop with its own L-R model

TL_E and the three stubs of pa_output's output network are TopMetal2 lines bent into a square
single-turn loop (architecture, section 7): trace width w, port gap s in the middle of one side,
inner side d; ports LA and LB at the gap; the IND marker (27/0) with the text `inductor2`; IND pins
(27/2) with LA/LB labels across the marker edge; a PWell block under it. The kit's KLayout LVS deck
extracts it as inductor2 w, s, d, nr_r = 1, so LVS checks the stub's size. The kit has no
simulation model for it and Magic cannot extract it: the project writes the model
(models/tm_stub.lib) and its own extracted netlist (`sg13pa.extract`, architecture section 8).

In pa_output TL_E [tl_e] resonates the emitter node near 60 GHz. The collector feed stub [tl_out]
feeds the collectors from VCCO, which [cdec] holds at RF ground. The shunt stub [tl_sh] at RFOUT,
with the series C_s [cout], steps 50 ohm down to the collector load of 20 + j10 ohm. The trap stub
[tl_2f], in series with [c2f], holds the collectors at a low impedance at 2f0.

Generator: `sg13pa.prims.tm_stub` (klayout.db), test cells `sg13pa.prims.tm_stub_layout`, netlist
`src/sg13pa/netlist/templates/tm_stub.spice.j2` (the simulation form `XL1 LA LB GND inductor2 w s d
nr_r=1`, which signoff's LVS takes, and the kit deck's own form `L1 LA LB GND inductor ...` for the
LVS studies). Sizes: design/pa_output.toml [tl_e], [tl_out], [tl_sh] and [tl_2f]; the last two come
from `sg13pa.hand.pa_output_network` for the load 20 + j10 ohm.

## 1. Parameters

The legal ranges and the four design sizes are given in the table below.

| parameter | legal range | t_tm_stub ([tl_e]) | t_tm_stub_out ([tl_out]) | t_tm_stub_sh ([tl_sh]) | t_tm_stub_2f ([tl_2f]) |
|---|---|---|---|---|---|
| w_um | 2.0 um (TM2.a, the PCell's minimum) to 30 um (wider needs slits, Slt.c), 5 nm grid | 6 | 10 | 10 | 6 |
| s_um | 2.1 um (the PCell's minimum) to under d, 10 nm step: the deck reads the narrowest space as s, and s >= d reads back d = 0 | 4 | 6 | 6 | 4 |
| d_um | 15.48 um (the PCell's minimum) to 62.5 um - w (mean perimeter 4 (d + w) <= 250 um, a tenth of the wavelength at 60 GHz, so that a lumped model holds), 10 nm step | 28.2 | 46.5 | 49.54 | 21.79 |

The shunt stub is drawn at the feed stub's w of 10 um, because the output power flows through it.
At the load of 20 + j10 ohm its d of 49.54 um lies 2.96 um under that width's largest legal d of
52.5 um.

Each illegal size is refused with its range before anything is drawn (tests/test_tm_stub.py, one
case just past each limit). The model is fitted for w / (d + w) up to about 0.3 (section 3.2), a
narrower range than the generator's; the four design sizes lie at 0.17 to 0.22.

The test cells hold the stub alone inside a 1 um p-tap ring on GND (guard_ring), 10 um clear of
it: the kit's LVS gives the stub's substrate terminal through the PWell around the block, and the
ring ties it to GND. Ports LA LB GND; short TopMetal2 leads carry LA and LB out of the marker.

![t_tm_stub](t_tm_stub.png) ![t_tm_stub_out](t_tm_stub_out.png)
![t_tm_stub_sh](t_tm_stub_sh.png) ![t_tm_stub_2f](t_tm_stub_2f.png)

## 2. LVS

`make -C studies/tm_stub_lvs` draws seven sizes (the smallest allowed, the two design sizes, one
off the 10 nm step, the largest d, s and w) and runs the kit's own KLayout LVS. In its run at
commit 2938e28 (2026-12-21 12:00 UTC) every extracted w, s, d equals the drawn one and every
netlist matches (tm_stub LVS study, section 1).

The two LVS runs on this cell judge its size differently:

- The kit's KLayout deck alone matches a schematic w, s or d within 5 % of the mean of the drawn
  and the schematic value, that is from 4.88 % under to 5.13 % over the drawn value. In
  `make -C studies/tm_stub_lvs tolerance` at commit 2938e28 (2026-12-21 12:02 to 12:05 UTC) each
  of TL_E's w, s and d matched at -4.8 % and +5 % and failed at -5 % and +5.2 %, and a drawn d of
  27 um matched a schematic d of 26 um (tm_stub LVS study, section 2). By that rule a 1 um error
  in d of either design stub (3.5 % and 2.2 %) passes the kit deck.
- signoff's lvs extracts the stub with the kit's KLayout deck and then compares sizes within 1 %
  (`signoff help drawn`). This is the LVS that failed when the schematic's d was changed by 1 um
  (d 25 um drawn against 26 um, both values named, in a temporary configuration of 2026-12-21 at
  the first design sizes). That run was not repeated at the present sizes.

The study's seven sizes do not include [tl_sh] and [tl_2f]. Both test cells were extracted by the
kit's deck and matched in signoff's lvs (1 device and 3 ports each) in the run of section 6.

## 3. Model

`models/tm_stub.lib`, `.subckt inductor2 LA LB SUB w s d nr_r`, all in SPICE parameter expressions
of w, s, d. TopMetal2's sheet resistance (0.011 ohm/sq) and thickness (3.0 um) come from the kit's
ITF (typical) and are held to the kit by a test.

### 3.1 Formulas

- L_dc: five centre-line segments (side a = d + w; the gapped side as two halves of (a - s) / 2):
  Rosa/Grover's self inductance of a rectangular bar, Grover's mutual inductance of parallel
  filaments between opposite sides, perpendicular segments 0.
- R_dc = R_sh (4 a - s) / w; R_hf by Wheeler's incremental-inductance rule on the self terms,
  R_hf = (2/pi) R_s (len / (w + t) - 5 x 0.2235) with R_s = sqrt(pi f mu0 R_sh t); the skin target
  R_t(f) = sqrt(R_dc^2 + R_hf^2).
- Skin branches: R_dc + j w L0 in series with R1 || L1 (corner 30 GHz) and R2 || L2 (corner
  120 GHz), solved so that their R and d ln R / d ln f equal the skin target's at 60 GHz.
- Crowding branch R3 || L3 in series: the current crowds to the loop's inner edge, whose path is
  shorter, most of all at the mitred corners. L3 = L_dc - L_dc(centre line at d + 0.68 w) and
  R3 = 2 pi x 2.5 GHz x L3. The two numbers were fitted to the filament solve (section 4) at the
  two design sizes; section 3.2 gives where the fit holds.
- L0 = L_dc - L1 - L2 - L3, so L(0) = L_dc, the model's DC inductance of the centre line.
- No trace capacitance (DR-1): the own extraction writes it as capacitors from
  `sg13pa.hand.tm_stub.trace_cap_ff` (Magic's TopMetal2 area and perimeter coefficients), half at
  LA and half at LB.
- nr_r = 1 only: a guard resistor's value becomes infinite for any other nr_r, an illegal size or
  a ladder element that is not positive, and ngspice stops naming it. It ties SUB to LA by 1 Tohm
  otherwise.

The Python twin `sg13pa.hand.tm_stub` uses the same formulas. tests/test_tm_stub_model.py runs the
SPICE model in ngspice at 60 and 6 GHz at TL_E's and the feed stub's sizes, read from the design,
and holds L and R to the twin within 1 % (a factor of 2 fails). The same file applies a planted
fault that removes the crowding branch (kap = 1) to a copy of the model, and ngspice must stop on
the guard.

### 3.2 Fit and range of validity

The crowding branch's two coefficients were fitted by least squares of the relative errors of L
and R at 60 GHz at the two design sizes, and only there. `make -C studies/tm_stub_fit` at commit
e67b5da (2026-12-21 12:01 UTC) gave 0.6766 and 2.475 GHz, which the model holds as 0.68 and
2.5 GHz; a fit at the former sizes (d 26 and 44 um) gave 0.676 and 2.52 GHz. The same run checked
the model against the filament solve at sizes outside the fit, as the following table shows
(60 GHz, model against filaments).

| size w / s / d, um | role | L | R |
|---|---|---|---|
| 6 / 4 / 28.2 | fitted (TL_E) | -0.4 % | -0.5 % |
| 10 / 6 / 46.5 | fitted (feed stub) | +0.6 % | +0.4 % |
| 6 / 4 / 15.48 | smallest legal d at TL_E's w | +1.2 % | -3.9 % |
| 6 / 4 / 56.5 | largest legal d at TL_E's w | +0.0 % | +1.5 % |
| 10 / 6 / 15.48 | smallest legal d at the feed stub's w | +7.6 % | -2.9 % |
| 10 / 6 / 52.5 | largest legal d at the feed stub's w | +0.6 % | +0.5 % |
| 2 / 2.1 / 15.48 | narrowest trace, smallest d | -4.6 % | -1.3 % |
| 2 / 2.1 / 60.5 | narrowest trace, largest d | -1.9 % | +3.3 % |
| 30 / 2.1 / 32.5 | widest trace, its largest d | +11.6 % | +17.4 % |

The model therefore holds within 5 % for w / (d + w) up to about 0.3 and misses past it: w 10 um
at d 15.48 um (0.39) reads L 7.6 % high, and w 30 um (0.48) reads L 11.6 % and R 17.4 % high. At
the design sizes R lies 0.7 to 2.3 % under the filament solve at 30 GHz and 7.5 to 8.8 % under it
at 120 GHz, and the model's L_dc lies 2.2 % over the solve's DC inductance (tm_stub fit study,
section 1): it is a 60 GHz model. The shunt and trap stubs' sizes were not in the fit; section 4
gives the model against the filament solve at them.

## 4. Figures at 60 GHz

The model's figures of TL_E and the feed stub come from `python -m sg13pa.hand.tm_stub W S D` at
commit 2938e28 (2026-12-21 12:01 UTC), the second calculation's from `python -m
sg13pa.hand.tm_stub_check --design` at commit e67b5da (2026-12-21 12:05 UTC), whose model is the
same. Those of the shunt and trap stubs come from the same two commands on the design tables of
commit ba870d7 (2026-12-21 16:38 UTC), whose run of `--design` gave TL_E's and the feed stub's
figures again unchanged. The table below gives both.

| stub | w / s / d, um | model L, pH | model R, ohm | model Q | second calculation L / R / Q | model against it | L_dc, pH | R_dc, ohm | trace C, fF |
|---|---|---|---|---|---|---|---|---|---|
| TL_E (t_tm_stub) | 6 / 4 / 28.2 | 47.84 | 0.877 | 20.6 | 48.04 pH / 0.882 ohm / 20.5 | L -0.4 %, R -0.5 % | 54.91 | 0.244 | 11.23 |
| feed stub (t_tm_stub_out) | 10 / 6 / 46.5 | 85.58 | 1.047 | 30.8 | 85.06 pH / 1.043 ohm / 30.7 | L +0.6 %, R +0.4 % | 96.62 | 0.242 | 21.45 |
| shunt stub (t_tm_stub_sh) | 10 / 6 / 49.54 | 92.96 | 1.103 | 31.8 | 92.4 pH / 1.098 ohm / 31.7 | L +0.6 %, R +0.5 % | 104.33 | 0.255 | 22.60 |
| trap stub (t_tm_stub_2f) | 6 / 4 / 21.79 | 33.89 | 0.704 | 18.1 | 33.93 pH / 0.718 ohm / 17.8 | L -0.1 %, R -1.9 % | 40.06 | 0.197 | 9.13 |

The sizes were chosen so that the inductance the circuit sees at 60 GHz, the model with its
trace capacitance and the test cell's lead at LA, is the planned value: 50 pH for TL_E and 100 pH
for the feed stub (design [tl_e], [tl_out], sizes kept through pa_output's design). By hand that is
50.0 and 100.1 pH. The feed stub's 21.5 fF of trace and its 1.1 fF lead lift its 85.6 pH by
about 14.5 pH at 60 GHz. The shunt and trap stubs are sized by the output network's synthesis
(`python -m sg13pa.hand.pa_output_network` at commit 9d7c973), which takes each stub's model with
half its trace capacitance at each end and without the test cell's lead: 109.3 and 34.7 pH at
60 GHz.

The second calculation (`sg13pa.hand.tm_stub_check`) does not use the model's formulas: the drawn
loop as four sides of 12 x 8 filaments each (the gapped side in two halves), mitred corners,
partial inductances from `sg13pa.hand.inductance`, and the current sharing solved from the
filaments' impedance matrix Z = R + j w M. The model's crowding branch was fitted to it, so their
agreement at TL_E's and the feed stub's sizes is the fit's residual and not an independent
confirmation. The shunt and trap stubs' sizes were not fitted, and there the model lies within
1.9 % of the solve in L and R. The
filament solve itself is held to Rosa's and Wheeler's formulas for a straight bar and to the
mitred loop's DC resistance by hand (tests/test_tm_stub_check.py, a factor of 2 failing).

tests/test_tm_stub_check.py holds the model, in ngspice and as the twin, within 8 % of the
filament solve in L and in R at TL_E's and the feed stub's sizes read from the design; the shunt
and trap stubs' sizes are held to the same 8 % only by the run of `tm_stub_check --design` above,
whose unit test puts a stand-in in place of the filament solve. Its window is tested at
1.079 and 0.921 times the solve (pass) and 1.081 and 0.919 (fail), for L and for R. Two planted
faults, each applied to a copy of the model and the twin, must fail it on R: R_dc, R_hf and R3
times 1.25, which scales every resistance of the ladder (R +25 % at 60 GHz, L -0.9 to -1.3 %),
and the sign of the 5 x 0.2235 term in R_hf flipped (R +14 % and +12 %). Both did in the unit test
run `pytest -m "not after_signoff"` at commit a65318b (2026-12-21 12:07 UTC, 522 passed, 159 s).

Before the crowding branch, the centre-line model at the former sizes (d 26 and 44 um) read L
10.0 and 10.5 % over the filament solve and R 9.4 and 12.1 % under it, so its Q was 21 % and
26 % higher (23.9 against 19.7, 37.6 against 29.9; `python -m sg13pa.hand.tm_stub_check` at
commit 98ac351, 2026-12-21 11:25 UTC). Copies of that commit's model and twin with R_dc and R_hf
times 1.25, or with the sign flipped, passed its tests/test_tm_stub_check.py and
tests/test_tm_stub_model.py, whose window was 15 % (2026-12-21 12:06 UTC; the rows were not run
on them).

Neither calculation holds the leads beyond the gap's end faces, substrate loss or temperature.

## 5. Own extraction

Magic cannot extract inductor2, so every stub test cell is signed off on the project's own extracted
netlist (`make extract`, `python -m sg13pa.extract CELL`, build/extract/<cell>.spice; architecture
section 8): the kit's KLayout LVS gives the devices (the inductor2 with w, s, d) and the
cross-reference, kpex --2.5D the wiring capacitance (kpex maps no inductor, so its SPICE writer
stops; the extraction then reads kpex's CSV netlist, and only for that one error), and the stub's
trace capacitance is written as two explicit capacitors, half at LA and half at LB, from
`sg13pa.hand.tm_stub.trace_cap_ff` (DR-1). Every net and device carries the schematic's flattened
name (DR-8).

The extracted netlists of `make extract` at commit 2938e28 (2026-12-21 11:55 UTC) hold the
elements of the first two rows of the following table, in fF, and those of `make extract` at
2026-12-21 16:38 to 16:40 UTC, on the design tables committed as ba870d7, the last two.

| cell | stub | trace, each port | lead, each port | LA to LB | ring (GND) to substrate | total |
|---|---|---|---|---|---|---|
| t_tm_stub | X1_XL1 inductor2 w=6u s=4u d=28.2u nr_r=1 | 5.62 | 0.71 | 0.10 | 20.17 | 32.92 |
| t_tm_stub_out | X1_XL1 inductor2 w=10u s=6u d=46.5u nr_r=1 | 10.73 | 1.06 | 0.07 | 28.50 | 52.15 |
| t_tm_stub_sh | X1_XL1 inductor2 w=10u s=6u d=49.54u nr_r=1 | 11.30 | 1.06 | 0.07 | 29.47 | 54.27 |
| t_tm_stub_2f | X1_XL1 inductor2 w=6u s=4u d=21.79u nr_r=1 | 4.57 | 0.71 | 0.10 | 18.14 | 28.79 |

The total is the figure that signoff's pex reports as wiring, and it includes the two trace
capacitors written by hand (11.23, 21.45, 22.60 and 9.13 fF); kpex's own share is 21.69, 30.70,
31.66 and 19.66 fF.

Probe for pa_output's wiring R (architecture section 8, pending row
`block:pa_output:extracted_wiring_rl`): `kpex --2.5D --mode RC` (klayout-pex 0.6.12) does not
write wiring resistance up to the npn13G2 terminals of t_npn_array. It stops with exit 1 because
its SG13G2 tech info has no layer for the emitter window (EmWind, 33/0); on t_cmim_array it ran
with 0 resistors, and on t_rppd it had not written its SPICE netlist after 13.6 min
(studies/kpex_rc/README.md, runs of 2026-12-21). The strap resistance of npn cells stays with the
hand analysis.

## 6. Bench and rows

benches/prims/tm_stub.sp drives LA of each cell with a 1 V ac source, LB and GND on ground (a
shunt stub), and prints L = Im Z / 2 pi f, R = Re Z and Q = Im Z / Re Z at 60 GHz on the own
extracted netlists. The model has no process or temperature term, so the rows run at 27 degC
and every corner reads the same (each row's reason says so). The rows' figures are given in the
table below.

| row | limit | figure | state |
|---|---|---|---|
| tm_stub_inductance (t_tm_stub) | 45 to 55 pH | 50.02 pH | met |
| tm_stub_q_60ghz (t_tm_stub) | >= 15 | 19.67 | met |
| tm_stub_inductance_out (t_tm_stub_out) | 90 to 103.7 pH | 99.99 pH | met |
| tm_stub_q_60ghz_out (t_tm_stub_out) | >= 15 | 26.37 | met |
| tm_stub_inductance_sh (t_tm_stub_sh) | 104.2 to 112.6 pH | 111.21 pH | met |
| tm_stub_q_60ghz_sh (t_tm_stub_sh) | >= 15 | 26.54 | met |
| tm_stub_inductance_2f (t_tm_stub_2f) | 30.9 to 39.3 pH | 34.78 pH | met |
| tm_stub_q_60ghz_2f (t_tm_stub_2f) | >= 15 | 17.67 | met |

Figures from `signoff run signoff/prims.toml -j 2 --only drc,lvs,pex,spec,rebuilt` at commit e1aee1d (2026-12-21 16:41 to 16:45 UTC, 233 s, the whole library): drc clean, lvs 1 device and
3 ports match in each cell, pex as in section 5, accepted as at least half of Magic's capacitance,
and the committed layout pictures equal to the built ones. The run's verdict was SIGNOFF PARTIAL
with spec open on rows of other cells only (wilson_bias and mirror_cc, each on the pending list).
TL_E's and the feed stub's figures are those of the earlier run at commit 2938e28 (2026-12-21
11:56 to 12:01 UTC, 284 s), to the digits shown.

The output network's windows (shunt, trap and feed stub) are the span of each stub's L, as the
bench reads it, over which the network keeps Z(f0) at the collectors within 2.24 ohm of
20 + j10 ohm and |Z(2f0)| under 5.27 ohm at every cap corner, the stub alone moved, rounded inward
to 0.1 pH (`python -m sg13pa.hand.pa_output_network`). The readings hold the test cell's lead at
LA, which the windows leave out: it lifts the shunt stub's reading about 1.8 % (109.3 pH by the
network's hand figure, 111.21 pH read), which leaves it 1.4 pH under its row's upper end.

The L rows read higher and the Q rows lower than the model (Q 20.6, 30.8, 31.8 and 18.1) because
the trace and lead capacitance at LA multiplies the apparent L by 1 / (1 - w^2 L C) (1.046,
1.169, 1.196 and 1.027 by hand) and the apparent Q by 1 - w^2 L C (0.956, 0.856, 0.836 and 0.974).
The filament solve reads the stub's own Q 0.5 and 0.3 % lower than the model at TL_E's and the
feed stub's sizes, and 0.3 % lower and 1.7 % lower at the shunt and trap stubs' (section 4).
