# |Z(VB)| of t_wilson_bias (the datasheet's plot)

`make -C studies/wilson_zbias` runs `signoff sim signoff/prims.toml wilson_zbias --corner typ`
(extracted t_wilson_bias, 27 / -40 / 125 degC at 1.8, 2.0 and 2.2 V) and plots the quiescent
curves that benches/prims/wilson_zbias.sp writes with wrdata into doc/prims/plots/wilson_zbias.png
(a generated figure). Not run in CI. Last run: 2026-12-21 at commit 9aae327, on the own extracted netlist
(`make extract` first). A missed row still plots: signoff sim exits 1 then, and the Makefile
accepts that exit only when the log names the impedance row as missed.
