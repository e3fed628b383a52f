# Cases of the rppd resistance cross-check (sg13pa.hand.crosscheck_rppd)

Own inputs, written by hand: each `report.json` is a minimal signoff report (the check reads only
that it is one); `spec/values.csv` holds rppd_resistance figures. The hand R of the design's
[cb.damp] at typ, 27 degC is 0.99961 ohm.

| case | values.csv | expected |
|---|---|---|
| pass | 1.099 ohm (layout) at typ temp=27, 9.9 % over the hand R; a schematic figure and other temperatures beside it | pass |
| near_off | 1.101 ohm, 10.1 % over | fail |
| missing | no typ point at 27 degC | fail |
| garbled | `one` | not a number: fail |
| not_json | report.json cut off | fail |
