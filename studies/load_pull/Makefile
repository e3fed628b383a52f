# -----------------------------------------------------------------------------
# Makefile  load-pull study of pa_output's device set, not run in CI
# -----------------------------------------------------------------------------
# Needs `make all` at the top (build/netlist/t_wilson_bias.spice) and ngspice. Run folders go to
# build/lp/CORNER/LOAD; a load whose sweep.json exists is not run again (`make clean` to redo).
PY ?= ../../.venv/bin/python
J  ?= 4
LP := $(PY) lp.py

# grids as run for the committed tables (README, section "What was run")
TYP_COARSE := "10,15,20,25,30,40:0,10,20:short"
TYP_REFINE := "15,20,25:5,15,25,30:short" "30:25,30:short" "35:10,20:short"
TYP_H2     := "20,25:15:open,-20,+20"
SLOW_GRID  := "15,20,25,30:10,20:short"
FAST_GRID  := "15,20,25,30:10,20:short"

.PHONY: all typ slow fast checks table plot test clean
all: typ slow fast checks table plot

typ:
	$(LP) grid typ $(TYP_COARSE) -j $(J)
	$(LP) grid typ $(TYP_REFINE) $(TYP_H2) -j $(J)
slow:
	$(LP) grid slow $(SLOW_GRID) -j $(J)
fast:
	$(LP) grid fast $(FAST_GRID) -j $(J)

checks:
	( $(LP) tunercheck 20 10 short; $(LP) tunercheck 20 15 open; $(LP) tunercheck 20 15 -20; \
	  for c in typ slow fast; do $(LP) opcheck $$c; done ) > checks.out

table:
	$(LP) table
plot:
	$(PY) plot.py lp_figures.csv load_pull.png

test:
	$(PY) -m pytest -q test_measure.py

clean:
	rm -rf ../../build/lp
