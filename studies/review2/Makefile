# Second-review probes: case 1 (thermal), case 2 (wiring R and L), then the two figures.
# Every probe runs again, from an empty run folder.
PY ?= ../../.venv/bin/python
include run.mk
.PHONY: all clean
all: clean
	$(MAKE) -B -C case1
	$(MAKE) -B -C case2
	$(PY) plots.py
clean:
	rm -rf "$(RUN_ROOT)"
