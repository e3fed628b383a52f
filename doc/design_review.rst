.. -----------------------------------------------------------------------------
.. design_review.rst  findings of the design reviews and their coverage
.. -----------------------------------------------------------------------------

Design review
=============

1. Scope
--------

Every finding of the design reviews of the plan (*SG13G2 mm-wave PA primitives and 60 GHz output
stage: architecture*; *Design review of the architecture*, rounds 1 to 3), the two cases of the
project's second reading of the plan (R2-1, R2-2) and the cases of the repairs after step 5
(5r-1 to 5r-7) are listed below. A finding is covered only where the named test or run exists
and runs in ``make check``; otherwise it is open, its part stands in ``signoff/pending``, and the
step of the plan's order of work (architecture, section 15) that will cover it is named.

Severity is high where the plan as written could not be signed off, a row could not be met or
a fault could not be caught; medium where a figure would read wrong or a run would miss its
budget; low where only a cost or a document was at stake.

2. Round 1
----------

The first round read the plan for ordinary operation, limits and budgets.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - signoff's pex counts only C elements of an own netlist and kpex sees no metal under IND,
       so a stub cell fails "at least half of Magic's capacitance"
     - high
     - the own extraction writes the trace capacitance as two capacitors; the model keeps L and R
     - ``tests/test_extract_stub.py``, ``tests/test_extract.py``; signoff's pex on t_tm_stub and
       t_tm_stub_out (32.92 and 52.15 fF, the hand trace capacitors of 11.23 and 21.45 fF
       included, at commit 2938e28); pa_output's in step 7
   * - DR-2
     - above BVCEO the base current reverses, so base ballast is positive feedback and a
       follower cannot sink it at VB
     - high
     - no ballast; reference interleaved with the output units; VB sinks on demand (M_dn); hand IQ
       with avalanche
     - rows ``wilson_bias_iq``, ``wilson_bias_sink_ma``, ``wilson_bias_impedance`` (forced
       reversed current); ``tests/test_hand_wilson_bias.py``; studies/wilson_avalanche (the
       array's base conductance at the 10 mA point, -0.81 to -3.93 mS at 2.2 V); pa_output's
       rows in steps 6a, 6b
   * - DR-3
     - a 50 ohm collector load with no 2f0 termination reaches VCB 4.2 to 4.8 V
     - medium
     - step-down load line, low 2f0 impedance, SOA judged to the Psat point
     - the load-pull study (studies/load_pull: the 2f0 termination swept at the chosen load);
       the output network's 2f0 trap, |Z(2f0)| under 5.27 ohm at every cap corner
       (``tests/test_pa_output_network.py``, an ngspice ac run against the hand network), rows
       ``tm_stub_inductance_2f`` and ``cmim_array_capacitance_c2f``; VCB and Psat - P1dB on the
       stage open (``pa_output:spec:soa_vcb_peak``, ``psat_minus_p1db``, step 6b)
   * - DR-4
     - VCC fed both the collector and the bias core, so ``dc.iq_ma`` was not the pair's current
     - high
     - separate VCCO; iq_ma = I(VCCO); the ratio counts I(VCC) + I(VCCO)
     - open: ``block:pa_output`` (step 6a)
   * - DR-5
     - Psat as the maximum of a sweep cut short reads low (Rapp p = 2.4: 1.40 dB, passing 1.5 dB)
     - high
     - Psat only where the output has flattened; the p = 2.4 sweep must fail
     - open: measure/large_signal and its tests (step 6b)
   * - DR-6
     - faults patched into the layout alone make the extraction differ from the schematic: a
       crash, never a catch
     - high
     - faults planted in the shared source; every ideal source keeps a DC path
     - ``guard_ring_removed`` caught in ``signoff run signoff/prims.toml``;
       ``wilson_open_prims`` not counted (``prims:faults:wilson_open_prims``); pa_output's three
       open (``pa_output:faults:*``)
   * - DR-7
     - 10 % area sigma per npn13G2 instance: one reference and two output instances put 7 of 30
       samples outside +-15 %
     - high
     - mirrors of many unit instances, sigma(IQ) <= 4 %
     - row ``npn_array_ratio_mismatch``; ``tests/test_crosscheck_npn_array.py``; pa_output's IQ
       row open
   * - DR-8
     - the stitched netlist keeps the LVS deck's $N names, so every probe of an inner net fails
     - high
     - the stitcher renames nets and devices to the schematic's flattened names
     - ``tests/test_extract.py`` (every probed node of the npn_array bench found); pa_output's in
       step 7
   * - DR-9
     - the class-A cross-check at IQ gives 9.3 dBm against 6 to 9 dB more from a correct stage
     - medium
     - the estimate at the clamped operating point
     - ``sg13pa.hand.pa_output``: I_dc(P1dB) from the load line and the class-A power there, held
       to one transient per supply within 2 dB (``tests/test_hand_pa_output.py``, 17.35 against
       17.75 dBm at 2.0 V); the after-sign-off cross-check on the ls rows in step 6b
   * - DR-10
     - zbias at 20 points per decade reads a Q = 10 peak up to 36 % low
     - medium
     - 100 points per decade or more
     - ``benches/prims/wilson_zbias.sp`` (row ``wilson_bias_impedance``); pa_output's zbias in
       step 6a
   * - DR-11
     - a shunt-L, series-C output only steps 50 ohm up; the ratio row trades against G_P and
       Psat - P1dB
     - high
     - the load from hand analysis and load-pull, G_P, ratio and Psat - P1dB solved together
     - the load-pull study (studies/load_pull) chose 20 + j10 ohm with a 2f0 short, the gain row
       binding at the slow corner; no load of its grid meets every row, and Psat - P1dB is unmet
       at every load (the output never flattens by the definition within the drive list; the
       slow corner's gain and the fast corner's VCB pull X apart); the pa_output datasheet,
       sections 4, 6 and 7; the rows stay open in ``signoff/pending`` (steps 6a, 6b)
   * - DR-12
     - 7.3 mA peak per emitter against ICMAX 3.5 mA; Via1 and straps under the clamped current
     - high
     - row ``soa_ic_per_emitter_p1db``; Nx 1 to 10 and 3.2 mA per emitter refused; straps from the
       EM densities
     - ``tests/test_npn_array_params.py``, ``tests/test_tech.py``, ``tests/test_hand_npn_array.py``;
       the emitter count by hand at the hot junction (``sg13pa.hand.pa_output``: 3.27 mA per
       emitter at P1dB at 2.2 V, 23 emitters the least; held to a transient within 0.8 to 1.25 of
       the mean current, ``tests/test_hand_pa_output.py``); the SOA rows open (step 6b)
   * - DR-13
     - four faults re-running ls rows need 25 minutes of sign-off; cross-checks ran before the
       report existed
     - medium
     - ls budget 20 s; cross-checks after signoff, reading report.json
     - ``make crosscheck`` depends on ``signoff``
       (``tests/test_crosscheck_npn_array.py::test_make_crosscheck_waits_for_signoff``); the ls
       budget open (step 6b)
   * - DR-14
     - check-level pending rows hide a regression; a prims fault row with no fault fails at once
     - medium
     - one pending row per item; the guard-ring fault planted in prims too
     - ``signoff/pending`` holds item rows; ``guard_ring_removed`` caught in prims;
       ``pa_output:faults:guard_ring_removed`` open (step 7)

3. Round 2
----------

The second round read the bias core and the library's order.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-15
     - I_ref set at the follower's gate: the reference's VCE cannot follow VCCO (+4 to +17 % IQ)
     - high
     - I_ref sensed across R_s and compared with IREF's replica across R_r; the reference's VCE
       0.4 V under VCCO
     - rows ``wilson_bias_iq``, ``wilson_bias_iq_mismatch`` on t_wilson_bias; ``wilson_bias_iq``
       unmet (``prims:spec:wilson_bias_iq``)
   * - DR-16
     - a standing bleed sized for the reversed base current costs twice its value in the ratio
     - high
     - class-AB output: M_dn sinks on demand
     - row ``wilson_bias_sink_ma``; pa_output's base-current row in step 6b
   * - DR-17
     - C_b ideal, the loop above 100 MHz without a row; a probe peaked at 9 to 15 ohm near 3 to
       6 GHz
     - high
     - t_wilson_bias carries C_b at both ends of its tolerance; phase-margin row; peak and min Re Z
       to 20 GHz printed; C_b's ESL from the plates
     - row ``wilson_bias_loop_pm`` (``tests/test_tian.py``) unmet; ``sg13pa.hand.cmim_esl`` in
       ``make`` (``tests/test_inductance.py``); in pa_output's schematic C_b carries its 1 ohm
       damping resistor (``tests/test_pa_output_netlist.py``), and K and mu from 1 to 200 GHz
       read 1.577 and 1.011 or more at three corner points on the schematic
       (studies/pa_output_first_look); the damping resistor in t_wilson_bias's C_b branch and
       the closed loop's stability at the 11 points where T(0) < 0 open (``library:wilson_bias``,
       step 2b)
   * - DR-18
     - 20 s per ls run came from a two-instance toy; the real set costs about 34 minutes
     - low
     - one ls point of the real device set timed, section 10 re-budgeted
     - studies/ls_timing; the pa_output design rules
   * - DR-19
     - the locked pending list could not name the bias core's new rows, so one miss turns CI red
     - medium
     - the lock names a primitive's items by prefix; the project lists item rows
     - ``signoff/pending`` lists item rows only

4. Round 3
----------

The third round read the bias core's second design, the simulation budget and the order of work.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-20
     - every ac and sp analysis solves its own operating point, which plain Newton did not reach
       from pass 1's node voltages (about 70 s a point); the faults were not in the budget
     - medium
     - operating point from scratch with the units held off (VBIC starts at tVcrit); joined
       fingers; load points by ``alter``
     - ``tests/test_two_pass.py``; ``.ci/run`` on two cores (README, Budgets); studies/sim_cost
   * - DR-21
     - the second core's crossover window (3.5 : 1) is narrower than its loop-gain spread; C_d is
       not the lever
     - high
     - constant-gm bias of the comparison and sink, higher Y and mirror poles, the hand model
       holding ``|1 + T(100 MHz)| >= 1.25`` and 45 deg at all 45 points
     - open: ``library:wilson_bias`` (step 2b); the first core's three attempts in
       studies/wilson_attempts
   * - DR-22
     - the ls short form costs 190 s a run, 48 minutes for 30 runs; the 50-period settle came from
       an ideal VB
     - medium
     - the ls budget from a point timed on the real netlist; the settle from the loop's step
       response
     - open: ``block:pa_output`` (step 6b)
   * - DR-23
     - step 6a cannot close pa_output's zbias row or wilson_open with the first core; a patch on
       its devices would not apply later
     - medium
     - 6a closes the dc and sp rows and emitter_deleted_iq; zbias and wilson_open close with the
       second core, planted on a device both cores keep
     - open: ``fault:wilson_open`` (step 2b)
   * - DR-24
     - @m[vdsat] probes void every run on the extracted netlist, and the prims fault ends in a crash
     - high
     - the saturation margin as an own check on schematic runs, outside the extracted benches
     - open: ``library:wilson_bias`` (step 2b); no extracted bench probes @m[vdsat] today

5. Second reading of the plan
-----------------------------

Both cases were run as toy decks (``make -C studies/review2``; figures in studies/review2).

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - the ls run settles 0.83 ns from the quiescent point against a 5 to 11 ns thermal time
       constant, so P1dB, the ratio and Tj describe a cold stage (ratio 4.00 against 4.42)
     - medium
     - each drive point starts at balanced thermal nodes; unbalanced points fail
     - open: ``block:pa_output:ls_thermal_balance`` (step 6b)
   * - R2-2
     - the own netlist has no wiring R or L: 20 pH of base inductance takes mu from 1.09 to 0.02,
       0.5 ohm of emitter path moves IQ by -13 %
     - high
     - the own extraction writes series R and L of the named paths; the benches run on it
     - open: ``block:pa_output:extracted_wiring_rl`` (step 7); for npn_array the hand strap
       analysis (``sg13pa.hand.straps``)

6. Repairs after step 5
-----------------------

The library after step 5 was run as a new user would and probed with small edits to its inputs
and with independent hand calculations. Each case below now fails or refuses in a test, or is
named with its reason.

.. list-table::
   :header-rows: 1
   :widths: 6 34 7 26 27

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - 5r-1
     - the rppd, cmim_array and bias-core cross-checks passed a report whose items failed and whose
       input hashes were all zero
     - high
     - each compared item must pass, or be pending with a printed line; recorded inputs held to
       what the design builds; the dc bench's deck, includes and runner held to the runner's own
       record (signoff records no file of a command bench)
     - ``tests/test_crosscheck_passives.py``; ``crosscheck:wilson_bias_iq`` (tool row)
   * - 5r-2
     - the stub's second calculation was tested at sizes the design does not use
     - medium
     - the tests read the sizes from the design, all four stub tables of pa_output
     - ``tests/test_tm_stub_check.py``, ``tests/test_tm_stub_model.py``, ``tests/test_tm_stub.py``
   * - 5r-3
     - the model's R sat 7 to 16 % under the filament solve (Q 21 and 26 % high), and R x 1.25
       or a flipped GMD sign passed every test and row
     - medium
     - a crowding branch fitted to the filament solve (within 1 % in L and R at 60 GHz at both
       sizes), held within 8 %; sizes re-chosen (d 28.2 and 46.5 um); valid for w / (d + w) up to
       about 0.3, which the generator does not enforce
     - ``tests/test_tm_stub_check.py`` with the planted patches in ``tests/faults/``;
       studies/tm_stub_fit; the four stub rows
   * - 5r-4
     - the datasheet's "a 1 um change in d fails" did not say which LVS; the kit deck alone
       matched d 27 um against 26 um
     - low
     - the datasheet names signoff's LVS (sizes within 1 %) and the kit deck's -4.88 to +5.13 %
     - studies/tm_stub_lvs (``make tolerance``)
   * - 5r-5
     - guard-ring check: an n-ring in a separate NWell, an n-ring strapped to the pmos drain, and
       an npn with no ring reported only as an uncontacted ring
     - medium
     - n-ring only on a ``--n-net`` or the schematic's pmos bulk; a device's own cell shapes are
       no candidate
     - ``tests/test_guard_ring_check.py`` (two listed misses: a flat npn13G2, a lone pmos)
   * - 5r-6
     - stale figures and probes quoted from decks that were not committed
     - low
     - decks committed with Makefiles, figures re-run
     - studies/rppd_unit, studies/wilson_avalanche, studies/wilson_attempts, studies/wilson_zbias
   * - 5r-7
     - the review table was not in doc/ nor in the specification's form
     - low
     - this table; documents moved to doc/
     - this document
   * - 5r-8
     - kpex lists its capacitors in no fixed order, so each ``make extract`` changed the own
       netlist and made a signed-off report read stale
     - medium
     - the stitcher sorts the wiring capacitors
     - ``tests/test_extract.py::test_stitch_same_netlist_whatever_kpex_order``
