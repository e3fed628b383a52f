# -----------------------------------------------------------------------------
# Makefile  load-pull study of pa_output's device set
# -----------------------------------------------------------------------------
# Not run in CI. Needs `make all` at the top (build/netlist/t_wilson_bias.spice) and ngspice.
# Run folders go to build/lp/CORNER/LOAD; a load whose sweep.json exists is not run again
# (`make clean` to redo).
PY ?= ../../.venv/bin/python
J  ?= 4
LP := $(PY) lp.py

# grids as run for the committed tables (README, section "What was run")
TYP_COARSE := "10,15,20,25,30,40:0,10,20:short"
TYP_REFINE := "20,25,30:-5,5:short" "25:-10:short"
TYP_H2     := "25:5:open,-20,+20"
SLOW_GRID  := "25:0:short" "20,30:-5,5:short" "20,25,30:10:short"
FAST_GRID  := "25:5:short" "20,30:0,10:short"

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
	( $(LP) tunercheck 20 10 short; $(LP) tunercheck 25 5 open; $(LP) tunercheck 25 5 -20; $(LP) tunercheck 25 5 +20; \
	  for c in typ slow fast; do $(LP) opcheck $$c; done ) > checks.out

table:
	$(LP) table
plot:
	$(PY) plot.py lp_figures.csv load_pull.png

test:
	$(PY) -m pytest -q test_measure.py

clean:
	rm -rf ../../build/lp
