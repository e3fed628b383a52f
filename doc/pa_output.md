# pa_output: design description

The common-base output stage of the current-clamping PA, sized at 60 GHz (plan of record:
*SG13G2 mm-wave PA primitives and 60 GHz output stage: architecture*, sections 2, 3, 8, 9).
The stage is not built yet: every row, cell and fault of its specification stands in
`signoff/pending`. This page holds the rules its benches, layout and own extraction must keep
beyond the plan, each from a case of the second review of the plan (Design review table, R2-1 and
R2-2). The probe figures below come from toy decks with ideal surroundings, not from this stage:
`make -C studies/review2` re-runs them (figures in studies/review2/probes.md).

## Sizes already fixed

| size | value | source |
|---|---|---|
| quiescent collector current of the output units | 10 mA | design/pa_output.toml `bias.iq_ma` |
| mirror ratio emitters_out / emitters_ref | 2 | `bias.ratio_m` |
| reference and output units (npn13G2, Nx = 1) | 12 and 24, one common-centroid grid | `mirror.pattern` (the counts are the pattern's; `mirror.common_centroid`, `mirror.centroid_tol_pitch`) |
| emitter current density at quiescent | 0.417 mA per emitter | iq_ma / 24 output emitters |

The array is the primitive npn_array with split emitters (test cell t_npn_array_split): the
reference emitters on their own net to ground, the output emitters on the net that feeds the
emitter line. Its datasheet: doc/prims/npn_array.md.

## Thermal balance in the benches (R2-1)

The kit's npn13G2 has one thermal node per instance: node `t` of the subcircuit, in kelvin of
rise; rth = 3.26 kK/W x (4/Nx)^0.9 and cth = 1.60 pF x (Nx/4)^0.95, and ngspice raises any cth
under 1 pF to 1 pF. For the Nx = 1 unit that is 11.35 kK/W and 1 pF, tau = 11.4 ns: 14 times
the 0.83 ns of 50 periods at 60 GHz (study case 1, thermal_step: 7.2 % of a current step's rise
done after 50 periods). In a toy stage, a run that started at the quiescent point read Tj at
P1dB 32 K low, P1dB 0.48 dB low and the current ratio 10 % low; the 0.5 % period-to-period
settle test passed while the node stood 30 K short.

- dc, zbias, sp: the operating point already balances every thermal node. The model's
  self-heating (`selft = 1`) is never switched off.
- ls: every drive point starts from balanced thermal nodes, not from the quiescent point.
  - Each npn13G2 instance starts at `.ic v(<instance>.t) = {dt_<instance>}`, set with
    `alterparam` before `reset` (study: the node starts where set).
  - The first estimate is the previous drive point's balanced values (the quiescent point for
    the first drive); each next one is rth(Nx) x the mean of `@q.<instance>.qnpn13g2[p]` over
    the measurement window.
  - A point is balanced when every instance is within 0.5 K of rth x its mean dissipation and
    VB at the window's end is within 0.1 mV of VB at its start (no net charge into C_b or the
    bias core's capacitors).
  - A point takes at most 4 tran runs. A point that does not balance fails the run, naming the
    point, the worst instance and its imbalance in K; its figures are not printed.
- ls writes per point the runs used, the worst imbalance (K) and each group's thermal node;
  `ls.tj_max_c` is the bench temperature plus the balanced node.
- The 50-period settle check stays, for the electrical transient only.
- measure/large_signal: a table with a point outside the 0.5 K balance fails (a test case).
- The instances that ls names in `.ic` and `@q...[p]` exist in the own extracted netlist; the
  stitcher's probed-names test lists them.
- Budget: a balanced point took 2 to 3 tran runs in the study (0.7 to 1.8 s against 0.4 to
  0.6 s). The first ls bench measures its time, and the plan's run-count table is updated
  before the bench is merged.
- Not run: the slow response of the bias core to the reversed base current (no bias core yet).

## Wiring resistance and inductance in the own extraction (R2-2)

Magic gives npn13G2 wiring no resistance (sign-off's own note, seen again on t_npn_array with
parasitics "rc"), klayout-pex gives capacitance only, and neither gives inductance. In the
study, 10 pH in the base path took a toy stage from mu_min 1.09 to 0.49 (20 pH: 0.02), and
0.5 ohm in the output emitters' path alone moved IQ by -11 to -13 % (0.1 ohm: -3.1 %). A
100 um x 2 um Metal3 VB strap is 4.4 ohm, against the 2 ohm Z(VB) row.

- The own extraction (`src/sg13pa/extract`) writes a series R and L, from the drawn geometry,
  for each of these paths: output bases to C_b and C_b's return to GND; output emitters to TL_E
  and TL_E's far end to GND; reference emitters to GND; collectors to the output network; VB
  from the bias core's output to the output bases; the VCCO and VCC feeds.
- R comes from the kit's sheet and per-cut resistances (`sg13pa.hand.kit`) over the strap
  network the layout generator records (`build/layout/<cell>.straps.json`, solved by
  `sg13pa.hand.straps`). L comes from a closed form per strap segment over its return; one
  strap's L is held to a second, independent calculation within 15 %, as for the stub.
- Element names say the path (`RW_base_0`, `LW_base_0`). A stitcher test fails when a listed
  path has no R and L.
- If sign-off's match accepts the elements, the signed-off netlist holds them. If it refuses
  them, the signed-off netlist stays as the plan's section 8 has it, and the stitcher also
  writes a second netlist with the R and L; an own check runs dc, zbias, sp and ls on it at the
  same corners against the same limits, and a miss fails `make check`.
- zbias reads Z(VB) at the output bases' strap, with the VB label placed there, so that the
  strap counts inside the 2 ohm.
- Layout: output and reference emitter paths carry equal resistance per emitter (the npn_array
  datasheet gives the strap resistance per emitter of each group). The hand IQ model takes the
  unshared emitter resistance; the hand stability estimate takes the base-path L.
- Budget: the second netlist doubles the dc, zbias, sp and ls CPU; the run-count table is
  updated first.

## Large-signal budget from one timed point (design review DR-18)

One 60 GHz point of t_wilson_bias's schematic device set (36 npn13G2 units, the bias core, C_b;
driven at E_OUT through ideal passives, 50 periods at 64 points per period, one thread) took
12.3 s of analysis time (10.6 s user CPU) in `make -C studies/ls_timing`, run on 2026-12-20 beside
seven other ngspice jobs. The plan's ls line assumed 20 s per run from a two-instance toy.

| ls item | plan (architecture section 10) | re-budget from the timed point |
|---|---|---|
| one point, schematic device set | 20 s | 12 s measured |
| one point, extracted (MOS fingers as devices, wiring C; R and L to come) | 20 s | about 25 s (2x, estimated, not timed) |
| one run of the drive list (each point 2 to 3 tran runs for thermal balance, rule above) | 20 s | 50 to 75 s |
| ls rows: 30 runs | 600 s | 1500 to 2250 s |
| fault emitter_deleted_psat: 30 runs | 600 s | 1500 to 2250 s |

So the ls rows alone exceed the 20-minute, 2-core budget of `signoff run signoff/pa_output.toml`
by about 2x unless the drive list shrinks (points dense only near P1dB and Psat), each point
starts from the previous point's state, and the time step follows the harmonics the FFT needs
(architecture section 10's measures). The output-stage issue sets these before step 6.
