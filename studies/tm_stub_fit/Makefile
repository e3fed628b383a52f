# -----------------------------------------------------------------------------
# Makefile  fit of the stub model's crowding branch (not run in CI)
# -----------------------------------------------------------------------------
PY := ../../.venv/bin/python
# numpy's BLAS on two threads: the machine's cores are shared
export OMP_NUM_THREADS := 2
export OPENBLAS_NUM_THREADS := 2

fit:
	PYTHONPATH=../../src $(PY) fit.py

.PHONY: fit
