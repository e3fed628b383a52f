# Cases of the cmim_array C cross-check (sg13pa.hand.crosscheck_cmim)

Own inputs, written by hand: each `report.json` is a short signoff report (the check reads only
that it is one); `spec/values.csv` holds the cmim_array_capacitance figures (C_b, t_cmim_array)
and cmim_array_capacitance_cin (C_in, t_cmim_array_cin). Hand figures at typ, 27 degC: 1.9555 pF
and 0.4956 pF.

| case | values.csv / report.json | expected |
|---|---|---|
| pass | C_b 1.9612 pF, C_in 0.4981 pF at typ (27 degC) | both within 10 %: pass |
| off | C_b 2.20 pF | hand 11 % under it: fail |
| missing | no C_b point at typ | no figure at the compared point: fail |
| garbled | C_b `two` | not a number: fail |
| notjson | report.json cut short | not JSON: fail |
| none (no folder) | no report.json | fail |
