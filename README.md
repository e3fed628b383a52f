# sg13pa: mm-wave HBT primitives and a 60 GHz PA output stage on IHP SG13G2

A primitive library for millimetre-wave transmitters on the open IHP SG13G2 process (npn13G2
HBTs, sg13_lv CMOS for bias), and from it `pa_output`, the common-base output stage of a
current-clamping PA sized at 60 GHz. Each primitive is a Python generator that draws its layout
(laygo2 over the kit's SG13_dev PCells, klayout.db where laygo2 cannot place) and writes its
netlist (Jinja2) from one set of sizes in `design/`; each has a test cell that is signed off for
DRC, LVS and extraction, a bench, characterisation rows and a datasheet in `doc/prims/`.

| primitive | state | datasheet |
|---|---|---|
| npn_array: npn13G2 unit instances in groups at equal emitter current density | built | [npn_array datasheet](doc/prims/npn_array.md); generated tables [npn_array figure tables](doc/prims/npn_array_figures.md) |
| mirror_cc: sg13_lv nmos or pmos unit instances in groups, common gate, 1 : N by unit count, common centroid | built; test cells t_mirror_cc (the bias core's PMOS set, design [wilson.cmp_p]) and t_mirror_cc_n ([wilson.cmp_n]) DRC, LVS and extraction clean; row mirror_cc_ratio_error unmet (see `signoff/pending`) | [mirror_cc datasheet](doc/prims/mirror_cc.md) |
| wilson_bias: the bias core (sensed I_ref against an rppd replica of IREF, lv comparison, VB sinking on demand); test cell t_wilson_bias with pa_output's npn_array and C_b | built; t_wilson_bias DRC and LVS clean, signed off on the own extraction (its fingers joined); rows impedance, IQ and loop margin unmet (see `signoff/pending`); the three recorded attempts and the array's avalanche conductance in studies/wilson_attempts and studies/wilson_avalanche | [wilson_bias datasheet](doc/prims/wilson_bias.md) |
| guard_ring: closed p-tap (substrate) and n-tap (well) rings, the one generator of every ring; the layout check `sg13pa.checks.guard_ring` (every npn13G2 and MOS inside a closed, contacted ring; a p-tap ring on GND, an n-tap ring on a `--n-net` or on the schematic's pmos bulk, read from build/netlist/CELL.spice and matched by MOS connections) | built; test cell t_guard_ring DRC, LVS and extraction clean; `make rings` runs the check on every built cell with devices; the fault guard_ring_removed is planted in prims | [guard_ring datasheet](doc/prims/guard_ring.md) |
| rppd: equal rppd units in series or parallel with dummies, as a row (the bias core's units) or a stack (a few ohms); test cells t_rppd (C_b's damping resistor, design [cb.damp]) and t_rppd_ratio (the core's R_s and R_r) | built; DRC, LVS and extraction clean; row rppd_resistance met at every corner, rppd_resistance_mismatch (30 samples, typ only) met; the hand R against the kit model in studies/rppd_unit | [rppd datasheet](doc/prims/rppd.md) |
| cmim_array: cap_cmim units with shared plates, sized by count or target C; pins on one wide edge; plates record for the ESL | built; test cells t_cmim_array (C_b, design [cb], and the VCCO decoupling [cdec] of the same size), t_cmim_array_cin (C_in, [cin]), t_cmim_array_cout (C_s, [cout]) and t_cmim_array_c2f (the 2f0 trap's C, [c2f]) DRC, LVS and extraction clean; rows cmim_array_capacitance, _cin, _cout and _c2f met at every corner; ESL of the drawn plates by the partial-inductance code (`sg13pa.hand.cmim_esl`) | [cmim_array datasheet](doc/prims/cmim_array.md) |
| tm_stub: a TopMetal2 single-turn square loop (w, gap s, inner side d) that the kit's LVS reads as inductor2, with its own lumped L-R model (models/tm_stub.lib) and Python twin; test cells t_tm_stub (TL_E, design [tl_e]), t_tm_stub_out (the collector feed stub, [tl_out]), t_tm_stub_sh (the shunt stub at RFOUT, [tl_sh]) and t_tm_stub_2f (the 2f0 trap's stub, [tl_2f]) | built; DRC, LVS and the own extraction (`make extract`, sg13pa.extract: kit LVS devices, kpex wiring capacitance in a Python 3.12 venv, the trace as explicit capacitors) clean; rows tm_stub_inductance, tm_stub_q_60ghz and their _out, _sh and _2f twins met; the model's crowding branch fitted to the filament solve at the design sizes (within 1 % in L and R at 60 GHz; valid for w / (d + w) up to about 0.3, [studies/tm_stub_fit](studies/tm_stub_fit/README.md)); the kit's KLayout LVS reads back the drawn w, s, d over the legal range and alone accepts a schematic size within about 5 %, signoff's LVS within 1 % ([studies/tm_stub_lvs](studies/tm_stub_lvs/README.md)) | [tm_stub datasheet](doc/prims/tm_stub.md) |
| pa_output: the common-base output stage at 60 GHz (24 npn13G2 output units in two groups, the bias core, C_b with its damping resistor, C_in, TL_E, an output network stepping 50 ohm down to 25 ohm with a 2f0 trap) | designed on its schematic: hand analysis (`python -m sg13pa.hand.pa_output`, held to simulation in tests), load-pull ([studies/load_pull](studies/load_pull/README.md)), network synthesis (`python -m sg13pa.hand.pa_output_network`), schematic netlist build/netlist/pa_output.spice, a first look at three corner points ([studies/pa_output_first_look](studies/pa_output_first_look/README.md)); no layout, sign-off configuration or benches yet, and every row of its specification open: see `signoff/pending` | [pa_output datasheet](doc/pa_output.md) |

## Commands

    make          # the main job: venvs, every layout and netlist of the default design, hand analysis
    make extract  # the own extracted netlists (sg13pa.extract: kit LVS devices, kpex wiring C) in build/extract/
    make check    # the tests: make, unit tests, the guard-ring layout check (make rings), signoff
                  # run of every configuration, cross-checks, then the open items of signoff/pending

`make` needs Python 3.11, Python 3.12 at `PY312` (default /root/.pyenv/versions/3.12.1/bin/python,
for klayout-pex 0.6.12 in `.venv-pex`), and the kit under `$PDK_ROOT/ihp-sg13g2` (read at run time, never
copied; an unset `PDK_ROOT` or one without the kit stops `make` with a one-line error). `make extract`
needs KLayout on PATH too (the kit's LVS deck runs in it). `make check` also needs ngspice, Magic, netgen and KLayout on PATH, and the sign-off
command below. `.ci/run` is what CI runs: it installs what it uses and calls `make check`; it
prints the time of `make` and of each sign-off run.

Budgets on two cores, measured by `.ci/run` on a clean clone of commit 1f4919d held to two cores
(`taskset -c 0,1`) with an empty HOME, 2026-12-21 17:28 to 17:45 UTC, the machine's other cores idle:

| run | measured | budget |
|---|---|---|
| `make` (venvs included) | 157 s | |
| unit tests | 212 s | |
| `signoff run signoff/prims.toml` | 510 s (spec 261 s, faults 248 s, DRC 29 s, LVS 52 s, extraction 52 s; checks overlap) | 15 min |
| `.ci/run` | 1028 s | 30 min (the plan keeps 45; the specification allows 60) |

The same run took 582 s of sign-off and 1055 s in all at commit 39649f5, 362 s and 725 s at
2c72efb, and 514 s and 916 s at 6a9cd35; the spec check's share grew from 200 s to 337 s over these runs, and the cause was not
isolated (no timed run of one commit was repeated).

The fault check runs the spec check once more on a clean copy, then wilson_open_prims's row in the
faulted copy, whose build makes the own extraction of t_wilson_bias again (about 90 s).

The bias core's benches run as signoff `command` benches through `sg13pa.measure.two_pass`: the
operating point from scratch with every npn13G2 unit held off at the start, a supply sweep only
where that fails, then the deck from its node voltages by Newton (the wilson_bias datasheet and
[studies/sim_cost](studies/sim_cost/README.md) give the cause and the figures). Each run's folder
holds start.log with its iteration counts.

`make` fails when a hand figure of the summary leaves its limit or an input it reads is missing;
`make crosscheck` runs the sign-off first. The cross-checks of npn_array, rppd, cmim_array and the
bias core's IQ fail on a report whose compared spec items did not pass, or whose recorded inputs
(bench include, test-cell netlist, bench deck, and for t_wilson_bias the own extracted netlist as
it is on disk) are not what the current design builds. A compared item on `signoff/pending`
(wilson_bias_iq today) is accepted with a printed PENDING line and still compared. Signoff records no file of
a command bench, so the bias core's runner writes its own record (inputs.sha256 in each run
folder), and the IQ cross-check holds the dc bench's deck, its includes and the runner to it
(`signoff/pending`, row `crosscheck:wilson_bias_iq`).

## Sign-off

The project needs the sign-off command `signoff` (`signoff help`). It judges DRC, LVS,
extraction and every specification row over corners and mismatch on the extracted netlists.
Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing
item is on the pending list `signoff/pending`, which CI prints and which is the one list of
unmet figures.

## Listed misses

Failing test cases stay in as strict xfails, which do not fail CI; each says its reason:

| test | case |
|---|---|
| tests/test_guard_ring_check.py::test_flat_npn_without_ring | an npn13G2 whose PCell shapes lie in the top cell keeps its own diffusion ring as a candidate, so the check names that ring, not a missing one |
| tests/test_guard_ring_check.py::test_unlabelled_ring_on_lone_drain | a lone pmos whose source and drain reach nothing else: an unlabelled n-ring on its drain passes |
| tests/test_tm_stub_model.py::test_sizes_differ | the shunt stub at RFOUT ([tl_sh]) and the feed stub ([tl_out]) lie within 10 % of each other in the model's L (8.6 %) and R (5.4 %), the margin the test asks so that the 1 % model check cannot hold one size twice |

The unmet figures are in `signoff/pending`; the weaknesses found without a case are named in the
datasheets (the stub model's range of validity in the tm_stub datasheet, the guard-ring check's
limits in the guard_ring datasheet).

## Layout of the repository

    design/          one TOML per block: every size shared by netlist, layout and hand analysis
    src/sg13pa/      tech/ (laygo2 technology for SG13G2), prims/, netlist/, hand/, build.py
    benches/prims/   ngspice decks of the primitives
    signoff/         sign-off configurations, the locked limits, pending
    tests/           pytest; cases/ own inputs, fixtures/ files from elsewhere, faults/ planted bugs
    doc/             datasheets (doc/prims/), the design review table (doc/design_review.rst),
                     pa_output's design rules, figures (generated, saying so)
    studies/         probe studies that the datasheets quote (re-run with make -C studies/<name>; not CI)
    build/           everything generated (ignored)
