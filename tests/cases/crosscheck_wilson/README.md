# Cross-check cases: signoff reports of the prims configuration, wilson_bias_iq

Each folder holds a report.json and the spec/values.csv beside it, as a signoff run writes them,
written by hand for sg13pa.hand.crosscheck_wilson. The hand IQ of design/pa_output.toml at typ,
27 degC, 2.0 V is 10.79 mA. The table lists each case and the outcome the tests expect.

| Case | Verdict | Spec item `wilson_bias_iq` | values.csv at typ, 27 degC, 2.0 V (layout) | The cross-check |
|---|---|---|---|---|
| pass | PASS | pass | 10.41 mA, 3.5 % under the hand IQ; the 1.8 V value beside it | passes |
| off | PASS | pass | 12.0 mA, 11 % over | fails on the comparison |
| pending | OPEN | fail, with signoff's pending text | 10.41 mA | passes with a PENDING line while signoff/pending holds `prims:spec:wilson_bias_iq` |
| items_failed | FAIL | fail, no pending text | 10.41 mA | fails on the item alone |
| missing | PASS | pass | only the 1.8 V value | fails |
| garbled | PASS | pass | `ten` | fails: not a number |
| not_json | | | report.json cut short | fails: not JSON |

`inputs` holds a placeholder for each sha256 (build/bench/wilson_bias.inc,
build/netlist/t_wilson_bias.spice and the own extracted netlist build/extract/t_wilson_bias.spice).
The test writes the current build's hashes into a tmp copy (`case` in the test), with a stand-in
file for the extracted netlist under a tmp project root, and a case read as committed fails.

The cases that reach the inputs (pass, off, pending, items_failed) hold the wilson_dc run's own
record, spec/wilson_dc/typ_temp_27_vdd_2.0/inputs.sha256, as sg13pa.measure.two_pass writes it
(the deck, the two bench includes and the runner), with placeholders that the test fills the
same way; as committed, its lines are no record lines and fail.
