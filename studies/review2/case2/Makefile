# Case 2 probes; each prints its figures into <name>.out. One ngspice thread per run.
# Logs and data go to the run folder $(RUN) outside the repository.
PY ?= ../../../.venv/bin/python
include ../run.mk
RUN = $(RUN_ROOT)/case2
all: mfactor_check.out stability.out stabilised_search.out mirror.out mirror_pct.out vb_strap_hand.out
mfactor_check.out: mfactor_check.sp
	../run_ngspice.sh mfactor_check.sp && grep -E " = " $(RUN)/mfactor_check.log > $@
stability.out: cb_stage_sp.sp.in stability.py
	$(PY) stability.py > $@
stabilised_search.out: cb_stage_sp.sp.in stabilised_search.py stability.py
	$(PY) stabilised_search.py > $@
mirror.out: mirror.sp
	../run_ngspice.sh mirror.sp && grep -E "^(iq|vdrop|v\()" $(RUN)/mirror.log > $@
mirror_pct.out: mirror.out mirror_pct.py
	$(PY) mirror_pct.py > $@
vb_strap_hand.out: vb_strap_hand.py
	$(PY) vb_strap_hand.py > $@
