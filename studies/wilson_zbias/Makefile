# |Z(VB)| plot of t_wilson_bias for doc/prims/wilson_zbias.png (not run in CI; needs `make` first)
PY := ../../.venv/bin/python
RUN := ../../build/signoff/prims.sim.wilson_zbias/spec/wilson_zbias

../../doc/prims/plots/wilson_zbias.png: plot.py
	cd ../.. && signoff sim signoff/prims.toml wilson_zbias --corner typ
	$(PY) plot.py $(RUN) $@
