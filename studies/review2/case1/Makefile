# Case 1 probes, in order; each prints its figures into <name>.out. One ngspice thread per run.
# Logs and data go to the run folder $(RUN) outside the repository.
PY ?= ../../../.venv/bin/python
include ../run.mk
RUN = $(RUN_ROOT)/case1
all: ic_alterparam_check.out vbic_power_check.out tau_table.out thermal_step.out ls_thermal_sweep.out ls_figures.out ls_thermal_long.out
tau_table.out: showmod.sp tau_table.py
	../run_ngspice.sh showmod.sp && $(PY) tau_table.py > $@
thermal_step.out: thermal_step.sp
	../run_ngspice.sh thermal_step.sp && grep -E "^(nx|tau_ns|frac_050p|dt0|dt_050p|dt_5ns|dt_end|t63) " $(RUN)/thermal_step.log > $@
ls_thermal_sweep.out: ls_toy.sp.in ls_thermal.py
	$(PY) ls_thermal.py > $@
ls_figures.out: ls_thermal_sweep.out ls_figures.py
	$(PY) ls_figures.py > $@
ls_thermal_long.out: ls_toy.sp.in ls_thermal.py
	$(PY) ls_thermal.py long 8 18 > $@
vbic_power_check.out: vbic_power_check.sp
	../run_ngspice.sh vbic_power_check.sp && grep -E " = " $(RUN)/vbic_power_check.log > $@
ic_alterparam_check.out: ic_alterparam_check.sp
	../run_ngspice.sh ic_alterparam_check.sp && grep -E "t_at" $(RUN)/ic_alterparam_check.log > $@
