# One timed large-signal point (design review DR-18)

`make -C studies/ls_timing` runs `ls_point.sp`: t_wilson_bias's schematic device set (36 npn13G2
units of pa_output's array, the bias core, C_b) with the output groups driven at the emitter
through ideal passives at 60 GHz, 50 periods at 64 points per period, one thread, typ, 27 degC,
2.0 V. The run's output is `ls_point.out` and its CPU time `ls_point.time`.

| run | analysis time | user CPU | wall |
|---|---|---|---|
| 2026-12-20, this machine, 7 other ngspice jobs running beside it | 12.3 s | 10.6 s | 13.0 s |

The extracted netlist splits every MOS finger into its own device (the C_d array alone has 240),
so an extracted point is expected to cost more; it was not timed. The pa_output design rules re-budget
architecture section 10's ls line from this figure.
