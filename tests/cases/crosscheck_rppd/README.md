# Cross-check cases: signoff reports of the prims configuration, rppd_resistance

Each folder holds a report.json and the spec/values.csv beside it, as a signoff run writes them,
written by hand for sg13pa.hand.crosscheck_rppd. The hand R of design/pa_output.toml [cb.damp] at
typ, 27 degC is 0.99961 ohm. The table lists each case and the outcome the tests expect.

| Case | Verdict | Spec item `rppd_resistance` | values.csv at typ, 27 degC (layout) | The cross-check |
|---|---|---|---|---|
| pass | OPEN | pass | 1.099 ohm, 9.9 % over the hand R; a schematic value and the other temperatures beside it | passes |
| near_off | OPEN | pass | 1.101 ohm, 10.1 % over | fails on the comparison |
| items_failed | FAIL | fail, no pending text | 1.099 ohm | fails on the item alone |
| missing | OPEN | pass | no value at the compared point | fails |
| garbled | OPEN | pass | `one` | fails: not a number |
| not_json | | | report.json cut short | fails: not JSON |

`inputs` holds a placeholder for each sha256 (benches/prims/rppd.sp, build/bench/rppd.inc,
build/netlist/t_rppd.spice). The true hashes change with every design edit, so the test writes
the current build's hashes into a tmp copy (`case` in the test), and a case read as committed fails.
The further cases (an item on the pending list or not, a stale or missing input, a report without
`checks`) are edits of `pass` made by the test.
