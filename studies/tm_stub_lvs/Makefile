# LVS size sweep of tm_stub with the kit's KLayout LVS (not run in CI). GDS and LVS output go to RUN,
# a scratch folder outside the repository; the table goes to stdout.
PY := ../../.venv/bin/python
RUN ?= /tmp/tm_stub_lvs

sweep:
	rm -rf $(RUN) && mkdir -p $(RUN)
	PYTHONPATH=../../src $(PY) sweep.py $(RUN)

.PHONY: sweep
