# Study: second review of the plan, cases 1 and 2

The probes behind the two cases of the second review of the plan (Design review table, R2-1 and R2-2):

- **case1/**: the large-signal (ls) run, 58 periods at 60 GHz, ends before the npn13G2 thermal
  nodes move, so it reads a cold stage.
- **case2/**: the project's own extracted netlist has no wiring R or L: base inductance against
  K and mu, unshared emitter resistance against IQ, VB strap resistance against the 2 ohm zbias row.

Every figure, the run that printed it and what was not run: [probes.md](probes.md).

## Re-run

    make -C studies/review2

It needs ngspice on PATH, the kit under `$PDK_ROOT/ihp-sg13g2` and the project's `.venv`
(`PY=` to use another Python). It empties the run folder, re-runs every probe and rewrites the
files below: about 1.5 min of CPU, one ngspice thread per run, every loop bounded by a count.
ngspice runs in `${TMPDIR:-/tmp}/sg13pa-studies/review2/<case>/` (`RUN_ROOT=` in `run.mk`),
outside the repository: `run_ngspice.sh` copies the deck and the kit's
`libs.tech/ngspice/.spiceinit` there, and the logs, generated decks and data files stay there.
`make -C studies/review2 clean` removes that folder.

Not part of CI (`.ci/run`, `make check`): these are toy decks with ideal surroundings (ideal
sources, sinks and grounds, assumed 10 to 40 pH), not the project's design. They show trends
and sizes for the review, not figures that a cell must meet, and they cost CPU that CI does
not need to spend.

## Generated files

Written by `make`; do not edit them by hand.

| file | written by |
|---|---|
| case1/ic_alterparam_check.out | ic_alterparam_check.sp (grep of its log, case1/Makefile) |
| case1/vbic_power_check.out | vbic_power_check.sp (grep of its log, case1/Makefile) |
| case1/tau_table.out | showmod.sp, then tau_table.py |
| case1/thermal_step.out | thermal_step.sp (grep of its log, case1/Makefile) |
| case1/ls_thermal_sweep.out, case1/ls_thermal_sweep.csv | ls_thermal.py (decks from ls_toy.sp.in) |
| case1/ls_figures.out | ls_figures.py (reads ls_thermal_sweep.csv) |
| case1/ls_thermal_long.out | ls_thermal.py long 8 18 |
| case2/mfactor_check.out | mfactor_check.sp (grep of its log, case2/Makefile) |
| case2/stability.out | stability.py (decks from cb_stage_sp.sp.in) |
| case2/stabilised_search.out | stabilised_search.py |
| case2/mirror.out | mirror.sp (grep of its log, case2/Makefile) |
| case2/mirror_pct.out | mirror_pct.py (reads mirror.out) |
| case2/vb_strap_hand.out | vb_strap_hand.py (hand, from the kit's Magic extraction rules) |
| case1/thermal_step.png, case2/k_mu_vs_lb.png | plots.py (data files of thermal_step.sp and stability.py) |

The `cpu` figures in the ls_thermal `.out` files are CPU seconds on the machine that ran them
and move from run to run; every other figure repeated exactly when `make` was re-run from an
empty run folder.
