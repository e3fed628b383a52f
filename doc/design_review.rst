# Review table

Every finding of the design reviews of the plan (*SG13G2 mm-wave PA primitives and 60 GHz output
stage: architecture*, and its *Design review of the architecture, round 1*), with the test or run
that covers it, or "open" with the part that will. A finding is covered only where the named
test or run exists and runs in `make check`; otherwise it is open and its part stands in
`signoff/pending`.

## Round 1

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-1 | stub trace capacitance must be explicit capacitors in the own extraction | models/tm_stub.lib holds L and R only; the own extraction (`sg13pa.extract.stitch.stub_caps`) writes the trace's capacitance to the substrate from `sg13pa.hand.tm_stub.trace_cap_ff` (Magic's TopMetal2 area and perimeter coefficients) as two capacitors, half at LA and half at LB; `tests/test_extract_stub.py` extracts t_tm_stub and finds both at the twin's value, `tests/test_extract.py` fails a stub without it; signoff's pex accepts t_tm_stub (31.5 fF) and t_tm_stub_out (50.4 fF) as holding at least half of Magic's capacitance | covered for the test cells; pa_output's comes with pa_output |
| DR-2 | no base ballast; a hot or thermally matched reference; VB must sink the reversed base current; avalanche base current in the hand IQ model | t_npn_array interleaves the reference units among the output units (design/pa_output.toml `mirror.pattern`); the bias core holds the reference's VCE 0.4 V under VCCO (t_wilson_bias, row `wilson_bias_iq` at every corner); VB sinks on demand through M_dn (row `wilson_bias_sink_ma`, forced reversed current in `wilson_bias_impedance`); the hand IQ model with self-heating, Early effect and avalanche (`sg13pa.hand.wilson_bias.iq_ma`) is held to the simulated IQ after sign-off (`tests/test_hand_wilson_bias.py`) | covered for the bias core; pa_output's rows open (`block:pa_output`) |
| DR-3 | step-down load line and a low 2f0 impedance at the collector | pa_output's network and ls bench | open (`block:pa_output`) |
| DR-4 | separate collector feed VCCO; iq_ma = I(VCCO); the ratio counts I(VCC) + I(VCCO) | pa_output's dc and ls benches | open (`block:pa_output`) |
| DR-5 | Psat only where the output has flattened; the Rapp p = 2.4 sweep must fail | measure/large_signal and its tests | open (`block:pa_output`) |
| DR-6 | faults planted in the shared source so that every view changes together | guard_ring_removed: the patch changes t_guard_ring's generator (`sg13pa.prims.guard_ring_layout`), the one source of its layout; the ring has no device, so the netlist is unchanged; signoff plants it in a copy, rebuilds, and runs the guard-ring check as an own command, which must fail and print "outside a guard ring" (`signoff/prims.toml` [[fault]] guard_ring_removed; caught in `signoff run signoff/prims.toml`, commit 19544c1). wilson_open_prims is planted in design/pa_output.toml and the bias core's net table, so netlist and layout change together, but is not counted while its row fails without it (`prims:faults:wilson_open_prims`). The npn_array netlist and layout both read design/pa_output.toml (`sg13pa.prims.npn_array.from_design`) | covered for the prims faults; pa_output's three open (`pa_output:faults:*`) |
| DR-7 | 10 % area sigma per npn13G2 instance; build mirrors of many unit instances, sigma(IQ) <= 4 % | t_npn_array: 12 reference and 24 output units of Nx = 1; row `npn_array_ratio_mismatch` (30 fixed-seed samples, sigma <= 4 %) in `signoff run signoff/prims.toml`; the hand mismatch figure held to it by `tests/test_crosscheck_npn_array.py` | covered for the array; pa_output's IQ row open |
| DR-8 | the stitcher renames nets to the schematic's names so that probes resolve | `sg13pa.extract.stitch` names every device and net by the schematic's flattened name through the kit LVS's cross-reference; `tests/test_extract.py` extracts t_npn_array and finds every node and device that benches/prims/npn_array.sp probes, and fails a kpex net with no schematic name; the stub rows are measured on the own netlists | covered for the prims cells; pa_output's probes come with pa_output |
| DR-9 | the hand class-A cross-check at the clamped operating point | pa_output's hand analysis | open (`block:pa_output`) |
| DR-10 | zbias at 100 points per decade or more | benches/prims/wilson_zbias.sp runs 1 Hz to 20 GHz at 100 points per decade (row `wilson_bias_impedance`); pa_output's zbias comes with pa_output | covered for the bias core; open for pa_output (`block:pa_output`) |
| DR-11 | the load chosen by hand analysis and load-pull; G_P, ratio and Psat - P1dB together | pa_output's design issue | open (`block:pa_output`) |
| DR-12 | ICMAX 3.5 mA per emitter, Nx <= 10, straps by the process densities | the npn_array generator refuses Nx outside 1 to 10 and more than 3.2 mA per emitter, the smaller of ICMAX and what the PCell's own emitter Via1 carries (8 cuts x 0.4 mA; `tests/test_npn_array_params.py`, 3.21 mA refused); straps, buses and via counts are sized from the kit's DC densities (`sg13pa.tech.em`, `tests/test_tech.py`), the PCell's Via1 is in the strap network's EM figures, and `make` fails on an element over the LEF density (`tests/test_hand_npn_array.py`); the SOA and Tj rows come with pa_output | open for pa_output (`block:pa_output`) |
| DR-13 | ls budget 20 s; cross-checks after signoff, reading report.json | `make check` runs the cross-checks after `signoff run` (Makefile target `crosscheck`, which depends on `signoff`); a missing or garbled report.json, a compared item that did not pass, or a report whose recorded inputs (bench deck, bench include, netlist) differ from what the current design builds fails them (`tests/test_crosscheck_npn_array.py`); the ls budget comes with pa_output | open for pa_output |
| DR-14 | pending rows per item, never per check; the guard-ring fault also in prims | `signoff/pending` holds item rows and own rows only, and `signoff run` fails a row under which nothing fails; the guard-ring fault is planted in prims on t_guard_ring and caught (`signoff/prims.toml` [[fault]] guard_ring_removed, commit 19544c1), so `fault:guard_ring_removed` is off the list; pa_output's entry comes with pa_output's layout | covered for prims; open for pa_output (`pa_output:faults:guard_ring_removed`) |

## Round 2: cases from a second reading of the plan

Each case was run as the shortest simulation that would show it (toy decks at typ, 27 degC;
`make -C studies/review2`, figures in studies/review2/probes.md). pa_output is not built, so
each case that holds is a rule in doc/pa_output.md and a row of `signoff/pending`.

| id | case | probe run and result | disposition | covered by, or will be |
|---|---|---|---|---|
| R2-1 | The ls run settles 50 periods (0.83 ns) from the quiescent point, so the thermal nodes hardly move and P1dB, Psat, the current ratio, SOA and Tj describe a cold stage. | The kit's npn13G2: tau = rth x cth = 5.4 ns at Nx = 8, 11.4 ns at Nx = 1 (ngspice holds cth at 1 pF or more); a current step is 14.7 % (Nx = 8) and 7.2 % (Nx = 1) settled at 0.83 ns. Toy CB stage, cold against balanced start: P1dB 17.14 / 17.62 dBm, ratio 4.00 / 4.42, Tj at P1dB 40.2 / 72.0 degC; the balanced start agreed with an 80 ns run within 0.02 dB and 0.7 K. The case holds; its 100 ns estimate is wrong (5 to 11 ns). The bias-core part was not run. | not built yet | rule "Thermal balance in the benches" in doc/pa_output.md; `block:pa_output:ls_thermal_balance` |
| R2-2 | The own extracted netlist has devices, stub models and wiring capacitance only; base inductance decides K and mu, unshared emitter resistance decides IQ, VB strap resistance adds to Z(VB). | Toy CB stage (24 x Nx = 1, 10 mA): mu_min 1.09 at 0 pH, 0.49 at 10 pH, 0.02 at 20 pH, -0.52 at 40 pH. Mirror 12 : 24: 0.5 ohm in the output emitters' path alone moves IQ by -13.4 % (2.0 V) and -11.0 % (0.85 V), 0.1 ohm by -3.1 %. VB strap by hand 0.4 to 9.6 ohm against the 2 ohm row. Magic gives npn13G2 wiring no resistance (seen on t_npn_array with parasitics "rc"). The case holds (IQ to about 8.9 mA, not 8.5 mA). Not run: sign-off's match on a netlist with added R and L. | not built yet; for the array, the hand strap-resistance analysis stands in | rule "Wiring resistance and inductance in the own extraction" in doc/pa_output.md; `block:pa_output:extracted_wiring_rl`; for npn_array, `sg13pa.hand.straps` on the drawn straps and its ratio-error estimate in the datasheet |

## Round 2 of the design review (DR-15 to DR-19)

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-15 | the node that sets I_ref is not the follower's gate; the reference's VCE follows VCCO | the bias core senses I_ref across R_s (six rppd units) from VCC and compares it with IREF's replica across R_r (one unit) in the PMOS set cmp_p (mirror_cc); the reference's collector sits 0.4 V under VCC at every corner (`sg13pa.prims.wilson_bias`; rows `wilson_bias_iq`, `wilson_bias_iq_mismatch` on t_wilson_bias with VCCO = VCC) | covered by the rows; their state is in `signoff/pending` |
| DR-16 | VB sinks on demand, no standing bleed sized for the reversed base current | M_dn sinks from VB, driven by the loop, against M_pu's standing IREF (0.45 mA); row `wilson_bias_sink_ma` against the hand avalanche figure (0.39 mA at P1dB, 2.2 V, 125 degC, times 2); `wilson_bias_impedance` with that current forced into VB | covered by the rows; pa_output's per-point base-current row comes with pa_output |
| DR-17 | the bias loop is stable with the C_b that is built; min Re Z and the peak to 20 GHz printed | t_wilson_bias carries C_b (four cap_cmim units, VB to GND, drawn by cmim_array) at the cap corners' ends (slow and fast corners move it by the kit's cap_wcs / cap_bcs); row `cmim_array_capacitance` holds the drawn C_b (t_cmim_array) inside the span the loop row is run over (1.77 to 2.17 pF); row `wilson_bias_loop_pm` by Tian's two-run probe between CQ and CS (`benches/prims/wilson_loop.sp`, its formula checked on a known loop in `tests/test_tian.py`); wilson_zbias prints the peak, its frequency and min Re Z from 100 MHz to 20 GHz. C_b's ESL from the drawn plates by the partial-inductance code (`sg13pa.hand.cmim_esl` over `sg13pa.hand.inductance`, `make hand`): 0.09 to 0.55 pH, self-resonance 153 GHz or more; the code is held to Rosa's and the filament formula (`tests/test_inductance.py`). C_b's damping rppd (design [cb.damp], 1 ohm) is built and signed off alone as t_rppd but is not yet in t_wilson_bias's C_b branch | partly covered: the loop row is unmet (`prims:spec:wilson_bias_loop_pm`); the damping resistor in t_wilson_bias and pa_output's base-to-C_b feeds are open |
| DR-18 | one ls point of the real device set timed, section 10 re-budgeted | studies/ls_timing: one 60 GHz point of t_wilson_bias's schematic device set, 50 periods, one thread; its CPU time and the re-budget in doc/pa_output.md | see doc/pa_output.md |
| DR-19 | the lock names each unbuilt primitive's items by prefix; the project narrows them | `signoff/pending` lists the bias core's unmet rows as item rows (`prims:spec:wilson_bias_impedance`, ...), never the prefixes | covered |

## Round 3 of the design review (DR-20 to DR-24)

| id | finding, in short | covered by | state |
|---|---|---|---|
| DR-20 | every ac and sp analysis solves its own operating point, which plain Newton did not reach from pass 1's node voltages; the faults re-run their rows at every point | the cause, ngspice's VBIC starting each unit at tVcrit (1.21 V at 125 degC against 0.73 V at the operating point), and its remedy in `sg13pa.measure.two_pass`: the operating point from scratch with the units held off, pass 1 only where that fails, the deck from the node set with the units under tVcrit held off; `tests/test_two_pass.py` (a hot unit fails without the remedy and runs with it; pass 1 where the start fails; a run failing both ways fails); t_wilson_bias on the own extraction (joined fingers); load points by `alter`; `.ci/run` on two cores at commit 2c72efb: `signoff run signoff/prims.toml` 362 s, `.ci/run` 725 s (README); studies/sim_cost | covered for the library; pa_output's benches come with pa_output |
| DR-21 | the second core's crossover window is narrower than its loop-gain spread; C_d is not the lever | the bias core's second design (plan step 2b) | open (`library:wilson_bias`) |
| DR-22 | the ls short form cannot run in the planned time; settle from the loop's step response | pa_output's ls bench (plan step 6b) | open (`block:pa_output`) |
| DR-23 | step 6a cannot close pa_output's zbias row or wilson_open with the first core | pa_output's zbias row and wilson_open close with the second core (plan step 2b) | open (`fault:wilson_open`) |
| DR-24 | operating-point probes such as @m[vdsat] void a run on the extracted netlist | the saturation margin as an own check on schematic runs, with the second core (plan step 2b) | open (`library:wilson_bias`) |
