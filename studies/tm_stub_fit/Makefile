# -----------------------------------------------------------------------------
# Makefile  fit of the stub model's crowding branch (not run in CI)
# -----------------------------------------------------------------------------
PY := ../../.venv/bin/python

fit:
	PYTHONPATH=../../src $(PY) fit.py

.PHONY: fit
