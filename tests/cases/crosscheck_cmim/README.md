# Cross-check cases: signoff reports of the prims configuration, cmim_array rows

Each folder holds a report.json and the spec/values.csv beside it, as a signoff run writes them,
written by hand for sg13pa.hand.crosscheck_cmim. The hand figures of design/pa_output.toml at typ,
27 degC are 1.9555 pF for C_b (t_cmim_array), 0.4956 pF for C_in (t_cmim_array_cin), 0.2049 pF for
C_s (t_cmim_array_cout) and 0.0482 pF for the 2f0 trap's C (t_cmim_array_c2f). The table lists each
case and the outcome the tests expect.

| Case | Verdict | Spec items `cmim_array_capacitance`, `_cin`, `_cout`, `_c2f` | values.csv at typ, 27 degC (layout) | The cross-check |
|---|---|---|---|---|
| pass | PASS | all pass | C_b 1.9612 pF, C_in 0.4981 pF, C_s 0.2080 pF, the trap's C 0.0495 pF, a slow value beside them | passes |
| off | PASS | all pass | C_b 2.20 pF, the hand figure 11 % under it | fails on the C_b comparison |
| items_failed | FAIL | all fail, no pending text | as pass | fails on the four items alone |
| missing | PASS | all pass | no C_b value at the compared point | fails |
| garbled | PASS | all pass | C_b `two` | fails: not a number |
| notjson | | | report.json cut short | fails: not JSON |

`inputs` holds a placeholder for each sha256 (benches/prims/cmim_array.sp and the netlists
build/netlist/t_cmim_array.spice, t_cmim_array_cin.spice, t_cmim_array_cout.spice and
t_cmim_array_c2f.spice; the bench reads no include). The
true hashes change with every design edit, so the test writes the current build's hashes into a
tmp copy (`case` in the test), and a case read as committed fails. The further cases (an item on
the pending list or not, a stale or missing input, a report without `checks`) are edits of `pass`
made by the test.
