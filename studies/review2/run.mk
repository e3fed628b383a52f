# Where the probes run: outside the repository, one folder per case ($(RUN_ROOT)/case1, case2).
# run_ngspice.sh and the scripts read RUN_ROOT; the kit comes from PDK_ROOT.
RUN_ROOT ?= $(or $(TMPDIR),/tmp)/sg13pa-studies/review2
export RUN_ROOT
