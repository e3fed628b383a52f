# -----------------------------------------------------------------------------
# Makefile  |Z(VB)| plot of t_wilson_bias for its datasheet
# -----------------------------------------------------------------------------
# Not run in CI; needs `make` and `make extract` at the project root first.
PY  := ../../.venv/bin/python
RUN := ../../build/signoff/prims.sim.wilson_zbias/spec/wilson_zbias
LOG := ../../build/wilson_zbias.sim.txt

# signoff sim exits 1 when the row is missed at some point (it is, at 125 degC): that still plots
../../doc/prims/plots/wilson_zbias.png: plot.py
	cd ../.. && { signoff sim signoff/prims.toml wilson_zbias --corner typ > build/wilson_zbias.sim.txt; s=$$?; \
	  cat build/wilson_zbias.sim.txt; [ $$s -eq 0 ] || grep -q '^row wilson_bias_impedance, missed' build/wilson_zbias.sim.txt; }
	$(PY) plot.py $(RUN) $@
