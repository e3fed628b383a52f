# Cases of the bias core's IQ cross-check (sg13pa.hand.crosscheck_wilson)

Own inputs, written by hand: each `report.json` is the npn_array case `layout_pass` (the check
reads only that it is a signoff report); `spec/values.csv` holds the wilson_bias_iq figures.

| case | values.csv | expected |
|---|---|---|
| pass | 10.41 mA at typ 27 degC 2.0 V | within 10 % of the hand IQ (10.79 mA): pass |
| off | 12.0 mA | 11 % over the hand IQ: fail |
| missing | only the 1.8 V point | no figure at the compared point: fail |
| garbled | `ten` | not a number: fail |
