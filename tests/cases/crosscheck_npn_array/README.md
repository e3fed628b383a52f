# Cross-check cases: signoff reports of the prims configuration, npn_array rows

Each folder holds a report.json and the spec/values.csv beside it, as a signoff run writes them.

| Case | Verdict | Figures and spec items | The cross-check |
|---|---|---|---|
| layout_pass | PASS | extracted figures; `npn_array_ratio_*` items pass | passes |
| schematic_open | OPEN | schematic figures; `npn_array_ratio_*/schematic` items pass, the plain items wait for a layout | passes |
| items_failed | FAIL | extracted figures; every spec item fails | fails |
| no_figure | OPEN | no `npn_array_ratio_mismatch` figure | fails |
| garbled | FAIL | report.json cut short, not JSON | fails |

`inputs` holds a placeholder for each sha256: the true hashes change with every design edit, so the test
writes the current design's hashes into a tmp copy (`_case` in the test); a case read as committed fails.
