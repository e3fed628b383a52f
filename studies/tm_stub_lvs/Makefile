# -----------------------------------------------------------------------------
# Makefile  kit LVS size sweep and size tolerance of tm_stub
# -----------------------------------------------------------------------------
# Not run in CI. GDS and LVS output go to RUN, a scratch folder outside the repository; each
# table goes to stdout.
PY := ../../.venv/bin/python
RUN ?= /tmp/tm_stub_lvs
RUN_TOL ?= /tmp/tm_stub_lvs_tolerance

sweep:
	rm -rf $(RUN) && mkdir -p $(RUN)
	PYTHONPATH=../../src $(PY) sweep.py $(RUN)

tolerance:
	rm -rf $(RUN_TOL) && mkdir -p $(RUN_TOL)
	PYTHONPATH=../../src $(PY) tolerance.py $(RUN_TOL)

.PHONY: sweep tolerance
